// Successive-approximation calibration of the Porvex coarse code against the reference.
module porvex_cal (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       en,
    input  logic       div_clk,
    output logic [4:0] code,
    output logic       done,
    output logic       div_en
);

    localparam logic [6:0] TARGET   = 7'd40;
    localparam logic [3:0] WINDOW   = 4'd8;    // reference periods counted
    localparam logic [3:0] DRAIN    = 4'd2;    // periods for the count to settle

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

    // START FLAG
    // en low clears the flag at once, so a short enable pulse or one given while
    // ref_clk is stopped still starts a search once the reference runs.
    logic       run_n;
    logic [1:0] start_sync;

    assign run_n = rst_n & en;

    always_ff @(posedge ref_clk or negedge run_n)
        if (!run_n) start_sync <= 2'b00;
        else        start_sync <= {start_sync[0], 1'b1};

    // SEARCH
    state_t     state;
    logic [2:0] bit_index;       // trial bit, 4 down to 0
    logic [3:0] phase;           // reference periods spent in COUNT
    logic       window;          // counting window, ref_clk domain
    logic       count_clear;     // holds the count at 0 outside a trial's window
    logic       decide;
    logic [6:0] count;

    assign decide = (state == COUNT) && (phase == WINDOW + DRAIN - 4'd1);

    always_ff @(posedge ref_clk or negedge run_n)
        if (!run_n) begin
            state       <= IDLE;
            bit_index   <= 3'd4;
            phase       <= '0;
            window      <= 1'b0;
            count_clear <= 1'b1;
            done        <= 1'b0;
            div_en      <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_sync[1] && !done) begin
                        state     <= SETTLE;
                        bit_index <= 3'd4;
                        div_en    <= 1'b1;
                    end

                SETTLE: begin
                    state       <= COUNT;
                    phase       <= '0;
                    window      <= 1'b1;
                    count_clear <= 1'b0;
                end

                COUNT: begin
                    phase <= phase + 4'd1;
                    if (phase == WINDOW - 4'd1)
                        window <= 1'b0;
                    if (decide)
                        count_clear <= 1'b1;
                    if (decide && bit_index == 3'd0) begin
                        state  <= IDLE;
                        done   <= 1'b1;
                        div_en <= 1'b0;
                    end else if (decide) begin
                        state     <= SETTLE;
                        bit_index <= bit_index - 3'd1;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

    // CODE
    // Only rst_n clears the code, so the last result is held while en is low.
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            code <= 5'b10000;
        else if (state == IDLE && start_sync[1] && !done)
            code <= 5'b10000;
        else if (decide) begin
            if (count >= TARGET)
                code[bit_index] <= 1'b0;
            if (bit_index != 3'd0)
                code[bit_index - 3'd1] <= 1'b1;
        end

    // PRESCALER COUNTER
    // The window crosses into div_clk through two flops. The count is read at the
    // decision, two reference periods after the window closed, when it no longer moves.
    // count_clear comes from the reference side, so a trial whose div_clk does not run
    // reads 0 and not the last trial's count. It is released as the window opens, two
    // div_clk edges before window_sync can let the count move.
    logic [1:0] window_sync;

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) window_sync <= 2'b00;
        else        window_sync <= {window_sync[0], window};

    always_ff @(posedge div_clk or posedge count_clear)
        if (count_clear)
            count <= '0;
        else if (window_sync[1] && count != 7'd127)
            count <= count + 7'd1;

endmodule
