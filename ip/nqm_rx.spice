* nqm_rx: mixer-first quadrature receiver, top level
.subckt nqm_rx rfin lo2x en bbip bbin bbqp bbqn vdd vss

xrfin rfin rf vss rfin

xlo lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss lo_core

xdcc lo0 lo1 lo2 lo3 ibias_dcc en vc0 vc1 vc2 vc3 vdd vss dcc

xbias en ibias_tia_i ibias_tia_q ibias_dcc vcm vdd vss bias

* I is bb0 - bb2, Q is bb1 - bb3
xtiai bb0 bb2 bbip bbin vcm ibias_tia_i en vdd vss tia
xtiaq bb1 bb3 bbqp bbqn vcm ibias_tia_q en vdd vss tia
.ends nqm_rx
