nqm_rx phase bench with en toggled while the 2xLO runs
.include ip/lo_core.spice

* The TIA stand-in is phase_short's. Each baseband node keeps the TIA's own 20 pF capacitor
* and a poly resistor of about 400 ohm (the kit's figure for w=1.41 l=0.54) to a VDD/4 string of
* the stand-in's own, which holds it near vcm before en rises.
* en rises at 5 ns, falls at 400 ns and rises again at 500 ns. The figures are taken after
* the second rise, overlap_ps among them. The divider's outputs are saved for their swing.
.param flo=9.6e8 settle=150n tstop={500n+settle+20/flo} tmax=20p
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam tstop={tstop}
.csparam supply={vdd}

.subckt phase_short_dut rfin lo2x en vdd vss
xrfin rfin rf vss rfin
xlo lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd vss lo_core
xdcc lo0 lo1 lo2 lo3 ibias_dcc en vc0 vc1 vc2 vc3 vdd vss dcc
xbias en ibias_tia_i ibias_tia_q ibias_dcc vcm vdd vss bias

* TIA stand-in
xcbb0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbb1 bb1 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbb2 bb2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbb3 bb3 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrin0 bb0 vbb vss sky130_fd_pr__res_high_po w=1.41 l=0.54
xrin1 bb1 vbb vss sky130_fd_pr__res_high_po w=1.41 l=0.54
xrin2 bb2 vbb vss sky130_fd_pr__res_high_po w=1.41 l=0.54
xrin3 bb3 vbb vss sky130_fd_pr__res_high_po w=1.41 l=0.54

* Baseband return, about 1.1 kohm a piece
xrs1 vdd vs1 vss sky130_fd_pr__res_high_po w=4 l=12
xrs2 vs1 vs2 vss sky130_fd_pr__res_high_po w=4 l=12
xrs3 vs2 vbb vss sky130_fd_pr__res_high_po w=4 l=12
xrs4 vbb vss vss sky130_fd_pr__res_high_po w=4 l=12

* TIA bias loads, about the TIA's mirror diode
xldi ibias_tia_i ibias_tia_i vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
xldq ibias_tia_q ibias_tia_q vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
.ends phase_short_dut

vdd vdd 0 {vdd}

* en from a CMOS driver, toggled with the 2xLO running
ven ensrc 0 pwl(0 0 5n 0 5.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd})
ren ensrc en 100

* 2xLO from 50 ohm, a square of lo_amp (0 to 1 V, 40 ps edges by default) or with lo_sine=1 a
* sine of lo_amp peak to peak. The source that is not selected has zero amplitude.
vlo losrc lobase pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty/(2*flo)-lo_edge} {1/(2*flo)})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {2*flo} {lo_delay})
rlo losrc lo2x 50

* RF port terminated in 50 ohm behind the 1 pF pad
rrf rfin 0 50
cpad rfin 0 1p

xdut rfin lo2x en vdd 0 phase_short_dut

.save v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
.save v(xdut.vc0) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3)
.save v(xdut.xdcc.avg0) v(xdut.xdcc.avg1) v(xdut.xdcc.avg2) v(xdut.xdcc.avg3) v(xdut.xdcc.tap) v(xdut.xdcc.rel)
.save v(xdut.xlo.i) v(xdut.xlo.ib) v(xdut.xlo.q) v(xdut.xlo.qb)
.options klu
.tran 20p {tstop} 0 {tmax}

.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata phase.dat v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.vc0) v(xdut.vc1) v(xdut.vc2) v(xdut.vc3) v(xdut.xdcc.avg0) v(xdut.xdcc.avg1) v(xdut.xdcc.avg2) v(xdut.xdcc.avg3) v(xdut.xdcc.tap) v(xdut.xdcc.rel)
wrdata divider.dat v(xdut.xlo.i) v(xdut.xlo.ib) v(xdut.xlo.q) v(xdut.xlo.qb)
echo "flo $&flo" > phase.param
echo "tstop $&tstop" >> phase.param
echo "vdd $&supply" >> phase.param
echo "disable 4e-7" >> phase.param
echo "enable 5e-7" >> phase.param
shell python3 $ROOT/measurement/cpu.py
.endc
.end
