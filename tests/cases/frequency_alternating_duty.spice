Frequency script on a clock alternating between 40% and 60% duty, the other way round
* expect freq_mhz 526 0.1
* expect duty_pct 50 0.3
* expect duty_low_pct 40 0.3
* expect duty_high_pct 60 0.3
.param law_base=380 law_slope=7.3 law_tune=0 law_tune2=0 law_duty=0.5 law_link=1e12
.include tests/cases/standin_osc.inc

* ALTERNATING CLOCK
* As in duty_alternating.spice with the sign of m turned, so the periods swap places
Bmodulation modulation 0 v = -tanh(20 * cos(pi * (v(phase) - 0.3)))
Balternating alternating 0 v = 0.9 + 0.9 * tanh(20 * (sin(2 * pi * (v(phase) + 0.25 - (0.5 + 0.1 * v(modulation)) / 2))
+ - cos(pi * (0.5 + 0.1 * v(modulation)))))
Ralternating alternating clk_ff 1
.control
save v(clk_ff) i(vdd) v(modulation)
set codes = ( 20 )
set tunes = ( 0.9 )
source bench/frequency.ngs
echo "freq_mhz = $freq"
echo "duty_pct = $duty"
echo "duty_low_pct = $duty_low"
echo "duty_high_pct = $duty_high"
.endc
.end
