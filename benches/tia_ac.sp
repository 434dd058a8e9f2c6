* tia_ac: TIA loop gain by Tian's method, mixer baseband source, 1 pF loads

.param rsource=780

* supplies and references
vsup vdd 0 {vdd}
vsupt vddt 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k

* bias cell
* Both TIAs take their current and vcm from the bias cell at each corner, the broken loop
* from the I output and the whole cell from the Q output. dcc's output ends in a diode like
* dcc's own mirror input.
xbias enable ibias ibiast ibias_dcc vcm vdd 0 bias
xldd ibias_dcc ibias_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* broken loop
* The core and network of the tia cell are joined through the injection
* sources, so one break at the core outputs serves both the differential
* and the common-mode loop.
xamp inp inn ap an vcms vcm ibias en vdd 0 tia_amp
xnet inp inn outp outn vcms 0 tia_network
vinjp outp ap dc 0 ac 0
vinjn outn an dc 0 ac 0
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0
cloadp outp 0 1p
cloadn outn 0 1p

* operating point guess
* The outputs start at vcm, because from ngspice's all-zero start the start-up clamp gives
* Newton a second state to fall into and gmin stepping takes over at ss_cold.
.nodeset v(outp)={vdd/4} v(outn)={vdd/4} v(ap)={vdd/4} v(an)={vdd/4} v(vcms)={vdd/4}

* mixer source
* At DC each input sees about 390 ohm to the floating RF node at tt, more
* than 4(Rs + Rsw) = 330 ohm because the pad and rf capacitance keep the LO
* harmonics from the source. offset_step puts its step outside Rf, so it reads
* Rf/Rsrc (4.54 at tt), and the offset noise gain is one more than that. The
* common mode sees nothing, because rf is DC-blocked.
rsource inp inn {rsource}

* whole cell for power and offset
xtia tinp tinn toutp toutn vcm ibiast en vddt 0 tia
ctloadp toutp 0 1p
ctloadn toutn 0 1p
rtsource tinp tinn {rsource}
.nodeset v(toutp)={vdd/4} v(toutn)={vdd/4} v(xtia.vcms)={vdd/4}

.control
set num_threads=1
save @m.xtia.xamp.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtia.xamp.xc2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xtia.xamp.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xtia.xamp.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xtia.xamp.xc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtia.xamp.xc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xtia.xamp.xc3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xtia.xamp.xc4.msky130_fd_pr__nfet_01v8_lvt[vds] v(ap) v(an) v(outp) v(outn) i(vinjp) i(vinjn) v(tinp) v(tinn) v(toutp) v(toutn) v(vddt) i(vsupt)

* operating point
* The closed loop holds the pair's gates apart by its offset, less vod/A0
* (about 3 percent of it here), so vos_mv is the input-referred offset.
op
let vos = 1000*(v(tinn) - v(tinp))
let vocm = 500*(v(toutp) + v(toutn))
let power = -1000*v(vddt)*i(vsupt)
echo "vos_mv = $&vos"
echo "vocm_mv = $&vocm"
echo "power_mw = $&power"

* CMFB headroom, least Vds above Vdsat of the pair and the diodes
let hc1 = abs(@m.xtia.xamp.xc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.xamp.xc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hc2 = abs(@m.xtia.xamp.xc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtia.xamp.xc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let hc3 = abs(@m.xtia.xamp.xc3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.xamp.xc3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let hc4 = abs(@m.xtia.xamp.xc4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xtia.xamp.xc4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let cmfb_pair_mv = 1000*min(hc1, hc2)
let cmfb_diode_mv = 1000*min(hc3, hc4)
echo "cmfb_pair_mv = $&cmfb_pair_mv"
echo "cmfb_diode_mv = $&cmfb_diode_mv"

* differential injections
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 1k 10g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 1k 10g

* common-mode injections
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @iinjn[acphase] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 0
ac dec 40 1k 10g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1k 10g

* Tian's combination
* tv is the voltage return ratio and ti the current return ratio, with the
* current into the core side over the current into the network side.
let tvd = -(ac1.v(ap) - ac1.v(an))/(ac1.v(outp) - ac1.v(outn))
let ibd = (ac2.i(vinjp) - ac2.i(vinjn))/2
let tid = ibd/(1 - ibd)
let tvc = -(ac3.v(ap) + ac3.v(an))/(ac3.v(outp) + ac3.v(outn))
let ibc = (ac4.i(vinjp) + ac4.i(vinjn))/2
let tic = ibc/(1 - ibc)
let loopd = (tvd*tid - 1)/(tvd + tid + 2)
let loopc = (tvc*tic - 1)/(tvc + tic + 2)
let magd = db(loopd)
let phd = 180/pi*cph(loopd)
let magc = db(loopc)
let phc = 180/pi*cph(loopc)

* figures
* A crossing that is not found fails its measure, and every figure that
* rests on it is then left empty, never stale.
meas ac ugf when magd=0 cross=1
meas ac phd_ugf find phd at=ugf
meas ac cm_ugf when magc=0 cross=1
meas ac phc_ugf find phc at=cm_ugf
meas ac lg5 find magd at=5e6
let pm = 180 + phd_ugf
let cm_pm = 180 + phc_ugf
let ugf_mhz = ugf/1e6
let cm_ugf_mhz = cm_ugf/1e6
echo "pm_deg = $&pm"
echo "cm_pm_deg = $&cm_pm"
echo "lg5_db = $&lg5"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
shell python3 $ROOT/measurement/cpu.py
.endc

.end
