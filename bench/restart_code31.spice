Porvex re-enable after en lows of 2 to 100 ns while running, at code 31
.include spice/porvex.spice
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include spice/porvex_div4.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param t_en=5n vtune=0.9
.include bench/frame.spice

* CODE 31 HELD, PRESCALER OFF
* The two ends of the code range run as two benches, so that neither run is longer than 3 X
Vcode4 cal_code4 0 {vdd}
Vcode3 cal_code3 0 {vdd}
Vcode2 cal_code2 0 {vdd}
Vcode1 cal_code1 0 {vdd}
Vcode0 cal_code0 0 {vdd}
Vdone cal_done 0 0
Vdiv_en cal_div_en 0 0

.csparam vsup={vdd}
.csparam t_en={t_en}
.csparam t_run=100n
.control
set lows = ( 2 4 8 14 30 100 )
source bench/restart.ngs
echo "t90_ns = $t90_worst"
.endc
.end
