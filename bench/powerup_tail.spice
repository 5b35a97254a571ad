Porvex DAC powered up with en high, against a copy settled from the DC point
.include spice/porvex_dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* SUPPLY, BIAS AND ENABLE
* As in the powerup bench. With the reference from 150 ns and rst_n released at 100 ns, the
* search's first counting window opens at 270.5 ns and each trial takes 440 ns.
.param t_up=50n t_open=270.5n t_period=40n
Vdd vdd 0 pwl(0 0 {t_up} {vdd})
Ibias vdd ibias pwl(0 0 {t_up} 20u)
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 {t_up} {vdd})
Ren en_source en 50

* CODE LINES
* The search's trials 10000, 01000, 01100, 01110 and 01101 at its reference edges, through the
* logic's output cells
.param t_start={t_open - t_period} t_trial={11 * t_period}
Vcode4 cal_code4 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + t_trial} {vdd} {t_start + t_trial + 1n} 0)
Vcode3 cal_code3 0 pwl(0 0 {t_start + t_trial} 0 {t_start + t_trial + 1n} {vdd})
Vcode2 cal_code2 0 pwl(0 0 {t_start + 2 * t_trial} 0 {t_start + 2 * t_trial + 1n} {vdd})
Vcode1 cal_code1 0 pwl(0 0 {t_start + 3 * t_trial} 0 {t_start + 3 * t_trial + 1n} {vdd}
+ {t_start + 4 * t_trial} {vdd} {t_start + 4 * t_trial + 1n} 0)
Vcode0 cal_code0 0 pwl(0 0 {t_start + 4 * t_trial} 0 {t_start + 4 * t_trial + 1n} {vdd})
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* DAC
* Vtail senses the tail current into a copy of the core's tail diode. The swing and buffer
* outputs feed copies of their input diodes.
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail_dac iswing ibuf porvex_dac
Vtail itail_dac itail 0
Xtail itail itail 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswing0 iswing iswing 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswing1 iswing iswing 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuf ibuf ibuf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SETTLED COPY
* A second DAC on its own supply and bias, enabled from the DC point, follows the same code
* lines, so its tail current is the settled value at every trial.
Vdd_copy vdd_copy 0 {vdd}
Ibias_copy vdd_copy ibias_copy 20u
Rbias_copy vdd_copy ibias_copy 1meg
Cbias_copy vdd_copy ibias_copy 1p
Xdac_copy vdd_copy 0 vdd_copy ibias_copy code4 code3 code2 code1 code0 itail_copy_dac iswing_copy
+ ibuf_copy porvex_dac
Vtail_copy itail_copy_dac itail_copy 0
Xtail_copy itail_copy itail_copy 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswing_copy0 iswing_copy iswing_copy 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xswing_copy1 iswing_copy iswing_copy 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbuf_copy ibuf_copy ibuf_copy 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.csparam t_open={t_open}
.csparam t_period={t_period}
.control
save i(vtail) i(vtail_copy)
* Through done at 2.43 us and the 100 ns that the powerup bench times after it. A 1 ns step
* rings in the sensed current from step to step, which the period averages remove.
tran 1n 2.57u
source bench/powerup_tail.ngs
.endc
.end
