* DAC, V-to-I, core and the buffer with its duty loop broken at the filter inputs. The deck
* includes the cells, the open buffer and the kit's logic cells, and sets code.

.option klu

* SUPPLY, BIAS, ENABLE, FINE TUNE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 5n 0 6n {vdd})
Ren en_source en 50
Vfine fine_source 0 0.9
Rfine fine_source vtune 1k

* CODE DRIVERS
Vcode4 cal_code4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vcode3 cal_code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode2 cal_code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode1 cal_code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode0 cal_code0 0 {vdd * (code - 2 * floor(code / 2))}
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* BLOCKS
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
* The loop's drive nodes are clk (drive_p) and clk_b (drive_n). Their gates drive the filter's
* 200 kOhm inputs with a few kOhm at most, so the voltage return ratio is the loop gain.
Xbuf vdd 0 en outp outn ibuf drive_p clk_pre drive_n load_p load_n porvex_buf_open

* CLOCK LOAD
* The pi and four flop clock pins as their 27 fF, the prescaler input as its 8 fF
Cclock drive_p 0 27f
Cprescaler clk_pre 0 8f

* PROBES
* The tones start 45 ns after en. VBP is then within about 1% of its settled value, and the
* window's Hann shape takes out the rest of its drift.
.param t_tones=50n
.include bench/duty_loop_probe.spice
