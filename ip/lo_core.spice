* LO generator and switch quad

.subckt lo_core lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss

xclkbuf lo2x en ck ckb vdd vss clkbuf
xdiv2 ck ckb en i ib q qb reset vdd vss div2

* phasegen starts once div2 is dividing and stops as soon as en falls
xenretime reset i ib q qb enpg vdd vss enretime
xphasegen i ib q qb vc0 vc1 vc2 vc3 en enpg lo0 lo1 lo2 lo3 vdd vss phasegen
xswquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss swquad

* Wire loads
* The drawn core's own loads, rounded up from its extraction, so that a schematic run sees the
* slow quadrature edges that the extraction gives.
cw_ck ck vss 25f
cw_ckb ckb vss 28f
cw_i i vss 42f
cw_ib ib vss 42f
cw_q q vss 42f
cw_qb qb vss 42f
cw_lo0 lo0 vss 15f
cw_lo1 lo1 vss 15f
cw_lo2 lo2 vss 15f
cw_lo3 lo3 vss 15f

.ends lo_core
