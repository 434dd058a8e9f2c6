* Duty-cycle loop, four channels referred to one VDD/4 tap

* One channel
* avg is a port only so that benches probe it under the same name in every channel.
.subckt dcc_channel lo ibias en enb tap vpre avg vc vdd vss

* Slicer
* The pfet is 1.6 times the nfet, which trips below half supply on purpose. The gate's slow
* upper rise made a half-supply slicer read the high time 0.6 % (tt) to 1.1 % (ss_cold) short,
* and the loop then widened every pulse by that much.
xs1n sl lo vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs1p sl lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer and averager driver
* Four stages keep the slicer lightly loaded. Its delay, and with it its sensitivity to the
* gate's slow upper rise, stays small. The last stage drives the 40 kohm averager input.
xs2n sm sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p sm sl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n sn sm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3p sn sm vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38
xs4n dr sn vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xs4p dr sn vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98

* Averager
* Two 40 kohm sections into 200 fF and about 270 fF (MIM and OTA gate), ripple near
* 0.1 % of VDD at 0.7 GHz.
xra dr mid vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xcm mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrb mid avg vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xca avg vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xam mid enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xaa avg enb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA
* Low-Vt pair at gm/ID near 11 (build/tables/pfet_01v8_lvt_tt.csv, L = 2 um) for
* headroom at VDD/4 and gain against the fixed W = 2 um, L = 1 um load.
* The load source switches open the OTA's only DC path while en is low, so the preset
* sees no load.
xt tl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia m avg tl vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xib vc tap tl vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xla m m sa vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb vc m sb vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa sa en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb sb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
* 580 fF with a 120 kohm zero and a 20 fF ripple shunt. At half this capacitance the loop
* ran a 32 MHz limit cycle at ss_cold and 0.96 GHz, where phasegen's slope reaches 20 %/V.
xrz vc iz vss sky130_fd_pr__res_high_po w=0.69 l=253
xci iz vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xcp vc vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xpv vc enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpz iz enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_lo lo vss 2f
cw_dr dr vss 2f
cw_vc vc vss 5f

.ends dcc_channel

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

* Channels
xch0 lo0 ibias en enb tap vpre avg0 vc0 vdd vss dcc_channel
xch1 lo1 ibias en enb tap vpre avg1 vc1 vdd vss dcc_channel
xch2 lo2 ibias en enb tap vpre avg2 vc2 vdd vss dcc_channel
xch3 lo3 ibias en enb tap vpre avg3 vc3 vdd vss dcc_channel

.ends dcc
