`timescale 1ps / 1fs

module logic_tb;

    localparam real REF_PERIOD_PS = 40000.0;    // 25 MHz
    localparam real WINDOW_PS     = 8.0 * REF_PERIOD_PS;
    localparam real DONE_LIMIT_US = 2.5;
    localparam int  TABLES        = 3;
    localparam int  EXTERNAL      = TABLES;     // source number of the bench's own prescaler clock
    localparam int  TARGET        = 40;
    localparam int  SEARCH_EDGES  = 58;

    // DESIGN UNDER TEST
    logic       rst_n = 1'b0;
    logic       ref_clk = 1'b0;
    logic       en = 1'b0;
    logic       div_clk;
    logic [4:0] code;
    logic       done, div_en;

    porvex_cal cal (
        .rst_n, .ref_clk, .en, .div_clk,
        .code, .done, .div_en
    );

    // CLOCKS
    logic ref_run = 1'b1;
    logic external_clk = 1'b0;
    logic external_run = 1'b0;
    real  external_period_ps = 4000.0;
    int   source = 0;                           // table number, or EXTERNAL
    logic gated = 1'b0;                         // holds div_clk low
    wire  [TABLES-1:0] model_div;

    // The reference always stops low, after a whole period
    initial forever begin
        wait (ref_run === 1'b1);
        #(REF_PERIOD_PS / 2.0) ref_clk = 1'b1;
        #(REF_PERIOD_PS / 2.0) ref_clk = 1'b0;
    end

    initial forever begin
        wait (external_run === 1'b1);
        #(external_period_ps / 2.0) external_clk = ~external_clk;
    end

    assign div_clk = gated ? 1'b0
                   : source == EXTERNAL ? external_clk
                   : model_div[source];

    // MODELS
    // Each table has a model driven by the logic and a probe model that is stepped through
    // every code to measure its frequency.
    real      freq_mhz [TABLES * 32];
    bit [TABLES-1:0] measured = '0;
    real      vtune = 0.9;

    // The tables are read from the run folder. Icarus takes only a literal string for a
    // string parameter, so each table has its own branch.
    for (genvar t = 0; t < TABLES; t++) begin : tab
        real        vdd = 1.8, temp = 27.0;
        logic       drive_en;
        logic       drive_clk;
        logic       probe_en = 1'b0;
        logic [4:0] probe_code = '0;
        logic       probe_clk, probe_div;

        assign drive_en = en && source == t;

        if (t == 0) begin : pick
            porvex_model #(.TABLE("logic_model_low.tab")) drive (
                .en(drive_en), .code, .div_en, .vtune, .vdd, .temp,
                .clk_out(drive_clk), .div_clk(model_div[t]));
            porvex_model #(.TABLE("logic_model_low.tab")) probe (
                .en(probe_en), .code(probe_code), .div_en(1'b0), .vtune, .vdd, .temp,
                .clk_out(probe_clk), .div_clk(probe_div));
        end else if (t == 1) begin : pick
            porvex_model #(.TABLE("logic_model_middle.tab")) drive (
                .en(drive_en), .code, .div_en, .vtune, .vdd, .temp,
                .clk_out(drive_clk), .div_clk(model_div[t]));
            porvex_model #(.TABLE("logic_model_middle.tab")) probe (
                .en(probe_en), .code(probe_code), .div_en(1'b0), .vtune, .vdd, .temp,
                .clk_out(probe_clk), .div_clk(probe_div));
        end else begin : pick
            porvex_model #(.TABLE("logic_model_high.tab")) drive (
                .en(drive_en), .code, .div_en, .vtune, .vdd, .temp,
                .clk_out(drive_clk), .div_clk(model_div[t]));
            porvex_model #(.TABLE("logic_model_high.tab")) probe (
                .en(probe_en), .code(probe_code), .div_en(1'b0), .vtune, .vdd, .temp,
                .clk_out(probe_clk), .div_clk(probe_div));
        end

        initial begin
            realtime first;
            #1;
            vdd  = pick.probe.vdd0;
            temp = pick.probe.temp0;
            probe_en = 1'b1;
            for (int c = 0; c < 32; c++) begin
                probe_code = c;
                repeat (4) @(posedge probe_clk);
                first = $realtime;
                repeat (64) @(posedge probe_clk);
                freq_mhz[t * 32 + c] = 64.0 / ($realtime - first) * 1.0e6;
            end
            probe_en = 1'b0;
            measured[t] = 1'b1;
        end
    end

    // CHECKS
    int      failures = 0;
    real     worst_done_us = 0.0;
    realtime done_rise = 0;
    int      trial_count [5];                   // counts read by the last search, by bit

    always @(posedge done) done_rise = $realtime;

    task automatic fail(input string message);
        failures++;
        $display("logic_tb: FAIL %s", message);
    endtask

    function automatic string table_name(input int t);
        return t == 0 ? "low" : t == 1 ? "middle" : t == 2 ? "high" : "external";
    endfunction

    // Prescaler edges expected in one window at a trial code
    function automatic real expected_count(input logic [4:0] trial);
        real edges;
        if (source == EXTERNAL) edges = WINDOW_PS / external_period_ps;
        else                    edges = freq_mhz[source * 32 + trial] * WINDOW_PS * 1.0e-6 / 4.0;
        return edges;
    endfunction

    // Search as the bench expects it, from the model's frequency at each trial code
    function automatic logic [4:0] expected_code(input int t);
        logic [4:0] trial;
        logic [4:0] kept = '0;
        for (int b = 4; b >= 0; b--) begin
            trial = kept;
            trial[b] = 1'b1;
            if (freq_mhz[t * 32 + trial] * WINDOW_PS * 1.0e-6 / 4.0 < TARGET) kept = trial;
        end
        return kept;
    endfunction

    // SEARCH CHECK
    // Follows one search from its first trial to done. Each decision is read at the reference
    // edge that takes it, before the logic updates. A trial within one count of the target
    // may go either way, and the expected code then follows the logic's choice, as it does
    // after a wrong code, so that each fault is counted once. The trial at bit stopped runs
    // with div_clk held low.
    task automatic follow_search(input string label, input realtime first_edge, input int stopped,
                                 output logic [4:0] result);
        logic [4:0] trial = 5'b10000;
        logic [4:0] settled;
        logic       kept, found;
        int         count;
        real        edges, done_us;
        int         edge_number;

        result = 'x;
        foreach (trial_count[i]) trial_count[i] = -1;
        for (int b = 4; b >= 0; b--) begin
            found = 1'b0;
            for (int n = 0; n < 20 && !found; n++) begin
                @(posedge ref_clk);
                found = cal.decide === 1'b1;
            end
            if (!found) begin
                fail($sformatf("%s: no decision for bit %0d (code %b, done %b)", label, b, code, done));
                return;
            end

            count = cal.count;
            trial_count[b] = count;
            edges = b == stopped ? 0.0 : expected_count(trial);
            if (cal.bit_index !== b)
                fail($sformatf("%s: decision on bit %0d where bit %0d was due", label, cal.bit_index, b));
            if (code !== trial)
                fail($sformatf("%s: trial code %b, expected %b", label, code, trial));
            if (done !== 1'b0 || div_en !== 1'b1)
                fail($sformatf("%s: done %b and div_en %b during trial %0d", label, done, div_en, b));
            if (edges >= 128.0 ? count != 127 : count < edges - 1.0 || count > edges + 1.0)
                fail($sformatf("%s: bit %0d read count %0d, expected %.2f", label, b, count, edges));

            @(negedge ref_clk);
            kept = code[b];
            if (kept !== (count < TARGET))
                fail($sformatf("%s: bit %0d is %b after count %0d", label, b, kept, count));
            if (edges <= TARGET - 1.0 && kept !== 1'b1 || edges >= TARGET + 1.0 && kept !== 1'b0)
                fail($sformatf("%s: bit %0d is %b, expected count %.2f", label, b, kept, edges));

            if (edges > TARGET - 1.0 && edges < TARGET + 1.0) trial[b] = kept;
            else                                                trial[b] = edges < TARGET;
            if (b > 0) trial[b - 1] = 1'b1;
            if (code !== trial) begin
                fail($sformatf("%s: code %b after bit %0d, expected %b", label, code, b, trial));
                trial = code;
            end

            if (stopped >= 0 && b - 1 == stopped) gated = 1'b1;
            if (b == stopped)                     gated = 1'b0;
        end

        if (done !== 1'b1 || div_en !== 1'b0)
            fail($sformatf("%s: done %b and div_en %b after the last trial", label, done, div_en));
        done_us = (done_rise - first_edge) * 1.0e-6;
        if (done === 1'b1 && done_us > worst_done_us) worst_done_us = done_us;
        if (done === 1'b1 && done_us > DONE_LIMIT_US)
            fail($sformatf("%s: done %.3f us after the first reference edge", label, done_us));

        // 2 edges to start, 5 trials of 11 and 1 for done, counting the first edge as 1
        edge_number = $rtoi((done_rise - first_edge) / REF_PERIOD_PS + 0.5) + 1;
        if (done === 1'b1 && edge_number != SEARCH_EDGES)
            fail($sformatf("%s: done rose at reference edge %0d, expected %0d", label, edge_number,
                           SEARCH_EDGES));

        // The result must then hold, with no further decision
        settled = code;
        repeat (4) begin
            @(posedge ref_clk);
            if (cal.decide !== 1'b0)
                fail($sformatf("%s: decision after done", label));
            @(negedge ref_clk);
            if (code !== settled || done !== 1'b1)
                fail($sformatf("%s: code %b, done %b after the search ended with %b", label, code, done, settled));
        end
        result = settled;
    endtask

    // CASE STEPS
    task automatic restart(input int from);
        en      = 1'b0;
        gated   = 1'b0;
        ref_run = 1'b1;
        source  = from;
        rst_n   = 1'b0;
        #(REF_PERIOD_PS * 1.3);
        rst_n = 1'b1;
        #(REF_PERIOD_PS * 2.1);
    endtask

    task automatic enable(output realtime first_edge);
        en = 1'b1;
        @(posedge ref_clk);
        first_edge = $realtime;
    endtask

    task automatic expect_outputs(input string label, input logic [4:0] want_code, input logic want_done,
                                  input logic want_div_en);
        if (code !== want_code || done !== want_done || div_en !== want_div_en)
            fail($sformatf("%s: code %b, done %b, div_en %b, expected %b, %b, %b", label, code, done,
                           div_en, want_code, want_done, want_div_en));
    endtask

    // CASES
    initial begin
        realtime    first;
        logic [4:0] result, held;

        wait (measured == '1);
        for (int t = 0; t < TABLES; t++)
            $display("logic_tb: table %s, f at code 0, 16, 31: %.1f %.1f %.1f MHz, search gives %b",
                     table_name(t), freq_mhz[t * 32], freq_mhz[t * 32 + 16], freq_mhz[t * 32 + 31],
                     expected_code(t));

        // Calibration on each table
        for (int t = 0; t < TABLES; t++) begin
            restart(t);
            enable(first);
            follow_search($sformatf("calibration %s", table_name(t)), first, -1, result);
            $display("logic_tb: calibration %s ends on %b", table_name(t), result);
        end

        // Short enable pulse after done, between two reference edges
        restart(0);
        enable(first);
        follow_search("en pulse, first search", first, -1, held);
        @(posedge ref_clk);
        #(REF_PERIOD_PS / 4.0) en = 1'b0;
        #1 expect_outputs("en pulse, en low", held, 1'b0, 1'b0);
        #(20000.0 - 1.0) en = 1'b1;
        @(posedge ref_clk);
        first = $realtime;
        follow_search("en pulse, new search", first, -1, result);

        // Enable toggled while the reference is stopped
        ref_run = 1'b0;
        #(REF_PERIOD_PS * 3.0);
        en = 1'b0;
        #1 expect_outputs("en with ref_clk stopped, en low", result, 1'b0, 1'b0);
        #(30000.0 - 1.0) en = 1'b1;
        #(REF_PERIOD_PS * 2.0);
        expect_outputs("en with ref_clk stopped, before ref_clk runs", result, 1'b0, 1'b0);
        ref_run = 1'b1;
        @(posedge ref_clk);
        first = $realtime;
        follow_search("en with ref_clk stopped, new search", first, -1, result);

        // Enable low mid-search
        restart(0);
        enable(first);
        repeat (30) @(posedge ref_clk);
        #7000 en = 1'b0;
        #1;
        held = code;
        expect_outputs("en low mid-search", held, 1'b0, 1'b0);
        repeat (6) begin
            @(negedge ref_clk);
            expect_outputs("en low mid-search, held", held, 1'b0, 1'b0);
        end
        #(REF_PERIOD_PS * 0.35);
        enable(first);
        follow_search("en low mid-search, new search", first, -1, result);

        // Reset mid-search, with en still high
        restart(2);
        enable(first);
        repeat (30) @(posedge ref_clk);
        #13000 rst_n = 1'b0;
        #1 expect_outputs("rst_n low mid-search", 5'b10000, 1'b0, 1'b0);
        #50000 rst_n = 1'b1;
        @(posedge ref_clk);
        first = $realtime;
        follow_search("rst_n low mid-search, search after", first, -1, result);

        // div_clk stopped for the trial of bit 2
        restart(1);
        enable(first);
        follow_search("div_clk stopped for bit 2", first, 2, result);
        if (trial_count[2] !== 0)
            fail($sformatf("div_clk stopped for bit 2: the trial read %0d, not 0", trial_count[2]));

        // Prescaler clock from the bench, beyond 6 bits, then beyond 7 bits
        external_period_ps = 1.0e6 / 210.0;
        external_run = 1'b1;
        restart(EXTERNAL);
        enable(first);
        follow_search("prescaler clock 210 MHz", first, -1, result);
        if (trial_count[4] < 67)
            fail($sformatf("prescaler clock 210 MHz: count %0d, expected 67 or more", trial_count[4]));
        if (result !== 5'b00000)
            fail($sformatf("prescaler clock 210 MHz: code %b, expected 00000", result));

        external_period_ps = 400.0;
        restart(EXTERNAL);
        enable(first);
        follow_search("prescaler clock 2.5 GHz", first, -1, result);
        if (trial_count[4] !== 127)
            fail($sformatf("prescaler clock 2.5 GHz: count %0d, expected 127", trial_count[4]));
        if (result !== 5'b00000)
            fail($sformatf("prescaler clock 2.5 GHz: code %b, expected 00000", result));
        external_run = 1'b0;

        if (worst_done_us > 0.0) $display("done_us = %.4f", worst_done_us);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung case still reports, and counts as a failure
    initial begin
        #(500.0e6);
        fail("watchdog: the cases did not end within 500 us");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
