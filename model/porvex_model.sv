// Real-number model of the Porvex oscillator, its clock buffer and its prescaler.
`timescale 1ps / 1fs

module porvex_model #(
    parameter string TABLE = ""      // per-corner table, else +porvex_table=FILE
) (
    input  logic       en,
    input  logic [4:0] code,
    input  logic       div_en,
    input  real        vtune,        // V
    input  real        vdd,          // V
    input  real        temp,         // C
    output logic       clk_out,
    output logic       div_clk
);

    // TABLE
    // Every value below comes from the block simulations of one corner. The model holds no
    // number of its own, so a table that lacks a key stops the run.
    real vdd0, temp0;              // corner of the table
    real i_base;                   // DAC tail current at code 0 (uA), DAC run
    real i_bit [5];                // tail current of each code bit alone, less i_base (uA), DAC run
    real r_sw;                     // swing resistor (kOhm), core run at vtune 0.5 and 1.3 V
    real i_swing;                  // swing reference current V_ref/R_ref (uA), core run at 0.9 V
    real r_deg, v_gs, v_knee_f;    // V-to-I: degeneration (kOhm), Vgs (V), turn-on knee (V)
    real c_ramp;                   // timing charge per volt of ramp (fF), transient fit
    real k_pair;                   // pair's switching overdrive per sqrt(uA) (V), transient fit
    real t_sw;                     // switching time a period (ns), transient fit
    real q_regen;                  // pair's regeneration time times dV sqrt(I), transient fit
    real tail_per_volt, tail_per_kelvin;     // relative tail current slopes, DAC run
    real swing_per_volt, swing_per_kelvin;   // relative swing slopes, core run

    function automatic real lookup(input string path, input string key);
        integer fd;
        integer fields;
        string  name;
        real    value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "porvex_model: cannot open table %s", path);
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%s %f\n", name, value);
            if (fields == 2 && name == key) begin
                $fclose(fd);
                return value;
            end
        end
        $fclose(fd);
        $fatal(1, "porvex_model: %s has no %s", path, key);
        return 0.0;
    endfunction

    initial begin
        string path;
        path = TABLE;
        if (path == "" && !$value$plusargs("porvex_table=%s", path))
            $fatal(1, "porvex_model: no table given");
        vdd0             = lookup(path, "vdd");
        temp0            = lookup(path, "temp");
        i_base           = lookup(path, "i_base_ua");
        i_bit[0]         = lookup(path, "i_bit0_ua");
        i_bit[1]         = lookup(path, "i_bit1_ua");
        i_bit[2]         = lookup(path, "i_bit2_ua");
        i_bit[3]         = lookup(path, "i_bit3_ua");
        i_bit[4]         = lookup(path, "i_bit4_ua");
        r_sw             = lookup(path, "r_sw_kohm");
        i_swing          = lookup(path, "i_swing_ua");
        r_deg            = lookup(path, "r_deg_kohm");
        v_gs             = lookup(path, "v_gs");
        v_knee_f         = lookup(path, "v_knee_fine");
        c_ramp           = lookup(path, "c_ramp_ff");
        k_pair           = lookup(path, "k_pair");
        t_sw             = lookup(path, "t_sw_ns");
        q_regen          = lookup(path, "q_regen");
        tail_per_volt    = lookup(path, "tail_per_volt");
        tail_per_kelvin  = lookup(path, "tail_per_kelvin");
        swing_per_volt   = lookup(path, "swing_per_volt");
        swing_per_kelvin = lookup(path, "swing_per_kelvin");
    end

    // EQUATIONS
    // Tail current: a base plus one weight a code bit, scaled by the supply and temperature
    // slopes. The knee, the ramp charge and the switching time keep their corner values.
    function automatic real tail_ua();
        real sum;
        sum = i_base;
        for (int b = 0; b < 5; b++)
            if (code[b]) sum += i_bit[b];
        return sum * (1.0 + tail_per_volt * (vdd - vdd0) + tail_per_kelvin * (temp - temp0));
    endfunction

    // Fine current: (vtune - Vgs) / R_deg above the knee, rounded off below it
    function automatic real fine_ua();
        return v_knee_f / r_deg * $ln(1.0 + $exp((vtune - v_gs) / v_knee_f)) * 1.0e3;
    endfunction

    // Swing: dV = R_sw (I_swing + I_f)
    function automatic real swing_v();
        return r_sw * (i_swing + fine_ua()) * 1.0e-3
               * (1.0 + swing_per_volt * (vdd - vdd0) + swing_per_kelvin * (temp - temp0));
    endfunction

    // Period: the ramp, dV less the pair's overdrive at the tail current, over that
    // current, plus the switching time. The pair regenerates more slowly as the swing
    // shrinks against its overdrive, which the last term carries.
    function automatic real period_ns();
        real tail;
        real swing;
        real ramp;
        tail  = tail_ua();
        swing = swing_v();
        ramp  = swing - k_pair * $sqrt(tail);
        if (ramp < 0.0) ramp = 0.0;
        return c_ramp * ramp / tail + t_sw + q_regen / (swing * $sqrt(tail));
    endfunction

    // CLOCK
    // The buffer holds clk_out low while en is low. The first edge comes half a period
    // after en rises, because the core starts clamped on the held code.
    initial begin
        clk_out = 1'b0;
        forever begin
            wait (en === 1'b1);
            while (en === 1'b1) begin
                #(period_ns() * 500.0);
                if (en === 1'b1) clk_out = ~clk_out;
            end
            clk_out = 1'b0;
        end
    end

    // PRESCALER
    // Divide by 4 while div_en is high; the gated input freezes the divider otherwise
    logic prescale_half;

    initial begin
        prescale_half = 1'b0;
        div_clk       = 1'b0;
    end

    always @(posedge clk_out)
        if (div_en) begin
            prescale_half <= ~prescale_half;
            if (prescale_half) div_clk <= ~div_clk;
        end

endmodule
