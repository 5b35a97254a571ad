Porvex period at code 16, vtune 0.9 V
.include spice/porvex.spice
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=20n vtune=0.9
.include bench/frame.spice

* CODE LINES, PRESCALER OFF
Vcode4 cal_code4 0 pwl(0 0)
Vcode3 cal_code3 0 pwl(0 0)
Vcode2 cal_code2 0 pwl(0 0)
Vcode1 cal_code1 0 pwl(0 0)
Vcode0 cal_code0 0 pwl(0 0)
Vdone cal_done 0 0
Vdiv_en cal_div_en 0 0

.csparam vsup={vdd}
.csparam t_en={t_en}
.control
save v(clk_ff) i(vdd)
set codes = ( 16 )
set tunes = ( 0.9 )
source bench/frequency.ngs
echo "freq16_mhz = $freq"
.endc
.end
