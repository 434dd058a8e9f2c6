* Static master-slave divide-by-2 with quadrature outputs

.subckt div2 ck ckb en i ib q qb enb vdd vss

* Each latch is a differential pass-gate latch. The data gates write both storage nodes
* at once from the other latch's outputs, and the keeper gates close the loop through the
* output inverters, so i and ib (q and qb) switch together. The output inverters drive
* phasegen directly (two NAND inputs and wire), which saves the buffers of the first cut.
* Sizes are scale 2.0 of the latch table (delay.py), with the output inverters at 1.5 times
* that for the larger phasegen NAND. With 25 fF of wire on each output, scale 1.0 skips
* cycles at ss_cold and 0.96 GHz. The larger NAND on the scale 2.0 outputs skipped cycles
* there as well. The data gates' pfets are 1.5 times the nfets and the output pull-downs are
* wide, because a storage node rises through its pfet alone and at ss_cold each line stayed
* high 54.6 % of the period (51.3 % now, 49.5 % at ff_hot).

* Master latch, transparent while ck is high
xmd1 sm ck q vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.345 pd=2.79 ps=2.15
xmd2 sm ckb q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.54 as=0.54 pd=3.54 ps=3.54
xmd3 tm ck qb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=2.79 ps=2.79
xmd4 tm ckb qb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.54 as=0.36 pd=3.54 ps=2.36
xmk1 sm ckb ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.42 as=0.72 pd=2.44 ps=4.72
xmk2 sm ck ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmk3 tm ckb i vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xmk4 tm ck i vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.72 pd=2.36 ps=4.72
xmn1 i sm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.54 as=0.54 pd=3.54 ps=3.54
xmp1 i sm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.45 as=0.45 pd=2.95 ps=2.95
xmn2 ib tm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.54 as=0.54 pd=3.54 ps=3.54
xmp2 ib tm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.45 as=0.45 pd=2.95 ps=2.95

* Slave latch, transparent while ckb is high
xsd1 ss ckb ib vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.345 pd=2.79 ps=2.15
xsd2 ss ck ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.54 as=0.54 pd=3.54 ps=3.54
xsd3 ts ckb i vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=2 mult=2 ad=0.405 as=0.405 pd=2.79 ps=2.79
xsd4 ts ck i vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.54 as=0.36 pd=3.54 ps=2.36
xsk1 ss ck qb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.42 as=0.72 pd=2.44 ps=4.72
xsk2 ss ckb qb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xsk3 ts ck q vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xsk4 ts ckb q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.36 as=0.72 pd=2.36 ps=4.72
xsn1 q ss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.54 as=0.54 pd=3.54 ps=3.54
xsp1 q ss vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.45 as=0.45 pd=2.95 ps=2.95
xsn2 qb ts vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=5 mult=5 ad=0.54 as=0.54 pd=3.54 ps=3.54
xsp2 qb ts vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 mult=6 ad=0.45 as=0.45 pd=2.95 ps=2.95

* Reset while en is low
* clkbuf holds ck low, so the master holds. The pull-down on tm must beat the keeper
* (a 2 um pull-up on sm lost to it at ff_hot). It sets ib = 1 and i = 0, and the slave
* follows to q = 0. Off twins give all four storage nodes the same load, because a
* single reset device on tm alone doubled the phase-centre error at ss_cold.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.3024 as=0.3024 pd=2.4 ps=2.4
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1968 pd=1.56 ps=1.44
xrst tm enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xrst1 sm vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.42 pd=4.72 ps=2.44
xrst2 ss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
xrst3 ts vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72

* Wire loads
* The drawn core's own loads, rounded up from its extraction
cw_sm sm vss 8f
cw_tm tm vss 8f
cw_ss ss vss 8f
cw_ts ts vss 8f

.ends div2
