nqm_rx phase bench: loop start-up from en and the high time at the switch gates
.include ip/nqm_rx.spice
.include ip/lo_core.spice

* The whole chain runs with the RF port terminated and no tone, so the switch gates see their
* real loads. Phases are judged over the last 20 LO periods.
.param flo=9.6e8 tstop=420n tmax=20p
.param vrf1=0 frf1={flo} vrf2=0 frf2={flo} vrf3=0 frf3={flo}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam tstop={tstop}
.csparam supply={vdd}

.include benches/include/chain.inc

.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
.save v(xdut.vc0) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3)
.save v(xdut.xdcc.avg0) v(xdut.xdcc.avg1) v(xdut.xdcc.avg2) v(xdut.xdcc.avg3) v(xdut.xdcc.tap) v(xdut.xdcc.rel)
.options klu
.tran 20p {tstop} 0 {tmax}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata phase.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.vc0) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3) v(xdut.xdcc.avg0) v(xdut.xdcc.avg1) v(xdut.xdcc.avg2) v(xdut.xdcc.avg3) v(xdut.xdcc.tap) v(xdut.xdcc.rel)
echo "flo $&flo" > phase.param
echo "tstop $&tstop" >> phase.param
echo "vdd $&supply" >> phase.param
shell python3 $ROOT/measurement/cpu.py
.endc
.end
