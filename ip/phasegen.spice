* Four-phase pulse generator with centre-keeping width control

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

* Every path below is the same. The NAND takes its leading edge on pin a (the upper NMOS).
* The pair steers its tail current (about 14 uA at tt) between the pull-up leg (gp) and the
* pull-down leg (gd, copied to gn).
* Raising vc_k slows the pull-up edge that starts the pulse and speeds the pull-down edge that
* ends it, so the pulse narrows about a nearly fixed centre.

* Path 0, leading edge on i, trailing edge on qb
* n 1.5 stack and p 2.5, so every div2 line carries 8 um of gate
xna0 nd0 i nm0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb0 nm0 qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa0 nd0 i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb0 nd0 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Steering 0
* Two tails with 12.5 kohm between the sources soften the steering across the control range.
* The low-Vt pair at 8/0.5 leaves the tails only about 0.15 V, so each gives nearer 7 uA than
* its nominal 10 uA and the floors set most of the leg current.
xtr0 tr0 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtc0 tc0 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrd0 tr0 tc0 vss sky130_fd_pr__res_high_po w=0.35 l=13
xsr0 gp0 vref tr0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc0 gd0 vc0 tc0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Floors of about 25 uA (pull-up) and 20 uA (pull-down) keep both edges alive at the ends of
* the range. The larger pull-up floor stops the leading edge running away as vc_k rises.
xfu0 gp0 vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xfd0 gd0 vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* leg diodes, one finger of the starving devices' size
xdu0 gp0 gp0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd0 gd0 gd0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm0 gn0 gd0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn0 gn0 gn0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* The starving devices sit on the output side of their switches, so their sources step at
* every edge and kick the gates through Cgs. The 200 fF caps hold gp and gn still.
xcgp0 vdd gp0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn0 gn0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Starved inverter 0
* 8 and 12 fingers against one-finger diodes set the edge rate at x. With the series switch
* and x at half supply the DC ratios fall to about 5.5 and 6.5 at tt (near 190 and 200 uA at
* the centre), and the sizes were tuned with those real currents.
* The low-Vt 8/0.35 pull-up switch lets x finish its swing inside the pulse at ss_cold and
* 0.96 GHz, and it balances the ss_cold and ff_hot open-loop widths (lo_openloop).
xsu0 mu0 nd0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcu0 x0 gp0 mu0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xcd0 x0 gn0 md0 vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 nf=12 ad=2.227 as=2.227 pd=22.32 ps=22.32
xsd0 md0 nd0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxoff0 x0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate driver 0
* 5/0.84 trips well above half supply, which trims the open-loop width toward 25 %.
* 8/4 drives the 22.5 um switch, the slicer and the wire at a fanout of about 3.5.
xyp0 y0 x0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xyn0 y0 x0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop0 lo0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xon0 lo0 y0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Wire loads 0
* x and y are short local hops inside the path
cw_x0 x0 vss 1f
cw_y0 y0 vss 2f

* Path 1, leading edge on q, trailing edge on i
* n 1.5 stack and p 2.5, so every div2 line carries 8 um of gate
xna1 nd1 q nm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb1 nm1 i vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa1 nd1 q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb1 nd1 i vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Steering 1
* Two tails with 12.5 kohm between the sources soften the steering across the control range.
* The low-Vt pair at 8/0.5 leaves the tails only about 0.15 V, so each gives nearer 7 uA than
* its nominal 10 uA and the floors set most of the leg current.
xtr1 tr1 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtc1 tc1 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrd1 tr1 tc1 vss sky130_fd_pr__res_high_po w=0.35 l=13
xsr1 gp1 vref tr1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc1 gd1 vc1 tc1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Floors of about 25 uA (pull-up) and 20 uA (pull-down) keep both edges alive at the ends of
* the range. The larger pull-up floor stops the leading edge running away as vc_k rises.
xfu1 gp1 vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xfd1 gd1 vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* leg diodes, one finger of the starving devices' size
xdu1 gp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd1 gd1 gd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm1 gn1 gd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1 gn1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* The starving devices sit on the output side of their switches, so their sources step at
* every edge and kick the gates through Cgs. The 200 fF caps hold gp and gn still.
xcgp1 vdd gp1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn1 gn1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Starved inverter 1
* 8 and 12 fingers against one-finger diodes set the edge rate at x. With the series switch
* and x at half supply the DC ratios fall to about 5.5 and 6.5 at tt (near 190 and 200 uA at
* the centre), and the sizes were tuned with those real currents.
* The low-Vt 8/0.35 pull-up switch lets x finish its swing inside the pulse at ss_cold and
* 0.96 GHz, and it balances the ss_cold and ff_hot open-loop widths (lo_openloop).
xsu1 mu1 nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcu1 x1 gp1 mu1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xcd1 x1 gn1 md1 vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 nf=12 ad=2.227 as=2.227 pd=22.32 ps=22.32
xsd1 md1 nd1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxoff1 x1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate driver 1
* 5/0.84 trips well above half supply, which trims the open-loop width toward 25 %.
* 8/4 drives the 22.5 um switch, the slicer and the wire at a fanout of about 3.5.
xyp1 y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xyn1 y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop1 lo1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xon1 lo1 y1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Wire loads 1
* x and y are short local hops inside the path
cw_x1 x1 vss 1f
cw_y1 y1 vss 2f

* Path 2, leading edge on ib, trailing edge on q
* n 1.5 stack and p 2.5, so every div2 line carries 8 um of gate
xna2 nd2 ib nm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb2 nm2 q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa2 nd2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb2 nd2 q vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Steering 2
* Two tails with 12.5 kohm between the sources soften the steering across the control range.
* The low-Vt pair at 8/0.5 leaves the tails only about 0.15 V, so each gives nearer 7 uA than
* its nominal 10 uA and the floors set most of the leg current.
xtr2 tr2 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtc2 tc2 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrd2 tr2 tc2 vss sky130_fd_pr__res_high_po w=0.35 l=13
xsr2 gp2 vref tr2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc2 gd2 vc2 tc2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Floors of about 25 uA (pull-up) and 20 uA (pull-down) keep both edges alive at the ends of
* the range. The larger pull-up floor stops the leading edge running away as vc_k rises.
xfu2 gp2 vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xfd2 gd2 vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* leg diodes, one finger of the starving devices' size
xdu2 gp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2 gd2 gd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm2 gn2 gd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn2 gn2 gn2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* The starving devices sit on the output side of their switches, so their sources step at
* every edge and kick the gates through Cgs. The 200 fF caps hold gp and gn still.
xcgp2 vdd gp2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn2 gn2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Starved inverter 2
* 8 and 12 fingers against one-finger diodes set the edge rate at x. With the series switch
* and x at half supply the DC ratios fall to about 5.5 and 6.5 at tt (near 190 and 200 uA at
* the centre), and the sizes were tuned with those real currents.
* The low-Vt 8/0.35 pull-up switch lets x finish its swing inside the pulse at ss_cold and
* 0.96 GHz, and it balances the ss_cold and ff_hot open-loop widths (lo_openloop).
xsu2 mu2 nd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcu2 x2 gp2 mu2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xcd2 x2 gn2 md2 vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 nf=12 ad=2.227 as=2.227 pd=22.32 ps=22.32
xsd2 md2 nd2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxoff2 x2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate driver 2
* 5/0.84 trips well above half supply, which trims the open-loop width toward 25 %.
* 8/4 drives the 22.5 um switch, the slicer and the wire at a fanout of about 3.5.
xyp2 y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xyn2 y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop2 lo2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xon2 lo2 y2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Wire loads 2
* x and y are short local hops inside the path
cw_x2 x2 vss 1f
cw_y2 y2 vss 2f

* Path 3, leading edge on qb, trailing edge on ib
* n 1.5 stack and p 2.5, so every div2 line carries 8 um of gate
xna3 nd3 qb nm3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb3 nm3 ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpa3 nd3 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb3 nd3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* Steering 3
* Two tails with 12.5 kohm between the sources soften the steering across the control range.
* The low-Vt pair at 8/0.5 leaves the tails only about 0.15 V, so each gives nearer 7 uA than
* its nominal 10 uA and the floors set most of the leg current.
xtr3 tr3 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xtc3 tc3 vbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xrd3 tr3 tc3 vss sky130_fd_pr__res_high_po w=0.35 l=13
xsr3 gp3 vref tr3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc3 gd3 vc3 tc3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Floors of about 25 uA (pull-up) and 20 uA (pull-down) keep both edges alive at the ends of
* the range. The larger pull-up floor stops the leading edge running away as vc_k rises.
xfu3 gp3 vbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xfd3 gd3 vbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* leg diodes, one finger of the starving devices' size
xdu3 gp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd3 gd3 gd3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpm3 gn3 gd3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn3 gn3 gn3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* The starving devices sit on the output side of their switches, so their sources step at
* every edge and kick the gates through Cgs. The 200 fF caps hold gp and gn still.
xcgp3 vdd gp3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgn3 gn3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Starved inverter 3
* 8 and 12 fingers against one-finger diodes set the edge rate at x. With the series switch
* and x at half supply the DC ratios fall to about 5.5 and 6.5 at tt (near 190 and 200 uA at
* the centre), and the sizes were tuned with those real currents.
* The low-Vt 8/0.35 pull-up switch lets x finish its swing inside the pulse at ss_cold and
* 0.96 GHz, and it balances the ss_cold and ff_hot open-loop widths (lo_openloop).
xsu3 mu3 nd3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcu3 x3 gp3 mu3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xcd3 x3 gn3 md3 vss sky130_fd_pr__nfet_01v8 w=7.68 l=0.15 nf=12 ad=2.227 as=2.227 pd=22.32 ps=22.32
xsd3 md3 nd3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xxoff3 x3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Gate driver 3
* 5/0.84 trips well above half supply, which trims the open-loop width toward 25 %.
* 8/4 drives the 22.5 um switch, the slicer and the wire at a fanout of about 3.5.
xyp3 y3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xyn3 y3 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xop3 lo3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xon3 lo3 y3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Wire loads 3
* x and y are short local hops inside the path
cw_x3 x3 vss 1f
cw_y3 y3 vss 2f

.ends phasegen
