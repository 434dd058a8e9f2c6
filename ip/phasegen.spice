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
xtr tr vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xtc tc vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xrd tr tc vss sky130_fd_pr__res_high_po w=0.35 l=17
xsr gp vref tr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc gd vc tc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Leg floors
xfu gp vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xfd gd vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Leg mirrors
* Standard-Vt devices, because the low-Vt pfet has more than twice the threshold spread.
* Each diode has the W/L of one starving finger at L = 1 um (ratio 6), so the leg current
* follows the starving device's own spread alone.
xdu gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12
xdd gd gd vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12
xpm gn gd vdd vdd sky130_fd_pr__pfet_01v8 w=5.7 l=1 ad=1.65 as=1.65 pd=12 ps=12
xdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=2.86 l=1 ad=0.83 as=0.83 pd=6.3 ps=6.3
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Trim stage
* A fixed inverter carries about half of each edge and the starved legs the rest, so the
* legs supply only the trim range and their mismatch reaches the edge at half weight.
* The fixed devices set most of each edge, so they get long channels for area. The kit's
* nfet spread grows steeply below W = 2 um, and a 0.5/0.15 pull-down alone moved one tt
* sample's I/Q centre by 1.8 degrees. The pull-up is low-Vt, because a standard one left
* ss_cold 5 % narrower than tt.
xfe fe enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38
xfp x nd fe vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18
xfn x nd vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.45 ad=0.638 as=0.638 pd=4.98 ps=4.98
xsu mu nd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcu x gp mu vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=6 ad=1.74 as=1.74 pd=15.48 ps=15.48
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
* The floorplan's wire budget. The first drawn core exceeds it several times over (the
* layout notes give the extracted figures), so these stay until the core is redrawn to it.
cw_x x vss 1f
cw_y y vss 2f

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
* L = 0.5 keeps the gate load small enough for the bias to settle within 10 ns of en.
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
