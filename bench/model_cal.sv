// Calibration of the Porvex model by porvex_cal, or the model's frequency at one setting.
`timescale 1ps / 1fs

module model_cal;

    localparam real REF_PERIOD_PS = 40000.0;   // 25 MHz
    localparam real T_EN_PS       = 213000.0;  // off the reference grid
    localparam real TIMEOUT_PS    = 10.0e6;

    logic       rst_n = 1'b0;
    logic       ref_clk = 1'b0;
    logic       en = 1'b0;
    logic       div_clk, div_en, done, clk_out;
    logic [4:0] cal_code, code;
    logic       forced = 1'b0;
    logic [4:0] forced_code = '0;
    real        vtune = 0.9, vdd, temp;

    porvex_cal cal (
        .rst_n, .ref_clk, .en, .div_clk,
        .code(cal_code), .done, .div_en
    );

    assign code = forced ? forced_code : cal_code;

    porvex_model model (
        .en, .code, .div_en, .vtune, .vdd, .temp,
        .clk_out, .div_clk
    );

    always #(REF_PERIOD_PS / 2.0) ref_clk = ~ref_clk;

    // MEASUREMENTS
    `include "bench/model_tasks.svh"

    initial begin
        real     mhz, done_us;
        int      value;

        // The corner's supply and temperature unless given
        #1;
        vdd  = model.vdd0;
        temp = model.temp0;
        if ($value$plusargs("vdd=%f", vdd)) ;
        if ($value$plusargs("temp=%f", temp)) ;
        if ($value$plusargs("vtune=%f", vtune)) ;

        // ONE SETTING
        if ($value$plusargs("code=%d", value)) begin
            forced      = 1'b1;
            forced_code = value[4:0];
            rst_n = 1'b1;
            en    = 1'b1;
            measure(mhz);
            $display("f_mhz = %.4f", mhz);
            $finish;
        end

        // CALIBRATION
        #(T_EN_PS - $realtime);
        rst_n = 1'b1;
        #(REF_PERIOD_PS * 2.3);
        calibrate(done_us);
        $display("cal_code = %0d", cal_code);
        $display("done_us = %.4f", done_us);
        measure(mhz);
        $display("f_cal_mhz = %.4f", mhz);
        $display("cal_error_pct = %.4f", (mhz > 500.0 ? mhz - 500.0 : 500.0 - mhz) / 5.0);
        $finish;
    end

endmodule
