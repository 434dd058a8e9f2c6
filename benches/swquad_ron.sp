* swquad_ron: on-resistance of one switch behind rfin's series floor

* swquad is inside the drawn lo_core, so its schematic is read here; the switch devices are the same.
.include ip/swquad.spice
.include ip/rfin.spice

* Switch 0 on at VDD, both ends near vcm
vvdd vdd 0 {vdd}
vrf rfb 0 0.455
xfloor rfb rf 0 rfin_floor
vbb bb0 0 0.445
vbb1 bb1 0 0.45
vbb2 bb2 0 0.45
vbb3 bb3 0 0.45
xdut rf vdd 0 0 0 bb0 bb1 bb2 bb3 0 swquad

.control
op
let ron = 0.01 / abs(i(vbb))
let switch = (v(rf) - 0.445) / abs(i(vbb))
let floor = (0.455 - v(rf)) / abs(i(vbb))
echo "ron_ohm = $&ron"
echo "switch_ohm = $&switch"
echo "floor_ohm = $&floor"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
