* 2xLO input buffer, AC-coupled, complementary outputs

.subckt clkbuf lo2x en ck ckb vdd vss

* Coupling and self-bias
* About 100 fF and 15 kohm, a time constant near 1.5 ns
xcin lo2x in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrf in n1 vss sky130_fd_pr__res_high_po w=0.35 l=16

* Input inverter
* The footer cuts the trip-point current while en is low, and the pull-up then parks n1
* and the input at vdd. With the 2xLO running the input then peaks near 2.7 V at ff_hot,
* which the inverted channel keeps off the oxide.
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xn1 n1 in f1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn1e f1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1off n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Second stage, copy of the input inverter
* Its footer is always on so that it trips at the self-bias point of the first stage
* at every corner. A plain inverter here trips away from that point at ss_cold and
* shifts the ck duty.
xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xn2 n2 n1 f2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn2e f2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Split driver
* Plain inverters from here on use P/N of 3 to 3.5, where the inverter table (delay.py)
* has FO4 rise and fall within 2 ps at tt and 18 ps at ss_cold, against 29 ps at P/N 2.
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* ckb path, two inversions
xpa a1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xna a1 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpo1 ckb a1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xno1 ckb a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ck path, pass gate and one inversion
* The pass gate stands in for an inverter delay. Its P/N of 2.5 keeps b0 symmetric at
* ss_cold, and its size was trimmed with the ck duty and skew runs at the three corners.
xtgn n3 vdd b0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xtgp n3 vss b0 vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98
xpo2 ck b0 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xno2 ck b0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Crossing alignment
* Half the output drivers, which pulls the residual path mismatch under 5 ps at every corner
xpx1 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnx1 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpx2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xnx2 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Wire loads
* Input node with its route from the cap, and the split node that runs to both paths

.ends clkbuf
