* Four-phase pulse generator with centre-keeping width control

* One phase path
* The NAND takes its leading edge on pin a (the upper NMOS) and its trailing edge on pin b.
* Raising vc slows the pull-up edge that starts the pulse and speeds the pull-down edge that
* ends it, so the pulse narrows about a nearly fixed centre.
.subckt phasegen_path a b vc vref vbias enb lo vdd vss

* NAND
* The trailing pull-up is wider than the leading one, because nd's slow rise set most of the
* width's excess at every corner once the trim stopped narrowing by a slow x.
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.29 ps=2.29
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.29 ps=2.29
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=3 mult=3 ad=0.34 as=0.34 pd=2.64 ps=2.64
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=5 mult=5 ad=0.34 as=0.34 pd=2.64 ps=2.64

* Steering
* The pair steers its tails between the pull-down diode gd and the pull-up diode gp. Offsets
* here only move vc, which the loop absorbs.
xtr tr vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.36 as=0.39 pd=2.36 ps=2.557
xtc tc vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.39 as=0.36 pd=2.557 ps=2.36
xrd tr tc vss sky130_fd_pr__res_high_po w=0.35 l=6
xsr gp vref tr vss sky130_fd_pr__nfet_01v8_lvt w=2.665 l=0.5 m=3 mult=3 ad=0.6397 as=0.6397 pd=4.033 ps=4.033
xsc gd vc tc vss sky130_fd_pr__nfet_01v8_lvt w=2.665 l=0.5 m=3 mult=3 ad=0.6397 as=0.6397 pd=4.033 ps=4.033

* Leg diodes
* At ss_cold vref leaves its tail in triode, so the pair alone barely moves gp. gp is fed
* instead by a fixed 80 uA sink less a copy of gd's current, so the pull-up leg turns off as
* the pull-down leg turns on and both edges move by about the same amount.
xdd gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.342 pd=3.013 ps=2.26
xgk gp gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.456 pd=3.013 ps=3.013
xdu gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.456 pd=3.013 ps=3.013
xgs gp vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=16 mult=16 ad=0.36 as=0.36 pd=2.36 ps=2.36
xgf gp vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcgd vdd gd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Leading trim
* A fixed pull-up and the gp leg set x's rise, which is the leading edge's crossing.
* The leg's switch is at the rail, so its starved device alone loads x. Once s1 has fallen,
* the keeper xxk takes x to the supply and holds it there through nd's rise. The keeper is on
* while x falls and delays that edge by a few ps.
* Both edges are fast fixed paths with the starved legs beside them. With a weak fixed pull-up
* here and on s1 the slow trailing rise set the width, and xs1p alone carried about two
* thirds of the centre error's spread over mismatch. The fixed pull-up and the leg are twice
* their first size, and the leg's switch with them, so the leading edge keeps its share of
* the trim and the trim keeps the centre. Their channel charge at nd's rise lifts x and mu over
* the supply, by 81 and 86 mV at ff_cold on the schematic.
xfe fe enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=8 mult=8 ad=0.594 as=0.426 pd=3.84 ps=2.6
xfp x nd fe vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 m=4 mult=4 ad=0.297 as=0.297 pd=2.64 ps=2.64
xsu mu nd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=4 mult=4 ad=0.3544 as=0.3544 pd=2.2 ps=2.2
xcu x gp mu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=8 mult=8 ad=0.42 as=0.42 pd=2.753 ps=2.753
xfn x nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.54 as=0.54 pd=3.54 ps=3.54
xxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xxk x s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.216 as=0.216 pd=2.14 ps=2.14

* Trailing trim
* The trailing edge is trimmed one stage later, at s1's rise, which has the whole rest of the
* period to finish. The gd leg's starved device drives s1 directly, with no switch, so s1 has
* no inner node to start from. A switch between them at s1 left that node held only by the
* starved device, x's rise lifted it to 1.99 V on a 1.8 V supply, and the charge it dumped
* into s1 at each rise depended on the last pulse. While s1 is low the leg's current (a few
* uA) flows through xs1n. The stage is 3 um a side, with the starved device at three quarters
* of its mirror diode's width, so that the devices' threshold spread moves s1 little.
xs1p s1 x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=3.54 ps=3.54
xs1c s1 gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.15 l=1 m=2 mult=2 ad=0.516 as=0.516 pd=3.26 ps=3.26
xs1n s1 x vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=3.54 ps=3.54

* Gate driver
* Four stages after the trim, so that x and s1 carry small loads and every node reaches its
* rail within the shortest pulse at ss_cold. y's pull-up at four times its pull-down ends the
* pulse early. s2's pull-up was 3.5 um to narrow ss_cold, and s2 then reached only 95.5 to
* 99.6 % of the supply within its pulse at ss_cold and ss_hot at 0.96 GHz. At 5 um it
* reaches its rail, and the wider fixed pull-up of s1 ends the pulses earlier instead. s2 is
* 1.5 times that, with s1, for matching.
xs2p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=3 mult=3 ad=0.675 as=0.675 pd=4.04 ps=4.04
xs2n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=3.54 ps=3.54
xyp y s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.54 as=0.54 pd=3.54 ps=3.54
xyn y s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.54 as=0.54 pd=3.54 ps=3.54
xop lo y vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 m=12 mult=12 ad=0.546 as=0.546 pd=3.424 ps=3.424
xon lo y vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=4 mult=4 ad=0.63 as=0.63 pd=3.95 ps=3.95

* Wire loads
* The drawn path's own, rounded up from its extraction
cw_nd nd vss 11f
cw_x x vss 8f
cw_mu mu vss 11f
cw_fe fe vss 8f
cw_s1 s1 vss 7f
cw_s2 s2 vss 5f
cw_y y vss 8f

.ends phasegen_path

.subckt phasegen i ib q qb vc0 vc1 vc2 vc3 en enpg lo0 lo1 lo2 lo3 vdd vss

* Enable complement
* A NAND of en and the retimed enpg. en keeps its own pull-up, so a falling en stops the
* paths in one gate delay. enpg falls only after en, so its pull-up is the least width. The en
* pull-up is 4.2 um, because enb carries the four paths' leading-edge switches (about 120 fF),
* and through 0.84 um it rose 2 ns after en fell at ss_cold, after div2's reset had opened two
* windows (136 ps of overlap).
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 m=2 mult=2 ad=0.609 as=0.609 pd=4.78 ps=4.78
xenn enb en ens vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpgp enb enpg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpgn ens enpg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Bias enable
* The reference and the tail bias run from en itself, a divider cycle ahead of the paths.
xoffp enoff en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xoffn enoff en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Steering reference
* A divider at 0.36 of the supply, about 20 uA. Its share was set so that the settled vc of
* ss_cold and ss_hot lie on either side of 0.7 V, where the dcc OTA has most gain. At 4 uA the
* divider took 45 to 60 ns after en to recover from the dip that the tails' coupling puts on
* vref at ss_cold, so it runs at five times the current. The switch is five times wider too,
* which keeps its drop, and with it the settled vref.
xrsw rtop enoff vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=4 mult=4 ad=0.675 as=0.675 pd=5.54 ps=5.54
xrref rtop vref vss sky130_fd_pr__res_high_po w=0.35 l=50
xrlow vref vss vss sky130_fd_pr__res_high_po w=0.35 l=28.2
xrefoff vref enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.3768 as=0.1512 pd=2.44 ps=1.56
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Tail bias
* About 20 uA into four 2/0.5 fingers, so every finger of that size below carries 5 uA.
xbsw btop enoff vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xrbias btop vbias vss sky130_fd_pr__res_high_po w=0.35 l=55
xbias vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4 mult=4 ad=0.3643 as=0.45 pd=2.38 ps=2.95
xbiasoff vbias enoff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.3768 pd=1.56 ps=2.44
xcbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Bias kick
* Through its 43 kohm alone vbias took 40 ns to charge the paths' 1.3 pF of tail gates at
* ss_cold. xkn pours current from btop into vbias until xkd, one finger of the diode, pulls
* kg low. xkp's 0.8 to 2.4 uA puts xkd's trip 54 to 89 mV below the settled vbias at every corner,
* so once settled kg sits within 35 mV of ground and xkn is off.
xkp kg vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xkd kg vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkn btop kg vbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Phase paths
* Each path takes its leading edge on pin a.
xpath0 i qb vc0 vref vbias enb lo0 vdd vss phasegen_path
xpath1 q i vc1 vref vbias enb lo1 vdd vss phasegen_path
xpath2 ib q vc2 vref vbias enb lo2 vdd vss phasegen_path
xpath3 qb ib vc3 vref vbias enb lo3 vdd vss phasegen_path

.ends phasegen
