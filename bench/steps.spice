Porvex code steps, all 32 codes in one transient
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* SUPPLY, BIAS, ENABLE, FINE TUNE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Ren en_source en 50
Vfine fine_source 0 0.9
Rfine fine_source vtune 1k

* CODE RAMP
* Code k is held from t_start + k t_code for t_code, counting up from 0. Four periods from
* 16 ns after each change give steps within 0.03 points of six periods from 22 ns.
.param t_start=70n t_code=30n t_settle=16n periods=4
Vcode0 cal_code0 0 pulse(0 {vdd} {t_start + t_code} 1n 1n {t_code - 1n} {2 * t_code})
Vcode1 cal_code1 0 pulse(0 {vdd} {t_start + 2 * t_code} 1n 1n {2 * t_code - 1n} {4 * t_code})
Vcode2 cal_code2 0 pulse(0 {vdd} {t_start + 4 * t_code} 1n 1n {4 * t_code - 1n} {8 * t_code})
Vcode3 cal_code3 0 pulse(0 {vdd} {t_start + 8 * t_code} 1n 1n {8 * t_code - 1n} {16 * t_code})
Vcode4 cal_code4 0 pulse(0 {vdd} {t_start + 16 * t_code} 1n 1n {16 * t_code - 1n} {32 * t_code})
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* DAC, V-TO-I AND CORE
* The buffer is the core's load and the clock pick-off. Its outputs carry their loads as
* capacitance: the pi and four flop clock pins on clk (27 fF), the prescaler input on clk_pre.
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_ff clk_pre porvex_buf
Cclock clk_ff 0 27f
Cprescaler clk_pre 0 8f

.csparam vsup={vdd}
.csparam t_start={t_start}
.csparam t_code={t_code}
.csparam t_settle={t_settle}
.csparam periods={periods}
.control
save v(clk_ff)
let t_stop = t_start + 32 * t_code
* A 40 ps step moves the steps by under 0.02 points against a 20 ps run at half the time
tran 40p $&t_stop
source bench/steps.ngs
.endc
.end
