* Porvex top level
.subckt porvex vdd vss en ibias vtune clk_out div_clk cal_code4 cal_code3 cal_code2 cal_code1 cal_code0
+ cal_done cal_div_en code4 code3 code2 code1 code0 done

* ANALOG BLOCKS
Xdac vdd vss en ibias code4 code3 code2 code1 code0 itail iswing ibuf porvex_dac
* vbp_ota and vbp are joined here, so the replica bench can break the loop at a port
Xcore vdd vss en itail iswing swing outp outn vbp vbp porvex_core
Xvtoi vdd vss en vtune swing porvex_vtoi
Xbuf vdd vss en outp outn ibuf clk_out clk_pre porvex_buf
Xdiv vdd vss div_en clk_pre div_clk porvex_div4

* LOGIC OUTPUT DRIVERS
* The calibration logic's output cells, placed beside the logic
Xdrv4 cal_code4 vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xdrv3 cal_code3 vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xdrv2 cal_code2 vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xdrv1 cal_code1 vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xdrv0 cal_code0 vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xdrvd cal_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
Xdrve cal_div_en vss vss vdd vdd div_en sky130_fd_sc_hd__buf_2

* WIRE ESTIMATES
* 150 um of met2 from the logic to the DAC and the pins, 0.1 fF/um
Cw4 code4 vss 15f
Cw3 code3 vss 15f
Cw2 code2 vss 15f
Cw1 code1 vss 15f
Cw0 code0 vss 15f
Cwd done vss 15f
Cwe div_en vss 10f

.ends porvex
