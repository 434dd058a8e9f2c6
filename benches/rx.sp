nqm_rx whole chain, tone 5 MHz above the LO
.include ip/nqm_rx.spice
.include ip/lo_core.spice

* tone of 2 mV available (EMF 4 mV), one IF period measured once the loop and baseband settle
* The duty loop settles within about 150 ns at ss and 1.62 V, and a window opened there at
* 300 ns reads the gain within 0.05 dB and S11 within 0.08 dB of one opened at 450 ns.
.param flo=9e8 fif=5e6 window=200n settle={vdd < 1.7 ? 300n : 250n} tmax=20p reltol=1e-3
.param vrf1=4m frf1={flo+fif} vrf2=0 frf2={flo+55e6} vrf3=0 frf3={flo-fif}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam fif={fif}
.csparam vrf1={vrf1}
.csparam tstart={settle}
.csparam tstop={settle+window}
.csparam supply={vdd}

.include benches/include/chain.inc

.save v(rfin) v(rfsrc) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)
.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
.save v(xdut.vc0) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3)
.save v(xdut.xdcc.avg0) v(xdut.xdcc.avg1) v(xdut.xdcc.avg2) v(xdut.xdcc.avg3) v(xdut.xdcc.tap) v(xdut.xdcc.rel)
* reltol 1e-3 is ngspice's own default and the sign-off's setting. make tolerance-check sets
* 1e-4 for its reference
.options klu reltol={reltol}

* Kept from t = 0, so that the start-up row sees the whole start on the switch gates
.tran 20p {settle+window} 0 {tmax}

.control
run
shell python3 $ROOT/measurement/cpu.py
rusage all
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(rfin) v(rfsrc) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd)
wrdata gates.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.vc0) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3) v(xdut.xdcc.avg0) v(xdut.xdcc.avg1) v(xdut.xdcc.avg2) v(xdut.xdcc.avg3) v(xdut.xdcc.tap) v(xdut.xdcc.rel)
echo "flo $&flo" > rx.param
echo "fif $&fif" >> rx.param
echo "vrf1 $&vrf1" >> rx.param
echo "tstart $&tstart" >> rx.param
echo "tstop $&tstop" >> rx.param
echo "vdd $&supply" >> rx.param
.endc
.end
