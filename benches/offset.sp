nqm_rx output offset with no RF input
.include ip/nqm_rx.spice
.include ip/lo_core.spice

* no tone, LO at 0.9 GHz, outputs averaged over 10 LO periods once settled
* The offset window opens at 150 ns, earlier than the gain window, because the offsets read
* there agree with a 250 ns window within 0.2 mV (make offset-settle).
.param flo=9e8 settle=150n tmax=20p
.param vrf1=0 frf1={flo} vrf2=0 frf2={flo} vrf3=0 frf3={flo}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam tstart={settle}
.csparam tstop={settle+10/flo}

.include benches/include/chain.inc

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
echo "flo $&flo" > offset.param
echo "tstart $&tstart" >> offset.param
echo "tstop $&tstop" >> offset.param
.endc
.end
