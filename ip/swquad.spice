* Four-phase NMOS switch quad

.subckt swquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss

* Switches
* W = 78.75 um gives 13 ohm at tt (8 to 23 ohm over the corners) with the gate at VDD
* and both ends at 0.45 V (benches/swquad_ron.sp). rfin's floor sets the rest of the
* series resistance. The switches spread 2.9 times from ff_cold to ss_hot and the
* floor only 1.36 times, so the wider the switches, the narrower the spread of Rin.
* Beyond this width their capacitance on rf costs ss_hot more S11 than the narrower
* spread gains. 25 fingers fill the pitch of the phase paths, hence 3.15 um each.
* LVT spreads less over the corners than the standard device.
xsw0 rf lo0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=25 mult=25 ad=0.5897 as=0.5897 pd=3.65 ps=3.65
xsw1 rf lo1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=25 mult=25 ad=0.5897 as=0.5897 pd=3.65 ps=3.65
xsw2 rf lo2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=25 mult=25 ad=0.5897 as=0.5897 pd=3.65 ps=3.65
xsw3 rf lo3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=25 mult=25 ad=0.5897 as=0.5897 pd=3.65 ps=3.65

* End dummies
* One finger each, sharing the rf diffusion of the outer switches
xdum0 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdum1 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Wire loads
* The floorplan's wire budget. The first drawn core exceeds it several times over (the
* layout notes give the extracted figures), so these stay until the core is redrawn to it.
cw_rf rf vss 12f

.ends swquad
