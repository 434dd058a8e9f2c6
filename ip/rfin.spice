* rfin: RF input DC block
.subckt rfin rfin rf vss

* 20 pF in 25 squares of 20 um: the block must stay a short at 0.7 GHz beside the match
* (2 fF/um2, 25 x 0.8 pF). Top plate on rf keeps the bottom plate's substrate load on the pad side.
xcblock rf rfin sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=25

* estimated plate and wire loads
* metal3 bottom plate over field, about 0.03 fF/um2 over 10000 um2
cw_bottom rfin vss 300f
* rf route from the capacitor to the switch quad
cw_rf rf vss 40f
.ends rfin
