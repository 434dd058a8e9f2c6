* LO generator and switch quad

.subckt lo_core lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss

xclkbuf lo2x en ck ckb vdd vss clkbuf
xdiv2 ck ckb en i ib q qb vdd vss div2
xphasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss phasegen
xswquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss swquad

* Wire loads
* Design loads of the compact redraw, which the drawn core must come in under. They replace
* the first floorplan's estimates, which the first drawn core exceeded four to eight times.
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_i i vss 25f
cw_ib ib vss 25f
cw_q q vss 25f
cw_qb qb vss 25f
* The gate lines run along the 78.75 um switches' gate bars, 16.5 fF extracted.
cw_lo0 lo0 vss 17f
cw_lo1 lo1 vss 17f
cw_lo2 lo2 vss 17f
cw_lo3 lo3 vss 17f

.ends lo_core
