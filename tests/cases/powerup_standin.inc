* Stand-in for a search from power-up: the reference from 20 ns, done at t_done with code
* 10011, a clock at f_before and then f_after (MHz) that stops at t_stop_clock, and two tail
* currents. The main one departs by bump_one (a fraction) over the reference period from
* 180.5 ns and by bump_two over the one from 260.5 ns, and is half its value before 100 ns.
* rst_n is released at 10 ns, so the first counting window opens at 140.5 ns.
Vref ref_clk 0 pulse(0 1.8 20n 1n 1n 19n 40n)
Vdone done 0 pwl(0 0 {t_done} 0 {t_done + 1n} 1.8)
Vcode4 code4 0 1.8
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 1.8
Vcode0 code0 0 1.8
Bfrequency control 0 v = (time < t_stop_clock) * (f_before + (f_after - f_before) * (time > t_done))
Bintegrate 0 phase i = (time > 0) * v(control) * 1e-6
Cintegrate phase 0 1p
Rintegrate phase 0 1e12
Bclock clk_ff 0 v = 0.9 + 0.9 * tanh(20 * sin(2 * pi * v(phase)))
Vtail tail 0 0
Btail 0 tail i = 38u * (1 - 0.5 * (time < 100n) + bump_one * (time > 180.5n) * (time < 220.5n)
+ + bump_two * (time > 260.5n) * (time < 300.5n))
Vtail_copy tail_copy 0 0
Itail_copy 0 tail_copy 38u
.csparam vsup=1.8
.csparam t_reset=10n
.csparam t_open=140.5n
.csparam t_period=40n
