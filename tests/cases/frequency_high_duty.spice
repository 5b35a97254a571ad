Frequency script on a known 60% clock at another code and fine tune
* expect freq_mhz 396.5 0.1
* expect duty_pct 60 0.3
* expect duty_low_pct 60 0.3
* expect duty_high_pct 60 0.3
.param law_base=380 law_slope=7.3 law_tune=-50 law_tune2=0 law_duty=0.6 law_link=1
.include tests/cases/standin_osc.inc
.control
save v(clk_ff) i(vdd)
set codes = ( 5 )
set tunes = ( 1.3 )
source bench/frequency.ngs
echo "freq_mhz = $freq"
echo "duty_pct = $duty"
echo "duty_low_pct = $duty_low"
echo "duty_high_pct = $duty_high"
.endc
.end
