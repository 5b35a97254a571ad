`timescale 1ps / 1fs

module reset_tb;

    localparam real REF_PERIOD_PS = 40000.0;    // 25 MHz
    localparam real FALL_PS       = 157300.0;   // first rst_n fall, off the reference grid
    localparam real RELEASE_PS    = 421700.0;
    localparam real END_PS        = 60.0e6;

    logic       rst_n = 1'b1;
    logic       ref_clk = 1'bx;
    logic       en = 1'bx;
    logic       div_clk = 1'bx;
    logic [4:0] code;
    logic       done, div_en;

    porvex_cal cal (
        .rst_n, .ref_clk, .en, .div_clk,
        .code, .done, .div_en
    );

    // INPUTS
    // Every input but rst_n starts unknown. en may also be unknown until shortly before rst_n is
    // released, because run_n masks it while rst_n is low.
    int seed_div = 11;
    int seed_en  = 23;

    initial begin
        #13700 ref_clk = 1'b0;
        forever #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;
    end

    // About 125 MHz, each half period drawn from 1.6 to 2.4 ns
    initial begin
        #5300 div_clk = 1'b0;
        forever #(1600 + $unsigned($random(seed_div)) % 800) div_clk = ~div_clk;
    end

    // Random enable, with intervals both shorter and longer than a search
    initial begin
        int pick;
        #61000;
        forever begin
            pick = $unsigned($random(seed_en)) % 3;
            if ($realtime < RELEASE_PS - 10000.0)
                en = pick == 0 ? 1'b0 : pick == 1 ? 1'b1 : 1'bx;
            else
                en = pick != 0;
            if ($unsigned($random(seed_en)) % 2)
                #(5000 + $unsigned($random(seed_en)) % 60000);
            else
                #(200000 + $unsigned($random(seed_en)) % 4000000);
        end
    end

    initial begin
        #(FALL_PS - 1.0);
        $display("reset_tb: before the fall code %b, done %b, div_en %b", code, done, div_en);
        #1 rst_n = 1'b0;
        #(RELEASE_PS - FALL_PS) rst_n = 1'b1;
    end

    // SAMPLING
    // Each output bit counts once, however often it is found X or Z. Samples are taken
    // 1 ps after every reference edge and every nanosecond, from just after the fall on.
    logic [6:0] unknown = '0;
    int         samples = 0;
    int         searches = 0;

    task automatic sample();
        logic [6:0] outputs;
        outputs = {code, done, div_en};
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        samples++;
    endtask

    initial begin
        #(FALL_PS + 1.0);
        forever begin
            sample();
            #1000;
        end
    end

    initial begin
        #(FALL_PS);
        forever begin
            @(ref_clk);
            #1 sample();
        end
    end

    always @(posedge done) searches++;

    initial begin
        #(END_PS);
        $display("reset_tb: %0d samples, %0d searches finished, unknown bits %b (code, done, div_en)",
                 samples, searches, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
