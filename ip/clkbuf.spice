* 2xLO input buffer, AC-coupled, complementary outputs

.subckt clkbuf lo2x en ck ckb vdd vss

* Coupling and self-bias
* About 100 fF and 15 kohm, a time constant near 1.5 ns. A 200 fF capacitor lifted the
* input held while en is low over VDD + 0.3 V at tt with a 1.8 V 2xLO, because the offset
* that the clock's first edge leaves on it decays twice as slowly.
xcin lo2x in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrf in n1 vss sky130_fd_pr__res_high_po w=0.35 l=16

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input hold
* While en is low both input stages are cut at both rails and n1, and with it the input,
* sits at half supply from a 200 kohm divider (about 9 uA). The coupled 2xLO then swings
* around half supply inside the rails. Parking n1 at vdd lifted the input to 2.7 V (1 V
* clock) and 3.5 V (1.8 V clock).
xhp htop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrh1 htop n1 vss sky130_fd_pr__res_high_po w=0.35 l=104
xrh2 n1 hbot vss sky130_fd_pr__res_high_po w=0.35 l=104
xhn hbot enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Input inverter
* Four times the first cut, for matching. The ck duty follows the offset between the two
* stages' trip points over the slope of n1, and the first cut's 1.26 um nfets set most of
* that offset.
xp1h h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp1 n1 in h1 vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.924 as=2.924 pd=20.74 ps=20.74
xn1 n1 in f1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xn1e f1 en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Second stage
* Same devices, header and footer as the input stage, so that it trips near the first
* stage's self-bias point at every corner, except a pull-up 14 % narrower. n1 rises more
* slowly than it falls, and an exact copy left the ck/ckb crossings at 52.4 % duty at
* ss_cold and 51.0 % at tt. While en is low n2 is held low, so ck stays low and ckb high
* and neither stage draws current.
xp2h h2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xp2 n2 n1 h2 vdd sky130_fd_pr__pfet_01v8 w=8.7 l=0.15 ad=2.523 as=2.523 pd=17.98 ps=17.98
xn2 n2 n1 f2 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.46 as=1.46 pd=10.66 ps=10.66
xn2e f2 en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2off n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Split driver
* Plain inverters from here on use P/N of 3 to 3.5, where the inverter table (delay.py)
* has FO4 rise and fall within 2 ps at tt and 18 ps at ss_cold, against 29 ps at P/N 2.
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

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
* Design loads of the compact redraw, which the drawn core must come in under. They replace
* the first floorplan's estimates, which the first drawn core exceeded four to eight times.
cw_in in vss 5f
cw_n1 n1 vss 4f
cw_n2 n2 vss 6f
cw_n3 n3 vss 5f
cw_a1 a1 vss 3f
cw_b0 b0 vss 3f

.ends clkbuf
