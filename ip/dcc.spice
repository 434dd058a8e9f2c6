* Duty-cycle loop, four channels referred to one tap at 0.45 of the supply

* One channel
* avg is a port only so that benches probe it under the same name in every channel.
.subckt dcc_channel lo ibias en rel relb tap vpre avg vc vdd vss

* Slicer
* P/N of 2.8 trips a little below half supply. At P/N 3 the averaged output read the high
* time at half supply 0.45 % short at tt and 0.6 % short at ss_cold.
xs1n sl lo vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.392 as=0.392 pd=3.28 ps=3.28
xs1p sl lo vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14

* Averager driver
* One stage at P/N 3, wide enough that its drop into the 40 kohm input moves the average by
* under 0.1 %. Each extra inverter here shifted the width by up to 0.6 %.
xs2n dr sl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xs2p dr sl vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.09 as=2.18 pd=8.58 ps=17.16

* Averager
* 40 kohm into 100 fF, then 20 kohm into the OTA gate (about 0.5 pF), poles near 12 and
* 100 MHz, ripple near 0.1 % of VDD at 0.7 GHz. Until release the gate between the sections
* is open and avg is held at the live tap. The first section stays on the slicer so that
* it already holds the average at release, and nothing hangs on the tap.
* The 110 kohm pull-up lifts the average of a 25 % pulse to 0.45 of the supply, where the
* OTA keeps 40 dB up to vc = 1.1 V at ss_cold. At VDD/4 the input pair left saturation
* above about 0.85 V, and ss_cold settles higher than that. The pull-up and the series
* resistor are drawn from one 10 kohm unit, 11 and 4 of them, so their ratio matches. It
* costs a quarter of the loop gain.
* series resistor, 4 units
xra1 dr ra1 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xra4 ra3 mid vss sky130_fd_pr__res_high_po w=0.35 l=9.8
* pull-up, 11 units
xru1 vdd ru1 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru2 ru1 ru2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru3 ru2 ru3 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru4 ru3 ru4 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru5 ru4 ru5 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru6 ru5 ru6 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru7 ru6 ru7 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru8 ru7 ru8 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru9 ru8 ru9 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru10 ru9 ru10 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xru11 ru10 mid vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xcm mid vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xgn mid rel mb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp mid relb mb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb mb avg vss sky130_fd_pr__res_high_po w=0.35 l=19.6
xaa avg relb tap vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OTA
* Low-Vt pair, 80 um2 a side for about 1.6 mV of threshold spread. L = 4 um on the pair and
* the loads gives 40 dB from vc = 0.45 to 1.03 V at ss_cold, about 2 dB more than L = 3 and 2.
* When hot the pair leaves saturation sooner (39.5 dB at 0.95 V at ss_hot).
* The loads are 32 um2 each and their share of the offset is cut by gm_load/gm_pair of about
* 0.4. The OTA runs from en, with its input balanced while avg is held at the tap. Turning
* it on at release kicked the tap by 25 mV through the pair's gates, which then took
* 100 ns to decay.
xt tl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia m avg tl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xib vc tap tl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xla m m sa vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb vc m sb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa sa en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb sb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
* Sized at the steepest control slope (ff_hot_1v62 at 0.96 GHz): crossover near 4 MHz, a
* third of the averager's first pole, with the zero near 8 MHz for phase lead.
xrz vc iz vss sky130_fd_pr__res_high_po w=0.69 l=120
xci iz vss sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2
xcp vc vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xpv vc relb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpz iz relb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* Reference string
* Always on (about 60 uA), so the tap is live before en and the averagers are held at it.
* The low string resistance lets the tap recover within about 20 ns from the kick it gets
* through the OTA gates when the bias comes up. The tap sits 9 of 20 units up, at 0.45 of
* the supply, which is a 25 % pulse through the averager.
xrt1 vdd s1 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt2 s1 s2 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt3 s2 s3 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt4 s3 s4 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt5 s4 s5 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt6 s5 s6 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt7 s6 s7 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt8 s7 s8 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt9 s8 s9 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt10 s9 s10 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt11 s10 tap vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt12 tap s11 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt13 s11 s12 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt14 s12 s13 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt15 s13 s14 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt16 s14 s15 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt17 s15 s16 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt18 s16 s17 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt19 s17 s18 vss sky130_fd_pr__res_high_po w=4 l=18.2
xrt20 s18 vss vss sky130_fd_pr__res_high_po w=4 l=18.2
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Delayed release
* Averagers and integrators are released together about 20 ns after en, once the bias
* and the switch-gate pulses are up. en low discharges the delay at once.
xdp dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdl dtop dl vss sky130_fd_pr__res_high_po w=0.35 l=140
xcdl dl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdn dl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p relb dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n relb dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p rel relb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n rel relb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Integrator preset
* The OTA load at half its current (W = 2 um, L = 2 um at about 2.5 uA) plus 60 kohm sets
* vc about 0.15 V above the control centre, on the narrow side of 25 % at every corner.
xpsw ptop rel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpre ptop vpre vss sky130_fd_pr__res_high_po w=0.35 l=433
xrofs vpre vpd vss sky130_fd_pr__res_high_po w=0.35 l=62
xpre vpd vpd vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff vpre rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* The tap runs past all four channels.
cw_tap tap vss 20f
cw_ibias ibias vss 10f
cw_vpre vpre vss 10f
cw_rel rel vss 10f
cw_relb relb vss 10f

* Channels
xch0 lo0 ibias en rel relb tap vpre avg0 vc0 vdd vss dcc_channel
xch1 lo1 ibias en rel relb tap vpre avg1 vc1 vdd vss dcc_channel
xch2 lo2 ibias en rel relb tap vpre avg2 vc2 vdd vss dcc_channel
xch3 lo3 ibias en rel relb tap vpre avg3 vc3 vdd vss dcc_channel

.ends dcc
