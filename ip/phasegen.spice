* Four-phase pulse generator with centre-keeping width control

* One phase path
* The NAND takes its leading edge on pin a (the upper NMOS) and its trailing edge on pin b.
* Raising vc slows the pull-up edge that starts the pulse and speeds the pull-down edge that
* ends it, so the pulse narrows about a nearly fixed centre.
.subckt phasegen_path a b vc vref vbias enb lo vdd vss

* NAND
* 2 um stack and 2.5 um pull-ups, about 11 and 10 mV of threshold spread
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Steering
* The pair steers its tails between the pull-up leg (gp) and the pull-down leg (gd, copied
* to gn). Offsets here only move vc, which the loop absorbs.
* The legs have no floor current, so the whole 120 uA is steered and a leg can be cut off.
xtr tr vbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xtc tc vbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xrd tr tc vss sky130_fd_pr__res_high_po w=0.35 l=12
xsr gp vref tr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc gd vc tc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Leg mirrors
* Low-Vt pfets, although their threshold spread is more than twice the standard one. A
* standard diode needed 1.4 V at ss_cold for the leg current, which held gp and gd near
* 0.2 V and left the pull-up leg almost unsteered.
* Each diode has the W/L of one starving finger at L = 1 um (ratio 6), so the leg current
* follows the starving device's own spread alone.
xdu gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12
xdd gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12
xpm gn gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12
xdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=2.86 l=1 ad=0.83 as=0.83 pd=6.3 ps=6.3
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
xfe fe enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xfp x nd fe vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfn x nd vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.45 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsu mu nd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcu x gp mu vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
xcd x gn md vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 nf=6 ad=0.87 as=0.87 pd=9.48 ps=9.48
xsd md nd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate driver
* P/N of 3 in both stages, so the switch gate rises about as fast as it falls. Sized
* for the 31.5 um switch, its slicer and the drawn gate line.
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xop lo y vdd vdd sky130_fd_pr__pfet_01v8 w=16.8 l=0.15 nf=6 ad=2.436 as=3.248 pd=19.94 ps=26.6
xon lo y vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36

* Wire loads
* Design loads of the redrawn core, which its extraction must come in under
cw_x x vss 4f
cw_y y vss 4f

.ends phasegen_path

.subckt phasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Replica reference
* The 5 uA diode is the same device as the dcc OTA load (4/2), so the steering pairs balance
* at the OTA's own operating point.
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref rtop vref vss sky130_fd_pr__res_high_po w=0.35 l=250
xref vref vref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefoff vref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Tail bias
* About 20 uA into four 2/0.5 fingers, so every finger of that size below carries 5 uA.
* L = 0.5 keeps the gate load small enough for the bias to settle within about 25 ns of en.
xbsw btop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias btop vbias vss sky130_fd_pr__res_high_po w=0.35 l=55
xbias vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xbiasoff vbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Phase paths
* Each path takes its leading edge on pin a.
xpath0 i qb vc0 vref vbias enb lo0 vdd vss phasegen_path
xpath1 q i vc1 vref vbias enb lo1 vdd vss phasegen_path
xpath2 ib q vc2 vref vbias enb lo2 vdd vss phasegen_path
xpath3 qb ib vc3 vref vbias enb lo3 vdd vss phasegen_path

.ends phasegen
