* LO generator and switch quad

.subckt lo_core lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss

xclkbuf lo2x en ck ckb vdd vss clkbuf
xdiv2 ck ckb en i ib q qb vdd vss div2
xphasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss phasegen
xswquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss swquad

.ends lo_core
