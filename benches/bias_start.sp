bias_start: bias reference start-up on a slow supply ramp

* Supply ramp, en follows it
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
ren vdd en 1k

xdut en itia_i itia_q idcc vcm vdd 0 bias

* Consumer loads, a diode-connected PMOS at each pin
vmi vdd li 0
vmq vdd lq 0
vmd vdd ld 0
xli itia_i itia_i li li sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
xlq itia_q itia_q lq lq sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
xld idcc idcc ld ld sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvcm vcm 0 0.2p

.save i(vmi) i(vmq) i(vmd) v(vcm) v(vdd)
.options klu
.tran 20n 12u 0 50n
.control
run
shell python3 $ROOT/measurement/cpu.py
meas tran idcc avg i(vmd) from=11u to=12u
meas tran vcmv avg v(vcm) from=11u to=12u
let iref_ua = idcc*1e6
echo "iref_ua = $&iref_ua"
echo "vcm_v = $&vcmv"
.endc
.end
