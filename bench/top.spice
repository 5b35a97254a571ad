Porvex whole circuit with its calibration logic, from enable through the first decision
.include spice/porvex.spice
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=12n vtune=0.9
.include bench/frame.spice

* REFERENCE AND RESET
* 25 MHz through 50 Ohm, edges at 20 ns + 40 ns k. rst_n falls after the DC point and rises
* again before en, because the verilated logic acts on the edge of its asynchronous reset and
* a reset already low at time zero would leave the code at 00000.
Vref ref_source 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
Rref ref_source ref_clk 50
Vrst rst_source 0 pwl(0 {vdd} 1n {vdd} 2n 0 5n 0 6n {vdd})
Rrst rst_source rst_n 50

* LOGIC INPUT CELLS
Xin_ref ref_clk 0 0 vdd vdd ref_logic sky130_fd_sc_hd__buf_2
Xin_en en 0 0 vdd vdd en_logic sky130_fd_sc_hd__buf_2
Xin_rst rst_n 0 0 vdd vdd rst_logic sky130_fd_sc_hd__buf_2

* CALIBRATION LOGIC
Ain [rst_logic ref_logic en_logic div_logic] [d_rst d_ref d_en d_div] logic_in
Acal [d_rst d_ref d_en d_div] [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_div_en] logic
Aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_div_en]
+ [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_done cal_div_en] logic_out
.model logic d_cosim simulation="$ROOT/build/cosim/porvex_cal_cosim.so"
.model logic_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=20p fall_delay=20p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.csparam vsup={vdd}
.csparam t_en={t_en}
.control
save v(clk_ff) v(ref_clk) v(code4) v(code3) v(div_clk)
if $?demo_data
  save v(xporvex.outp) v(xporvex.outn) v(done) v(en)
end
* The run ends 10 ns after the decision edge. A 40 ps step moved f_window by 0.08% and the
* margin by 0.09 points against 20 ps (tt) at 80% of the time.
tran 40p 550n
source bench/decision.ngs

if $?demo_data
  wrdata $demo_data v(xporvex.outp) v(xporvex.outn) v(clk_ff) v(div_clk) v(code4) v(code3) v(done) v(en) v(ref_clk)
end
.endc
.end
