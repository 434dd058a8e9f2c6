* tia: fully differential two-stage Miller TIA for one baseband channel

* The core and the passive network are separate subcircuits so that a
* testbench can break both loops at the core outputs.

.subckt tia_amp inp inn outp outn vcms vcm ibias en vdd vss

* enable complement
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirror, 80 uA reference
* Every PMOS mirror runs at 2.5 uA/um, gm/ID 9 to 11 at L = 0.5
* (pfet_01v8_tt.csv, pfet_01v8_ss_cold.csv). The wide diode keeps ibias near
* 0.35 V at ss_cold, which the sink in the bias block needs.
* The I-Q phase at 5 MHz follows each TIA's tail current, and a 4 um2 diode at 20 uA
* spread it by 3 %, so the diode has 16 um2 and four times the current. Mirrors at
* L = 1 matched as well, but their gate charge held the recovery from VDD past 200 ns.
xpd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
xpt tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=103 ps=123
xpc ctail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.9 pd=66.6 ps=99.9

* input pair
* Low-Vt PMOS at 0.6 uA/um, gm/ID 13 at L = 0.5 (pfet_01v8_lvt_tt.csv), wide
* for matching and for a gm of about 1.7 mS against Cc. The wells go to vdd
* on purpose because the body effect lifts the sources at ff_hot, where the
* low-Vt pair would otherwise leave its drains too little Vsd above n1p.
xp1 n1p inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=10 ad=29 as=34.8 pd=203 ps=243
xp2 n1n inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=10 ad=29 as=34.8 pd=203 ps=243

* first-stage loads
* Each load is split between the two CMFB diodes, 14.7 um on vcmfb and 8.52 um on
* vcmref. Their sum tracks the tail through the same PMOS mirror, so the
* output common mode lands on vcm, while only the difference of the two
* ratios sets the CM loop gain and keeps the CM crossover near 35 MHz.
* L = 1 at 5.5 uA/um (nfet_01v8_lvt_tt.csv): low gm for a small offset share.
* Low-Vt, like the CMFB diodes they mirror, because a standard diode's Vgs
* left the CMFB pair in triode at ff_hot_1v62. The loads are 2 % narrower than
* the diode ratio asks because they run at a higher Vds than the diodes, which
* otherwise lifted the output common mode 20 mV above vcm.
xn3a n1p vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=8.52 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
xn4a n1n vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=8.52 l=1 ad=2.47 as=2.47 pd=17.6 ps=17.6
xn3b n1p vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=14.7 l=1 nf=2 ad=2.13 as=4.26 pd=15.3 ps=30.6
xn4b n1n vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=14.7 l=1 nf=2 ad=2.13 as=4.26 pd=15.3 ps=30.6

* second stage
* Low-Vt NMOS at 7 uA/um, gm/ID 12 at L = 0.5 (nfet_01v8_lvt_tt.csv), so n1p
* and n1n sit near 0.66 V, low enough for the input pair. About 600 uA a side
* puts the output pole well above the 65 MHz crossover with 1 pF and Cf.
xn5 outp n1p vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.2 as=14.2 pd=87.5 ps=102
xn6 outn n1n vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.2 as=14.2 pd=87.5 ps=102
xp5 outp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267
xp6 outn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=247 ps=267

* Miller compensation
* Cc = 0.5 pF sets the GBW near 350 MHz, and Rz of about 260 ohm (above
* 1/gm of xn5) moves the zero into the left half plane.
xcc1 zp n1p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcc2 zn n1n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz1 outp zp vss sky130_fd_pr__res_high_po w=2.85 l=1
xrz2 outn zn vss sky130_fd_pr__res_high_po w=2.85 l=1

* CMFB amplifier
* Low-Vt pair at 1.75 uA/um, gm/ID 9 (pfet_01v8_lvt_tt.csv). The 160 uA tail
* keeps the two diode nodes fast against the load gates, which sets the CM
* phase margin. The pair's headroom is vcm plus its own |Vth| less the diode's
* Vgs, whatever the pair's size, so the diodes are low-Vt.
xc1 vcmfb vcms ctail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xc2 vcmref vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xc3 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=1 nf=2 ad=2.09 as=4.18 pd=15 ps=30
xc4 vcmref vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=14.4 l=1 nf=2 ad=2.09 as=4.18 pd=15 ps=30

* power-down clamps
* With en low every mirror gate goes to vdd and the first stage to vss, while the inputs and
* outputs are held at vcm, so that the loop and the switches start from the settled common mode.
* The vcm string stays on and every held node sits at vcm, so the holds carry no current.
xoff1 ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3 ctail enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff4 n1p enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff5 n1n enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff6 vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff7 vcmref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* common-mode holds
* The input holds are 1.1 to 1.8 kohm on, far below the 34 kohm of the vcm tap, which
* therefore sets how fast the baseband returns after en falls (time constant near 3 us).
* Off, each hold adds under 1 fF and leaks about 1 pA at ff_hot with the baseband 5 mV from vcm.
xhold1 outp enb vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold2 outn enb vcm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhold3 inp enb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold4 inn enb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up clamp
* With the outputs near vdd the input pair is cut off and the cell can rest
* there, because the mixer gives the inputs no DC path. xdet then loses to
* its sink, a mirror of the CMFB reference diode, so kick rises and pulls
* both inputs to ground. The clamp engages with the output common mode 0.85
* to 1.05 V below vdd and lets go 0.65 to 0.9 V below it (ff to ss), which
* tracks the input pair's own headroom because both are low-Vt PMOS. In
* normal operation kick sits at ground.
xdet sense vcms vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsink sense vcmref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=1 ad=0.218 as=0.218 pd=2.08 ps=2.08
xkp kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick1 inp kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick2 inn kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_n1p n1p vss 10f
cw_n1n n1n vss 10f
cw_outp outp vss 25f
cw_outn outn vss 25f
cw_tail tail vss 15f
cw_vcmfb vcmfb vss 5f
.ends tia_amp


.subckt tia_network inp inn outp outn vcms vss

* feedback resistors
* Rf = 1.82 kohm at tt. rfin's series floor costs 0.6 to 0.9 dB of gain, and this
* length gives it back at ff_hot_1v62, the least gain (21.2 dB). Resize only l of this pair.
* Poly, whose mismatch the kit models, because this pair sets the I/Q gain balance.
* The 102 um2 body keeps one resistor's spread near 0.2 %, so the I/Q ratio stays
* within 0.1 dB worst of 20. An n-diffusion Rf tracked the switches better over the
* corners, but the kit gives it no mismatch, so no bench could show its share.
xrf1 inp outn vss sky130_fd_pr__res_high_po w=4.5 l=23.9
xrf2 inn outp vss sky130_fd_pr__res_high_po w=4.5 l=23.9

* feedback capacitors
* Cf = 4.2 pF puts the Rf Cf pole at 22 MHz. Rf Cf also roughly equals the
* mixer's 390 ohm source times Cbb, so the feedback factor stays flat near
* 0.18 up to the loop crossover.
xcf1 inp outn sky130_fd_pr__cap_mim_m3_1 w=45.8 l=45.8
xcf2 inn outp sky130_fd_pr__cap_mim_m3_1 w=45.8 l=45.8

* baseband capacitors, 20 pF each
xcbb1 inp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbb2 inn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* output common-mode sense
* 19 kohm a side keeps the load light beside Rf. Ccm cancels the pole of the
* sense node with the CMFB gate.
xrcm1 outp vcms vss sky130_fd_pr__res_high_po w=0.69 l=40
xrcm2 outn vcms vss sky130_fd_pr__res_high_po w=0.69 l=40
xccm1 outp vcms sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xccm2 outn vcms sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* estimated wire loads
cw_inp inp vss 30f
cw_inn inn vss 30f
cw_vcms vcms vss 5f
.ends tia_network


.subckt tia inp inn outp outn vcm ibias en vdd vss
xamp inp inn outp outn vcms vcm ibias en vdd vss tia_amp
xnet inp inn outp outn vcms vss tia_network
.ends tia
