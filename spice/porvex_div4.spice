* TSPC divide-by-4 prescaler
.subckt porvex_div4 vdd vss div_en clk_pre div_clk

* INPUT GATE
* NAND then inverter, so the stages see a clean low clock while div_en is low
XG1 gate_n clk_pre vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 gate_n div_en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 gate_n clk_pre gate_mid vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 gate_mid div_en vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 clk1 gate_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG6 clk1 gate_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FIRST DIVIDE-BY-2
* Minimum length throughout, because the stage must toggle at f(16), near 680 MHz at
* ff_hot, in the first trial, and keep up with f(31), near 600 MHz, at ss_cold
XA1 a1_p q1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2 a1 clk1 a1_p vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA3 a1 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XA4 b1 clk1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XA5 b1 a1 b1_n vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XA6 b1_n clk1 vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XA7 q1 b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XA8 q1 clk1 q1_n vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XA9 q1_n b1 vss vss sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18

* Buffer keeps the dynamic node q1 lightly loaded
XA10 clk2 q1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA11 clk2 q1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* SECOND DIVIDE-BY-2
XB1 a2_p q2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2 a2 clk2 a2_p vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3 a2 q2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4 b2 clk2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XB5 b2 a2 b2_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XB6 b2_n clk2 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XB7 q2 b2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XB8 q2 clk2 q2_n vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XB9 q2_n b2 vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* OUTPUT
* Drives 30 um of wire and the logic's input buffer
XO1 div_clk q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 div_clk q2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw div_clk vss 4f $ wire estimate, 30 um to the logic

.ends porvex_div4
