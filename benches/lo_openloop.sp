* lo_core open-loop high time and control slope, vc_k at the control centre or forced to vcset

.include ip/lo_core.spice
.param flo=9.6e8
.param t2={0.5/flo}
.param lo_duty=0.5 lo_delay=0 lo_amp=1.0 lo_sine=0 lo_edge=40p
.param vcset=-1
* The window opens at 120 ns. phasegen's tail bias takes about 45 ns after en to come up at
* ss_cold and its leg gates up to 75 ns, and a 30 ns window read no control slope at all there.
.param tend={120n+5.5/flo}
.csparam tsim={tend}
.param sweep=1
.csparam sweep={sweep}

vvdd vdd 0 {vdd}

* 2xLO from 50 ohm, a square of lo_amp (0 to 1 V, 40 ps edges by default) or with lo_sine=1 a
* sine of lo_amp peak to peak. The source that is not selected has zero amplitude.
vlo lo_src lobase pulse(0 {lo_amp*(1-lo_sine)} {lo_delay} {lo_edge} {lo_edge} {lo_duty*t2-lo_edge} {t2})
vlosine lobase 0 sin({lo_amp*lo_sine/2} {lo_amp*lo_sine/2} {1/t2} {lo_delay})
rlo lo_src lo2x 50

* Enable at 5 ns
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100

* Control voltage
* A negative vcset selects the control centre, a copy of phasegen's steering reference (the
* same 250 and 141 um divider), where both steering sides carry the same current. Any other
* value forces every vc_k through the same 1 kohm.
xrc vdd vcref 0 sky130_fd_pr__res_high_po w=0.35 l=250
xrl vcref 0 0 sky130_fd_pr__res_high_po w=0.35 l=141
* vstep moves every vc_k by the same amount for the slope runs.
vforce vcforce 0 {max(vcset, 0)}
vstep vcstep vcref 0
rsel vcstep vcsel {vcset < 0 ? 1 : 1e9}
rfor vcforce vcsel {vcset < 0 ? 1e9 : 1}
rc0 vcsel vc0 1k
rc1 vcsel vc1 1k
rc2 vcsel vc2 1k
rc3 vcsel vc3 1k

xcore lo2x en vc0 vc1 vc2 vc3 rf bb0 bb1 bb2 bb3 lo0 lo1 lo2 lo3 vdd 0 lo_core

* Mixer loads
vcm cm 0 0.45
rrf rf cm 50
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

.save v(lo0) v(lo1) v(lo2) v(lo3) v(vdd) i(vvdd) v(vc0) v(lo_src)
.options klu

.control
set num_threads=1

* Slope runs
* vc_k 50 mV below and above the centre, then the centre itself, whose figures are printed.
* sweep = 0 runs the centre alone, for mismatch sets.
let widths = vector(12)
let step = 0.05
let run = 0
set offsets = ( -0.05 0.05 0 )
if sweep = 0
  set offsets = ( 0 )
end
foreach offset $offsets
  alter vstep dc = $offset
  tran 2p $&tsim 0 5p
  let tbeg = 120n
  meas tran ta when v(lo_src)=0.5 rise=10
  meas tran tb when v(lo_src)=0.5 rise=12
  let tlo = tb - ta
  let twin = tbeg + 4 * tlo
  meas tran vsup avg v(vdd) from=$&tbeg to=$&twin
  meas tran isup avg i(vvdd) from=$&tbeg to=$&twin
  meas tran vcavg avg v(vc0) from=$&tbeg to=$&twin
  let half = vsup / 2
  let power = -1000 * vsup * isup

  * Four LO periods per phase. A failed meas keeps its old value, so every edge must
  * land after the one before it or the phase prints -1.
  * The centre is taken against the 2xLO source, so it compares runs at different vcset.
  let phase = 0
  foreach ph 0 1 2 3
    let acc = 0
    let cen = 0
    let n = 0
    let ok = 1
    let t0 = tbeg
    while n < 4
      meas tran tr when v(lo$ph)=$&half rise=1 td=$&t0
      meas tran tf when v(lo$ph)=$&half fall=1 td=$&tr
      if tr <= t0
        let ok = 0
      end
      if tf <= tr
        let ok = 0
      end
      let acc = acc + tf - tr
      let cen = cen + (tr + tf) / 2 - tbeg - n * tlo
      let t0 = tf
      let n = n + 1
    end
    let pct = 100 * acc / (4 * tlo)
    let cps = 1e12 * cen / 4
    if ok eq 0
      let pct = -1
    end
    let widths[4 * run + phase] = pct
    if run eq 2 | sweep = 0
      echo "open_pct = $&pct"
      echo "centre_ps = $&cps"
    end
    let phase = phase + 1
  end
  let run = run + 1
end

* Slope in % of the period per volt, phase by phase (negative: vc_k narrows the pulse)
let phase = 0
if sweep = 0
  let phase = 4
end
while phase < 4
  let slope = (widths[4 + phase] - widths[phase]) / (2 * step)
  echo "slope_pct_per_v = $&slope"
  let phase = phase + 1
end
let vcv = vcavg
echo "vc_v = $&vcv"
echo "power_mw = $&power"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
