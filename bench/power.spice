Porvex supply power at 500 MHz
.include spice/porvex.spice
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=5n vtune=0.9
.include bench/frame.spice

* CODE LINES, PRESCALER RUNNING
Vcode4 cal_code4 0 pwl(0 0)
Vcode3 cal_code3 0 pwl(0 0)
Vcode2 cal_code2 0 pwl(0 0)
Vcode1 cal_code1 0 pwl(0 0)
Vcode0 cal_code0 0 pwl(0 0)
Vdone cal_done 0 0
Vdiv_en cal_div_en 0 {vdd}

.csparam vsup={vdd}
.csparam t_en={t_en}
.control
save v(clk_ff) i(vdd)
* A 40 ps step moved the frequencies by at most 0.4% against 20 ps (tune bench, tt and ff_hot)
* and the power at 500 MHz by 0.3% (tt)
set tran_step = 40p
source bench/nearest.ngs

* FINE-TUNE TRIM
* The fine-tune ends at the nearest code in one run, then vtune interpolated to 500 MHz on
* whichever half of the curve brackets it, timed once more
set codes = ( $nearest $nearest )
set tunes = ( 0.5 1.3 )
set settle_ns = 16
source bench/frequency.ngs
unset settle_ns
let tune_points = vector(3)
let freq_points = vector(3)
let tune_points[0] = 0.5
let tune_points[1] = 0.9
let tune_points[2] = 1.3
let freq_points[0] = $freqs[1]
let freq_points[1] = $f_nearest
let freq_points[2] = $freqs[2]
let side = 0
if (freq_points[1] - 500) * (freq_points[0] - 500) gt 0
  let side = 1
end
let tune_new = tune_points[side] + (500 - freq_points[side]) * (tune_points[side + 1] - tune_points[side]) / (freq_points[side + 1] - freq_points[side])
if tune_new lt 0.5
  let tune_new = 0.5
end
if tune_new gt 1.3
  let tune_new = 1.3
end
set codes = ( $nearest )
set tunes = ( $&tune_new )
source bench/frequency.ngs
set tune = $&tune_new

echo "power_mw = $supply"
echo "f_power_mhz = $freq"
echo "vtune_trim = $tune"
echo "nearest_code = $nearest"
.endc
.end
