nqm_rx clock path: clkbuf and div2 at their wire loads, open loop
.include ip/clkbuf.spice
.include ip/div2.spice

* Loads as in lo_core. Each quadrature line drives the leading-edge pin of one phasegen NAND
* and the trailing-edge pin of another, so the NANDs are copied here with their trim-stage
* gates as a lumped capacitor.
.param flo=9.6e8 lo_duty=0.5 tstop=40n
.csparam flo={flo}
.csparam tstop={tstop}
.csparam supply={vdd}

.subckt load_nand a b vdd vss
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
cnd nd vss 12f
.ends load_nand

vdd vdd 0 {vdd}

* en rises at 5 ns with the 2xLO already running
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 100

* 2xLO as in phase_short: 0 to 1 V, 40 ps edges, from 50 ohm
vlo losrc 0 pulse(0 1.0 0 40p 40p {lo_duty/(2*flo)-40p} {1/(2*flo)})
rlo losrc lo2x 50

xclk lo2x en ck ckb vdd 0 clkbuf
xdiv ck ckb en i ib q qb enb vdd 0 div2
xl0 i qb vdd 0 load_nand
xl1 q i vdd 0 load_nand
xl2 ib q vdd 0 load_nand
xl3 qb ib vdd 0 load_nand

* Wire loads of lo_core
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_i i 0 25f
cw_ib ib 0 25f
cw_q q 0 25f
cw_qb qb 0 25f

.save v(ck) v(ckb) v(i) v(ib) v(q) v(qb) v(xclk.n1) v(xclk.n2) i(vdd)
.options klu
.tran 5p {tstop} 0 5p

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata clock.dat v(ck) v(ckb) v(i) v(ib) v(q) v(qb) v(xclk.n1) v(xclk.n2) i(vdd)
echo "flo $&flo" > clock.param
echo "tstop $&tstop" >> clock.param
echo "vdd $&supply" >> clock.param
shell python3 $ROOT/measurement/cpu.py
.endc
.end
