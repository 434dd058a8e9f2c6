* Four-phase NMOS switch quad

.subckt swquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss

* Switches
* W = 31.5 um gives Ron of 32 ohm at tt (23 to 44 ohm over the corners) with the
* gate at VDD and both ends at 0.45 V (benches/swquad_ron.sp). Wider switches
* flatten the gain over the corners but lower Rin and add capacitance on rf, and
* S11 is best near this width at both ss_cold_1v98 and ff_hot_1v62. LVT spreads
* less over the corners than the standard device.
xsw0 rf lo0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=2.425 l=0.15 m=13 mult=13 ad=0.4701 as=0.4701 pd=2.999 ps=2.999
xsw1 rf lo1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=2.425 l=0.15 m=13 mult=13 ad=0.4701 as=0.4701 pd=2.999 ps=2.999
xsw2 rf lo2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.425 l=0.15 m=13 mult=13 ad=0.4701 as=0.445 pd=2.999 ps=2.797
xsw3 rf lo3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=2.425 l=0.15 m=13 mult=13 ad=0.4701 as=0.4701 pd=2.999 ps=2.999

* End dummies
* One finger each, sharing the rf diffusion of the outer switches
xdum0 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdum1 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Wire loads
* The floorplan's wire budget. The first drawn core exceeds it several times over (the
* layout notes give the extracted figures), so these stay until the core is redrawn to it.
cw_rf rf vss 12f

.ends swquad
