* tia: fully differential two-stage Miller TIA for one baseband channel

* The core and the passive network are separate subcircuits so that a
* testbench can break both loops at the core outputs.

.subckt tia_amp inp inn outp outn vcms vcm ibias en vdd vss

* enable complement
xen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirror, 20 uA reference
* Every PMOS mirror runs at 2.5 uA/um, gm/ID 9 to 11 at L = 0.5
* (pfet_01v8_tt.csv, pfet_01v8_ss_cold.csv). The wide diode keeps ibias near
* 0.35 V at ss_cold, which the sink in the bias block needs.
xpd ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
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
* Each load is split between the two CMFB diodes, 10 um on vcmfb and 5.8 um on
* vcmref. Their sum tracks the tail through the same PMOS mirror, so the
* output common mode lands on vcm, while only the difference of the two
* ratios sets the CM loop gain and keeps the CM crossover near 35 MHz.
* L = 1 at 7 uA/um, gm/ID 8 (nfet_01v8_tt.csv): low gm for a small offset share.
xn3a n1p vcmref vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 ad=1.68 as=1.68 pd=12.2 ps=12.2
xn4a n1n vcmref vss vss sky130_fd_pr__nfet_01v8 w=5.8 l=1 ad=1.68 as=1.68 pd=12.2 ps=12.2
xn3b n1p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xn4b n1n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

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
* phase margin.
xc1 vcmfb vcms ctail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xc2 vcmref vcm ctail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=2 ad=5.8 as=11.6 pd=40.6 ps=81.2
xc3 vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.78 as=2.78 pd=19.8 ps=19.8
xc4 vcmref vcmref vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=1 ad=2.78 as=2.78 pd=19.8 ps=19.8

* power-down clamps
* With en low every mirror gate goes to vdd and every signal node to vss, so
* the cell rests at a defined all-off state.
xoff1 ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff2 tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff3 ctail enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff4 n1p enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff5 n1n enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff6 vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff7 vcmref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff8 outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff9 outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
* Rf = 1.59 kohm at tt sets the gain. Resize only l of this pair.
xrf1 inp outn vss sky130_fd_pr__res_high_po w=1.41 l=5.7
xrf2 inn outp vss sky130_fd_pr__res_high_po w=1.41 l=5.7

* feedback capacitors
* Cf = 4.6 pF puts the Rf Cf pole at 22 MHz. Rf Cf also roughly equals the
* 380 ohm source times Cbb, so the feedback factor stays flat near 0.19 up
* to the loop crossover.
xcf1 inp outn sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xcf2 inn outp sky130_fd_pr__cap_mim_m3_1 w=48 l=48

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
