* Stand-in for the whole circuit around the first decision: a clock at the frequency on node
* control, a prescaler dividing it by prescaler_factor, the reference, and code4 and code3 as
* the logic drives them, changing at the decision edge (580 ns with en at 50 ns).
Vref ref_clk 0 pulse(0 1.8 20n 1n 1n 19n 40n)
Vcode4 code4 0 pwl(0 1.8 580n 1.8 581n {code4_end})
Vcode3 code3 0 pwl(0 0 580n 0 581n {code3_end})
Aosc control clock_digital oscillator
.model oscillator d_osc(cntl_array=[0 2000] freq_array=[1e3 2e9] duty_cycle=0.5 init_phase=0.3
+ rise_delay=1e-12 fall_delay=1e-12)
Aout [clock_digital] [clk_ff] clock_out
Adivider clock_digital divided prescaler
.model prescaler d_fdiv(div_factor={prescaler_factor} high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
Adiv [divided] [div_clk] clock_out
.model clock_out dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.csparam vsup=1.8
.csparam t_en=50n
