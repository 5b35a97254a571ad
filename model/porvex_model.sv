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
    // Every value below comes from the block simulations of one process. Set OWN is the
    // table's own corner, and the others, where present, are the same process at the other
    // end of the temperature range (COLD, HOT) or of the supply range (LOW, HIGH). The model
    // holds no number of its own, so a set that lacks a key stops the run.
    localparam int SETS = 5;
    localparam int OWN = 0, COLD = 1, HOT = 2, LOW = 3, HIGH = 4;

    bit  present [SETS];
    real set_vdd [SETS], set_temp [SETS];   // where each set was taken
    real i_base [SETS];                     // DAC tail current at code 0 (uA), DC run
    real i_bit [SETS][5];                   // tail current of each code bit alone, less i_base (uA)
    real r_sw [SETS];                       // swing resistor (kOhm), DC run at vtune 0.5 and 1.3 V
    real i_swing [SETS];                    // swing reference current V_ref/R_ref (uA)
    real r_deg [SETS], v_gs [SETS], v_knee_f [SETS];   // V-to-I: R_deg (kOhm), Vgs (V), knee (V)
    real c_ramp [SETS];                     // timing charge per volt of ramp (fF), transient fit
    real k_pair [SETS];                     // pair's switching overdrive per sqrt(uA) (V)
    real t_sw [SETS];                       // switching time a period (ns)
    real q_regen [SETS];                    // pair's regeneration time times dV sqrt(I)
    real vdd0, temp0;                       // corner of the table

    function automatic string prefix(input int s);
        case (s)
            COLD:    return "cold.";
            HOT:     return "hot.";
            LOW:     return "low.";
            HIGH:    return "high.";
            default: return "";
        endcase
    endfunction

    task automatic find(input string path, input string key, output bit found, output real value);
        integer fd;
        integer fields;
        string  name;
        real    number;
        found = 1'b0;
        value = 0.0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "porvex_model: cannot open table %s", path);
        while (!found && !$feof(fd)) begin
            fields = $fscanf(fd, "%s %f\n", name, number);
            if (fields == 2 && name == key) begin
                found = 1'b1;
                value = number;
            end
        end
        $fclose(fd);
    endtask

    task automatic lookup(input string path, input string key, output real value);
        bit found;
        find(path, key, found, value);
        if (!found) $fatal(1, "porvex_model: %s has no %s", path, key);
    endtask

    initial begin
        string path;
        real   value;
        path = TABLE;
        if (path == "" && !$value$plusargs("porvex_table=%s", path))
            $fatal(1, "porvex_model: no table given");
        for (int s = 0; s < SETS; s++) begin
            string p;
            p = prefix(s);
            find(path, {p, "temp"}, present[s], value);
            if (s == OWN) present[s] = 1'b1;
            if (present[s]) begin
                lookup(path, {p, "vdd"}, set_vdd[s]);
                lookup(path, {p, "temp"}, set_temp[s]);
                lookup(path, {p, "i_base_ua"}, i_base[s]);
                for (int b = 0; b < 5; b++)
                    lookup(path, $sformatf("%si_bit%0d_ua", p, b), i_bit[s][b]);
                lookup(path, {p, "r_sw_kohm"}, r_sw[s]);
                lookup(path, {p, "i_swing_ua"}, i_swing[s]);
                lookup(path, {p, "r_deg_kohm"}, r_deg[s]);
                lookup(path, {p, "v_gs"}, v_gs[s]);
                lookup(path, {p, "v_knee_fine"}, v_knee_f[s]);
                lookup(path, {p, "c_ramp_ff"}, c_ramp[s]);
                lookup(path, {p, "k_pair"}, k_pair[s]);
                lookup(path, {p, "t_sw_ns"}, t_sw[s]);
                lookup(path, {p, "q_regen"}, q_regen[s]);
            end
        end
        vdd0  = set_vdd[OWN];
        temp0 = set_temp[OWN];

        // A temperature end must sit at the table's supply and a supply end at its temperature
        for (int s = COLD; s <= HIGH; s++)
            if (present[s] && ((s <= HOT) ? set_vdd[s] != vdd0 || set_temp[s] == temp0
                                          : set_temp[s] != temp0 || set_vdd[s] == vdd0))
                $fatal(1, "porvex_model: %s set %s is not at an end of the range", path, prefix(s));
    end

    // EQUATIONS
    // Tail current: a base plus one weight a code bit
    function automatic real tail_ua(input int s);
        real sum;
        sum = i_base[s];
        for (int b = 0; b < 5; b++)
            if (code[b]) sum += i_bit[s][b];
        return sum;
    endfunction

    // Fine current: (vtune - Vgs) / R_deg above the knee, rounded off below it
    function automatic real fine_ua(input int s);
        return v_knee_f[s] / r_deg[s] * $ln(1.0 + $exp((vtune - v_gs[s]) / v_knee_f[s])) * 1.0e3;
    endfunction

    // Swing: dV = R_sw (I_swing + I_f)
    function automatic real swing_v(input int s);
        return r_sw[s] * (i_swing[s] + fine_ua(s)) * 1.0e-3;
    endfunction

    // Period of one set: the ramp, dV less the pair's overdrive at the tail current, over
    // that current, plus the switching time. The pair regenerates more slowly as the swing
    // shrinks against its overdrive, which the last term carries.
    // The ramp is not clamped at zero. The fit takes the terms as they stand, and at ss, 85 C
    // it puts k_pair sqrt(I) above dV at code 31, vtune 0.5 V, where a clamp read 17% slow.
    function automatic real set_period_ns(input int s);
        real tail;
        real swing;
        real period;
        tail   = tail_ua(s);
        swing  = swing_v(s);
        period = c_ramp[s] * (swing - k_pair[s] * $sqrt(tail)) / tail + t_sw[s]
                 + q_regen[s] / (swing * $sqrt(tail));
        if (!(period > 0.0))
            $fatal(1, "porvex_model: period %f ns of set %0d at code %0d, vtune %f V", period, s, code, vtune);
        return period;
    endfunction

    // INTERPOLATION
    // The period is linear between the table's own point and the end on the side asked for,
    // and carries on along the same line past an end or where one side has none.
    function automatic real along(input real x, input real x0, input real own,
                                  input int below, input int above, input bit by_temp);
        int  side;
        real x_end;
        if (x == x0) return own;
        if (x < x0 && present[below])  side = below;
        else if (present[above])       side = above;
        else if (present[below])       side = below;
        else $fatal(1, "porvex_model: the table has no %s end, and %s is away from its own %.2f",
                    by_temp ? "temperature" : "supply", by_temp ? "temp" : "vdd", x0);
        x_end = by_temp ? set_temp[side] : set_vdd[side];
        return own + (set_period_ns(side) - own) * (x - x0) / (x_end - x0);
    endfunction

    // The supply ends are taken at the table's own temperature, so the supply enters as a
    // ratio on the period found along the temperature.
    function automatic real period_ns();
        real own;
        own = set_period_ns(OWN);
        return along(temp, temp0, own, COLD, HOT, 1'b1) * along(vdd, vdd0, own, LOW, HIGH, 1'b0) / own;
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
