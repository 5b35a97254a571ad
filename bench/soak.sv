// Repeated calibration of the Porvex model while the temperature ramps.
`timescale 1ps / 1fs

module soak;

    localparam real REF_PERIOD_PS = 40000.0;   // 25 MHz
    localparam real TIMEOUT_PS    = 10.0e6;
    localparam real TEMP_LOW      = -40.0;
    localparam real TEMP_HIGH     = 85.0;

    logic       rst_n = 1'b0;
    logic       ref_clk = 1'b0;
    logic       en = 1'b0;
    logic       div_clk, div_en, done, clk_out;
    logic [4:0] code;
    real        vtune = 0.9, vdd, temp;
    real        ramp_ps;                       // one way, low to high

    porvex_cal cal (.rst_n, .ref_clk, .en, .div_clk, .code, .done, .div_en);
    porvex_model model (.en, .code, .div_en, .vtune, .vdd, .temp, .clk_out, .div_clk);

    always #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

    // TEMPERATURE
    // A triangle between the ends of the range, followed at every reference edge
    always @(posedge ref_clk) begin
        real phase;
        phase = $realtime / ramp_ps;
        phase = phase - 2.0 * $floor(phase / 2.0);
        temp = TEMP_LOW + (TEMP_HIGH - TEMP_LOW) * (phase < 1.0 ? phase : 2.0 - phase);
    end

    `include "bench/model_tasks.svh"

    initial begin
        integer  seed;
        integer  runs;
        integer  log;
        string   path;
        real     mhz, error_pct, done_us, temp_start;

        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "soak: no +seed");
        if (!$value$plusargs("runs=%d", runs)) $fatal(1, "soak: no +runs");
        if (!$value$plusargs("ramp_us=%f", ramp_ps)) $fatal(1, "soak: no +ramp_us");
        if (!$value$plusargs("log=%s", path)) $fatal(1, "soak: no +log");
        ramp_ps = ramp_ps * 1.0e6;
        log = $fopen(path, "w");
        if (log == 0) $fatal(1, "soak: cannot write %s", path);
        $fdisplay(log, "run,temp_start_c,temp_done_c,code,f_mhz,error_pct,done_us,result");

        #1;
        vdd  = model.vdd0;
        temp = TEMP_LOW;
        #(REF_PERIOD_PS * 1.5);
        rst_n = 1'b1;

        for (int run = 0; run < runs; run++) begin
            // Enable low for 0.1 to 1 us, rising at any phase of the reference
            en = 1'b0;
            #(100000.0 + $unsigned($random(seed)) % 900000);
            temp_start = temp;
            calibrate(done_us);
            measure(mhz);
            error_pct = (mhz > 500.0 ? mhz - 500.0 : 500.0 - mhz) / 5.0;
            $fdisplay(log, "%0d,%.2f,%.2f,%0d,%.3f,%.3f,%.4f,%s", run, temp_start, temp, code, mhz,
                      error_pct, done_us,
                      (done === 1'b1 && done_us <= 2.5 && error_pct <= 8.0) ? "pass" : "fail");
        end
        $fclose(log);
        $finish;
    end

endmodule
