Frequency script on three settings in one run, each timed after its own change
* expect f_first 380 0.1
* expect f_second 618.7 0.2
* expect f_third 537 0.1
* expect duty_third 50 0.3
.param law_base=380 law_slope=7.7 law_tune=-200 law_tune2=0 law_duty=0.5 law_link=1
.include tests/cases/standin_osc.inc
.control
save v(clk_ff) i(vdd)
set codes = ( 0 31 10 )
set tunes = ( 0.9 0.9 0.5 )
source bench/frequency.ngs
echo "f_first = $freqs[1]"
echo "f_second = $freqs[2]"
echo "f_third = $freqs[3]"
echo "duty_third = $duties[3]"
.endc
.end
