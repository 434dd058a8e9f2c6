* Enable retimed to the divider clock for phasegen

.subckt enretime en ck ckb enpg vdd vss

* First stage, set while ck is high
* a = en and (ck or a). The clock devices are the kit's least width, so that ck and ckb each
* carry one 0.42 um nfet and one 0.42 um pfet more, the same on both.
xna1 na en n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xna2 n1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xna3 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa1 na en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa2 na ck pa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpa3 pa a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xia1 a na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xia2 a na vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Second stage, set while ckb is high once a is set
* b = en and a and (ckb or b), so phasegen starts on the first fall of ck after its first rise.
* en and a are 0.84 um, because three devices sit in series under nb.
* en also resets nb directly, through a 2 um pull-up, so that a falling en reaches enpg in two
* gate delays instead of four (140 ps at ss_cold into 20 fF, against 210 ps with 1 um and a
* 1/2 um driver).
xnb1 nb en m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xnb2 m1 a m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xnb3 m2 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xnb4 m2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb1 nb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xpb2 nb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb3 nb ckb pb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xpb4 pb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xib1 b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
xib2 b nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4

* Output driver
* Apart from the feedback inverter, because enpg runs the width of the core to phasegen's bias
* row, about 20 fF with the enable inverter there.
xon enpg nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xop enpg nb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.54 as=0.54 pd=3.54 ps=3.54

.ends enretime
