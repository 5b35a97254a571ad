Porvex period jitter estimate from noise analyses at code 16
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY, BIAS, ENABLE, FINE TUNE
* KLU gives wrong noise results in this ngspice, so the deck keeps the default solver.
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en_source 0 pwl(0 0 5n 0 6n {vdd})
Ren en_source en 50
Vfine fine_source 0 dc 0.9 ac 1
Rfine fine_source vtune 1k

* CODE 16
* The search's reset code, within eight codes of the code nearest 500 MHz at every corner
Vcode4 cal_code4 0 {vdd}
Vcode3 cal_code3 0 0
Vcode2 cal_code2 0 0
Vcode1 cal_code1 0 0
Vcode0 cal_code0 0 0
Xdrv4 cal_code4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2

* BLOCKS
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail_dac iswing ibuf porvex_dac
Vtail_meter itail_dac itail 0
Xcore vdd 0 en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_ff clk_pre porvex_buf
Cclock clk_ff 0 27f
Cprescaler clk_pre 0 8f

* HOLDS
* Each hold is open (1 TOhm) in the transient and closed (1 Ohm) in the noise analysis that
* needs it. The hold resistors are noiseless, so every noise source is a device of Porvex.
* Vmeter_n carries the noise current of the srcn tail sink while srcn is held, and Hsink
* turns it into a voltage (1 V per A).
Vhold_n hold_n 0 0
Rhold_n hold_n meter_n 1e12 noisy=0
Vmeter_n meter_n xcore.srcn 0
Hsink sink_noise 0 Vmeter_n 1
Vhold_p hold_p 0 0
Rhold_p hold_p xcore.srcp 1e12 noisy=0
Ion xcore.srcp 0 0
Vhold_out hold_out 0 0
Rhold_outp hold_out outp 1e12 noisy=0
Rhold_outn hold_out outn 1e12 noisy=0

* RESISTOR NOISE CHECK
* One load resistor of the core on its own, fed 1 uA so that its value can be read
Xcheck check 0 0 sky130_fd_pr__res_high_po W=0.35 L=27
Icheck 0 check 1u

.csparam vsup={vdd}
.control
source bench/jitter.ngs
.endc
.end
