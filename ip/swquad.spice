* Four-phase NMOS switch quad

.subckt swquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss

* Switches
* W = 63 um (20 fingers of 3.15 um) gives 16.4 ohm at tt (10.0 to 28.8 ohm over the
* corners) with the gate at VDD and both ends at 0.45 V (benches/swquad_ron.sp). rfin's
* floor carries the rest of the series resistance. The switches spread 2.9 times from
* ff_cold to ss_hot and the poly floor only 1.36 times, so wider switches narrow the
* spread of Rin. Twice the former width brings ss_hot near -9 dB in the model, and every
* further step loads the gate driver and the trim stage behind it. LVT spreads less over the
* corners than the standard device.
xsw0 rf lo0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=20 mult=20 ad=0.5897 as=0.5897 pd=3.65 ps=3.65
xsw1 rf lo1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=20 mult=20 ad=0.5897 as=0.5897 pd=3.65 ps=3.65
xsw2 rf lo2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=20 mult=20 ad=0.5897 as=0.5897 pd=3.65 ps=3.65
xsw3 rf lo3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=3.15 l=0.15 m=20 mult=20 ad=0.5897 as=0.5897 pd=3.65 ps=3.65

* End dummies
* One finger each, sharing the rf diffusion of the outer switches
xdum0 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdum1 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Wire loads
* The floorplan's wire budget. The first drawn core exceeds it several times over (the
* layout notes give the extracted figures), so these stay until the core is redrawn to it.
cw_rf rf vss 12f

.ends swquad
