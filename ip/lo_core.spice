* LO generator and switch quad

.subckt lo_core lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss

xclkbuf lo2x en ck ckb vdd vss clkbuf
xdiv2 ck ckb en i ib q qb vdd vss div2
xphasegen i ib q qb vc0 vc1 vc2 vc3 en lo0 lo1 lo2 lo3 vdd vss phasegen
xswquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss swquad

* Wire loads
* Clock pair, about 40 um of met2 from clkbuf to the divider
cw_ck ck vss 6f
cw_ckb ckb vss 6f
* Quadrature lines fan out to both halves of the mirrored phase paths
cw_i i vss 10f
cw_ib ib vss 10f
cw_q q vss 10f
cw_qb qb vss 10f
* Switch gates, driver placed next to its switch, about 80 um of met1 and met2 with the slicer tap
cw_lo0 lo0 vss 15f
cw_lo1 lo1 vss 15f
cw_lo2 lo2 vss 15f
cw_lo3 lo3 vss 15f

.ends lo_core
