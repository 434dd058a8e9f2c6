* Four-phase pulse generator with centre-keeping width control

* One phase path
* The NAND takes its leading edge on pin a (the upper NMOS) and its trailing edge on pin b.
* The pair steers its tail current (about 14 uA at tt) between the pull-up leg (gp) and the
* pull-down leg (gd, copied to gn).
* Raising vc slows the pull-up edge that starts the pulse and speeds the pull-down edge that
* ends it, so the pulse narrows about a nearly fixed centre.
.subckt phasegen_path a b vc vref vbias enb lo vdd vss

* n 1.5 stack and p 2.5, so every div2 line carries 8 um of gate
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Steering
* Two tails with 12.5 kohm between the sources soften the steering across the control range.
* The low-Vt pair at 8/0.5 leaves the tails only about 0.15 V, so each gives nearer 7 uA than
* its nominal 10 uA and the floors set most of the leg current.
xtr tr vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtc tc vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrd tr tc vss sky130_fd_pr__res_high_po w=0.35 l=13
xsr gp vref tr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc gd vc tc vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Floors of about 25 uA (pull-up) and 20 uA (pull-down) keep both edges alive at the ends of
* the range. The larger pull-up floor stops the leading edge running away as vc_k rises.
xfu gp vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xfd gd vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* leg diodes, one finger of the starving devices' size
xdu gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm gn gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* The starving devices sit on the output side of their switches, so their sources step at
* every edge and kick the gates through Cgs. The 200 fF caps hold gp and gn still.
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Starved inverter
* 8 and 12 fingers against one-finger diodes set the edge rate at x. With the series switch
* and x at half supply the DC ratios fall to about 5.5 and 6.5 at tt (near 190 and 200 uA at
* the centre), and the sizes were tuned with those real currents.
* The low-Vt 8/0.35 pull-up switch lets x finish its swing inside the pulse at ss_cold and
* 0.96 GHz, and it balances the ss_cold and ff_hot open-loop widths (lo_openloop).
xsu mu nd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcu x gp mu vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xcd x gn md vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 nf=12 ad=2.227 as=2.227 pd=22.32 ps=22.32
xsd md nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate driver
* 5/0.84 trips well above half supply, which trims the open-loop width toward 25 %.
* 8/4 drives the 22.5 um switch, the slicer and the wire at a fanout of about 3.5.
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop lo y vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xon lo y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Wire loads
* x and y are short local hops inside the path

.ends phasegen_path

.subckt phasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Replica reference
* The 5 uA diode is the same device as the dcc OTA load, so the steering pairs balance at
* the OTA's own operating point.
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrref rtop vref vss sky130_fd_pr__res_high_po w=0.35 l=250
xref vref vref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
