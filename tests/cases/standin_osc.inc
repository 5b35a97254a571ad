* Stand-in clock source for the measurement tests. The frequency in MHz is law_base +
* law_slope * code + law_tune * (vtune - 0.9) + law_tune2 * (vtune - 0.9)^2, read from the code lines as a bench drives them.
* law_link is the resistance from the oscillator to clk_ff.
Vdd vdd 0 1.8
Rsupply vdd 0 1.8k
Vcode4 cal_code4 0 pwl(0 0)
Vcode3 cal_code3 0 pwl(0 0)
Vcode2 cal_code2 0 pwl(0 0)
Vcode1 cal_code1 0 pwl(0 0)
Vcode0 cal_code0 0 pwl(0 0)
Vfine vtune 0 pwl(0 0.9)
Bcontrol control 0 v = law_base + law_slope * (16 * v(cal_code4) + 8 * v(cal_code3) + 4 * v(cal_code2)
+ + 2 * v(cal_code1) + v(cal_code0)) / 1.8 + law_tune * (v(vtune) - 0.9) + law_tune2 * (v(vtune) - 0.9)^2
* Phase in cycles integrates the frequency from time zero, so every transient starts afresh
Bintegrate 0 phase i = (time > 0) * v(control) * 1e-6
Cintegrate phase 0 1p
Rintegrate phase 0 1e12
Bclock clock_raw 0 v = 0.9 + 0.9 * tanh(20 * (sin(2 * pi * v(phase)) - cos(pi * law_duty)))
Rlink clock_raw clk_ff {law_link}
Rhold clk_ff 0 1meg
.csparam vsup=1.8
.csparam t_en=50n
