Porvex clamp replica loop gain, broken at VBP
.include spice/porvex_dac.spice
.include spice/porvex_core.spice
.include spice/porvex_vtoi.spice
.include spice/porvex_buf.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY, BIAS, ENABLE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Rbias vdd ibias 1meg
Cbias vdd ibias 1p
Ven en 0 {vdd}
Vfine fine_source 0 0.9
Rfine fine_source vtune 1k

* CODE DRIVERS
Vcode4 cal_code4 0 0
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
* The core brings its OTA output and load gate line out apart. They are joined here
* through the injection source, so the operating point is the closed loop's.
Xdac vdd 0 en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
Xcore vdd 0 en itail iswing swing outp outn vbp_ota vbp porvex_core
Xvtoi vdd 0 en vtune swing porvex_vtoi
Xbuf vdd 0 en outp outn ibuf clk_out clk_pre porvex_buf
Cpi1 clk_out 0 10f
Cpre clk_pre 0 5f

* LOOP PROBE
* Series voltage and shunt current injection at VBP, each run on its own
Vinject vbp vbp_ota dc 0 ac 1
Iinject 0 vbp_ota dc 0 ac 0

.csparam vsup={vdd}
.control
set pm_low = 1000
set ugf_low = 1e6
set low_point = none
foreach code 0 31
  let level = vsup * ($code / 31)
  alter vcode4 dc = $&level
  alter vcode3 dc = $&level
  alter vcode2 dc = $&level
  alter vcode1 dc = $&level
  alter vcode0 dc = $&level
  foreach tune 0.5 0.9 1.3
    alter vfine dc = $tune

    set point = "code $code vtune $tune"
    source bench/loop_gain.ngs
  end
end

echo "lowest margin at $low_point"
echo "pm_deg = $pm_low"
echo "ugf_min_mhz = $ugf_low"
.endc
.end
