Frequency script on a known 40% clock
* expect freq_mhz 526 0.1
* expect duty_pct 40 0.3
* expect duty_low_pct 40 0.3
* expect duty_high_pct 40 0.3
* expect supply_mw 1.8 0.01
.param law_base=380 law_slope=7.3 law_tune=0 law_tune2=0 law_duty=0.4 law_link=1
.include tests/cases/standin_osc.inc
.control
save v(clk_ff) i(vdd)
set codes = ( 20 )
set tunes = ( 0.9 )
source bench/frequency.ngs
echo "freq_mhz = $freq"
echo "duty_pct = $duty"
echo "duty_low_pct = $duty_low"
echo "duty_high_pct = $duty_high"
echo "supply_mw = $supply"
.endc
.end
