Frequency script on a stopped clock and then a running one, in one deck
* expect freq_stopped 0 0
* expect freq_running 526 0.1
* expect freq_slowest 240 0.1
.param law_base=380 law_slope=7.3 law_tune=0 law_tune2=0 law_duty=0.5 law_link=1e12
.include tests/cases/standin_osc.inc
.control
save v(clk_ff) i(vdd)
set codes = ( 20 )
set tunes = ( 0.9 )
source bench/frequency.ngs
set stopped = $freq
alter rlink resistance = 1
source bench/frequency.ngs
set running = $freq
alterparam law_base = 240
alterparam law_slope = 0
reset
alter rlink resistance = 1
source bench/frequency.ngs
echo "freq_stopped = $stopped"
echo "freq_running = $running"
echo "freq_slowest = $freq"
.endc
.end
