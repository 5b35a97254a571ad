Porvex frequency at both ends of the code range, vtune 0.9 V
.include spice/porvex.spice
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=5n vtune=0.9
.include bench/frame.spice

* CODE LINES, PRESCALER STOPPED AS AFTER CALIBRATION
Vcode4 cal_code4 0 pwl(0 0)
Vcode3 cal_code3 0 pwl(0 0)
Vcode2 cal_code2 0 pwl(0 0)
Vcode1 cal_code1 0 pwl(0 0)
Vcode0 cal_code0 0 pwl(0 0)
Vdone cal_done 0 {vdd}
Vdiv_en cal_div_en 0 0

.csparam vsup={vdd}
.csparam t_en={t_en}
.control
save v(clk_ff) i(vdd)
* A 40 ps step moved f(0) and f(31) by at most 0.4% against 20 ps (tune bench, tt and ff_hot)
set tran_step = 40p
set codes = ( 0 31 )
set tunes = ( 0.9 0.9 )
source bench/frequency.ngs
echo "f_code0_mhz = $freqs[1]"
echo "f_code31_mhz = $freqs[2]"
echo "duty_code0_pct = $duties[1]"
echo "duty_code31_pct = $duties[2]"
.endc
.end
