nqm_rx offset with a DC step in series with the I channel's positive input
.include ip/lo_core.spice

* The receiver is built here from its blocks, as nqm_rx is, so that vstep can sit between bb0
* and the I TIA. The change of the I output per volt of vstep is the offset noise gain.
.param flo=9e8 settle=250n tmax=20p vstep=0
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam tstart={settle}
.csparam tstop={settle+10/flo}
.csparam vstep={vstep}

vdd vdd 0 {vdd}
ven ensrc 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ensrc en 100

* 2xLO from 50 ohm, a square of lo_amp (0 to 1 V, 40 ps edges by default) or with lo_sine=1 a
* sine of lo_amp peak to peak. The source that is not selected has zero amplitude.
vlo losrc lobase pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty/(2*flo)-lo_edge} {1/(2*flo)})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {2*flo} {lo_delay})
rlo losrc lo2x 50
rrf rfin 0 50
cpad rfin 0 1p

xrfin rfin rf 0 rfin
xlo lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd 0 lo_core
xdcc lo0 lo1 lo2 lo3 ibias_dcc en vc0 vc1 vc2 vc3 vdd 0 dcc
xbias en ibias_tia_i ibias_tia_q ibias_dcc vcm vdd 0 bias
vstep bb0 bb0s dc {vstep}
xtiai bb0s bb2 bbip bbin vcm ibias_tia_i en vdd 0 tia
xtiaq bb1 bb3 bbqp bbqn vcm ibias_tia_q en vdd 0 tia

cli bbip 0 1p
cln bbin 0 1p
clqp bbqp 0 1p
clqn bbqn 0 1p
rli bbip bbin 40k
rlq bbqp bbqn 40k

.save v(bbip) v(bbin) v(bbqp) v(bbqn)
.options klu
.tran 20p {settle+10/flo} {settle-1n} {tmax}

.control
run
shell python3 $ROOT/measurement/cpu.py
rusage all
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(bbip) v(bbin) v(bbqp) v(bbqn)
echo "tstart $&tstart" > offset.param
echo "tstop $&tstop" >> offset.param
echo "vstep $&vstep" >> offset.param
.endc
.end
