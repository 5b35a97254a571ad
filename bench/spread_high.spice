Porvex frequency at code 31, vtune 0.9 V, for the spread under mismatch
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* SUPPLY, BIAS, ENABLE, FINE TUNE
.param t_en=5n code=31
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Ren en_source en 50
Vfine fine_source 0 pwl(0 0.9)
Rfine fine_source vtune 1k

* CODE LINES
Vcode4 cal_code4 0 pwl(0 0)
Vcode3 cal_code3 0 pwl(0 0)
Vcode2 cal_code2 0 pwl(0 0)
Vcode1 cal_code1 0 pwl(0 0)
Vcode0 cal_code0 0 pwl(0 0)
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* DAC, V-TO-I, CORE AND BUFFER
* The buffer's outputs carry their loads as capacitance, as in the steps bench
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_ff clk_pre porvex_buf
Cclock clk_ff 0 27f
Cprescaler clk_pre 0 8f

.csparam vsup={vdd}
.csparam t_en={t_en}
.csparam code={code}
.control
save v(clk_ff) i(vdd)
set codes = ( $&code )
set tunes = ( 0.9 )
set tran_step = 40p
source bench/frequency.ngs
echo "f_mhz = $freq"
.endc
.end
