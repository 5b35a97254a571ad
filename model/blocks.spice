* DAC, V-to-I, core and buffer of Porvex with their bias, code drivers and loads, as the
* model's characterisation runs them. The deck includes the cells and the kit's logic cells,
* and sets en_start (the enable level at the DC point), t_en and vtune.

.option klu

* SUPPLY, BIAS, ENABLE, FINE TUNE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 {en_start} {t_en} {en_start} {t_en + 1n} {vdd})
Ren en_source en 50
Vfine fine_source 0 pwl(0 {vtune})
Rfine fine_source vtune 1k

* CODE DRIVERS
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

* BLOCKS
* Vtail_meter reads the DAC's tail current into the core and Vfine_meter the V-to-I's
* current out of the swing resistor.
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail_dac iswing ibuf porvex_dac
Vtail_meter itail_dac itail 0
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Vfine_meter swing swing_vtoi 0
Xvtoi vdd 0 en vtune swing_vtoi porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_ff clk_pre porvex_buf

* CLOCK LOAD
* The pi and four flop clock pins as their 27 fF, the prescaler's input as its 8 fF, as in the
* steps bench. The flops themselves made the fit run about 30% longer, for frequencies within 0.01%.
Cclock clk_ff 0 27f
Cprescaler clk_pre 0 8f
