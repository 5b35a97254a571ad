Decision script on 470 MHz with bit 4 kept, a right decision
* expect f_window_mhz 470 0.1
* expect bit4_kept 1 0
* expect decision_taken 1 0
* expect prescaler_rises 37.6 1
* expect decision_margin_pct 8.5 0.03
.param code4_end=1.8 code3_end=1.8 prescaler_factor=4
Vcontrol control 0 470
.include tests/cases/decision_standin.inc
.control
save v(clk_ff) v(ref_clk) v(code4) v(code3) v(div_clk)
tran 5p 620n
source bench/decision.ngs
.endc
.end
