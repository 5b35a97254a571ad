Step script on a clock that rises by a fixed 7.7 MHz a code
* expect min_step_pct 1.2602 0.01
* expect max_step_pct 2.0263 0.01
* expect f_code0_mhz 380.00 0.2
* expect f_code31_mhz 618.70 0.2
* expect f_code16_mhz 503.20 0.2
* expect duty_code 16 0
* expect duty_pct 50 0.3
.param law_base=380 law_slope=7.7 t_start=100n t_code=60n t_settle=22n periods=6
Vcode0 cal_code0 0 pulse(0 1.8 {t_start + t_code} 1n 1n {t_code - 1n} {2 * t_code})
Vcode1 cal_code1 0 pulse(0 1.8 {t_start + 2 * t_code} 1n 1n {2 * t_code - 1n} {4 * t_code})
Vcode2 cal_code2 0 pulse(0 1.8 {t_start + 4 * t_code} 1n 1n {4 * t_code - 1n} {8 * t_code})
Vcode3 cal_code3 0 pulse(0 1.8 {t_start + 8 * t_code} 1n 1n {8 * t_code - 1n} {16 * t_code})
Vcode4 cal_code4 0 pulse(0 1.8 {t_start + 16 * t_code} 1n 1n {16 * t_code - 1n} {32 * t_code})
Bcontrol control 0 v = law_base + law_slope * (16 * v(cal_code4) + 8 * v(cal_code3) + 4 * v(cal_code2)
+ + 2 * v(cal_code1) + v(cal_code0)) / 1.8
Aosc control clock_digital oscillator
.model oscillator d_osc(cntl_array=[0 2000] freq_array=[1e3 2e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
Aout [clock_digital] [clk_ff] clock_out
.model clock_out dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.csparam vsup=1.8
.csparam t_start={t_start}
.csparam t_code={t_code}
.csparam t_settle={t_settle}
.csparam periods={periods}
.control
save v(clk_ff)
let t_stop = t_start + 32 * t_code
tran 5p $&t_stop
source bench/steps.ngs
.endc
.end
