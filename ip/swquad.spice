* Four-phase NMOS switch quad

.subckt swquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 vss

* Switches
* W = 22.5 um gives Ron of 45 ohm at tt with the gate at VDD and both ends at 0.45 V
* (benches/swquad_ron.sp). LVT spreads less over the corners than the standard device.
xsw0 rf lo0 bb0 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58
xsw1 rf lo1 bb1 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58
xsw2 rf lo2 bb2 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58
xsw3 rf lo3 bb3 vss sky130_fd_pr__nfet_01v8_lvt w=22.5 l=0.15 ad=6.53 as=6.53 pd=45.58 ps=45.58

* End dummies
* One finger each, sharing the rf diffusion of the outer switches
xdum0 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xdum1 rf vss rf vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58

* Wire load
* rf trunk along the row, about 60 um of met2

.ends swquad
