Frequency script on a clock too slow for eight periods in the window reports a stopped oscillator
* expect freq_mhz 0 0
.param law_base=100 law_slope=0 law_tune=0 law_tune2=0 law_duty=0.5 law_link=1
.include tests/cases/standin_osc.inc
.control
save v(clk_ff) i(vdd)
set codes = ( 0 )
set tunes = ( 0.9 )
source bench/frequency.ngs
echo "freq_mhz = $freq"
.endc
.end
