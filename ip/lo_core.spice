* LO generator and switch quad

.subckt lo_core lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss

xclkbuf lo2x en ck ckb vdd vss clkbuf
xdiv2 ck ckb en i ib q qb vdd vss div2
xphasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss phasegen
xswquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss swquad

* Wire loads
* The floorplan's wire budget. The first drawn core exceeds it several times over (the
* layout notes give the extracted figures), so these stay until the core is redrawn to it.
cw_ck ck vss 6f
cw_ckb ckb vss 6f
cw_i i vss 10f
cw_ib ib vss 10f
cw_q q vss 10f
cw_qb qb vss 10f
cw_lo0 lo0 vss 15f
cw_lo1 lo1 vss 15f
cw_lo2 lo2 vss 15f
cw_lo3 lo3 vss 15f

.ends lo_core
