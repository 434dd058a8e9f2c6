* dcc_ota: gain and balance point of channel 0's OTA at a given vc

.param vc=0.7
.csparam vcset={vc}
.csparam supply={vdd}

vsup vdd 0 {vdd}
ven en 0 {vdd}

* Bias cell
* dcc takes its tail current from the bias cell at each corner, 14.9 uA at ss_cold to 24.1 uA
* at ff_hot. The TIA outputs end in diodes like the TIA's own mirror input.
xbias en ibias_tia_i ibias_tia_q ibias vcm vdd 0 bias
xldi ibias_tia_i ibias_tia_i vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
xldq ibias_tia_q ibias_tia_q vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7

* Servo
* The slicer input of channel 0 is steered so that vc0 sits at the set value, which puts the
* averaged input where the OTA needs it. The inductor opens the servo above a few mHz and the
* capacitor brings in the test signal. The gain is taken from the averager's output to vc0,
* so the slicer's own gain drops out.
vset vcref 0 {vc}
eservo sv 0 vcref vc0 1e3
vsvofs svo sv {vdd/2}
lservo svo lo0 1e6
cinj inj lo0 1
vinj inj 0 dc 0 ac 1

* The other channels are left at rest with their slicers low.
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0

xdcc lo0 lo1 lo2 lo3 ibias en vc0 vc1 vc2 vc3 vdd 0 dcc

.options klu
.control
op
let vc_op = v(vc0)
let input_mv = 1000 * (v(xdcc.avg0) - v(xdcc.tap))
echo "vc_v = $&vc_op"
echo "input_mv = $&input_mv"

* Pair transconductance, which sets the loop gain with the integrator capacitor
let gm = 1e6 * @m.xdcc.xch0.xib.msky130_fd_pr__pfet_01v8_lvt[gm]
echo "gm_us = $&gm"

ac dec 5 1 1k
let ratio = v(vc0) / v(xdcc.avg0)
let gain = db(ratio[0])
echo "gain_db = $&gain"

* Balance point, the vc0 at which the averaged input equals the tap. The servo holds vc0 at
* the set value along the sweep. Most points converge only by gmin stepping, so the sweep
* spans 0.2 to 1.4 V in 10 mV steps (every corner balances near 0.65 to 0.7 V). The 5 mV
* sweep over the whole supply took 2.5 times as long and gave the same balance point.
dc vset 0.2 1.4 0.01
let diff = v(xdcc.avg0) - v(xdcc.tap)
meas dc bal find v(vc0) when diff=0 cross=1
echo "balance_v = $&bal"
.endc
.end
