Porvex supply ripple at code 16, ac from vdd to the tail current
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* SUPPLY, BIAS, ENABLE, FINE TUNE
* The bias source keeps its 1 pF to vdd, the path that the ripple takes into the bias pin.
Vdd vdd 0 {vdd} ac 1
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 {vdd}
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
* Vtail senses the tail current between the DAC and the core's tail diode
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail_dac iswing ibuf porvex_dac
Vtail itail_dac itail 0
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_ff clk_pre porvex_buf
Cclock clk_ff 0 27f
Cprescaler clk_pre 0 8f

.control
source bench/supply_ac.ngs
.endc
.end
