* lo_core open loop with every vc_k forced: pulse widths against their div2 windows

.include ip/lo_core.spice
.param flo=9.6e8 lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.param vcall=0.9
.param vcs0={vcall} vcs1={vcall} vcs2={vcall} vcs3={vcall}
* The window opens at 120 ns, after phasegen's tail bias and leg gates are up at ss_cold.
.param tbeg=120n tstop={tbeg+10.5/flo}
* Window step. clkbuf's duty servo would cancel a 2xLO duty step, so its control node is held
* at its own value from thold and then moved by vstep through 1 kohm, which moves the crossings
* and with them every div2 window.
.param vstep=0 thold=100n
.csparam flo={flo}
.csparam tbeg={tbeg}
.csparam tstop={tstop}
.csparam supply={vdd}
.csparam vstep={vstep}

vvdd vdd 0 {vdd}

* 2xLO from 50 ohm, a square of lo_amp or with lo_sine=1 a sine of lo_amp peak to peak
vlo lo_src lobase pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty/(2*flo)-lo_edge} {1/(2*flo)})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {2*flo} {lo_delay})
rlo lo_src lo2x 50

* Enable at 5 ns
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100

* Forced controls, each through 1 kohm
vc0 vcs0 0 {vcs0}
vc1 vcs1 0 {vcs1}
vc2 vcs2 0 {vcs2}
vc3 vcs3 0 {vcs3}
rc0 vcs0 vc0 1k
rc1 vcs1 vc1 1k
rc2 vcs2 vc2 1k
rc3 vcs3 vc3 1k

* Servo hold, a track and hold of vctl that drives it back from thold on
ehold htrack 0 xcore.xclkbuf_vctl 0 1
shold htrack hcap hgate 0 hswitch
chold hcap 0 10p
vhgate hgate 0 pwl(0 1 {thold} 1 {thold+10p} 0)
ehforce hforce 0 hcap 0 1
vhrelease hrelease 0 pwl(0 0 {thold} 0 {thold+10p} 1)
vhstep hstep hforce pwl(0 0 {thold} 0 {thold+2n} {vstep})
sforce hstep hset hrelease 0 hswitch
rforce hset xcore.xclkbuf_vctl 1k
.model hswitch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

xcore lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd 0 lo_core

* Mixer loads
vcm cm 0 0.45
.param rrf=50
rrf rf cm {rrf}
cbb0 bb0 cm 20p
cbb1 bb1 cm 20p
cbb2 bb2 cm 20p
cbb3 bb3 cm 20p

* dcc slicer at each gate
xsl0p s0 lo0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsl0n s0 lo0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsl1p s1 lo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsl1n s1 lo1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsl2p s2 lo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsl2n s2 lo2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsl3p s3 lo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsl3n s3 lo3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Path nodes of the extraction (a schematic run renames them)
.save v(xcore.xclkbuf_vctl) v(lo0) v(lo1) v(lo2) v(lo3) v(xcore.i) v(xcore.ib) v(xcore.q) v(xcore.qb)
.save v(xcore.xphasegen_xpath0_nd) v(xcore.xphasegen_xpath1_nd) v(xcore.xphasegen_xpath2_nd) v(xcore.xphasegen_xpath3_nd)
.save v(xcore.xphasegen_xpath0_nm) v(xcore.xphasegen_xpath1_nm) v(xcore.xphasegen_xpath2_nm) v(xcore.xphasegen_xpath3_nm)
.save v(xcore.xphasegen_xpath0_x) v(xcore.xphasegen_xpath1_x) v(xcore.xphasegen_xpath2_x) v(xcore.xphasegen_xpath3_x)
.save v(xcore.xphasegen_xpath0_fe) v(xcore.xphasegen_xpath1_fe) v(xcore.xphasegen_xpath2_fe) v(xcore.xphasegen_xpath3_fe)
.save v(xcore.xphasegen_xpath0_mu) v(xcore.xphasegen_xpath1_mu) v(xcore.xphasegen_xpath2_mu) v(xcore.xphasegen_xpath3_mu)
.save v(xcore.xphasegen_xpath0_s1) v(xcore.xphasegen_xpath1_s1) v(xcore.xphasegen_xpath2_s1) v(xcore.xphasegen_xpath3_s1)
.save v(xcore.xphasegen_xpath0_s2) v(xcore.xphasegen_xpath1_s2) v(xcore.xphasegen_xpath2_s2) v(xcore.xphasegen_xpath3_s2)
.save v(xcore.xphasegen_xpath0_y) v(xcore.xphasegen_xpath1_y) v(xcore.xphasegen_xpath2_y) v(xcore.xphasegen_xpath3_y)
.options klu
.tran 2p {tstop} 0 5p

.control
set num_threads=1
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata window.dat v(xcore.xclkbuf_vctl) v(lo0) v(lo1) v(lo2) v(lo3) v(xcore.i) v(xcore.ib) v(xcore.q) v(xcore.qb) v(xcore.xphasegen_xpath0_nd) v(xcore.xphasegen_xpath1_nd) v(xcore.xphasegen_xpath2_nd) v(xcore.xphasegen_xpath3_nd) v(xcore.xphasegen_xpath0_nm) v(xcore.xphasegen_xpath1_nm) v(xcore.xphasegen_xpath2_nm) v(xcore.xphasegen_xpath3_nm) v(xcore.xphasegen_xpath0_x) v(xcore.xphasegen_xpath1_x) v(xcore.xphasegen_xpath2_x) v(xcore.xphasegen_xpath3_x) v(xcore.xphasegen_xpath0_fe) v(xcore.xphasegen_xpath1_fe) v(xcore.xphasegen_xpath2_fe) v(xcore.xphasegen_xpath3_fe) v(xcore.xphasegen_xpath0_mu) v(xcore.xphasegen_xpath1_mu) v(xcore.xphasegen_xpath2_mu) v(xcore.xphasegen_xpath3_mu) v(xcore.xphasegen_xpath0_s1) v(xcore.xphasegen_xpath1_s1) v(xcore.xphasegen_xpath2_s1) v(xcore.xphasegen_xpath3_s1) v(xcore.xphasegen_xpath0_s2) v(xcore.xphasegen_xpath1_s2) v(xcore.xphasegen_xpath2_s2) v(xcore.xphasegen_xpath3_s2) v(xcore.xphasegen_xpath0_y) v(xcore.xphasegen_xpath1_y) v(xcore.xphasegen_xpath2_y) v(xcore.xphasegen_xpath3_y)
echo "flo $&flo" > window.param
echo "tbeg $&tbeg" >> window.param
echo "tstop $&tstop" >> window.param
echo "vdd $&supply" >> window.param
echo "vstep $&vstep" >> window.param
shell python3 $ROOT/measurement/cpu.py
.endc
.end
