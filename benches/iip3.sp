nqm_rx out-of-band IIP3, tones at LO + 55 MHz and LO + 105 MHz
.include ip/nqm_rx.spice
.include ip/lo_core.spice

* Two blockers of -20 dBm available each put their third-order product at LO + 5 MHz. A -50 dBm
* pilot at LO - 5 MHz lands on the other sideband of I + jQ and gives the in-band gain.
.param flo=9e8 window=200n settle=250n tmax=20p
.param vrf1=63.246m frf1={flo+55e6} vrf2=63.246m frf2={flo+105e6} vrf3=2m frf3={flo-5e6}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam vtone={vrf1}
.csparam vpilot={vrf3}
.csparam tstart={settle}
.csparam tstop={settle+window}

.include benches/include/chain.inc

.save v(bbip) v(bbin) v(bbqp) v(bbqn)
.options klu
.tran 20p {settle+window} {settle-1n} {tmax}

.control
run
shell python3 $ROOT/measurement/cpu.py
rusage all
set wr_singlescale
set wr_vecnames
wrdata iip3.dat v(bbip) v(bbin) v(bbqp) v(bbqn)
echo "flo $&flo" > iip3.param
echo "vtone $&vtone" >> iip3.param
echo "vpilot $&vpilot" >> iip3.param
echo "tstart $&tstart" >> iip3.param
echo "tstop $&tstop" >> iip3.param
.endc
.end
