Decision script on 470 MHz with a search that never leaves idle must fail
* expect decision_taken 0 0
* expect decision_margin_pct -100 0
.param code4_end=1.8 code3_end=0 prescaler_factor=1000000
Vcontrol control 0 470
.include tests/cases/decision_standin.inc
.control
save v(clk_ff) v(ref_clk) v(code4) v(code3) v(div_clk)
tran 5p 620n
source bench/decision.ngs
.endc
.end
