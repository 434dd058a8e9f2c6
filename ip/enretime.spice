* Enable retimed to the divider outputs for phasegen

.subckt enretime reset i ib q qb enpg vdd vss

* Enable from div2's reset
* Taken here rather than from en, because en routed to the retimer carried 24 fF more, and its
* slower fall let clkbuf give one more ck pulse after en fell at tt.
xenn en reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xenp en reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* First stage, set while i is high
* a = en and (i or a). i rises on the first ck rise after en.
xna1 na en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xna2 n1 i vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xna3 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa1 na en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa2 na i pa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa3 pa a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xia1 a na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xia2 a na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Second stage, set while q is high once a is set
* b = en and a and (q or b). q rises on the first ck fall after that, so phasegen starts a
* whole divider cycle after en. en and a are 0.84 um, because three devices sit in series.
xnb1 nb en m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xnb2 m1 a m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xnb3 m2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xnb4 m2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb1 nb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb2 nb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb3 nb q pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb4 pb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xib1 b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xib2 b nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Dummy loads
* One gate pair on ib and one on qb, the same as the clock gates on i and q, so the four
* quadrature lines stay equally loaded.
xdi1 vss ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xdi2 vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xdq1 vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xdq2 vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Output driver
* Apart from the feedback inverter, because enpg runs the height of the core to phasegen's
* bias row. Only its rise times the start. en stops phasegen without it.
xon enpg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xop enpg nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

.ends enretime
