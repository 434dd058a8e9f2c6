nqm_rx whole chain started with every baseband node held at the supply
.include ip/nqm_rx.spice
.include ip/lo_core.spice

* The operating point is solved with the four baseband nodes and the four outputs held at VDD
* (.ic without uic), then they are released at t = 0 and en rises at 5 ns as in every other
* whole-chain run. A TIA that keeps its all-VDD state shows a dead gain here.
.param flo=9e8 fif=5e6 window=200n settle=250n tmax=20p
.param vrf1=4m frf1={flo+fif} vrf2=0 frf2={flo+55e6} vrf3=0 frf3={flo-fif}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam fif={fif}
.csparam vrf1={vrf1}
.csparam tstart={settle}
.csparam tstop={settle+window}
.csparam supply={vdd}

.include benches/include/chain.inc

.ic v(xdut.bb0)={vdd} v(xdut.bb1)={vdd} v(xdut.bb2)={vdd} v(xdut.bb3)={vdd}
.ic v(bbip)={vdd} v(bbin)={vdd} v(bbqp)={vdd} v(bbqn)={vdd}

.save v(rfin) v(rfsrc) v(bbip) v(bbin) v(bbqp) v(bbqn) v(xdut.vcm) i(vdd)
.options klu
.tran 20p {settle+window} 0 {tmax}

.control
run
shell python3 $ROOT/measurement/cpu.py
rusage all
set wr_singlescale
set wr_vecnames
wrdata rx.dat v(rfin) v(rfsrc) v(bbip) v(bbin) v(bbqp) v(bbqn) i(vdd) v(xdut.vcm)
echo "flo $&flo" > rx.param
echo "fif $&fif" >> rx.param
echo "vrf1 $&vrf1" >> rx.param
echo "tstart $&tstart" >> rx.param
echo "tstop $&tstop" >> rx.param
echo "vdd $&supply" >> rx.param
.endc
.end
