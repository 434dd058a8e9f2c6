* Enable retimed to the divider outputs for phasegen

.subckt enretime reset i ib q qb enpg vdd vss

* Enable from div2's reset
* Taken here rather than from en, because en routed to the retimer carried 24 fF more, and its
* slower fall let clkbuf give one more ck pulse after en fell at tt.
xenn en reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xenp en reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Count done, set while ib is high
* go = en and (ib and o2 and o3 or go). o2 and o3 are both high from the sixth fall of q, but
* the ripple takes up to a cycle at ss_cold, so go waits for ib and the first stage always
* sets on a whole rise of i. ib sits next to ngo and en next to ground, so that only ngo is
* left to discharge when ib rises. With en on top and 1 um devices the stack did not set go
* within a half cycle at ss_cold on the extraction, and at 1 um with en below it needed two.
xng2 ngo ib g2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xnc2 g2 o2 g3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xnc3 g3 o3 g1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xng3 ngo go g1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xng1 g1 en vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xpg1 ngo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpg2 ngo ib gp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xpc2 ngo o2 gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpc3 ngo o3 gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpg3 gp go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xig1 go ngo vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xig2 go ngo vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

* First stage, set while i is high once go is set
* a = go and (i or a). i rises on the first ck rise after go, and go sits next to ground.
xna2 na i n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xna3 na a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xna1 n1 go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xpa1 na go vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa2 na i pa vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xpa3 pa a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xia1 a na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xia2 a na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Second stage, set while q is high once a is set
* b = en and a and (q or b). q rises on the first ck fall after that, so phasegen starts a
* whole divider cycle after go. en and a are 0.84 um, because three devices sit in series.
xnb1 nb en m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xnb2 m1 a m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xnb3 m2 q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xnb4 m2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb1 nb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb2 nb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb3 nb q pb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xpb4 pb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xib1 b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xib2 b nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Count clock
* tick = not (qb and na) follows q until a is set and then stays high, so the count adds no
* edges once the start is done. It takes qb's gate pair, and ib's goes to go, so each
* quadrature line still carries one gate pair of one size. A NAND, because at ss_cold its
* series nfets give the counted falls in time where a NOR's series pfets missed edges.
xtn1 tick qb tn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xtn2 tn na vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xtp1 tick qb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xtp2 tick na vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Start count
* Three dynamic toggle stages, each counting the falls of its clock. Each stage evaluates
* while en is low, and its reset holds y high, which gives o = 0 with no device fighting
* another. The first stage is wider, because it toggles at the LO rate through the drawn
* row's wiring, and the later stages' outputs are wider, because o2 and o3 must reach the go
* latch well inside a cycle.
xc1n1 c1n o1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xc1n2 x1 tick c1n vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xc1p1 x1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xc1n3 y1 tick vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xc1p2 y1 x1 c1p vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xc1p3 c1p tick vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xc1n4 o1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xc1p4 o1 tick c1q vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xc1p5 c1q y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xc1r y1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc2n1 c2n o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc2n2 x2 o1 c2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc2p1 x2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc2n3 y2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc2p2 y2 x2 c2p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc2p3 c2p o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc2n4 o2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc2p4 o2 o1 c2q vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.4536 as=0.4536 pd=3.24 ps=3.24
xc2p5 c2q y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.4536 as=0.4536 pd=3.24 ps=3.24
xc2r y2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc3n1 c3n o3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc3n2 x3 o2 c3n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc3p1 x3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc3n3 y3 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xc3p2 y3 x3 c3p vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc3p3 c3p o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc3n4 o3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.2304 as=0.2304 pd=2.0 ps=2.0
xc3p4 o3 o2 c3q vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.4536 as=0.4536 pd=3.24 ps=3.24
xc3p5 c3q y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.4536 as=0.4536 pd=3.24 ps=3.24
xc3r y3 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* Output driver
* Apart from the feedback inverter, because enpg runs the height of the core to phasegen's
* bias row. Only its rise times the start. en stops phasegen without it.
xon enpg nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
xop enpg nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

* Wire loads
* The drawn count's own, rounded up from its extraction
cw_tick tick vss 11f
cw_y1 y1 vss 6f
cw_o1 o1 vss 8f
cw_o2 o2 vss 19f
cw_o3 o3 vss 14f
cw_go go vss 7f
cw_ngo ngo vss 13f
cw_na na vss 14f

.ends enretime
