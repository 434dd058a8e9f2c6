* Four-phase pulse generator with centre-keeping width control

* One phase path
* The NAND takes its leading edge on pin a (the upper NMOS) and its trailing edge on pin b.
* Raising vc slows the pull-up edge that starts the pulse and speeds the pull-down edge that
* ends it, so the pulse narrows about a nearly fixed centre.
.subckt phasegen_path a b vc vref vbias enb lo vdd vss

* NAND
* 2 um stack and 2.5 um pull-ups, about 11 and 10 mV of threshold spread
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.36 as=0.72 pd=2.36 ps=4.72
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.36 pd=4.72 ps=2.36
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.45 as=0.9 pd=2.86 ps=5.72
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.9 as=0.45 pd=5.72 ps=2.86

* Steering
* The pair steers its tails between the pull-up leg (gp) and the pull-down leg (gd, copied
* to gn). Offsets here only move vc, which the loop absorbs.
* The legs have no floor current, so the whole 120 uA is steered and a leg can be cut off.
xtr tr vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.36 as=0.39 pd=2.36 ps=2.557
xtc tc vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.39 as=0.36 pd=2.557 ps=2.36
xrd tr tc vss sky130_fd_pr__res_high_po w=0.35 l=12
xsr gp vref tr vss sky130_fd_pr__nfet_01v8_lvt w=2.665 l=0.5 m=3 mult=3 ad=0.6397 as=0.6397 pd=4.033 ps=4.033
xsc gd vc tc vss sky130_fd_pr__nfet_01v8_lvt w=2.665 l=0.5 m=3 mult=3 ad=0.6397 as=0.6397 pd=4.033 ps=4.033

* Leg mirrors
* Low-Vt pfets, although their threshold spread is more than twice the standard one. A
* standard diode needed 1.4 V at ss_cold for the leg current, which held gp and gd near
* 0.2 V and left the pull-up leg almost unsteered.
* Each diode has the W/L of one starving finger at L = 1 um (ratio 6), so the leg current
* follows the starving device's own spread alone.
xdu gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.456 pd=3.013 ps=3.013
xdd gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.342 pd=3.013 ps=2.26
xpm gn gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.342 as=0.456 pd=2.26 ps=3.013
xdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 m=2 mult=2 ad=0.3861 as=0.3861 pd=2.685 ps=2.685
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Trim stage
* A fixed inverter carries most of each edge and the starved legs the rest, so the legs
* supply only the trim range and their mismatch reaches the edge at part weight.
* The fixed devices set most of each edge, so they get long channels for area. The kit's
* nfet spread grows steeply below W = 2 um, and a 0.5/0.15 pull-down alone moved one tt
* sample's I/Q centre by 1.8 degrees. The pull-up is low-Vt, because a standard one left
* ss_cold 5 % narrower than tt. The pull-down is low-Vt as well, because a standard one
* left ss_cold 2.6 % wider at 1.62 V than at 1.98 V, against 1.6 % with this one.
xfe fe enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=2 mult=2 ad=0.594 as=0.426 pd=3.84 ps=2.6
xfp x nd fe vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 m=2 mult=2 ad=0.432 as=0.432 pd=2.94 ps=2.94
xfn x nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.45 m=2 mult=2 ad=0.486 as=0.486 pd=3.24 ps=3.24
xsu mu nd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.363 as=0.405 pd=2.25 ps=2.79
xcu x gp mu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=6 mult=6 ad=0.42 as=0.42 pd=2.753 ps=2.753
* The narrowing leg is low-Vt against a standard diode, so its current rises at the slow,
* cold corner, where the drawn core needs most of the narrowing range.
xcd x gn md vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=6 mult=6 ad=0.21 as=0.21 pd=1.587 ps=1.587
xsd md nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=2.79 ps=2.79
xxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Gate driver
* P/N of 3 in both stages, so the switch gate rises about as fast as it falls. Both stages
* scale with the switch (78.75 um), which keeps the gate edges, and so the on-time lost on
* them, where they were for the 31.5 um switch.
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=5 mult=5 ad=0.4536 as=0.4536 pd=2.952 ps=2.952
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 m=2 mult=2 ad=0.4725 as=0.4725 pd=3.165 ps=3.165
xop lo y vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 m=15 mult=15 ad=0.5376 as=0.5376 pd=3.371 ps=3.371
xon lo y vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=5 mult=5 ad=0.6048 as=0.6048 pd=3.792 ps=3.792

* Wire loads
* Design loads of the redrawn core, which its extraction must come in under
cw_x x vss 4f
cw_y y vss 4f

.ends phasegen_path

.subckt phasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Replica reference
* The 5 uA diode is the same device as the dcc OTA load (4/2), so the steering pairs balance
* at the OTA's own operating point.
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xrref rtop vref vss sky130_fd_pr__res_high_po w=0.35 l=250
xref vref vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.54 as=0.3684 pd=3.54 ps=2.4
xrefoff vref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.3768 as=0.1512 pd=2.44 ps=1.56
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Tail bias
* About 20 uA into four 2/0.5 fingers, so every finger of that size below carries 5 uA.
* L = 0.5 keeps the gate load small enough for the bias to settle within about 25 ns of en.
xbsw btop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xrbias btop vbias vss sky130_fd_pr__res_high_po w=0.35 l=55
xbias vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.3643 as=0.45 pd=2.38 ps=2.95
xbiasoff vbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.3768 pd=1.56 ps=2.44
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Phase paths
* Each path takes its leading edge on pin a.
xpath0 i qb vc0 vref vbias enb lo0 vdd vss phasegen_path
xpath1 q i vc1 vref vbias enb lo1 vdd vss phasegen_path
xpath2 ib q vc2 vref vbias enb lo2 vdd vss phasegen_path
xpath3 qb ib vc3 vref vbias enb lo3 vdd vss phasegen_path

.ends phasegen
