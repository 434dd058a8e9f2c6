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
* Low-Vt devices, because at ss_cold the standard ones sit near threshold at the self-bias
* point, and the stage gave a gain of only about 1.4 with a 0.8 Vpp sine. The low-Vt pfet's
* minimum length is 0.35 um, so it is twice as wide as the standard one was. Both low-Vt
* pull-ups are split into fingers no wider than the drawn row's 2.5 um diffusion.
xp1h h1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.46 l=0.15 m=13 mult=13 ad=0.4768 as=0.449 pd=3.037 ps=2.826
xp1 n1 in h1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 m=8 mult=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn1 n1 in f1 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 m=3 mult=3 ad=0.4033 as=0.361 pd=2.72 ps=2.268
xn1e f1 en vss vss sky130_fd_pr__nfet_01v8 w=2.285 l=0.15 m=7 mult=7 ad=0.4209 as=0.47 pd=2.656 ps=3.023

* Second stage
* Same device types, header and footer as the input stage, so that it trips near the first
* stage's self-bias point at every corner, with a pull-up 30 % narrower. With the 14 % of the
* standard devices the open-loop duty ran 50.8 to 52.6 %, which took most of the servo's
* range at ss_cold. While en is low n2 is held low, so ck stays low and ckb high and neither
* stage draws current.
xp2h h2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.46 l=0.15 m=13 mult=13 ad=0.4495 as=0.4768 pd=2.826 ps=3.037
xp2 n2 n1 h2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=7 mult=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 n2 n1 f2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 m=3 mult=3 ad=0.361 as=0.4033 pd=2.268 ps=2.72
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

* Duty servo
* The integrator compares ck's average with ckb's, and the injector turns vctl against vref
* into a current into in, which moves the self-bias point of n1 by that current times the
* feedback resistor. div2 latches on the ck/ckb crossings, whose duty is about 50 % plus half
* the difference of the two high times. Holding ck alone at half supply left ckb at 46.2 % on
* the drawn core at ss_cold, and the crossings at 51.8 %.
xra ck avp vss sky130_fd_pr__res_high_po w=0.35 l=22
xrb ckb avn vss sky130_fd_pr__res_high_po w=0.35 l=22
xca avp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb avn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Integrator
* The pair is 32 um2 because the integrator's offset over VDD sets the crossings' duty
* error. The loads are small low-Vt devices over 100 kohm source resistors, which divide their
* offset by 1 + gm R (about seven) and still leave om near 0.55 V at ss_cold.
xma om avn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb vctl avp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml om om sl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr vctl om sr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsl vdd sl vss sky130_fd_pr__res_high_po w=0.35 l=110
xrsr vdd sr vss sky130_fd_pr__res_high_po w=0.35 l=110
xrt tail tf vss sky130_fd_pr__res_high_po w=0.35 l=50
xmt tf en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcint vctl vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* om is pulled to the supply while en is low, so that the loads are off and the preset alone
* sets vctl. Left floating, om let the output device hold vctl 40 to 50 mV above the
* preset at ss_cold.
xomh om en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Injector
* Split tails with xrdeg between them give about 26 uS and a range of -4.7 to +16 uA at
* ss_cold (-12 to +15 uA at ff_hot). A single 3.5 uA tail left the injector at its limit at
* ss_cold with vctl 135 mV from vref, and the loop then crawled.
xia oi vctl sa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib in vref sb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl oi oi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnr in oi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdeg sa sb vss sky130_fd_pr__res_high_po w=0.35 l=88
xrta sa itf vss sky130_fd_pr__res_high_po w=0.35 l=30
xrtb sb itf vss sky130_fd_pr__res_high_po w=0.35 l=30
xnit itf en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Servo reference
* vref is the injector's balance point and the preset's level. The integrator compares ck with
* ckb, so the 0.4 % of VDD by which the 1.6 % shorter lower legs set vref below half supply no
* longer moves the duty. The string stays on while en is low (about 18 uA), because switched
* off vref floated to 2.2 V at ff_hot, over the gate rating. Two legs of 90 kohm units give
* about 23 kohm at vref, because the tails' fall at en kicks vref through the injector pair's
* gate capacitance and a 400 kohm string took about 50 ns to recover.
xrv1 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv2 vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=100
xrv3 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=98.4
xrv4 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=98.4
xcv vref vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Servo preset
* While en is low and for about 15 ns (ff_hot) to 30 ns (ss_cold) after it rises, vctl is held
* at vref, and from en to that release the averagers are tied together, so the integrator
* starts balanced. The delay lets vref recover from the pair's inversion charge. Released at
* en, the integrator slewed on the averager's rise from ground, and ck's duty swung between
* 48.4 and 51.8 % at ff_hot before settling. A falling en empties the delay at once, because through the delay
* resistors the preset came back about 100 ns late, and a second enable 100 ns later started
* with vctl about 50 mV off.
xrd1 en ed1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrd2 ed1 ed vss sky130_fd_pr__res_high_po w=0.35 l=100
xcd ed vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xdn ed enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp relb ed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn relb ed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp2 rel relb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn2 rel relb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The preset's nfet is low-Vt, because at ss_cold both standard devices sit near threshold at
* half supply and the switch could not hold vctl against the load's leakage.
xsn vctl relb vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp vctl rel vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The tie is open while en is low, because ck low and ckb high would draw about 40 uA
* through the averagers.
xtn1 avp en at vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp1 avp enb at vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn2 at relb avn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 at rel avn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
