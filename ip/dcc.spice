* Duty-cycle loop, four channels referred to one VDD/4 tap

.subckt dcc lo0 lo1 lo2 lo3 ibias en vc0 vc1 vc2 vc3 vdd vss

* Enable complement
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail mirror input
* Two units of the tail device take the 20 uA from bias, so each tail gets 10 uA.
xbd1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbd2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xboff ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VDD/4 reference string
* The tap's time constant (22.5 kohm and about 1.3 pF with the OTA gates) matches the
* averagers' Elmore delay of about 30 ns, so tap and averagers rise together from ground
* when en is asserted. The 20 um switch stays under 0.1 % of the string.
xtsw ttop enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrt1 ttop tt1 vss sky130_fd_pr__res_high_po w=1 l=91
xrt2 tt1 tt2 vss sky130_fd_pr__res_high_po w=1 l=91
xrt3 tt2 tap vss sky130_fd_pr__res_high_po w=1 l=91
xrt4 tap vss vss sky130_fd_pr__res_high_po w=1 l=91
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* Integrator preset
* Half the OTA load at half its current (W = 1 um, L = 1 um at about 2.5 uA) gives the load's
* Vgs within 20 mV at every corner. It draws about 2.5 uA while en is low.
xpsw ptop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpre ptop vpre vss sky130_fd_pr__res_high_po w=0.35 l=433
xpre vpre vpre vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpoff vpre en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* The tap runs past all four channels.
cw_tap tap vss 20f
cw_ibias ibias vss 10f
cw_vpre vpre vss 10f

* Channel 0

* Slicer
* The pfet is 1.6 times the nfet, which trips below half supply on purpose. The gate's slow
* upper rise made a half-supply slicer read the high time 0.6 % (tt) to 1.1 % (ss_cold) short,
* and the loop then widened every pulse by that much.
xs1n0 sl0 lo0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs1p0 sl0 lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer and averager driver
* Four stages keep the slicer lightly loaded. Its delay, and with it its sensitivity to the
* gate's slow upper rise, stays small. The last stage drives the 40 kohm averager input.
xs2n0 sm0 sl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p0 sm0 sl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n0 sn0 sm0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p0 sn0 sm0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xs4n0 dr0 sn0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4p0 dr0 sn0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98

* Averager
* Two 40 kohm sections into 200 fF and about 270 fF (MIM and OTA gate), ripple near
* 0.1 % of VDD at 0.7 GHz.
xra0 dr0 mid0 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xcm0 mid0 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb0 mid0 avg0 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xca0 avg0 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xam0 mid0 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaa0 avg0 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA
* Low-Vt pair at gm/ID near 11 (build/tables/pfet_01v8_lvt_tt.csv, L = 2 um) for
* headroom at VDD/4 and gain against the fixed W = 2 um, L = 1 um load.
* The load source switches open the OTA's only DC path while en is low, so the preset
* sees no load.
xt0 tl0 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia0 m0 avg0 tl0 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xib0 vc0 tap tl0 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xla0 m0 m0 sa0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb0 vc0 m0 sb0 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa0 sa0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb0 sb0 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
* 580 fF with a 120 kohm zero and a 20 fF ripple shunt. At half this capacitance the loop
* ran a 32 MHz limit cycle at ss_cold and 0.96 GHz, where phasegen's slope reaches 20 %/V.
xrz0 vc0 iz0 vss sky130_fd_pr__res_high_po w=0.69 l=253
xci0 iz0 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp0 vc0 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xpv0 vc0 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpz0 iz0 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_lo0 lo0 vss 2f
cw_dr0 dr0 vss 2f
cw_vc0 vc0 vss 5f

* Channel 1, sizes as channel 0

* Slicer
xs1n1 sl1 lo1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs1p1 sl1 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer and averager driver
xs2n1 sm1 sl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p1 sm1 sl1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n1 sn1 sm1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p1 sn1 sm1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xs4n1 dr1 sn1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4p1 dr1 sn1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98

* Averager
xra1 dr1 mid1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xcm1 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb1 mid1 avg1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xca1 avg1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xam1 mid1 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaa1 avg1 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA
xt1 tl1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia1 m1 avg1 tl1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xib1 vc1 tap tl1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xla1 m1 m1 sa1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb1 vc1 m1 sb1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa1 sa1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb1 sb1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
xrz1 vc1 iz1 vss sky130_fd_pr__res_high_po w=0.69 l=253
xci1 iz1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xpv1 vc1 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpz1 iz1 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_lo1 lo1 vss 2f
cw_dr1 dr1 vss 2f
cw_vc1 vc1 vss 5f

* Channel 2, sizes as channel 0

* Slicer
xs1n2 sl2 lo2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs1p2 sl2 lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer and averager driver
xs2n2 sm2 sl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p2 sm2 sl2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n2 sn2 sm2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p2 sn2 sm2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xs4n2 dr2 sn2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4p2 dr2 sn2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98

* Averager
xra2 dr2 mid2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xcm2 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb2 mid2 avg2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xca2 avg2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xam2 mid2 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaa2 avg2 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA
xt2 tl2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia2 m2 avg2 tl2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xib2 vc2 tap tl2 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xla2 m2 m2 sa2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 vc2 m2 sb2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa2 sa2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2 sb2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
xrz2 vc2 iz2 vss sky130_fd_pr__res_high_po w=0.69 l=253
xci2 iz2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp2 vc2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xpv2 vc2 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpz2 iz2 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_lo2 lo2 vss 2f
cw_dr2 dr2 vss 2f
cw_vc2 vc2 vss 5f

* Channel 3, sizes as channel 0

* Slicer
xs1n3 sl3 lo3 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs1p3 sl3 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer and averager driver
xs2n3 sm3 sl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p3 sm3 sl3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n3 sn3 sm3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p3 sn3 sm3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xs4n3 dr3 sn3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4p3 dr3 sn3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98

* Averager
xra3 dr3 mid3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xcm3 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb3 mid3 avg3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xca3 avg3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xam3 mid3 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaa3 avg3 enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA
xt3 tl3 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia3 m3 avg3 tl3 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xib3 vc3 tap tl3 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xla3 m3 m3 sa3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb3 vc3 m3 sb3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa3 sa3 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb3 sb3 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
xrz3 vc3 iz3 vss sky130_fd_pr__res_high_po w=0.69 l=253
xci3 iz3 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp3 vc3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xpv3 vc3 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpz3 iz3 enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_lo3 lo3 vss 2f
cw_dr3 dr3 vss 2f
cw_vc3 vc3 vss 5f

.ends dcc
