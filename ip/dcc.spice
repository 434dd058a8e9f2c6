* Duty-cycle loop, four channels referred to one tap at 0.45 of the supply

* One channel
* avg is a port only so that benches probe it under the same name in every channel.
.subckt dcc_channel lo ibias en enb rel relb tap sn vpre avg vc vdd vss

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
* is open and both OTA inputs are clamped to the start string. The first section stays on
* the slicer so that it already holds the average at release.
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

* Reference filter
* The OTA's second input sees the tap through a copy of the averager's impedance, so that
* the two gates recover alike from the charge that the pair draws as its tail comes up.
xrr1 tap rr1 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xrr3 rr2 midr vss sky130_fd_pr__res_high_po w=0.35 l=9.8
xcmr midr vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xrbr midr ref vss sky130_fd_pr__res_high_po w=0.35 l=19.6

* Input clamp
* Until release both gates sit on the start string. The pair's channel charge, drawn as
* the tails come on, kicked the shared tap by up to 92 mV through a 0.42 um clamp, and the
* OTA then drove every vc up to 0.56 V off its preset (ff_hot) before the loop had started.
xcan avg relb sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap avg rel sn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrn ref relb sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcrp ref rel sn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OTA
* Low-Vt pair, 80 um2 a side for about 1.6 mV of threshold spread. L = 4 um on the pair and
* the loads gives 40 dB from vc = 0.45 to 1.03 V at ss_cold, about 2 dB more than L = 3 and 2.
* When hot the pair leaves saturation sooner (39.5 dB at 0.95 V at ss_hot).
* The loads are 32 um2 each and their share of the offset is cut by gm_load/gm_pair of about
* 0.4. The OTA runs from en, with both inputs clamped until release.
xt tl ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xia m avg tl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xib vo ref tl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* The mirror node waits at the preset while en is low, because charging its 0.4 pF from
* ground took 15 to 40 ns after the tail came on.
xmp m enb vpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xla m m sa vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlb vo m sb vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa sa en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb sb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output switch
* Until release the OTA's output sits on its own mirror node, so the OTA runs balanced and
* takes nothing from the integrator; release moves it onto vc. Wired to vc from en, the OTAs
* pushed vc 0.1 to 0.3 V off the preset before release.
xovn vo rel vc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovp vo relb vc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xomn vo relb m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xomp vo rel m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator
* Half the 350 fF that the trim's first, steeper slopes needed. The present trim gives -5 to
* -19 %/V, where 350 fF left loop time constants of 65 to 150 ns. Rz doubles so the zero
* stays near 9 MHz.
xrz vc iz vss sky130_fd_pr__res_high_po w=0.69 l=220
xci iz vss sky130_fd_pr__cap_mim_m3_1 w=9.3 l=9.3
xcp vc vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* The preset switches are transmission gates of low-Vt devices. With vpre at 1.12 V the nfet
* alone is off at ss_cold, and after 100 ns with en low vc still sat at 0.95 V, below the
* preset. The nfet carries the low presets of the hot corners.
xpv vc relb vpre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpvp vc rel vpre vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpz iz relb vpre vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpzp iz rel vpre vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.35 ad=0.319 as=0.319 pd=2.78 ps=2.78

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
* Always on (about 60 uA), so the tap is live before en. The tap sits 9 of 20 units up, at
* 0.45 of the supply, which is a 25 % pulse through the averager.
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

* Start string
* A string of five times lower resistance at the tap's ratio takes the kick of the OTA tails
* from en to release, in place of the tap. Its ratio need only be close, because both inputs
* of each OTA sit on it and leave it together. It draws about 0.3 mA, from en to release only.
xsp1 ss0 enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsp2 ss1 rel ss0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrs1 ss1 st1 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs2 st1 st2 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs3 st2 st3 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs4 st3 st4 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs5 st4 st5 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs6 st5 st6 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs7 st6 st7 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs8 st7 st8 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs9 st8 st9 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs10 st9 st10 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs11 st10 sn vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs12 sn sb1 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs13 sb1 sb2 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs14 sb2 sb3 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs15 sb3 sb4 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs16 sb4 sb5 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs17 sb5 sb6 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs18 sb6 sb7 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs19 sb7 sb8 vss sky130_fd_pr__res_high_po w=4 l=3.64
xrs20 sb8 ss2 vss sky130_fd_pr__res_high_po w=4 l=3.64
xsn1 ss2 relb ss3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsn2 ss3 en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Delayed release
* Averagers and integrators are released together, 22 ns after en at ff_cold, 24 ns at ff_hot
* and 44 ns at ss_cold, once the tails are up and the mirror nodes have settled. en low discharges the
* delay at once. Three stages after the RC square the edge, because a 15 ns edge let the
* preset switches open well before the clamps.
xdp dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdl dtop dl vss sky130_fd_pr__res_high_po w=0.35 l=250
xcdl dl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdn dl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p da dl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n da dl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p db da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n db da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3p relb db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3n relb db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr4p rel relb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4n rel relb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Integrator preset
* The settled vc fall with temperature (about 1.08 V at ss_cold, 0.65 V at ss_hot), so the
* preset is a substrate pnp's emitter-base voltage times 1 + 42/150, which puts it on the
* narrow side of 25 % at every corner: 1.12 V at ss_cold, 0.87 V at ss_hot, 0.92 V at ff_hot
* and 1.02 V at tt. An nfet diode gave 0.77 to 0.83 V everywhere, on the wide side at ss_cold.
* The string runs 13 to 33 uA while en is low and until release, because vpre holds about
* 2 pF of integrator, zero and mirror nodes and must settle well inside the shortest off time.
xpsw ptop rel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpre ptop vpre vss sky130_fd_pr__res_high_po w=0.35 l=33
xqpre vss vpb vpre sky130_fd_pr__pnp_05v5_W3p40L3p40
xrpe vpre vpb vss sky130_fd_pr__res_high_po w=0.35 l=150
xrpb vpb vss vss sky130_fd_pr__res_high_po w=0.35 l=42
xpoff vpre rel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
* The tap runs past all four channels.
cw_tap tap vss 20f
cw_ibias ibias vss 10f
cw_vpre vpre vss 10f
cw_sn sn vss 20f
cw_rel rel vss 10f
cw_relb relb vss 10f

* Channels
xch0 lo0 ibias en enb rel relb tap sn vpre avg0 vc0 vdd vss dcc_channel
xch1 lo1 ibias en enb rel relb tap sn vpre avg1 vc1 vdd vss dcc_channel
xch2 lo2 ibias en enb rel relb tap sn vpre avg2 vc2 vdd vss dcc_channel
xch3 lo3 ibias en enb rel relb tap sn vpre avg3 vc3 vdd vss dcc_channel

.ends dcc
