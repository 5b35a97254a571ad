.subckt porvex_dac vdd vss en ibias code4 code3 code2 code1 code0 itail iswing ibuf

* ENABLE BUFFER
XMEN1 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN2 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN3 enp enb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN4 enp enb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* INPUT MIRROR
* MREF is 1.6 times MIN. The 40 reference units carry 1.6 times the pin current and I_lsb
* is ibias/25 (0.8 uA from 20 uA). The 1 MOhm that the benches put from vdd to ibias adds
* about 1.3 uA to the pin current. The layout draws both as 3.2/1 fingers (5 and 8).
XMIN ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, vdsat near 0.1 V
XMREF nref gate_filter vss vss sky130_fd_pr__nfet_01v8 W=25.6 L=1 ad=7.424 as=7.424 pd=51.78 ps=51.78 $ 1.6 times MIN, drain sits at vbp, 0.21 V at ss_cold
XMRS vbp enp nref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GATE FILTER
* The bias source's own capacitance to vdd puts supply ripple on the ibias node, and the mirror
* would copy it into every unit. MREF takes its gate through a 160 kHz low-pass instead. No DC
* current flows in R_filter, and it settles in standby because MIN runs whenever the pin is fed.
XRFILTER ibias gate_filter vss sky130_fd_pr__res_high_po W=0.35 L=540 $ about 560 kOhm
XCFILTER gate_filter vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ about 1.8 pF, 160 kHz with R_filter, and MREF's Cgd from the vbp side is a 0.4% divider

* FILTER BYPASS
* XMBYP shorts R_filter in standby, and from power-on and every en rise until the bias has
* flowed for a set time, so MREF's gate starts from the ibias node whichever of vdd, the bias
* and en came last. timer and bypass start at vdd at power-on because their MIMs return to vdd.
* XMTIM then sets the hold and XMRAMP a slow ramp that opens the switch, so its channel charge
* returns to the ibias side.
XMBYP ibias bypass gate_filter vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 9 kOhm at ss_cold, where 0.42 took 0.4 us to charge the filter from power-on
XMTRST timer enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTEN timer enp xtimer vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTIM xtimer ibias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.28 uA
XCTIM timer vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, a hold of 0.35 us at tt and 0.65 us at ss_cold, where the switch is weakest
XMRST bypass enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREL bypass timer xramp vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRAMP xramp ibias vss vss sky130_fd_pr__nfet_01v8 W=1.28 L=1 ad=0.371 as=0.371 pd=3.14 ps=3.14 $ 0.08 of MIN, about 1.7 uA
XCBYP bypass vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ about 0.8 pF, a 2 V/us ramp that opens the switch 0.6 to 1.1 us after the bias flows

* REFERENCE UNITS
* Standby pulls vbp to vdd, so every PMOS source is off and nothing flows.
XMPU vbp enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR12 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR13 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR14 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR15 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR16 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR17 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR18 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR19 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR20 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR21 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR22 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR23 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR24 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR25 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR26 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR27 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR28 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR29 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR30 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR31 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR32 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR33 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR34 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR35 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR36 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR37 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR38 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR39 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* START-UP BOOST
* MBST pulls vbp down from vdd after en rises and lets go once MDET, four units wide,
* outruns its 0.6 uA sink. Without it the reference current alone slews the line for 30 ns
* before any unit conducts.
XMDET sense vbp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDETN sense ibias vss vss sky130_fd_pr__nfet_01v8 W=0.48 L=1 ad=0.139 as=0.139 pd=1.54 ps=1.54
XMNR1 nor sense vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR2 boost enb nor vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNR3 boost sense vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNR4 boost enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBST vbp boost vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 65 uA

* SWING CURRENT
* Made of units because a wide PMOS here gives 40% less current per um.
XMSW0 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW1 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW2 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW3 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW4 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW5 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW6 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW7 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW8 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW9 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW10 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSW11 xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSWH xswing vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half unit
XMSWS iswing enb xswing vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BUFFER CURRENT
XMBF xbuf vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA, not matched to the units
XMBFS ibuf enb xbuf vdd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BASE UNITS
* Each unit has its own instance because copies made with m share one mismatch draw.
* Unit 0.5/4 gives 1.8% current sigma at 0.8 uA and vdsat 0.35 V at ss_cold.
* Switches are L=0.3 to keep standby leakage into itail near 1 nA at ff_hot.
XMB0 xb0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS0 itail enb xb0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1 xb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS1 itail enb xb1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 xb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS2 itail enb xb2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 xb3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS3 itail enb xb3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4 xb4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS4 itail enb xb4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB5 xb5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS5 itail enb xb5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB6 xb6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS6 itail enb xb6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB7 xb7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS7 itail enb xb7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB8 xb8 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS8 itail enb xb8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB9 xb9 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS9 itail enb xb9 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB10 xb10 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS10 itail enb xb10 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB11 xb11 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS11 itail enb xb11 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB12 xb12 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS12 itail enb xb12 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB13 xb13 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS13 itail enb xb13 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB14 xb14 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS14 itail enb xb14 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB15 xb15 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS15 itail enb xb15 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB16 xb16 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS16 itail enb xb16 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB17 xb17 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS17 itail enb xb17 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB18 xb18 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS18 itail enb xb18 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB19 xb19 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS19 itail enb xb19 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB20 xb20 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS20 itail enb xb20 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB21 xb21 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS21 itail enb xb21 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB22 xb22 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS22 itail enb xb22 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB23 xb23 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS23 itail enb xb23 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB24 xb24 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS24 itail enb xb24 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB25 xb25 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS25 itail enb xb25 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB26 xb26 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS26 itail enb xb26 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB27 xb27 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS27 itail enb xb27 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB28 xb28 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS28 itail enb xb28 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB29 xb29 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS29 itail enb xb29 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB30 xb30 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBS30 itail enb xb30 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 4
* cb and ct are both high while en is low, so both switches of every unit are open.
XMG4A cb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4B cb4 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4C cb4 code4 na4 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4D na4 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4E ct4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4F ct4 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4G ct4 cb4 nb4 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG4H nb4 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMU4_0 x4_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_0 itail cb4 x4_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_0 vss ct4 x4_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_1 x4_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_1 itail cb4 x4_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_1 vss ct4 x4_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_2 x4_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_2 itail cb4 x4_2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_2 vss ct4 x4_2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_3 x4_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_3 itail cb4 x4_3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_3 vss ct4 x4_3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_4 x4_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_4 itail cb4 x4_4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_4 vss ct4 x4_4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_5 x4_5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_5 itail cb4 x4_5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_5 vss ct4 x4_5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_6 x4_6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_6 itail cb4 x4_6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_6 vss ct4 x4_6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_7 x4_7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_7 itail cb4 x4_7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_7 vss ct4 x4_7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_8 x4_8 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_8 itail cb4 x4_8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_8 vss ct4 x4_8 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_9 x4_9 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_9 itail cb4 x4_9 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_9 vss ct4 x4_9 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_10 x4_10 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_10 itail cb4 x4_10 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_10 vss ct4 x4_10 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_11 x4_11 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_11 itail cb4 x4_11 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_11 vss ct4 x4_11 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_12 x4_12 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_12 itail cb4 x4_12 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_12 vss ct4 x4_12 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_13 x4_13 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_13 itail cb4 x4_13 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_13 vss ct4 x4_13 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_14 x4_14 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_14 itail cb4 x4_14 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_14 vss ct4 x4_14 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU4_15 x4_15 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT4_15 itail cb4 x4_15 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD4_15 vss ct4 x4_15 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 3
XMG3A cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3B cb3 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3C cb3 code3 na3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3D na3 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3E ct3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3F ct3 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3G ct3 cb3 nb3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG3H nb3 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMU3_0 x3_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_0 itail cb3 x3_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_0 vss ct3 x3_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_1 x3_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_1 itail cb3 x3_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_1 vss ct3 x3_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_2 x3_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_2 itail cb3 x3_2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_2 vss ct3 x3_2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_3 x3_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_3 itail cb3 x3_3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_3 vss ct3 x3_3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_4 x3_4 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_4 itail cb3 x3_4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_4 vss ct3 x3_4 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_5 x3_5 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_5 itail cb3 x3_5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_5 vss ct3 x3_5 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_6 x3_6 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_6 itail cb3 x3_6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_6 vss ct3 x3_6 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU3_7 x3_7 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT3_7 itail cb3 x3_7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD3_7 vss ct3 x3_7 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 2
XMG2A cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2B cb2 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2C cb2 code2 na2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2D na2 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2E ct2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2F ct2 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2G ct2 cb2 nb2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG2H nb2 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMU2_0 x2_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2_0 itail cb2 x2_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2_0 vss ct2 x2_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_1 x2_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2_1 itail cb2 x2_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2_1 vss ct2 x2_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_2 x2_2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2_2 itail cb2 x2_2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2_2 vss ct2 x2_2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU2_3 x2_3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2_3 itail cb2 x2_3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD2_3 vss ct2 x2_3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 1
XMG1A cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1B cb1 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1C cb1 code1 na1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1D na1 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1E ct1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1F ct1 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1G ct1 cb1 nb1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1H nb1 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMU1_0 x1_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1_0 itail cb1 x1_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_0 vss ct1 x1_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMU1_1 x1_1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT1_1 itail cb1 x1_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1_1 vss ct1 x1_1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 0
XMG0A cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0B cb0 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0C cb0 code0 na0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG0D na0 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG0E ct0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0F ct0 enp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG0G ct0 cb0 nb0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG0H nb0 enp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMU0_0 x0_0 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT0_0 itail cb0 x0_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD0_0 vss ct0 x0_0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends porvex_dac
