* 2xLO input buffer, AC-coupled, complementary outputs

.subckt clkbuf lo2x en ck ckb vdd vss

* Coupling and self-bias
* About 100 fF and 15 kohm, a time constant near 1.5 ns. A 200 fF capacitor lifted the
* input held while en is low over VDD + 0.3 V at tt with a 1.8 V 2xLO, because the offset
* that the clock's first edge leaves on it decays twice as slowly.
xcin lo2x in sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrf in n1 vss sky130_fd_pr__res_high_po w=0.35 l=16

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.1968 as=0.36 pd=1.44 ps=2.72

* Input hold
* While en is low both input stages are cut at both rails and n1, and with it the input,
* sits at half supply from a 200 kohm divider (about 9 uA). The coupled 2xLO then swings
* around half supply inside the rails. Parking n1 at vdd lifted the input to 2.7 V (1 V
* clock) and 3.5 V (1.8 V clock).
xhp htop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xrh1 htop n1 vss sky130_fd_pr__res_high_po w=0.35 l=104
xrh2 n1 hbot vss sky130_fd_pr__res_high_po w=0.35 l=104
xhn hbot enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Input inverter
* Four times the first cut, for matching. The ck duty follows the offset between the two
* stages' trip points over the slope of n1, and the first cut's 1.26 um nfets set most of
* that offset.
xp1h h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.46 l=0.15 m=13 mult=13 ad=0.4768 as=0.449 pd=3.037 ps=2.826
xp1 n1 in h1 vdd sky130_fd_pr__pfet_01v8 w=2.015 l=0.15 m=5 mult=5 ad=0.3948 as=0.4352 pd=2.48 ps=2.85
xn1 n1 in f1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m=3 mult=3 ad=0.4033 as=0.361 pd=2.72 ps=2.268
xn1e f1 en vss vss sky130_fd_pr__nfet_01v8 w=2.285 l=0.15 m=7 mult=7 ad=0.4209 as=0.47 pd=2.656 ps=3.023

* Second stage
* Same devices, header and footer as the input stage, so that it trips near the first
* stage's self-bias point at every corner, except a pull-up 14 % narrower. n1 rises more
* slowly than it falls, and an exact copy left the ck/ckb crossings at 52.4 % duty at
* ss_cold and 51.0 % at tt. While en is low n2 is held low, so ck stays low and ckb high
* and neither stage draws current.
xp2h h2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.46 l=0.15 m=13 mult=13 ad=0.4495 as=0.4768 pd=2.826 ps=3.037
xp2 n2 n1 h2 vdd sky130_fd_pr__pfet_01v8 w=2.175 l=0.15 m=4 mult=4 ad=0.4895 as=0.426 pd=3.17 ps=2.627
xn2 n2 n1 f2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 m=3 mult=3 ad=0.361 as=0.4033 pd=2.268 ps=2.72
xn2e f2 en vss vss sky130_fd_pr__nfet_01v8 w=2.285 l=0.15 m=7 mult=7 ad=0.47 as=0.4209 pd=3.023 ps=2.656
xn2off n2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.4668 as=0.1512 pd=2.94 ps=1.56

* Split driver
* Plain inverters from here on use P/N of 3 to 3.5, where the inverter table (delay.py)
* has FO4 rise and fall within 2 ps at tt and 18 ps at ss_cold, against 29 ps at P/N 2.
xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 m=8 mult=8 ad=0.4155 as=0.4556 pd=2.62 ps=2.936
xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 mult=2 ad=0.675 as=0.4584 pd=4.29 ps=2.9

* ckb path, two inversions
xpa a1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=2 mult=2 ad=0.567 as=0.4335 pd=3.69 ps=2.575
xna a1 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.318 as=0.432 pd=1.94 ps=3.12
xpo1 ckb a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 m=4 mult=4 ad=0.5062 as=0.5062 pd=3.263 ps=3.263
xno1 ckb a1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.294 pd=2.79 ps=1.9

* ck path, pass gate and one inversion
* The pass gate stands in for an inverter delay. Its P/N of 2.5 keeps b0 symmetric at
* ss_cold, and its size was trimmed with the ck duty and skew runs at the three corners.
xtgn n3 vdd b0 vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.396 as=0.396 pd=2.92 ps=2.92
xtgp n3 vss b0 vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 m=2 mult=2 ad=0.3645 as=0.3645 pd=2.565 ps=2.565
xpo2 ck b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 m=4 mult=4 ad=0.405 as=0.5062 pd=2.61 ps=3.263
xno2 ck b0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=2.79 ps=2.79

* Crossing alignment
* Half the output drivers, which pulls the residual path mismatch under 5 ps at every corner
xpx1 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 m=2 mult=2 ad=0.6075 as=0.405 pd=3.915 ps=2.61
xnx1 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.54 as=0.54 pd=3.72 ps=3.72
xpx2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 m=2 mult=2 ad=0.6075 as=0.6075 pd=3.915 ps=3.915
xnx2 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.42 as=0.54 pd=2.44 ps=3.72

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
