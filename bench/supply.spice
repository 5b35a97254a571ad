Porvex 20 mV supply step while running, then enable fall, at code 16
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* SUPPLY, BIAS, ENABLE, FINE TUNE
.param t_en=5n t_step=115n t_fall=150n t_stop=170n
Vdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step + 1n} {vdd + 0.02})
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd} {t_fall} {vdd} {t_fall + 1n} 0)
Ren en_source en 50
Vfine fine_source 0 0.9
Rfine fine_source vtune 1k

* CODE 16
Vcode4 cal_code4 0 {vdd}
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 0 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 0 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 0 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* BLOCKS
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_ff clk_pre porvex_buf
Cclock clk_ff 0 27f
Cprescaler clk_pre 0 8f

.csparam vsup={vdd}
.csparam t_step={t_step}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.control
save v(clk_ff) v(vbp)
tran 40p $&t_stop
source bench/supply_step.ngs
source bench/enable_fall.ngs
.endc
.end
