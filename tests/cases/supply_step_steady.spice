Supply-step script on a steady clock must report no excursion
* expect step_excursion_pct 0 0.05
* expect f_before_step_mhz 500 0.5
Bfrequency control 0 v = 500e6 * 1
Bintegrate 0 phase i = v(control) * 1e-12
Cintegrate phase 0 1p
Bclock clk_ff 0 v = 0.9 + 0.9 * tanh(20 * sin(2 * pi * v(phase)))
.csparam vsup=1.8
.csparam t_step=90n
.csparam t_fall=130n
.control
tran 5p 150n
source bench/supply_step.ngs
.endc
.end
