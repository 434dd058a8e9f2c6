* rfin: RF input DC block
.subckt rfin rfin rf vss

* 20 pF so that the block stays a short at 0.7 GHz beside the match (2 fF/um2).
* Four separate 50 um squares, because the kit's capacitor ignores mult in its value.
* Top plates on the switch side keep the bottom plates' substrate load on the pad side.
xcblock0 rfb rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcblock1 rfb rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcblock2 rfb rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcblock3 rfb rfin sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xfloor rfb rf vss rfin_floor

* estimated plate and wire loads
* metal3 bottom plates over field, about 0.03 fF/um2 over 10000 um2
cw_bottom rfin vss 300f
* rf route from the capacitor to the switch quad
cw_rfb rfb vss 10f
cw_rf rf vss 30f
.ends rfin


* switch floor
* About 21 ohm at tt in series with whichever switch is on (17.9 ohm at ff_cold, 24.2 ohm
* at ss_hot). With the 63 um switches the series resistance runs from 27.9 ohm at ff_cold to
* 53.1 ohm at ss_hot, the two ends of the port's -9 dB window in the model.
* A subcircuit of its own so that swquad_ron can measure it with a switch.
.subckt rfin_floor a b vss
xrfloor a b vss sky130_fd_pr__res_high_po w=35.6 l=1
.ends rfin_floor
