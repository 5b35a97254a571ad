.subckt porvex_core vdd vss en itail iswing swing outp outn vbp_ota vbp
* PAIR
* The timing ramp is about 2 (dV - dVgs), where dVgs is the overdrive that switches 2I, so a
* wide pair keeps more of dV in the ramp and less of the frequency on the pair's corner.
XPAIRN outn outp srcn vss sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ three times the first cut, f(31)/f(0) from 2.2 to 2.1
XPAIRP outp outn srcp vss sky130_fd_pr__nfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* TIMING CAPACITOR
* Two anti-parallel halves, so each source sees one top and one bottom plate.
XCTA srcn srcp sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ f(31) at the slowest and f(0) at the fastest corner miss 500 MHz by equal ratios, extracted
XCTB srcp srcn sky130_fd_pr__cap_mim_m3_1 W=8 L=8

* LOADS
* Each load unit is one short PMOS, wide enough that VBP stays well above the OTA's floor at
* ss_cold, code 31. A series stack of the same strength puts four times the gate area on VBP,
* so the en kick falls to half of vdd and the core at ff_hot, code 0, waits for VBP to start.
* The resistor beside each unit keeps the gain from VBP to the drop between 0.9 and 2.5 at every
* code, fine tune and corner, so the replica loop keeps its margin.
XLOADN0 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ VBP 0.46 V or more at ss_cold, code 31
XLOADN1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADN2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADN3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADN4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADN5 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADN6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADN7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XRLOADN0 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27 $ smallest value that lets the PMOS turn off at code 0, vtune 1.3 V
XRLOADN1 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADN2 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADN3 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADN4 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADN5 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADN6 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADN7 vdd outn vss sky130_fd_pr__res_high_po W=0.35 L=27
XCLAMPN0 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ conducts only while VBP is kicked high at start
XCLAMPN1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPN2 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPN3 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPN4 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPN5 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPN6 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPN7 outn outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XLOADP0 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP6 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XLOADP7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XRLOADP0 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP1 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP2 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP3 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP4 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP5 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP6 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XRLOADP7 vdd outp vss sky130_fd_pr__res_high_po W=0.35 L=27
XCLAMPP0 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP1 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP2 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP4 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP5 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP6 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XCLAMPP7 outp outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* TAIL SINKS
XTAILDIODE itail itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=1 halves the sink mismatch, the itail node still settles in a few ns
XTAILN0 srcn itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILN1 srcn itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILN2 srcn itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILN3 srcn itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILP0 srcp itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILP1 srcp itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILP2 srcp itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAILP3 srcp itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLAMP REPLICA
* Two load units carry two itail, a quarter of 2I. A single unit let the core swing drift up to
* 23% from the replica drop under mismatch, and the second unit costs 34 uA at code 14. Their
* threshold mismatch still gives most of the untrimmed spread, but eight units stopped the
* extracted core at ff_hot, code 31, vtune 0.5 V.
* The pair unit with its gate at vdd gives the replica sinks the drain voltage of an on-side tail sink.
XREPLOAD0 replica vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XREPLOAD1 replica vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XRREP0 vdd replica vss sky130_fd_pr__res_high_po W=0.35 L=27
XRREP1 vdd replica vss sky130_fd_pr__res_high_po W=0.35 L=27
XREPCLAMP0 replica replica vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XREPCLAMP1 replica replica vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
XREPPAIR replica vdd replica_src vss sky130_fd_pr__nfet_01v8 W=9 L=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ a quarter of the pair, as its current
XREPTAIL0 replica_src itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XREPTAIL1 replica_src itail vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWING REFERENCE
* dV = R_sw (V_ref / R_ref + I_f), resistor ratios times a gate voltage, so dV does not move
* with the res corner. V_ref is an LVT diode at I_b = iswing, which sits near its zero temperature
* coefficient (0.72 to 0.77 V over process and temperature). XSWFOL copies V_ref onto R_ref,
* because its gate is one matched LVT Vgs above V_ref.
XRSWING vdd swing vss sky130_fd_pr__res_high_po W=0.35 L=30.5 $ 30.6 kOhm against R_ref, dV 0.36 to 0.38 V at vtune 0.9 V
XSWDIODE0 iswing iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input of the iswing line
XSWDIODE1 iswing iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWMIR0 feed iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_b, only V_ref's operating point depends on it
XSWMIR1 feed iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWPD feed feed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSWPS gate_ref feed vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, stays saturated with the stack at 1.39 V, ss_cold, 1.62 V
XSWTOP gate_ref gate_ref vref vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XSWFOL, small so that I_b charges the gate line in a few ns
XSWREF vref vref vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ zero temperature coefficient near 10 uA
XSWFOL swing gate_ref follow vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRREF follow vss vss sky130_fd_pr__res_high_po W=0.35 L=77 $ 9.6 uA at V_ref, close to I_b so the two Vgs cancel
XOFFGATE gate_ref en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA
* Long-channel mirrors keep the replica error within 3% of the swing over the whole VBP range.
* Mirrors and a pair twice as wide were tried against mismatch, but slewed VBP so much slower
* from its kick that start-up at ss_cold, code 31, took 51 ns.
* The tail and the swing mirror share the iswing line, and a short gate line lets the OTA pull
* VBP down from its kick about 10 ns sooner after the DAC starts.
XOTATAIL0 ota_tail iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 uA, slews VBP from its kick to 0.47 V at ss_cold, code 31, in time
XOTATAIL1 ota_tail iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOTATAIL2 ota_tail iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOTATAIL3 ota_tail iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOTATAIL4 ota_tail iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOTATAIL5 ota_tail iswing vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINREP mirror_rep replica ota_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ larger pair loads the replica node and costs phase margin
XINSWING mirror_swing swing ota_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIODEREP mirror_rep mirror_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror pole near 300 MHz
XDIODESWING mirror_swing mirror_swing vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUTUP vbp_ota mirror_rep vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFOLD mirror_low mirror_swing vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDIODELOW mirror_low mirror_low vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUTDOWN vbp_ota mirror_low vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPENSATION
* The dominant pole is on vbp_ota, so a loop broken between vbp_ota and vbp keeps it.
* Most of the capacitance returns to en_buf, which kicks VBP to about 0.7 vdd against the
* gate load of the loads when en rises. The core then starts at once on a clamped swing while
* the OTA brings VBP down.
* When en falls, XENBUFN joins en_buf to vbp_ota, so the capacitance's plates meet and cannot
* drive VBP below vss, while XOFFVBP takes both to vss (en_buf is under 0.4 V 2 ns after en
* begins to fall at ss_hot). A rise of en then kicks VBP from nearly the same state, however
* short the low before it.
XCOMPSUPPLY vbp_ota en_buf sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 $ unity gain at least 41 MHz at codes 0 and 31
XCOMPGROUND vbp_ota vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5

* ENABLE
XENINVP en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XENINVN en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENBUFP en_buf en_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENBUFN en_buf en_b vbp_ota vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to vbp_ota, not vss, so its fall cannot push VBP below vss; as strong as XOFFVBP
XOFFTAIL itail en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFSWING iswing en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFFVBP vbp_ota en_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START STATE
* srcp is held at vdd until about 5 ns after en rises, so the first half period is always srcp
* ramping down. A source held low would draw current through the loads, which are on while VBP is at vss.
XRDELAY en en_delay vss sky130_fd_pr__res_high_po W=0.35 L=214
XCDELAY en_delay vss sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7
XHOLDP srcp en_delay vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHOLDN srcn vdd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy

.ends porvex_core
