.subckt porvex_buf vdd vss en outp outn ibuf clk clk_pre

* ENABLE
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, drives only gates
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ twice the NMOS for a centred threshold

* BIAS
XMB ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 for mirror accuracy
XMBOFF ibuf enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ only has to hold the gate line at vss
XMT1 tail ibuf vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMB, 10 uA
XMT2 tail ibuf vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMB, 10 uA
XMT3 tail ibuf vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.5 ad=0.17 as=0.17 pd=1.78 ps=1.78 $ 6 uA, so the pair and the correction carry 38 uA together

* INPUT PAIR
XM1 d1 outp tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 fF gate load on the core, 1.6 fF when off
XM2 d2 outn tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 fF gate load on the core, 1.6 fF when off

* LOADS
* The loads are LVT because a standard PMOS diode drops more than the pair's
* threshold. The pair then sits in triode and no longer steers the tail current.
XMP1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum LVT length, keeps the pair out of triode
XMP2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ minimum LVT length, keeps the pair out of triode

* OUTPUT BRANCH
* One output node, pulled up from d2 and pulled down from d1 through an NMOS mirror. Its
* rising and falling edges differ, and the duty loop below takes out what that costs.
XMP3 mirror d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 1:2, halves the static branch current
XMN1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ under half the threshold spread of W=1 L=0.15, still fast enough for 1 GHz at ff_hot
XMN2 comp mirror vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.25 ad=0.75 as=0.75 pd=5.78 ps=5.78 $ 1.75:1, pull-down close to the pull-up
XMP4 comp d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 with XMP2

* DISABLED STATE
* Every diode node is clamped as well. Left floating, the diodes creep towards
* cut-off and still drew 0.5 uA 60 ns after en fell.
XMHC comp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMHM mirror enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMHD1 d1 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMHD2 d2 en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum

* INVERTERS
XMI1N comp_b comp vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ small, loads the slow output node lightly
XMI1P comp_b comp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near vdd/2
XMI2N drive comp_b vss vss sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ drives both output stages
XMI2P drive comp_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.7 L=0.15 ad=0.49 as=0.49 pd=3.98 ps=3.98 $ drives both output stages

* CLOCK DRIVER
XMK1N clk drive vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ about 30 fF of wire and clock pins
XMK1P clk drive vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 times the NMOS for equal edges

* PRESCALER DRIVER
* A NOR with enb holds clk_pre low while disabled. A plain inverter here would rest high.
XMK2N clk_pre drive vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ about 8 fF load
XMK2M clk_pre enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMK2P clk_pre drive pre_mid vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ stacked, twice the single width
XMK2Q pre_mid enb vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ stacked, twice the single width

* START OF SENSING
* The sense waits for one rise and one fall of clk after en. Before the core oscillates clk
* rests high or low, and sensing that would wind the filters far to one side.
XMAN1 arm enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, static logic
XMAN2 arm arm_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMAP1 arm_mid enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMAP2 arm arm_b arm_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMBN1 arm_b clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMBN2 arm_b arm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMBP1 arm_b_mid clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMBP2 arm_b arm arm_b_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMGN1 go arm_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMGN2 go clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMGN3 go run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum, stops go toggling once running
XMGP1 go_mid arm_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMGP2 go_low clk go_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMGP3 go run go_low vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMRN1 run enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMRN2 run run_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMRP1 run_mid enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMRP2 run run_b run_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMQN1 run_b go vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMQN2 run_b run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMQP1 run_b_mid go vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS
XMQP2 run_b run run_b_mid vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ stacked, twice the NMOS

* DUTY SENSE
* clk_b is the complement of clk once running and rests low with clk before that. Its rise
* and fall delays must match, because half their difference over the period offsets the duty
* (1 point per 40 ps at 500 MHz).
XMSN1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum load on clk
XMSN2 clk_b run_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum
XMSP1 clk_b clk sense_mid vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, rise as fast as the fall
XMSP2 sense_mid run_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked, rise as fast as the fall

* DUTY FILTER
* Two RC sections per side average clk and clk_b. The capacitors sit between the sides, so
* the ripple, which is differential, sees 5 ns per section while the common mode settles a
* few ns after the first edges. Neither resistor value sets the duty.
XRP1 clk filter_p1 vss sky130_fd_pr__res_high_po W=0.35 L=216 $ 200 kOhm, about 4 uA from clk
XRN1 clk_b filter_n1 vss sky130_fd_pr__res_high_po W=0.35 L=216 $ 200 kOhm, about 4 uA from clk_b
XCF1 filter_p1 filter_n1 sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 $ 12.5 fF, 5 ns differential with XRP1 and XRN1
XRP2 filter_p1 filter_p vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kOhm
XRN2 filter_n1 filter_n vss sky130_fd_pr__res_high_po W=0.35 L=108 $ 100 kOhm
XCF2 filter_p filter_n sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 $ 24.5 fF, 5 ns differential, 14 mV ripple at 500 MHz

* DUTY CORRECTION
* The pair steers its tail between the load diodes. More current in d2 strengthens the
* pull-up of comp, which shortens the high time of clk. The loop gain is 1.5 to 2.6 at 12.5 MHz
* and crosses one at 19 to 31 MHz with 65 deg of margin or more.
XMS1 d2 filter_p steer_tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT and wide, weak inversion at a 0.9 V common mode
XMS2 d1 filter_n steer_tail vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ LVT and wide, weak inversion at a 0.9 V common mode
XMST steer_tail ibuf vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ 12 uA, moves the duty up to 20 points either way at tt

.ends porvex_buf
