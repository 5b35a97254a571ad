Porvex fine-tune range and duty cycle at the code nearest 500 MHz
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
* A 40 ps step moved the frequencies by at most 0.4% and the fine-tune reach by at most 0.06
* points against 20 ps (tt and ff_hot)
set tran_step = 40p
source bench/nearest.ngs
source bench/tune_range.ngs

echo "above_pct = $above_pct"
echo "below_pct = $below_pct"
echo "duty_pct = $duty_nearest"
echo "duty_min_pct = $duty_low_nearest"
echo "duty_max_pct = $duty_high_nearest"
echo "nearest_code = $nearest"
echo "f_nearest_mhz = $f_nearest"
echo "f_code0_mhz = $f_code0"
echo "f_code31_mhz = $f_code31"
echo "f_tune05_mhz = $f_low_tune"
echo "f_tune13_mhz = $f_high_tune"
.endc
.end
