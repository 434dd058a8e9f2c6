* tia_start: TIA recovery from the supply rail with en high

* recover_ns is the last time either output of either cell lies more than
* band from vcm, and the whole run if a cell never settles.
.param rsource=780 band=20m tstop=1u
.csparam band={band}
.csparam tstop={tstop}

* supplies and references
vsup vdd 0 {vdd}
ven en 0 {vdd}
rvcm1 vdd vcm 30k
rvcm2 vcm 0 10k
ibias1 ibias1 0 dc 80u
ibias2 ibias2 0 dc 80u

* two cells, each with its own mixer source, open for the common mode
xtia1 inp1 inn1 outp1 outn1 vcm ibias1 en vdd 0 tia
rsource1 inp1 inn1 {rsource}
cloadp1 outp1 0 1p
cloadn1 outn1 0 1p
xtia2 inp2 inn2 outp2 outn2 vcm ibias2 en vdd 0 tia
rsource2 inp2 inn2 {rsource}
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p

* first cell: every node at the supply
.ic v(inp1)={vdd} v(inn1)={vdd} v(outp1)={vdd} v(outn1)={vdd} v(ibias1)={vdd}
.ic v(xtia1.vcms)={vdd} v(xtia1.xamp.enb)={vdd} v(xtia1.xamp.tail)={vdd} v(xtia1.xamp.ctail)={vdd}
.ic v(xtia1.xamp.n1p)={vdd} v(xtia1.xamp.n1n)={vdd} v(xtia1.xamp.vcmfb)={vdd} v(xtia1.xamp.vcmref)={vdd}
.ic v(xtia1.xamp.zp)={vdd} v(xtia1.xamp.zn)={vdd}


* second cell: the latched state, signal nodes at the supply and the first stage at ground
.ic v(inp2)={vdd} v(inn2)={vdd} v(outp2)={vdd} v(outn2)={vdd}
.ic v(xtia2.vcms)={vdd} v(xtia2.xamp.tail)={vdd} v(xtia2.xamp.zp)={vdd} v(xtia2.xamp.zn)={vdd}
.ic v(xtia2.xamp.n1p)=0 v(xtia2.xamp.n1n)=0 v(xtia2.xamp.vcmfb)=0


.save v(outp1) v(outn1) v(outp2) v(outn2) v(vcm)
.options klu
.tran 0.1n {tstop} 0 1n

.control
run

* the last sample outside the band, which is the whole run if never inside
let outside1 = (abs(v(outp1) - v(vcm)) gt band) or (abs(v(outn1) - v(vcm)) gt band)
let outside2 = (abs(v(outp2) - v(vcm)) gt band) or (abs(v(outn2) - v(vcm)) gt band)
let rail_ns = 1e9*vecmax(time*outside1)
let latched_ns = 1e9*vecmax(time*outside2)
let recover_ns = max(rail_ns, latched_ns)
echo "recover_ns = $&recover_ns"
echo "rail_ns = $&rail_ns"
echo "latched_ns = $&latched_ns"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
