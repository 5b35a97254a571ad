Fine-tune range with the gain rising
* expect nearest_code 16 0
* expect above_pct 11.1288 0.06
* expect below_pct 4.7695 0.06
.param law_base=380 law_slope=7.7 law_tune=100 law_tune2=100 law_duty=0.5 law_link=1
.include tests/cases/standin_osc.inc
.control
save v(clk_ff) i(vdd)
source bench/nearest.ngs
source bench/tune_range.ngs
echo "nearest_code = $nearest"
echo "above_pct = $above_pct"
echo "below_pct = $below_pct"
.endc
.end
