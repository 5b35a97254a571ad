Porvex power-up with en high, through the whole search
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* SUPPLY, BIAS AND ENABLE
* vdd, the bias source and en rise together, because a real bias source rises with its own
* supply, and en is tied high. rst_n is released 50 ns after vdd is up and ref_clk runs from
* 150 ns.
.param t_up=50n t_reset=100n t_ref=150n
Vdd vdd 0 pwl(0 0 {t_up} {vdd})
Ibias vdd ibias pwl(0 0 {t_up} 20u)
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 {t_up} {vdd})
Ren en_source en 50
Vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
Rrst rst_source rst_n 50
Vref ref_source 0 pulse(0 {vdd} {t_ref} 1n 1n 19n 40n)
Rref ref_source ref_clk 50
Vfine fine_source 0 0.9
Rfine fine_source vtune 1k

* ANALOG BLOCKS
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_out clk_pre porvex_buf
Xdiv vdd 0 div_en clk_pre div_clk porvex_div4

* CLOCK AND PRESCALER LOADS
Cpi1 clk_out 0 10f
Rpi clk_out clk_ff 90
Cpi2 clk_ff 0 10f
Xff1 clk_ff 0 0 0 vdd vdd ff_q1 sky130_fd_sc_hd__dfxtp_1
Xff2 clk_ff 0 0 0 vdd vdd ff_q2 sky130_fd_sc_hd__dfxtp_1
Xff3 clk_ff 0 0 0 vdd vdd ff_q3 sky130_fd_sc_hd__dfxtp_1
Xff4 clk_ff 0 0 0 vdd vdd ff_q4 sky130_fd_sc_hd__dfxtp_1
Xdiv_load div_clk 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2

* CALIBRATION LOGIC
Xin_ref ref_clk 0 0 vdd vdd ref_logic sky130_fd_sc_hd__buf_2
Xin_en en 0 0 vdd vdd en_logic sky130_fd_sc_hd__buf_2
Xin_rst rst_n 0 0 vdd vdd rst_logic sky130_fd_sc_hd__buf_2
Ain [rst_logic ref_logic en_logic div_logic] [d_rst d_ref d_en d_div] logic_in
Acal [d_rst d_ref d_en d_div] [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_div_en] logic
Aout [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_div_en]
+ [cal_code4 cal_code3 cal_code2 cal_code1 cal_code0 cal_done cal_div_en] logic_out
.model logic d_cosim simulation="$ROOT/build/cosim/porvex_cal_cosim.so"
.model logic_in adc_bridge(in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=20p fall_delay=20p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xdrvd cal_done 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
Xdrve cal_div_en 0 0 vdd vdd div_en sky130_fd_sc_hd__buf_2
Cw4 code4 0 15f
Cw3 code3 0 15f
Cw2 code2 0 15f
Cw1 code1 0 15f
Cw0 code0 0 15f
Cwd done 0 15f
Cwe div_en 0 10f

.csparam vsup={vdd}
.csparam t_reset={t_reset}
.control
save v(clk_ff) v(ref_clk) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
* done rises about 2.28 us after the first reference rise, and the clock is timed for 100 ns
* after it. An 80 ps step ended the search one code higher at tt, 2% apart from 40 ps.
tran 40p 2.57u
source bench/powerup.ngs
.endc
.end
