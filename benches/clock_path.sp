nqm_rx clock path: clkbuf and div2 at their wire loads, open loop
.include ip/clkbuf.spice
.include ip/div2.spice

* Loads as in lo_core. Each quadrature line drives the leading-edge pin of one phasegen NAND
* and the trailing-edge pin of another, so phasegen's NANDs are copied here with their
* fingers, and the trim stage's gates on nd as a lumped capacitor.
.param flo=9.6e8 lo_duty=0.5 tstop=40n
.param lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.param lo_step=0 lo_step_time=60n
.csparam flo={flo}
.csparam tstop={tstop}
.csparam supply={vdd}

.subckt load_nand a b vdd vss
xna nd a nm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.29 ps=2.29
xnb nm b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 mult=3 ad=0.29 as=0.29 pd=2.29 ps=2.29
xpa nd a vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=3 mult=3 ad=0.34 as=0.34 pd=2.64 ps=2.64
xpb nd b vdd vdd sky130_fd_pr__pfet_01v8 w=2.35 l=0.15 m=5 mult=5 ad=0.34 as=0.34 pd=2.64 ps=2.64
cnd nd vss 12f
.ends load_nand

vdd vdd 0 {vdd}

* en rises at 5 ns with the 2xLO already running
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 100

* 2xLO as in phase_short, from 50 ohm
vlo losrc lostep pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty/(2*flo)-lo_edge} {1/(2*flo)})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {2*flo} {lo_delay})

* Duty step
* From the first 2xLO period after lo_step_time the square's duty is lo_duty + lo_step. The
* source adds the difference of the two trapezoids, a trapezoid of its own, so that the
* stepped square keeps the same edges. With lo_step=0 it starts after the run.
.param lo_shift={abs(lo_step)/(2*flo)}
.param lo_step_edge={max(min(lo_shift, lo_edge), 1e-13)}
vlostep lostep lobase pulse(0 {lo_amp*(1-lo_sine)*sgn(lo_step)*lo_step_edge/lo_edge}
+ {lo_step == 0 ? 1 : lo_delay+(ceil(lo_step_time*2*flo)+min(lo_duty, lo_duty+lo_step))/(2*flo)}
+ {lo_step_edge} {lo_step_edge} {max(abs(lo_shift-lo_edge), 1e-13)} {1/(2*flo)})
rlo losrc lo2x 50

xclk lo2x en ck ckb vdd 0 clkbuf
xdiv ck ckb en i ib q qb enb vdd 0 div2
xl0 i qb vdd 0 load_nand
xl1 q i vdd 0 load_nand
xl2 ib q vdd 0 load_nand
xl3 qb ib vdd 0 load_nand

* Wire loads of lo_core, from its extraction
cw_ck ck 0 25f
cw_ckb ckb 0 28f
cw_i i 0 42f
cw_ib ib 0 42f
cw_q q 0 42f
cw_qb qb 0 42f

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
