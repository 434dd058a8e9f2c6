nqm_rx LO path supply power by block
.include ip/clkbuf.spice
.include ip/div2.spice
.include ip/phasegen.spice
.include ip/swquad.spice

* lo_core's blocks on separate supplies, vc_k at the replica centre, switches loaded as in
* lo_openloop. Power is averaged over eight LO periods once the phase paths are biased.
.param flo=9.6e8
.param t2={0.5/flo}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.csparam flo={flo}
.csparam supply={vdd}

vclk vclk 0 {vdd}
vdiv vdiv 0 {vdd}
vpg vpg 0 {vdd}
vsl vsl 0 {vdd}

* 2xLO from 50 ohm, a square of lo_amp (0 to 1 V, 40 ps edges by default) or with lo_sine=1 a
* sine of lo_amp peak to peak. The source that is not selected has zero amplitude.
vlo lo_src lobase pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty*t2-lo_edge} {t2})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {1/t2} {lo_delay})
rlo lo_src lo2x 50
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100

xrc vpg vcref 0 sky130_fd_pr__res_high_po w=0.35 l=250
xnc vcref vcref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xclkbuf lo2x en ck ckb vclk 0 clkbuf
xdiv2 ck ckb en i ib q qb enb vdiv 0 div2
xphasegen i ib q qb vcref vcref vcref vcref en en lo0 lo1 lo2 lo3 vpg 0 phasegen
xswquad rf lo0 lo1 lo2 lo3 bb0 bb1 bb2 bb3 0 swquad
cw_ck ck 0 20f
cw_ckb ckb 0 20f
cw_i i 0 25f
cw_ib ib 0 25f
cw_q q 0 25f
cw_qb qb 0 25f
cw_lo0 lo0 0 15f
cw_lo1 lo1 0 15f
cw_lo2 lo2 0 15f
cw_lo3 lo3 0 15f

vcm cm 0 0.45
rrf rf cm 50
cbb0 bb0 cm 20p
cbb1 bb1 cm 20p
cbb2 bb2 cm 20p
cbb3 bb3 cm 20p

* dcc slicer at each gate
xsl0p s0 lo0 vsl vsl sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xsl0n s0 lo0 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsl1p s1 lo1 vsl vsl sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xsl1n s1 lo1 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsl2p s2 lo2 vsl vsl sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xsl2n s2 lo2 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xsl3p s3 lo3 vsl vsl sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14
xsl3n s3 lo3 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

.save i(vclk) i(vdiv) i(vpg)
.options klu
.tran 5p {30n+8/flo} 0 5p

.control
run
rusage all
let tbeg = 30n
let tend = 30n + 8 / flo
meas tran iclk avg i(vclk) from=$&tbeg to=$&tend
meas tran idiv avg i(vdiv) from=$&tbeg to=$&tend
meas tran ipg avg i(vpg) from=$&tbeg to=$&tend
let pclk = -1000 * supply * iclk
let pdiv = -1000 * supply * idiv
let ppg = -1000 * supply * ipg
echo "clkbuf_mw = $&pclk"
echo "div2_mw = $&pdiv"
echo "phasegen_mw = $&ppg"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
