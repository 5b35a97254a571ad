Code search on a clock whose duty alternates between 60% and 40% from period to period
* expect nearest_code 16 0
* expect duty_pct 50 0.3
* expect duty_min_pct 40 0.3
* expect duty_max_pct 60 0.3
.param law_base=380 law_slope=7.7 law_tune=0 law_tune2=0 law_duty=0.5 law_link=1e12
.include tests/cases/standin_osc.inc

* ALTERNATING CLOCK
* Rises at whole cycles of the stand-in's phase and falls after 0.5 + 0.1 m cycles, where m
* changes sign at 0.8 of each cycle, so every other period is 60% high and the rest 40%.
Bmodulation modulation 0 v = tanh(20 * cos(pi * (v(phase) - 0.3)))
Balternating alternating 0 v = 0.9 + 0.9 * tanh(20 * (sin(2 * pi * (v(phase) + 0.25 - (0.5 + 0.1 * v(modulation)) / 2))
+ - cos(pi * (0.5 + 0.1 * v(modulation)))))
Ralternating alternating clk_ff 1
.control
save v(clk_ff) i(vdd)
source bench/nearest.ngs
echo "nearest_code = $nearest"
echo "duty_pct = $duty_nearest"
echo "duty_min_pct = $duty_low_nearest"
echo "duty_max_pct = $duty_high_nearest"
.endc
.end
