* Fine-tune V-to-I: I_f = (vtune - Vgs) / R_deg, sunk from the swing resistor
.subckt porvex_vtoi vdd vss en vtune swing

* TRANSCONDUCTOR
* W/L 4/1 keeps gm R_deg near 10 at 4 uA, so Vgs moves little over the tuning range
XM1 swing vtune src vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DEGENERATION
* About 124.6 kOhm in the kit's model, against 30.6 kOhm of R_sw in the core, so the swing
* moves by R_sw/R_deg = 0.25 of vtune. Same width as R_sw, so the ratio holds over the res corners.
XR1 src tail vss sky130_fd_pr__res_high_po W=0.35 L=127

* ENABLE
* The switch sits under R_deg, where its 200 Ohm adds 0.2% to the degeneration and
* the drain of M1 keeps the full headroom below vdd - dV.
XM2 tail en vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cw swing vss 5f $ wire estimate, 50 um to the core

.ends porvex_vtoi
