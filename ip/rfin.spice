* rfin: RF input DC block
.subckt rfin rfin rf vss

* 20 pF so that the block stays a short at 0.7 GHz beside the match (2 fF/um2).
* Four separate 50 um squares, because the kit's capacitor ignores mult in its value.
* Top plates on rf keep the bottom plates' substrate load on the pad side.
xcblock0 rf rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcblock1 rf rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcblock2 rf rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcblock3 rf rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* estimated plate and wire loads
* metal3 bottom plates over field, about 0.03 fF/um2 over 10000 um2
cw_bottom rfin vss 300f
* rf route from the capacitor to the switch quad
cw_rf rf vss 40f
.ends rfin
