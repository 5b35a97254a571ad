* Sources and loads shared by the whole-circuit benches. The deck includes the blocks
* and sets t_en and vtune.

* SOLVER
* KLU runs these transients about 30% faster than the default sparse solver
.option klu

* SUPPLY AND BIAS
* The bias source is a 20 uA mirror output with 1 MOhm and 1 pF of its own
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p

* ENABLE AND FINE TUNE
Ven en_source 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Ren en_source en 50
Vfine fine_source 0 pwl(0 {vtune})
Rfine fine_source vtune 1k

* PORVEX
Xporvex vdd 0 en ibias vtune clk_out div_clk cal_code4 cal_code3 cal_code2 cal_code1 cal_code0
+ cal_done cal_div_en code4 code3 code2 code1 code0 done porvex

* CLOCK LOAD
* 100 um of met2 as a pi, then four flop clock pins
Cpi1 clk_out 0 10f
Rpi clk_out clk_ff 90
Cpi2 clk_ff 0 10f
Xff1 clk_ff 0 0 0 vdd vdd ff_q1 sky130_fd_sc_hd__dfxtp_1
Xff2 clk_ff 0 0 0 vdd vdd ff_q2 sky130_fd_sc_hd__dfxtp_1
Xff3 clk_ff 0 0 0 vdd vdd ff_q3 sky130_fd_sc_hd__dfxtp_1
Xff4 clk_ff 0 0 0 vdd vdd ff_q4 sky130_fd_sc_hd__dfxtp_1

* PRESCALER LOAD
Xdiv_load div_clk 0 0 vdd vdd div_logic sky130_fd_sc_hd__buf_2
