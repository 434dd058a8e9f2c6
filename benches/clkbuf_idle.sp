nqm_rx clkbuf with en held low: input swing and idle current
.include ip/clkbuf.spice
.include ip/div2.spice

* The 2xLO runs at full CMOS swing (0 to 1.8 V) while en stays low. The divider is the load.
.param flo=9.6e8 vlo=1.8
.csparam supply={vdd}

vdd vdd 0 {vdd}
ven en 0 0

vlo losrc 0 pulse(0 {vlo} 0 40p 40p {0.5/(2*flo)-40p} {1/(2*flo)})
rlo losrc lo2x 50

xclk lo2x en ck ckb vdd 0 clkbuf
xdiv ck ckb en i ib q qb enb vdd 0 div2
cw_ck ck 0 20f
cw_ckb ckb 0 20f

.save v(xclk.in) i(vdd)
.options klu
.tran 5p 20n 0 5p

.control
run
rusage all
meas tran in_peak_v max v(xclk.in) from=10n to=20n
meas tran in_min_v min v(xclk.in) from=10n to=20n
meas tran isup avg i(vdd) from=10n to=20n
let limit = supply + 0.3
let idle = -1e6 * isup
echo "in_peak_v = $&in_peak_v"
echo "in_min_v = $&in_min_v"
echo "in_limit_v = $&limit"
echo "idle_ua = $&idle"
shell python3 $ROOT/measurement/cpu.py
.endc
.end
