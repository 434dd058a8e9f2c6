* Four-phase pulse generator with centre-keeping width control

* One phase path
* The NAND takes its leading edge on pin a (the upper NMOS) and its trailing edge on pin b.
* Raising vc slows the pull-up edge that starts the pulse and speeds the pull-down edge that
* ends it, so the pulse narrows about a nearly fixed centre.
.subckt phasegen_path a b vc vref vbias enb lo vdd vss

* NAND
* The NAND's own delay is the largest part of the width's temperature shift. Its stack
* pulls down slower when hot and its pull-ups pull up slower when cold, so a stronger stack
* widens ss_hot most and stronger pull-ups narrow ss_cold most. nd also carries the whole
* trim stage, and its slow rise stretched any difference between the quadrature lines about
* three times by the switch gate. With a 2.8 um stack and 4 um pull-ups the settled vc spread
* 0.36 V over the four phases at ss_cold (drawn core); a 4 um stack and 7 um pull-ups cut
* that to 0.2 V, and div2's output stage is grown to drive them.
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.29 ps=2.29
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=3 mult=3 ad=0.34 as=0.34 pd=2.64 ps=2.64
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=3 mult=3 ad=0.34 as=0.34 pd=2.64 ps=2.64

* Steering
* The pair steers its tails between the pull-up leg (gp) and the pull-down leg (gd, copied
* to gn). Offsets here only move vc, which the loop absorbs.
* The legs have no floor current, so the whole 120 uA is steered and a leg can be cut off.
* Both sides are low-Vt and vref is a fixed share of the supply, so the steering's balance
* point does not follow the threshold. With a diode reference the control moved down by
* the threshold's shift when hot, on top of the width's own shift, and ss_hot settled
* 0.7 V below ss_cold. The shorter degeneration (6 um) steepens the control so the hot and
* cold settled vc lie closer together.
xtr tr vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.36 as=0.39 pd=2.36 ps=2.557
xtc tc vbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 ad=0.39 as=0.36 pd=2.557 ps=2.36
xrd tr tc vss sky130_fd_pr__res_high_po w=0.35 l=6
xsr gp vref tr vss sky130_fd_pr__nfet_01v8_lvt w=2.665 l=0.5 m=3 mult=3 ad=0.6397 as=0.6397 pd=4.033 ps=4.033
xsc gd vc tc vss sky130_fd_pr__nfet_01v8_lvt w=2.665 l=0.5 m=3 mult=3 ad=0.6397 as=0.6397 pd=4.033 ps=4.033

* Leg mirrors
* Low-Vt pfets, although their threshold spread is more than twice the standard one. A
* standard diode needed 1.4 V at ss_cold for the leg current, which held gp and gd near
* 0.2 V and left the pull-up leg almost unsteered.
* Each diode has the W/L of one starving finger at L = 1 um (ratio 6), so the leg current
* follows the starving device's own spread alone.
xdu gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.456 pd=3.013 ps=3.013
* About 2.5 uA of floor under the pull-up diode. ss_cold holds this leg near cut-off, where
* its gate drifted for 150 ns and the widths with it.
xgf gp vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd gd gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.456 as=0.342 pd=3.013 ps=2.26
xpm gn gd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.9 l=1 m=3 mult=3 ad=0.342 as=0.456 pd=2.26 ps=3.013
xdn gn gn vss vss sky130_fd_pr__nfet_01v8 w=1.43 l=1 m=2 mult=2 ad=0.3861 as=0.3861 pd=2.685 ps=2.685
* Leg gate caps of 4 x 4 um. With 10 x 10 um the pull-up gate took about 300 ns to reach its
* final value at ss_cold, where the loop holds that leg near cut-off.
xcgp vdd gp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcgn gn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Trim stage
* A fixed inverter carries most of each edge and the starved legs the rest, so the legs
* supply only the trim range and their mismatch reaches the edge at part weight.
* The fixed devices set most of each edge, so they get long channels for area. The kit's
* nfet spread grows steeply below W = 2 um, and a 0.5/0.15 pull-down alone moved one tt
* sample's I/Q centre by 1.8 degrees. The pull-up is low-Vt, because a standard one left
* ss_cold 5 % narrower than tt. The pull-down is low-Vt as well, because a standard one
* left ss_cold 2.6 % wider at 1.62 V than at 1.98 V, against 1.6 % with this one.
xfe fe enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 m=3 mult=3 ad=0.594 as=0.426 pd=3.84 ps=2.6
xfp x nd fe vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 m=2 mult=2 ad=0.432 as=0.432 pd=2.94 ps=2.94
xfn x nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.45 m=2 mult=2 ad=0.486 as=0.486 pd=3.24 ps=3.24
* Four switch fingers on the widening leg, because lo0 at ss_hot sat at the bottom of the
* trim with three behind the driver for the 63 um switch. At cold this leg is held near its
* floor, so the fourth finger widens ss_cold less than ss_hot.
xsu mu nd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 m=4 mult=4 ad=0.3544 as=0.3544 pd=2.2 ps=2.2
xcu x gp mu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=6 mult=6 ad=0.42 as=0.42 pd=2.753 ps=2.753
* The narrowing leg is low-Vt against a standard diode, so its current rises at the slow,
* cold corner, where the drawn core needs most of the narrowing range. Twelve fingers hold
* ss_cold inside the row behind the larger driver. Fourteen narrowed ss_hot as well, because
* this leg is never fully off when hot, and left lo0 there at the bottom of vc.
xcd x gn md vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 m=12 mult=12 ad=0.21 as=0.21 pd=1.587 ps=1.587
xsd md nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=2.79 ps=2.79
xxoff x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Gate driver
* The output stage scales with the 63 um switch (P/N of 3, so the gate rises about as fast
* as it falls). The first stage grows less, because x carries its gates and the trim legs
* must move x against them. Its pull-down starts the pulse and slows when hot, so it keeps
* twice the P/N-3 size against the doubled load. The pull-up ends the pulse. At 4.2 um ss_cold
* came out near 30 % with vc at the top, and at 6.3 um lo0 at ss_hot ran out of widening range.
xyp y x vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 m=2 mult=2 ad=0.702 as=0.702 pd=4.31 ps=4.31
xyn y x vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=2 mult=2 ad=0.756 as=0.756 pd=4.74 ps=4.74
xop lo y vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 m=12 mult=12 ad=0.546 as=0.546 pd=3.424 ps=3.424
xon lo y vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 m=4 mult=4 ad=0.63 as=0.63 pd=3.95 ps=3.95

* Wire loads
* Design loads of the redrawn core, which its extraction must come in under
cw_x x vss 4f
cw_y y vss 4f

.ends phasegen_path

.subckt phasegen i ib q qb vc0 vc1 vc2 vc3 en enpg lo0 lo1 lo2 lo3 vdd vss

* Enable complement
* A NAND of en and the retimed enpg. en keeps its own pull-up, so a falling en stops the
* paths in one gate delay. enpg falls only after en, so its pull-up is the least width.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xenn enb en ens vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpgp enb enpg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpgn ens enpg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Steering reference
* A divider at 0.36 of the supply, about 4 uA. Its share was set so that the settled vc of
* ss_cold and ss_hot lie on either side of 0.7 V, where the dcc OTA has most gain.
xrsw rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xrref rtop vref vss sky130_fd_pr__res_high_po w=0.35 l=250
xrlow vref vss vss sky130_fd_pr__res_high_po w=0.35 l=141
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
