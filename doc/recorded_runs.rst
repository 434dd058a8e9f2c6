Recorded runs
=============

These are design runs that no sign-off row judges. Each is a make target, and its log is kept in
build/runs/TARGET.log (not committed). Figures are schematic unless an entry says otherwise. The
first-cut entries ran on its netlists (commits c4a1335 to b469b1c) and stay as its record, and the
later entries name the commit they ran on. Failures stay in the list.

Switch on-resistance (``make ron``)
-----------------------------------

One swquad switch with its gate at VDD and both ends at 0.45 V (benches/swquad_ron.sp) gives
ron_ohm = 45.2 at tt, 50.6 at ss_cold and 42.4 at ff_hot. The spread is +12 % and -6 % about tt,
inside the 15 % that the gain and match budgets allow for.

Offset noise gain (``make offset-step``)
----------------------------------------

benches/offset_step.sp builds the receiver from its blocks with a DC source in series with the I
TIA's positive input, no RF tone, LO at 0.9 GHz, tt, and averages the I output over 10 LO periods
from 250 ns. With vstep at 0 and 5 mV the I output offset is 0.002 and -18.13 mV, a noise gain of
18.13 / 5 = 3.63. The expected 1 + Rf/(4(Rs + Rsw)), with Rf of 1.59 kohm and Rsw of 45 ohm, is
5.18, so the check (within 10 %) fails. The measured gain corresponds to about 600 ohm of DC source
resistance a side instead of 380 ohm. A lower noise gain is benign for the offset row, but the
assumed DC source model is not confirmed, and the tia_ac bench still drives the TIA from 380 ohm.

I/Q centre error against 2xLO duty (``make duty-skew``)
-------------------------------------------------------

.. csv-table:: Phase bench at 0.96 GHz, 2xLO at 48, 50 and 52 %, iq_centre_err_deg the error from 90 degrees between the centres of the I pair (lo0, lo2) and the Q pair (lo1, lo3), to stay under 0.5 degrees
   :header: Corner, 48 %, 50 %, 52 %

   ss_cold, -1.33 (fails), -0.58 (fails), +0.21
   ff_hot, -0.15, +0.11, +0.33

At ss_cold the centres sit 0.58 degrees from quadrature with a clean 2xLO, and a 2 % duty error
moves them 0.75 degrees further, so the centre-keeping trim does not hold them under clkbuf's
full-swing edges there. The cause was not found. The same target on the design of f8b3335 at ad8d23c
(phase on the extracted lo_core, build/runs/duty-skew.*):

.. csv-table::
   :header: Corner, 48 %, 50 %, 52 %

   ss_cold, -6.07 (fails), -1.31 (fails), +2.05 (fails)
   ff_hot, +1.30 (fails), +0.71 (fails), +0.04

At ss_cold a 2 % change of the 2xLO duty moves the centre by -4.8 and +3.4 degrees, near the
3.6 degrees of a divide-by-2 whose ck duty follows the input one for one, and ck runs at 48.1 %
there with a clean 2xLO (open loop on the extraction, build/scratch/ck_ss_cold). The centre thus
follows ck's duty almost fully at ss_cold, and the mismatch of clkbuf's stages, each of whose rise
against fall delay moves that duty, likely leads the centre error's spread over the mismatch sets
(sigma 1.75 degrees at ss_cold against 0.55 at tt, sign-off run at 9b5ce86). It was not run apart.

.. csv-table:: Phase bench at 0.96 GHz, 2xLO at 48, 50 and 52 %, extracted lo_core at 13dce48
   :header: Corner, 2xLO duty (%), high_pct, settle_ns, iq_centre_err_deg

   ss_cold, 48, 25.26 to 26.32, not settled by 316, -1.93
   ss_cold, 50, 25.35 to 25.86, 233.0, -0.29
   ss_cold, 52, 25.23 to 25.80, 185.9, 0.86
   ff_hot, 48, 25.01 to 25.08, 42.5, -0.39
   ff_hot, 50, 25.11 to 25.21, 36.2, -0.11
   ff_hot, 52, 24.92 to 25.13, 34.4, 0.35

ff_hot holds the centre within 0.4 degrees, but ss_cold moves it by 0.6 degrees for 1 % of 2xLO
duty, and at 48 % lo2 runs out of narrowing range, so the check (0.5 degrees) fails there.

Widths against their windows, open loop (``make window-step``)
-----------------------------------------------------------------

window_step runs lo_core's extraction with every vc forced (the middle of the corner's settled
range) and the 2xLO at 48, 50 and 52 %, and again at vc 0.4 and 1.3 V with a 50 % 2xLO. Each phase's
width change over its window change (both at half supply) should stay within 1.2, and every path
node (nd, x, y) should reach its rail within 2 % over its pulse and its rest. Run at 29ab048 on the
circuits of f8b3335 (build/runs/window-step.summary). Peaks are the least of the four phases and
three duties, as a share of VDD.

.. csv-table::
   :header: Corner, LO (GHz), vc (V), Ratio, x peak (%), y peak (%), Widths at 0.4 V (%), Widths at 1.3 V (%), Result

   tt, 0.7, 0.85, 1.06 to 1.07, 102.7, 101.7, 29.38 to 29.95, 22.06 to 22.64, met
   tt, 0.96, 0.85, 1.14 to 1.21, 96.5 to 97.1, 101.5, 30.75 to 31.20, 20.17 to 20.68, misses (x; lo0's ratio)
   ss_cold, 0.7, 0.87, 1.11 to 1.15, 96.3 to 99.5, 102.4, 28.89 to 31.22, 20.99 to 23.46, misses (x of lo1 and lo3)
   ss_cold, 0.96, 0.87, 3.53 to 4.42, 82.8 to 85.7, 98.1, 33.61 to 35.61, 19.76 to 23.86, misses
   ss_hot, 0.7, 0.6, 1.16 to 1.18, 97.4 to 98.2, 101.5, 28.36 to 29.10, 17.66 to 18.59, misses (x)
   ss_hot, 0.96, 0.6, 2.17 to 2.73, 83.1 to 86.2, 93.2, 28.29 to 30.34, no whole pulse, misses
   ff_cold, 0.7, 1.2, 1.01 to 1.02, 103.1, 101.5, 29.00 to 29.80, 24.40 to 25.20, met
   ff_cold, 0.96, 1.2, 1.06 to 1.08, 101.7, 101.5, 30.65 to 31.32, 24.17 to 24.87, met
   ff_hot, 0.7, 1.0, 1.04, 102.8, 101.1, 29.39 to 29.96, 23.61 to 24.18, met
   ff_hot, 0.96, 1.0, 1.11 to 1.12, 98.6, 101.0, 30.64 to 31.75, 22.45 to 23.60, met

nd reaches its rail everywhere. At 0.96 GHz the same runs give a centre error of -4.40, -1.12 and
+2.35 degrees at ss_cold for 48, 50 and 52 %, +1.71 to +2.37 at ss_hot and within 0.09 at tt,
against -0.83 to +0.61 for an ideal AND of the same div2 outputs at ss_cold. Each point's vc is one
value for all four phases, not each phase's own settled vc.

Trials on the pulse path at ss_cold
-----------------------------------

.. csv-table:: window_step (or the same deck saving only the quadrature lines and gates) at ss_cold with a 48 and a 52 % 2xLO, worktree of 3c1c933, ratios as above, centre errors at 48 and 52 %
   :header: Run, Change, LO (GHz), Ratio, Other figures

   ws0, none (f8b3335), 0.9, 2.09 to 2.21, "x 84.0 to 87.0 %, centre -2.87 / +0.55 degrees"
   ws1, "pull-up from y onto x, gated by nd, 2 um", 0.9, 2.31 to 2.53, x 81.4 to 84.5 %
   nor1, "trim ahead of a NOR, first sizes", 0.96, "tt 1.00 to 1.03", "div2 skips cycles at ss_cold, tt widths 35 %"
   nor2 to nor4, "NOR, smaller input stages, sizes", 0.96, 1.86 to 2.07, "x 87.7 to 97.3 %, tt 1.11 to 1.15"
   nor5, "NOR, each leg's switch at its output", 0.96, 2.01 to 2.10, "every node at its rail, centre -2.48 / +1.30, tt widths 35 to 36 %"
   divA to divB, "div2 loop copies on small inverters", 0.96, none, div2 skips cycles at ss_cold
   divC to divE, "div2 lines from a second inverter", 0.96, none, "clean lines, windows 18 to 21 %, pulses lost"
   capA / capB, "leg caps 12 x 12 / 2 x 2 um", 0.96, 3.58 to 4.88 / 3.74 to 4.71, "as the baseline, 3.53 to 4.42"
   wl_e1 / wl_e2, "extraction, ck-to-line / line-to-line caps to ground", 0.96, 3.63 to 4.48 / 3.55 to 3.85, centre -4.52 / +2.20 and -3.90 / +2.99
   wl_eall, "extraction, every coupling cap to ground", 0.96, 2.93 to 3.50, centre -2.82 / +3.62
   wls_design, "schematic at the design loads (x 4 fF)", 0.96, 1.51 to 1.54, centre -0.88 / +0.43
   wls_xy, "schematic, x 9.7 fF and y 6 fF as extracted", 0.96, 3.06 to 3.35, "centre -2.00 / +1.26, widths 18 to 20 %"
   wls_nd, "schematic, nd 11 fF as extracted", 0.96, 1.73 to 1.76, centre -1.01 / +0.54
   ro1, "path row redrawn, leg pairs adjacent (mu 11.5 to 4.7 fF)", 0.96, 3.58 to 4.49, x 10.7 fF
   x1, "legs of five 2.4 um fingers (x 9.7 to 8.2 fF)", 0.96, 3.68 to 4.63, centre -4.51 / +2.39

Restored-path trials (phasegen worktree of 59fcf0e, lo_core schematic with the drawn loads unless
named, ss_cold and 0.96 GHz, every vc at 0.87 V). "Ideal lines" is phasegen alone on four pulse
sources with 100 ps edges through 50 ohm and 37 fF (build/pg_ideal.sp there), window stepped by
10 ps.

.. csv-table::
   :header: Run, Change, Ratio, Other figures

   base, "circuits of f8b3335, drawn loads on the schematic", 4.53 to 5.04, "x 79.1 to 80.0 %, centre shift 4.8 ps"
   T1 / T2, "fixed pull-up doubled / and a keeper from y gated by nd", 2.58 to 2.65 / 2.67 to 2.74, "widths 32 to 34 %"
   D2, "div2 data-gate pfets 1.5 times, output pull-downs 10 um", none, "lines 51.3 % high (54.6), 49.5 % at ff_hot (51.6)"
   E1 / F1, "D2 with T1 / and a 6 um NAND stack", 2.02 to 2.05 / 1.62 to 1.65, "x 86 / 93 %"
   G1, "F1 and a two-inverter buffer on the leading pin", none, "x 1.1 V, no pulse"
   H1, "F1 with two more driver stages (x, s1, s2, y)", 1.56 to 1.62, "x at its rail, widths 23 to 24 %"
   H3, "H1 with both legs' switches at x", 1.35 to 1.43, "trim 32.2 to 29.1 %, leading edge +4 ps only"
   H4, "H3 and a keeper from s1 gated by nd", 1.44 to 1.48, x creeps as before
   H5 / H7, "H1 with the pull-down leg's switch at x / and a 17.6 um enable switch (ideal lines)", 1.12 / 1.06, "fe sagged 0.3 V in H5"
   J2, "H7, NAND trailing pull-up 11.75 um, y pull-up 12 um, 16 narrowing fingers", 1.24 to 1.28, "ideal lines 1.01 to 1.06, leading edge untrimmed"
   K1 / K2, "J2 with a weaker fixed pull-up (and keeper) / more pull-up fingers (ideal lines)", 1.18 / 1.08, leading edge +6.5 / +1.6 ps over the trim
   L2, "K2, gp from an 80 uA sink less a copy of gd (ideal lines)", 1.07, "gp 0.46 to 1.23 V, leading edge +15.7 ps"
   M1 / N1 / N2, "L2 with the legs rebalanced / and keepers (ideal lines)", 1.22 / 1.27 / 1.20, not kept
   Q1, "trailing trim moved to s1's rise, gn leg removed (ideal lines)", 1.35, "trim 34.9 to 2.8 %"
   Q3, "Q1 with smaller legs", 1.24 to 1.29, "trim 27.3 to 22.9 %, centre 391.5 to 389.8 ps over it"
   R1, "Q3 with the trailing trim on s2's fall from gn (ideal lines)", 1.23, "ss_hot 1.36, not kept"
   W1, "Q3 with junction areas, s2 pull-up 3.5 um, y pull-up 16 um (drawn as 59fcf0e)", below, ""

.. csv-table:: W1 closed loop (phase, schematic of lo_core with the drawn loads, each corner at its own supply, build/runs/ph.W1.* in the phasegen worktree)
   :header: Corner, LO (GHz), High time (%), Start-up (ns), Centre error (deg), Settled vc (V), Overlap (ps)

   tt, 0.7, 24.84 to 24.91, 147, -0.10, 0.63 to 0.66, 0
   tt, 0.96, 24.81 to 24.91, 151, -0.45, 0.55 to 0.66, 0.3
   ss_cold, 0.7, 25.01 to 25.22, 85, -0.04, 0.78 to 0.95, 24.9
   ss_cold, 0.96, 25.21 to 25.25, 66, +0.01, 0.89 to 0.93, 33.6
   ss_hot, 0.7, 24.48 to 24.67, 242, -0.62, 0.61 to 0.69, 0
   ss_hot, 0.96, 24.28 to 24.98, 206, -0.55, 0.43 to 0.60, 0
   ff_cold, 0.7, 24.87 to 24.91, 29, +0.29, 0.73 to 0.81, 1.3
   ff_cold, 0.96, 24.99 to 25.01, 50, -0.21, 0.66 to 0.70, 3.3
   ff_hot, 0.7, 24.58 to 24.81, 166, -0.40, 0.53 to 0.65, 0
   ff_hot, 0.96, 24.49 to 25.05, 163, -0.93, 0.38 to 0.62, 0.5

W1 with div2's data-gate pfets at twice the nfets (W1d3, not kept) took ss_hot at 0.96 GHz to 22.22
to 24.28 %, unsettled with vc down to 0.11 V. dcc_ota (schematic, bias cell) gives 41.67 to 41.87 dB
at ss_cold for vc 0.78 and 0.96 V, 41.28 to 41.69 at tt for 0.54 and 0.66 V, 40.10 and 41.49 at
ss_hot for 0.42 and 0.60 V, but 36.96 and 39.19 dB at ff_hot for 0.37 and 0.45 V (build/runs/ota_*).
window_step on the extraction of 59fcf0e at ss_cold and 0.96 GHz (vc 0.9 V, build/runs/wsx.ss_cold)
gives ratio 1.32 to 1.47, a centre shift of 2.2 to 2.5 ps for 48 against 52 % and x at 104.2 to
104.3 %, nd 103.1 % and y 102.3 % of VDD at its lowest. The other nine points of ``make
window-step`` were not rerun. On the extraction of 59fcf0e, ahead of the sign-off (phasegen
worktree), phase ran at ss_hot at 0.7 and 0.96 GHz and at the two crossed supply points, and the irr
bench over 20 sets at ss_cold (tt stopped after 4 sets, given in full by the sign-off run):

.. csv-table::
   :header: Run, High time (%), Start-up (ns), Centre error (deg), Settled vc (V), Other

   "phase ss_hot, 0.7 GHz", 24.58 to 24.66, 227, -0.27, 0.68 to 0.73, overlap 0 ps
   "phase ss_hot, 0.96 GHz", 25.12 to 25.24, 177, -0.72, 0.58 to 0.68, overlap 6.9 ps
   "phase ss 1.98 V -40 C, 0.96 GHz", 25.06 to 25.13, 89, +0.61, 0.75 to 0.85, overlap 4.1 ps
   "phase ff 1.62 V 85 C, 0.96 GHz", 25.06 to 25.15, 155, -1.17, 0.54 to 0.70, overlap 6.4 ps
   "irr, ss_cold, 20 sets", 24.44 to 26.08, up to 317, -0.29 to +2.14, , "irr 32.42 dB worst (sample 12), centre sigma 0.73 about +0.69"
   "irr, tt, sets 1 to 4", 24.39 to 25.28, up to 148, -0.03 to +0.35, , irr 44.04 dB worst

Two ss_cold sets have lo0 over 26 %. Sample 18 is at vc 1.21 V, where the narrowing trim is flat,
and sample 13 reads 26.08 % with its averager 0.26 % above the tap. On the schematic, x's extracted
load (9.7 fF against a 4 fF design load) turns the design's 1.5 into 3 to 4 at ss_cold, and coupling
between lines or from ck does not. Taking 1.5 fF off x in the layout (x1) did not lower the ratio,
so the load must fall much further or x be driven to its rail regardless. clock_path (clkbuf and
div2 at their wire loads, schematic) moves every window by the same 6.0 to 6.3 ps at every threshold
from 0.2 to 0.8 VDD for this duty step, so div2 alone does not shape its edges by the duty. A duty
servo in clkbuf (branch wip10-clk, schematic clock_path) held ck at 49.87 to 50.48 % for a 0.8 and
1.8 V square, a 0.8 and 1.8 Vpp sine and 48 and 52 % duty at ss_cold and ff_hot, 0.96 GHz, and
settled within 0.5 % in 25 to 79 ns of en. Its 48 to 52 % step overshoots by about 40 % at ss_cold
(28 ns at ff_hot without overshoot). Over 20 mismatch sets at ss_cold and 0.9 GHz the spread of ck's
duty went from 0.652 to 0.475 % and the ideal AND's centre error from 0.297 to 0.384 degrees
(build/runs/mm_base_ss_cold and mm_servo_ss_cold).

Clock buffer with its duty servo
--------------------------------

The servo of wip11-clk drawn into lo_core (wip12-clk, 5c55a71 to 860926b), then changed to compare
ck with ckb (8a631d6). The schematic runs are clock_path (clkbuf and div2 at their wire loads,
``--at tstop=150n``) in the worktree of wip12-clkx (build/runs/cp_*, cpd_*, cps_*), and the
extracted runs are phase on each commit's own extraction at the corner's own supply, with dcc, bias,
rfin and the TIAs schematic. The crossing duty is the share of each ck period with ck above ckb.

.. csv-table:: clock_path with the servo on ck against ckb, schematic, LO 0.96 GHz
   :header: Corner, 2xLO, ck_duty_pct, cross_duty_pct, and_centre_err_deg

   ss_cold, "0.8 and 1.8 V square, 0.8 and 1.8 Vpp sine", 48.98 to 49.01, 50.11 to 50.13, -0.21 to -0.18
   ss_hot, "the same four", 51.13 to 51.31, 49.88 to 50.04, -0.07 to -0.03
   ff_hot, "the same four", 51.03 to 51.13, 49.98 to 50.07, 0.08 to 0.10
   ss_cold, "1 V square, 48 and 52 %", 48.91 and 48.93, 50.04 and 50.05, -0.20
   ff_cold, "1 V square, 48 and 52 %", 49.78 and 49.82, 50.01 and 50.04, 0.01 and 0.02

A 48 to 52 % 2xLO duty step at 100 ns (``--at lo_duty=0.48 --at lo_step=0.04``, crossings averaged
over 8 ck periods) moves the crossings to 51.84 % at ss_cold and 52.05 % at ff_hot. They settle at
50.09 and 49.98 % after one undershoot to 49.72 and 49.48 % (9 and 13 % of the step) and no ringing.

.. csv-table:: Extracted lo_core, phase at LO 0.96 GHz and ss_cold, 1.62 V
   :header: Design, ck / ckb / crossing duty (%), high_pct, settle_ns, iq_centre_err_deg, overlap_ps

   "main, bb57e0d (no servo)", 48.26 / 48.22 / 50.05, 25.22 to 25.47, 74.5, 0.19, 36.5
   "ck against vref, f2db17b", 49.64 / 46.16 / 51.79, 25.33 to 26.28, "315.8, not settled", -1.17, 52.2
   "ck against ckb, 8a631d6", 47.84 / 47.82 / 50.05, 25.31 to 25.56, 54.9, -0.74, 55.0

The duties are 4-period means over 120 to 150 ns of a 150 ns copy of each deck with ck and ckb saved
(build/probe in each worktree). On 8a631d6 vc settles at 0.99 to 1.07 V there (0.95 to 0.99 V on
main), nearer ss_cold's narrowing end. Its other extracted points are ss_cold at 0.7 GHz 25.06 to
25.38 % in 87.5 ns (overlap 32.0 ps), ss_hot at 0.7 GHz 24.75 to 24.85 % in 217.1 ns and tt at
0.96 GHz 24.84 to 24.98 % in 141.3 ns (centre +0.47 degrees). The irr bench at ss_cold on f2db17b
(ck against vref, 20 sets, build/runs/irr_ss_cold of wip12-clk) gave 24.52 to 26.24 % (three
unsettled), -2.22 to +2.20 degrees and 32.85 dB worst, and the sign-off on b48eda9 gives 34.40 dB
worst of 20 (results). ``make clock-range`` on b48eda9 (extracted lo_core, LO 0.96 GHz, the corner's
own supply, build/runs/clock-range.*, run after the sign-off) holds 24.99 to 25.65 % and a centre
error within 0.80 degrees at every point. Two points run by hand on bb57e0d, which has no servo
(cr_base.*), follow, and with a 0.8 Vpp sine there clkbuf stops, leaving lo1 at 1.62 V all run.

.. csv-table::
   :header: Corner, 2xLO, high_pct, settle_ns, iq_centre_err_deg, overlap_ps

   ss_cold, 0.8 V square, 25.23 to 25.53, 98.7, 0.27, 56.1
   ss_cold, 0.8 Vpp sine, 25.42 to 25.65, 98.7, 0.21, 63.1
   ss_cold, 1.8 Vpp sine, 25.24 to 25.49, 55.4, 0.08, 59.4
   ss_cold, "1 V square, 48 %", 25.37 to 25.58, 56.2, 0.80, 61.2
   ss_cold, "1 V square, 52 %", 25.36 to 25.57, 111.7, 0.14, 52.0
   ss_hot, 0.8 V square, 25.27 to 25.31, 160.1, 0.70, 7.8
   ss_hot, 0.8 Vpp sine, 25.22 to 25.33, 166.6, 0.64, 7.0
   ss_hot, 1.8 Vpp sine, 25.26 to 25.40, 155.4, 0.79, 8.7
   ff_cold, "1 V square, 48 %", 25.11 to 25.18, 67.2, 0.15, 7.2
   ff_cold, "1 V square, 52 %", 24.99 to 25.15, 71.4, 0.65, 6.8
   "ss_cold, bb57e0d", 0.8 V square, 25.06 to 25.69, 114.6, 1.58, 46.9
   "ss_cold, bb57e0d", 0.8 Vpp sine, "no pulses", , ,

Duty-loop OTA and averager units (wip12-dcc, not merged)
--------------------------------------------------------

dcc with an OTA pair of 25/5 um and loads of 12/6 um, avg held at the tap by a transmission gate and
the OTA's mirror node held on the preset diode until release (dec03c7), on the extraction of 8f89371
(phase) and with the bias cell (dcc_ota), in /work/wt-dcc2/build/runs (H_*). dcc_ota gives 40 dB or
more from vc 0.4 to 1.0 V at every corner (40.01 dB at ss_hot and 1.0 V) and to 1.1 V at tt, ss_cold
and ff_cold. Every phase stays within 24.66 to 25.42 % at the ten corner and LO-end points, and
start-up improves where it was worst (ss_hot at 0.7 GHz, 198.9 against 227.5 ns) but slows at tt,
ss_cold and ff_cold by 16 to 46 ns (ss_cold at 0.96 GHz 113.5 against 74.5 ns). The averager units
of wip10-dcc (1.5 x 48.28 um) give a duty spread of 0.038 % against 0.138 % (make avg-spread, 20
sets at tt), but with them ss_cold at 0.96 GHz ends at 25.8 to 26.1 % with about 0.4 % of
cycle-to-cycle jitter and never settles, for a cause not found. Neither change is in the design.

Block benches after the TIA's tail matching
-------------------------------------------

With the bias cell in place of an ideal 20 uA (eb0bf64, build/runs/g4_blocks, schematic) dcc_ota and
tia_ac kept their rows, and tia_pair gave -0.88 to +0.70 degrees at ss_cold over 20 sets
(build/runs/tp_new_*), against 0.5, even with four times the area in the bias cell's TIA outputs.
tia_pair takes the bias cell from 258ed42. Block figures are schematic (``signoff sim``, tia_pair
with 20 samples) in wip12-tia's worktree at 901af67 (build/runs/blk_*, tp_*), against bb57e0d and
cc1944c. Phase, rx and offset (ph_*, rx_*, off_tt, offset samples 1 to 4 only) use bb57e0d's
extracted lo_core.

.. csv-table::
   :header: Figure, Corner, Before, 901af67

   zt_phase_diff_deg (20 sets), tt, -0.39 to +0.31, -0.14 to +0.20
   zt_phase_diff_deg (20 sets), ss_cold, -0.88 to +0.70, -0.28 to +0.42
   zt_ratio_db (20 sets), ss_cold, -0.047 to +0.046, -0.024 to +0.051
   "pm_deg, cm_pm_deg", worst (ff_cold), "67.12, 67.50", "67.18, 67.25"
   recover_ns, worst corner, 96.7 (tt), 90.4 (ss_cold)
   iref_ua, ss_cold and ff_hot, 12.57 and 28.84, 14.89 and 24.06
   "settle_ns, LO 0.7 GHz", ss_hot and ff_hot, 227.5 and 174.9, 204.6 and 193.5
   "settle_ns, LO 0.96 GHz", ss_cold and ff_hot, 74.5 and 161.7, 74.5 and 179.4
   "overlap_ps, LO 0.7 and 0.96 GHz", ss_cold, 26.4 and 36.5, 27.4 and 37.6
   "high_pct, LO 0.7 and 0.96 GHz", ss_cold, 25.07 to 25.48, 25.15 to 25.51
   "rx power_mw, LO 0.96 GHz", tt, 15.68, 15.90
   "offset_mv, samples 1 to 4", tt, 0.04 to 13.64, 1.30 to 28.47

The offset sets draw differently once the TIA's devices change, so samples 1 to 4 are new draws. The
dcc output current falls at ff_hot with the new bias core, slowing ff_hot's start-up by 18 ns.

Later measurement window (``make late-window``)
-----------------------------------------------

.. csv-table:: rx_mid, 200 ns window opening 250 ns (as signed off) and 450 ns after en, the two gains to agree within 0.05 dB
   :header: Corner, gain_db at 250 ns, gain_db at 450 ns, Change

   tt, 21.51 to 21.53, 21.49 to 21.50, 0.02 dB
   ss_cold, 21.51 to 21.60, 21.38 to 21.45, 0.13 to 0.15 dB (fails)
   ff_hot, 20.79 to 20.81, 20.78 to 20.80, 0.01 dB

At ss_cold the duty loop is still settling when the signed-off window opens (357 ns on the phase
bench at 0.96 GHz), so the ss_cold gains of the rx and rx_mid rows read about 0.13 dB high. No
ngspice log of these runs shows a transient operating point in place of the DC one.

Start with the 2xLO 200 ns late (``make late-lo``)
--------------------------------------------------

Phase bench at tt with lo2x held low until 205 ns, 200 ns after en, run to 560 ns, settle_ns counted
from en. It reads 381.8 ns at 0.7 GHz (24.82 to 24.96 %) and 387.0 ns at 0.96 GHz (24.57 to
24.74 %). The loop recovers about 180 ns after the clock starts, so tt survives a late clock, but
the start-up figure no longer holds, and the datasheet keeps the rule that the 2xLO runs before en
rises.

Integrator preset at the ends of its span (``make preset-span``)
----------------------------------------------------------------

Phase bench at ss_cold and 0.7 GHz with a poly divider (tools/variant.py) for the preset diode. The
dividers gave 0.29 and 1.00 V, the high one short of its 1.2 V target. With vc_start_v at 0.29 V the
loop settles in 187.5 ns at 25.29 to 25.32 %, and at 1.00 V in 168.5 ns at 25.17 to 25.21 %, both
well inside 300 ns at the slowest LO end. The 1.2 V end is not covered.
The figures above come from the preset string of that time (xrpre l=433). The target now edits
today's string (xrpre l=72.2, dividers of l=16 and l=206 for about 0.3 and 1.2 V) and was not
rerun.

TIA bias moved by 30 % (``make tia-bias``)
------------------------------------------

.. csv-table:: rx at tt, one of the two output units of each TIA mirror in bias resized for 0.7 or 1.3 times the TIA's 20 uA, S11 to move by under 1 dB
   :header: TIA bias, LO, s11_db, gain_db, power_mw

   x0.7, 0.7 GHz, -11.52, 21.74 to 21.76, 7.69
   x0.7, 0.96 GHz, -10.12, 21.34 to 21.35, 8.62
   x1.3, 0.7 GHz, -11.12, 21.77 to 21.78, 11.41
   x1.3, 0.96 GHz, -9.88, 21.36 to 21.37, 12.34

Against the nominal run of the same commit (results document), S11 moves by under 0.5 dB, so the
match does come from the switches, as intended.

Maximum step (``make step-size``)
---------------------------------

A first cut at 20 and 5 ps agreed within 0.005 dB in gain and S11 (rx_mid at tt), and its 2 ps run
did not finish; the full check is the second cut below.

Start with every baseband node at VDD (``make stuck-start``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/rx_stuck.sp solves the en-low operating point with the four baseband nodes and four outputs
held at VDD (.ic without uic), releases them, raises en at 5 ns and measures like rx_mid. recover_ns
is the time from en after which each channel's output common mode stays within 50 mV of vcm. ``make
stuck-start`` at e2c6fd2 (rx_stuck, every baseband node and output at VDD before en rises, lo_core
extracted): the chain recovers in 92.4 to 96.5 ns at tt and 150.0 to 166.3 ns at ss_cold, and then
reads 23.66 to 23.67 dB and 23.82 to 23.94 dB of gain.

.. csv-table::
   :header: Commit, Corner, gain_db, recover_ns, recovered

   9583fce (first-cut TIA), tt, -43.6 to -40.4, 445 (the whole run), 0
   5f5b1d7, tt, 24.03 to 24.17, 92.6 to 96.4, 1
   5f5b1d7, ss_cold, 24.52 to 24.62, 149.1 to 158.5, 1

TIA pair under mismatch (tia_pair, 20 sets)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: Two TIAs, each with its own draw of Rf, Cf and the amplifier, closed loop from the same 780 ohm source, at 54988d6 (``signoff sim ... tia_pair --samples 20``), IRR budget for the TIAs 0.1 dB and 0.5 degrees
   :header: Corner, zt_ratio_db, zt_phase_diff_deg

   tt, -0.046 to 0.024 (sigma 0.016), -0.32 to 0.33 (sigma 0.18)
   ss_cold, -0.040 to 0.022 (sigma 0.015), -0.39 to 0.40 (sigma 0.22)

With Rf in n-diffusion, which the kit gives no mismatch, the same bench read a sigma of 0.008 dB at
tt, and with the first cut's 8 um2 poly Rf it read 0.062 dB (worst -0.163 dB), both at 0851320.

Enable toggled with the 2xLO running (``make en-toggle``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On phase_toggle at tt and 0.96 GHz (en high at 5 ns, low at 400 ns, high at 500 ns) at 75d1c47,
without en retiming, the loop settles 38 ns after the second rise, but two switch gates are high
together for up to 20 ps, which fails the check (no overlap). The 20 ps was one simulator step
(design notes, 'The first enable released phasegen before the clock ran'). The target now runs tt
and ss_cold with phase_short's TIA stand-in. With the circuits of de4e149 (extracted,
build/runs/base_toggle_tt and base_toggle_ss_cold) the second rise settles in 38.8 and 83.3 ns with
overlaps of 3.3 and 11.0 ps. With enretime at 94d6a2b (build/runs/retime_toggle_tt and
retime_toggle_ss_cold, the target's runs under other names) it settles in 38.8 ns at tt with 3.3 ps
and ss_cold does not settle (lo2 at 26.21 %, 16.9 ps). At tt one lo0 pulse gets through after en
falls and overlaps lo3 for 185 ps, unseen by overlap_ps, which starts at the second rise. This fails
the check at both corners.

With enretime clocked from i and q at e50e72e (extracted, build/runs/retime3_toggle_tt and
retime3_toggle_ss_cold, the target's runs under other names) the second rise settles in 38.8 and
81.3 ns with overlaps of 1.6 and 14.0 ps, at 24.95 to 25.14 % and 25.30 to 25.66 %. When en falls
only lo3 stays high at both corners, as with the unchanged core. Both overlaps are within the
gate_overlap row's 15 ps, but the check (no overlap) fails. 1.6 ps at tt is the settled overlap of
lo1 and lo2, and 14.0 ps at ss_cold is the loop's overshoot 52 to 56 ns after the second rise.

LO power (lo_power)
~~~~~~~~~~~~~~~~~~~

At tt and 0.96 GHz, at 75d1c47 with the 22.5 um switches, clkbuf takes 1.19 mW, div2 0.52 mW and
phasegen with its gate drive 2.33 mW, against 1.5, 1.5 and 3.5 mW. The gate drive of the 31.5 um
switches was not measured apart (the whole-chain power row covers it). At 4bb18b6, with the design
wire loads, clkbuf takes 1.97 mW, div2 0.98 mW and phasegen with its gate drive 2.60 mW. clkbuf is
0.47 mW over its own budget but, with div2, inside the 3.0 mW the two have together. The whole chain
draws 11.90 mW (rx, tt, 0.96 GHz, at 4bb18b6) against the 18 mW row, up from 10.64 mW.

Open-loop width and slope (lo_openloop)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 75d1c47, over the five corners and both LO ends, the width at mid control is 22.8 to 26.6 %
(ss_cold_1v98 at 0.96 GHz falls under the 23 % asked) and the control slope runs from -4.25 %/V
(ss_cold_1v98, 0.7 GHz) to -16 %/V (ss_cold, 0.96 GHz), a spread of 3.8 times against 2.5. At
f8b3335 the bench's window opens at 120 ns instead of 30 ns, because phasegen's tail bias now takes
about 45 ns to come up at ss_cold, and its centre is a copy of phasegen's 0.36 supply divider
(build/runs/d3b_openloop_*, extracted lo_core). With the 30 ns window every corner but ff read a
slope near 0 %/V (build/runs/d3_openloop_*). The control slope at the centre, lo0 to lo3 within
1 %/V of each other except at ss_hot and 0.96 GHz:

.. csv-table::
   :header: Corner, Slope at 0.7 GHz (%/V), Slope at 0.96 GHz (%/V), Width at the centre (%)

   tt, -11.5 to -11.6, -16.2 to -16.3, 26.5 to 27.2
   ss_cold, -17.0 to -17.2, -23.3 to -24.3, 26.7 to 32.7
   ss_hot, -19.3 to -19.4, -33.1 to -41.2, 22.9 to 26.1
   ff_cold, -6.0 to -6.1, -8.3 to -8.5, 26.8 to 28.2
   ff_hot, -7.1, -9.9 to -10.0, 26.5 to 27.8

The spread is 6.8 times (ff_cold at 0.7 GHz against ss_hot at 0.96 GHz), against the 2.5 asked, and
the fast corners at 1.98 V, where the centre follows the supply up to 0.71 V, are the shallow end.

Offset window (``make offset-settle``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

offset at tt on the first two mismatch sets, with the window opening at 150 ns and at 250 ns, at
cf3dd56 (schematic). Every channel's offset agrees within 0.18 mV between the two, against a worst
of 13.0 mV in these sets, so the offset deck now opens at 150 ns and each run costs 120 to 125 CPU
seconds instead of 197 to 219. offset_mv (I, Q) reads 12.90 and 7.90 at 150 ns against 13.05 and
7.78 at 250 ns in the first set, and 5.41 and 1.02 against 5.33 and 0.84 in the second.

Maximum step, second cut (``make step-size``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rx_mid at tt with 2, 5 and 20 ps maximum step, at cf3dd56 (schematic). The 2 ps run did not finish
inside signoff's 30 minute time-out, so it was run again from the same deck with ngspice alone (1762
CPU seconds) and measured with the same post-processing.

.. csv-table::
   :header: Maximum step, "gain_db (I, Q)", s11_db, iq_phase_err_deg, cpu_s

   2 ps, "23.740, 23.901", -11.218, -0.034, 1762
   5 ps, "23.738, 23.900", -11.219, -0.037, 890
   20 ps, "23.722, 23.872", -11.243, -0.294, 364

The 2 ps and 5 ps runs agree within 0.002 dB, which meets the check (0.05 dB). The 20 ps step of the
signed-off decks reads the gains 0.017 to 0.029 dB low, S11 0.024 dB low and the I/Q phase error
0.26 degrees off, so phase errors from rx at 20 ps are good to about a quarter of a degree. The
mismatch rows take their phases from phase_short, whose step is also 20 ps.

.. csv-table:: rx_mid at tt, window opening at 150, 250 (as signed off, from the step-size run) and 350 ns, at cf3dd56 (schematic)
   :header: Window opens at, "gain_db (I, Q)", s11_db, cpu_s

   150 ns, "23.774, 23.953", -11.235, 276
   250 ns, "23.722, 23.872", -11.243, 364
   350 ns, "23.713, 23.859", -11.254, 402

250 and 350 ns agree within 0.013 dB, but 150 ns reads up to 0.09 dB high, so the gain window stays
at 250 ns. The late-window check (a window 200 ns later at three corners) was not run on this cut.

Clock path under mismatch (``make clock-mismatch``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clkbuf and div2 alone at the design wire loads, each quadrature line loaded by copies of the two
phasegen NANDs it drives, open loop at 0.9 GHz, 20 mismatch sets, at 4bb18b6
(benches/clock_path.sp). The crossing duty is the share of the 2xLO period from a rising to a
falling crossing of ck against ckb. The trim a phase needs is half the difference between the even
and odd widths of the AND of div2's outputs at half supply, and the centre error is that of the same
AND pulses. Each cell gives the mean, the range and the standard deviation.

.. csv-table::
   :header: Corner, Crossing duty (%), Trim a phase (% of the LO period), Centre error (deg)

   tt, "49.84, 49.33 to 50.28 (0.27)", "-0.08, -0.39 to 0.21 (0.15)", "0.00, -0.29 to 0.27 (0.15)"
   ss_cold, "50.70, 49.73 to 51.46 (0.57)", "0.26, -0.35 to 0.73 (0.29)", "-0.04, -0.79 to 0.49 (0.34)"

With the first-cut sizes at the same loads it gave a ck duty at half supply of 48.4 % (standard
deviation 1.24 %) at tt, and ss_cold did not toggle. ``make divider-margin`` runs it at ss_cold
without mismatch, at 4bb18b6, where the divider still divides a 2.3 GHz 2xLO, 20 % above the band.

.. csv-table::
   :header: LO, Crossing duty (%), Centre error (deg), "clkbuf, div2 and loads (mW)"

   0.7 GHz, 51.29, -0.11, 1.82
   0.96 GHz, 50.48, -0.10, 2.44
   1.15 GHz, 49.14, 0.25, 2.85

Clock input while en is low, every corner (``make clkbuf-idle``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

clkbuf_idle with a 1.8 V 2xLO at 4bb18b6. The input stays between 0.06 V and VDD + 0.3 V at every
corner, closest at ss_cold (0.05 V under), and no corner draws crowbar current. ``make clkbuf-idle``
at e2c6fd2 (clkbuf schematic in its finger form, en low, 1.8 V 2xLO): the input peaks at 1.91 V
(tt), 1.87 V (ss_cold), 1.95 V (ff_hot), 2.05 V (ss_cold_1v98) and 1.76 V (ff_hot_1v62), each under
VDD + 0.3 V, and the block draws 5.7 to 11.5 uA.

.. csv-table::
   :header: Corner, in_peak_v, in_limit_v, in_min_v, idle_ua

   tt, 1.91, 2.10, 0.16, 7.4
   ss_cold, 1.87, 1.92, 0.08, 5.7
   ff_hot, 1.95, 2.28, 0.24, 11.2
   ss_cold_1v98, 2.05, 2.28, 0.26, 7.3
   ff_hot_1v62, 1.77, 1.92, 0.06, 8.3

Phase bench at the design wire loads (phase_short)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: phase_short at the five corners and both LO ends at 4bb18b6, design wire loads in lo_core, clkbuf and div2 (``signoff sim ... phase_short --at flo=7e8,9.6e8``)
   :header: Corner, LO, high_pct, settle_ns, iq_centre_err_deg

   tt, 0.7 GHz, 25.20 to 25.22, 32.8, -0.09
   tt, 0.96 GHz, 25.23 to 25.29, 47.2, -0.03
   ss_cold, 0.7 GHz, 25.28 to 25.41, 57.7, -0.30
   ss_cold, 0.96 GHz, 25.54 to 25.61, 51.9, -0.40
   ff_hot, 0.7 GHz, 25.13 to 25.25, 22.7, -0.05
   ff_hot, 0.96 GHz, 25.34 to 25.40, 28.4, -0.19
   ss_cold_1v98, 0.7 GHz, 24.22 to 25.02, 101.0, 0.05
   ss_cold_1v98, 0.96 GHz, 23.92 to 24.42 (fails), 315.8 (not settled), -0.14
   ff_hot_1v62, 0.7 GHz, 25.34 to 25.46, 35.7, -0.37
   ff_hot_1v62, 0.96 GHz, 25.30 to 25.45, 50.9, -0.44

At ss_cold_1v98 and 0.96 GHz every vc_k sits at its low rail (0.07 to 0.30 V), the trim's open item
there. The first switch-gate pulse after en at ss_cold is about 1.3 ns long, because the clock
starts only once the input has moved from its held level to the first stage's trip point.

Mismatch sets at the design wire loads (irr_est, 20 sets)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: irr_est at 4bb18b6 (``signoff sim ... irr_est --corner C``), phase_short at 0.9 GHz and tia_pair on each set, the rows asking for 24 to 26 %, within 2 degrees and 30 dB
   :header: Corner, high_pct, iq_centre_err_deg, irr_est_db

   tt, 24.32 to 25.49 (sigma 0.23), -0.99 to 1.10 (sigma 0.53), 37.6 to 48.0
   ss_cold, "23.56 to 26.02 (sigma 0.43), 2 of 80 outside", "-2.17 to 3.21 (sigma 1.29), 2 of 20 outside", 30.4 to 49.3

Before the clock path was resized, ss_cold gave 17.0 to 31.6 % and -7.1 to 9.0 degrees (irr_est at
37ace62, at the floorplan's wire budget).

Merged extraction against Magic's own (``make merge-check``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: Phase bench at 0.96 GHz on lo_core's extraction as Magic writes it (530 MOSFETs, one a finger) and as layout/merge_fingers.py merges it (166), at the circuit of f584e4f
   :header: Corner, Netlist, high_pct, settle_ns, iq_centre_err_deg, CPU (s)

   tt, Magic, 24.967 to 24.998, 45.735, 0.22239, 266
   tt, merged, 24.967 to 24.998, 45.735, 0.22237, 96
   ss_cold, Magic, 25.353 to 25.859, 233.02, -0.29258, 292
   ss_cold, merged, 25.353 to 25.859, 233.02, -0.29272, 83

The figures agree to the printed digit but for the centre error's fourth decimal, so every row runs
on the merged netlist.

Loop held to 1 us, extracted core (``make long-run``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: Phase bench on the extracted lo_core at 686aa6c, each phase's high time at 1 us less the one at 300 ns plus 20 periods (the rows' window), each over the last 20 LO periods
   :header: "Corner, LO", "lo0, lo1, lo2, lo3 (%)"

   "tt, 0.7 GHz", "+0.037, +0.040, +0.038, +0.039"
   "tt, 0.96 GHz", "+0.033, +0.032, +0.058, +0.035"
   "ss_cold, 0.7 GHz", "+0.007, +0.043, -0.053, +0.042"
   "ss_cold, 0.96 GHz", "+0.015, +0.004, -0.072, -0.067"
   "ff_hot, 0.7 GHz", "+0.034, +0.036, +0.029, +0.033"
   "ff_hot, 0.96 GHz", "+0.029, +0.013, +0.014, +0.007"
   "ss_cold_1v98, 0.7 GHz", "+0.077, +0.150, +0.056, +0.049"
   "ss_cold_1v98, 0.96 GHz", "+0.066, +0.109, +0.055, +0.069"
   "ff_hot_1v62, 0.7 GHz", "+0.029, +0.024, +0.021, +0.028"
   "ff_hot_1v62, 0.96 GHz", "+0.046, +0.052, +0.043, +0.034"

Four of the ten points hold within the 0.05 % asked. Nearly every phase still widens slowly after
the loop has settled, by the most at ss_cold_1v98, and at ss_cold the wide lo2 and lo3 still narrow.
Every figure at 1 us stays inside the high-time row. The same target on the design of f8b3335 at
ad8d23c (the corners of the new lock, each at its own supply, build/runs/long-run.*):

.. csv-table:: make long-run on the design of f8b3335, high time at 1 us less at 300 ns
   :header: "Corner, LO", "lo0, lo1, lo2, lo3 (%)"

   "tt, 0.7 GHz", "+0.003, +0.028, -0.015, -0.005"
   "tt, 0.96 GHz", "-0.002, -0.005, -0.008, -0.010"
   "ss_cold, 0.7 GHz", "+0.003, +0.078, -0.092, +0.105"
   "ss_cold, 0.96 GHz", "-0.262, -0.127, -0.430, -0.328"
   "ss_hot, 0.7 GHz", "+0.030, +0.034, +0.048, +0.047"
   "ss_hot, 0.96 GHz", "-0.007, -0.003, -0.006, -0.002"
   "ff_cold, 0.7 GHz", "-0.013, -0.015, -0.027, -0.037"
   "ff_cold, 0.96 GHz", "-0.004, -0.005, +0.002, -0.005"
   "ff_hot, 0.7 GHz", "+0.051, +0.022, +0.018, +0.008"
   "ff_hot, 0.96 GHz", "+0.007, -0.003, +0.001, -0.004"

Eight of the ten points hold within 0.05 % (ff_hot at 0.7 GHz by 0.051 %). ss_cold misses at both LO
ends, by 0.105 % at 0.7 GHz and 0.430 % at 0.96 GHz, where the loop's slow tail after its undershoot
is still running at 300 ns. At 1 us ss_cold at 0.96 GHz reads 24.55 to 24.84 %, inside the high-time
row, and below 25 % by the averager's offset against the half-supply high time.

Real-number model at tt (``make model-records``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The target, started at 8bb4d70, ran swquad_ron (33.4 ohm), tia_pair (70.20 dB and -17.17 degrees of
transimpedance, 36.06 dB and -63.66 degrees of loaded amplifier gain, both TIAs alike) and
phase_short on the extracted lo_core at tt, at five LO frequencies and at 48 and 52 % 2xLO duty (139
to 232 CPU s each). Its last step, model/records.py, ran on the tree of 7274f1c, and every figure
below is model (the 'Real-number model' document), with a 2 mV EMF tone. With no mismatch the I/Q
errors come from the drawn core's own edges, so these IRR figures are not the mismatch row's.

.. csv-table:: IRR against LO frequency, tone at LO + 5 MHz
   :header: LO, High time, "Gain I, Q", I/Q phase error, Q over I, IRR, S11

   0.70 GHz, 25.14 to 25.22 %, "23.90, 23.90 dB", 0.067 deg, -0.001 dB, 64.7 dB, -11.38 dB
   0.78 GHz, 25.16 to 25.19 %, "23.83, 23.83 dB", 0.069 deg, 0.000 dB, 64.4 dB, -11.41 dB
   0.86 GHz, 25.15 to 25.19 %, "23.77, 23.77 dB", 0.077 deg, 0.006 dB, 62.4 dB, -11.31 dB
   0.90 GHz, 25.06 to 25.15 %, "23.74, 23.76 dB", 0.077 deg, 0.019 dB, 58.0 dB, -11.22 dB
   0.96 GHz, 25.13 to 25.20 %, "23.68, 23.71 dB", 0.174 deg, 0.031 dB, 52.6 dB, -11.08 dB

.. csv-table:: IRR against 2xLO duty, LO 0.9 GHz
   :header: 2xLO duty, High time, "Gain I, Q", I/Q phase error, Q over I, IRR

   48 %, 25.04 to 25.21 %, "23.78, 23.74 dB", 0.158 deg, -0.041 dB, 51.3 dB
   50 %, 25.06 to 25.15 %, "23.74, 23.76 dB", 0.077 deg, 0.019 dB, 58.0 dB
   52 %, 25.03 to 25.22 %, "23.73, 23.79 dB", -0.016 deg, 0.062 dB, 48.9 dB

A skewed 2xLO alternates the pulse widths, and the loop's residue shows as an I/Q gain error of
0.04 to 0.06 dB, which costs about 7 to 9 dB of IRR. Every point stays far above 30 dB.

.. csv-table:: Gain against IF, LO 0.9 GHz
   :header: IF, 1 MHz, 2 MHz, 5 MHz, 10 MHz, 15 MHz, 20 MHz

   Gain I, 23.93 dB, 23.91 dB, 23.74 dB, 23.08 dB, 22.08 dB, 20.90 dB
   S11, -10.22 dB, -10.47 dB, -11.22 dB, -12.09 dB, -12.07 dB, -11.43 dB

The 5 MHz IF loses 0.19 dB against 1 MHz and the gain is 3.0 dB down at 20 MHz. At 128, 256 and 512
steps a LO period the 5 MHz gain reads 23.70, 23.74 and 23.76 dB.

.. csv-table:: Spectrum with the tone at LO + 5 MHz (512 steps), dB from the available source voltage
   :header: Line, I output, Port, rf node

   5 MHz, 23.8, "", -51.3
   "LO - 5 MHz, LO + 5 MHz", "-83.3, -82.7", "-61.0, -0.6", "-60.3, -0.8"
   "2LO - 5 MHz, 2LO + 5 MHz", "-51.0, -43.4", "-59.2, -52.6", "-58.6, -52.0"
   "3LO - 5 MHz, 3LO + 5 MHz", "-116.9, -93.7", "-23.4, -61.6", "-22.8, -61.1"
   "4LO - 5 MHz, 4LO + 5 MHz", "-71.4, -61.6", "-61.4, -54.7", "-60.9, -54.1"
   "5LO - 5 MHz, 5LO + 5 MHz", "-104.3, -112.6", "-64.1, -22.8", "-63.6, -22.3"

The mixer sends the tone back out of the port at 3LO - 5 MHz and 5LO + 5 MHz, 23 dB below the
available voltage. In an ideal four-phase mixer the even lines cancel in each differential output,
so these come from the phases' unequal edges.

.. csv-table:: Tone at n LO + 5 MHz, LO 0.9 GHz (512 steps)
   :header: n, "Gain I, Q", Q from I, Against the fundamental

   1, "23.76, 23.78 dB", +90.1 deg, 0
   3, "14.95, 14.90 dB", -89.7 deg, -8.8 dB
   5, "4.50, 4.64 dB", +90.5 deg, -19.3 dB

The third harmonic comes down on the other sideband, as the four-phase mixer predicts, and the fifth
on the same one. An ideal 25 % switch passes each at 1/n of the fundamental (-9.5 and -14.0 dB), and
the 3rd reads 0.7 dB more than that and the 5th 5.3 dB less. The 1.3 pF at the port and the narrowed
windows both move these figures, and the records do not separate the two.

Fresh clone (``make run``)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make run`` on a fresh clone of ad8d23c (the circuits of f8b3335) with an empty HOME (only
/usr/local/bin, /usr/bin, /bin and /opt/eda/bin on PATH) built build/venv, drew lo_core (180.5 x
94.1 um) and ran rx_mid at tt in 5 minutes of wall time while eight other simulations ran: gain
23.878 and 23.901 dB, S11 -11.473 dB, Rin 38.3 ohm, 14.48 mW, I/Q phase error -0.035 degrees
(lo_core extracted, other blocks schematic). The same on cf217a1 took 6 minutes 16 s.

Stand-in against the whole chain (``make short-vs-chain``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make short-vs-chain`` at 104a720 (lo_core extracted, dcc, bias and rfin schematics, the whole
chain with the TIAs as schematics) runs phase_short and phase.sp at 0.96 GHz over the same window
(phase.sp's tstop set to phase_short's 320.8 ns) and compares them with tools/compare_phase.py.

.. csv-table:: phase_short against the whole chain, LO 0.96 GHz
   :header: Corner, phase_short high time (%), Whole chain high time (%), Worst difference, "Settled (ns), short and chain"

   tt, "25.131, 25.145, 25.202, 25.176", "25.129, 25.146, 25.201, 25.177", 0.002 %, "44.7, 45.7"
   ss_cold, "25.284, 25.268, 25.759, 25.483", "25.313, 25.295, 25.785, 25.520", 0.037 %, "207.0, 225.7"
   ss_hot, "19.692, 23.491, 22.586, 24.212", "19.692, 23.491, 22.586, 24.213", 0.000 %, not settled in either

The stand-in holds the high times within 0.04 % of the whole chain (0.17 to 0.21 % before at tt),
and ss_cold settles 18.7 ns sooner on it. At ss_hot neither bench settles (E8).

CPU against d3cd983
~~~~~~~~~~~~~~~~~~~

One run of each sign-off bench at tt at d3cd983, times that sign-off's run counts, gives 246 CPU
minutes. Only the CI sums compare, 423 at e08daca against about 410 at d3cd983 (CPU time document).

Whole temperature range (``make pvt-scan``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make pvt-scan`` at b2e8d33 (phase at 0.96 GHz, lo_core extracted, each process at its own resistor
and capacitor corner, the 0.7 GHz half at 85eb18f on the same circuits). A point is inside when
every phase settled within the design's 24.5 to 25.5 %. At 0.96 GHz six of the 18 points missed. ss
at 1.62 V and 85 C (19.69 to 24.21 %), ss at 1.98 V and 85 C (22.83 to 24.41 %) and tt at 1.62 V and
85 C (23.96 to 25.26 %) never settled with every vc near the bottom rail (E8), ss at 1.98 V and 27 C
settled with lo0 at 24.16 %, and ss_cold (25.76 %) and ff at 1.62 V and -40 C (25.55 %) were wide,
lo2 the widest. At 0.7 GHz five missed, ss at 1.62 V and 85 C never settling (23.98 to 24.86 %) and
the three processes cold at 1.62 V passing 25.5 % (up to 25.89 %). rx_mid at the same points kept
the gain within 21.18 to 24.75 dB, and only ss_hot missed S11 (-7.09 dB), with an I/Q phase error of
1.25 degrees there (27.6 dB of IRR with no mismatch).

``make pvt-scan SIM="signoff sim signoff/nextquadmixer.toml -j 8"`` on the design of bee5a35 (the
trim of b52dc84, switches twice as wide, rfin's 21 ohm floor), run at 97283bc, phase and rx_mid,
lo_core extracted. 32 of the 36 points were inside the design's 24.5 to 25.5 %. All four misses were
cold at 1.62 V, where the widest phase needs most narrowing: tt at 0.7 GHz (24.74 to 25.66 %, vc up
to 1.08 V), ss at 0.96 GHz (24.77 to 25.55 %, vc up to 1.16 V), ff at 0.96 GHz (24.88 to 25.70 %)
and ff at 0.7 GHz, unsettled in 300 ns at 26.31 %. Hot at 1.62 V ss settled at vc 0.18 to 0.45 V.
rx_mid at the same 18 points (LO 0.9 GHz) kept the gain within 22.18 to 24.94 dB, S11 at -9.28 dB or
better, the I/Q phase error within 0.75 degrees and the I/Q gain error within 0.206 dB.

``make pvt-scan SIM="signoff sim signoff/nextquadmixer.toml -j 8"`` on the design of f8b3335 (the
trim with the 4 um NAND stack, 7 um pull-ups, div2's output stage 1.5 times, the steering reference
at 0.36 of the supply and the dcc OTA at 0.45 of the supply), run at ad8d23c (the same circuits),
with phase and rx_mid, lo_core extracted, dcc, bias, rfin and the TIAs schematics, and each process
at its own resistor and capacitor corner. A point is inside when every phase settled and stayed
within the design's 24.5 to 25.5 %. All 36 phase points were inside, from 24.56 to 25.44 %, and
every point settled within 214 ns (ss at 1.62 V and -40 C, 0.96 GHz, the slowest). The four cold
points at 1.62 V that missed on the design of bee5a35 read 24.67 to 25.44 %. The settled vc ran from
0.54 V (ss, 1.62 V, 85 C) to 1.27 V (ff, 1.98 V, -40 C), and every point at 1.98 V but ss settled
above 0.9 V, where the OTA's gain falls under 40 dB at the top of the range. rx_mid at the same 18
points (LO 0.9 GHz) kept the gain within 22.18 to 24.93 dB, S11 at -9.23 dB or better (ff, 1.98 V
and -40 C) and the I/Q phase error within 1.53 degrees (ff, 1.98 V and 27 C), against 0.75 degrees
on the design of bee5a35. The per-point tables of this scan are in the recorded runs of ad8d23c.

Trials behind the design notes
------------------------------

These are the trials and tables behind the design notes, filed under each note's title. Each names
its commit or run folder (build/runs or build/scratch, not committed) and is extracted (lo_core
extracted, the other blocks schematic) unless it says schematic or model.

The slicer read ss_cold's high time short again
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: phase_short (schematic) with the 1.35 um slicer nfet and the new trim stage at the ten corner and LO points of that lock, High - avg the high time less the averaged slicer output
   :header: Corner, LO (GHz), High time (%), Settle (ns), I/Q centre (deg), High - avg (%)

   tt, 0.7, 24.97 to 25.04, 57.1, 0.15, 0.10 to 0.18
   tt, 0.96, 24.80 to 25.07, 71.7, 0.90, 0.16 to 0.22
   ss_cold, 0.7, 25.06 to 25.27, 45.6, -0.52, 0.09 to 0.14
   ss_cold, 0.96, 25.16 to 25.38, 41.0, -0.88, 0.18 to 0.24
   ff_hot, 0.7, 25.02 to 25.15, 35.6, -0.06, 0.16 to 0.17
   ff_hot, 0.96, 25.06 to 25.22, 41.4, 0.14, 0.24 to 0.25
   ss_cold_1v98, 0.7, 24.88 to 24.89, 61.0, -0.28, 0.01 to 0.06
   ss_cold_1v98, 0.96, 24.86 to 24.91, 79.0, 0.45, 0.03 to 0.14
   ff_hot_1v62, 0.7, 25.08 to 25.20, 59.3, -0.20, 0.27 to 0.28
   ff_hot_1v62, 0.96, 25.03 to 25.20, 61.9, 0.18, 0.34

Between 150 and 300 ns the phases still moved by up to 0.3 % (tt and ss_cold_1v98 at 0.96 GHz),
where vc_k settles towards the wide end (down to 0.32 V at tt) and the slope is shallow. Run to 1 us
at 0.96 GHz, ss_cold held within 0.02 % from 420 ns to 1 us and overshot its start-up step by about
5 %, but tt's even phases gained 0.09 % (phase_short). At ff_hot_1v62 and 0.7 GHz adjacent gates
overlapped by up to 8 ps once the phases sat above 25 %. lo_openloop gave -28, -11 and -9.5 %/V at
ss_cold, ff_hot_1v62 and tt at 0.96 GHz and -5 %/V at ss_cold_1v98 and 0.7 GHz, 5.7 times against
3.8. Its window opened 25 ns after en with the widths still moving, and a settled staircase with
0.1 V steps on a near copy of this trim gave about -10 %/V at ss_cold.

irr_est (schematic): over 19 of the 20 sets at tt the high times span 23.55 to 25.32 %, with 6 of 76
phases under 24 %, all in the 4 sets unsettled in the bench's 110 ns, and the centre error -0.80 to
1.52 degrees (standard deviation 0.67), against -0.97 to 1.33 degrees (0.60) and 23.14 to 25.56 % at
37ace62. The twentieth set ended without output (signal 7) and was not rerun. At ss_cold the 20 sets
gave 19.6 to 31.6 % (37 of 80 outside 24 to 26 %) and -7.3 to 8.7 degrees (12 of 20 outside
2 degrees), 15 sets unsettled in 110 ns, against 42 and 13 outside at 37ace62.

The drawn quadrature lines lost their duty match at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: ss_cold, 0.96 GHz, schematic with the extracted loads lumped in unless the row says extracted
   :header: Change, Result, Kept

   steering tails of 16 fingers instead of 12, "25.67 to 26.13 %, unsettled (the leg current is not the limit)", no
   NAND pull-ups 3.5 um instead of 2.5 um, "every corner 1 to 3 % narrower, ss_cold_1v98 out of widening range (21.3 to 22.6 %)", no
   half of the fixed pull-up standard-Vt, "as above, tt at 0.96 GHz at 22.7 to 23.2 %", no
   fixed pull-up at l=0.38, "25.48 to 25.73 %, settled in 199 ns, ss_cold_1v98 down to 24.61 %", no
   "narrowing leg (xcd) low-Vt against its standard diode, extracted", "25.32 to 25.92 %, settled in 254 ns, other corners in place", yes
   "with that, a 3 um quadrature pitch, extracted", "25.35 to 25.86 %, settled in 233 ns", yes
   "grounded met3 shield between ib and q (ib to q 4.5 to 2.7 fF), extracted", 25.37 to 25.89 %, no
   "0.64 and 0.58 fF added to div2's tm and ts to match sm and ss, extracted", 25.38 to 25.83 %, no

The coupling left lies in the centre rows and path rows, where every quadrature line still meets
the other three (2.2 to 3.5 fF each).

The input match missed -9 dB at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: swquad_ron, the switch alone (ohm), before the switches were widened
   :header: ff_cold, tt at 1.98 V, ss_cold_1v98, ff_hot, tt, ss_cold, ff_hot_1v62, ss_hot

   20.2, 28.4, 25.3, 29.6, 33.4, 40.6, 43.2, 58.9

The TIA's input impedance at 5 MHz is about 26 ohm differential at ff_cold and 58 ohm at ss_hot (an
AC deck of the tia cell alone, schematic, not kept), and the port sees roughly a tenth of it. Among
the points where the loop regulates, the greatest Rin is at ff_hot_1v62.

.. csv-table:: S11 (dB) from the model map (model/run.py, ideal 25 % phases, no ramp loss, the tt TIA fit Rf = 1726 ohm, Cf = 4.23 pF, a0 = 143, fp = 2.48 MHz, ``ron`` swept)
   :header: "ron, ohm (model)", 20, 26, 28, 45, 60, 70, 78

   0.7 GHz, -7.17, -8.81, -9.31, -11.74, -10.98, -9.97, -9.17
   0.9 GHz, -7.28, -8.87, -9.35, -11.29, -10.33, -9.34, -8.59
   0.96 GHz, -7.28, -8.86, -9.31, -11.09, -10.10, -9.12, -8.39

1. On the whole chain, a poly resistor in series with each TIA input (high_po w=12 l=1, 53 ohm at
   ff_cold, 62 ohm at tt, 72 ohm at ss_hot), with the baseband capacitor on the mixer side: rx_mid
   at ff_cold Rin = 29.0 ohm, -9.07 dB and 22.34 dB of gain (1.5 dB less), at ss_hot Rin = 54.5 ohm,
   -6.79 dB and 20.46 to 21.08 dB. tia_ac gave pm_deg 89.2, 86.1 and 92.7 and cm_pm_deg 68.5, 66.5
   and 70.3 at tt, ff_cold and ss_hot. Not kept.
2. On the whole chain, a floor of 9.4 ohm at tt in rfin (high_po w=80 l=1, 7.96 ohm at ff_cold and
   10.8 ohm at ss_hot) with Rf at l = 23.9 um, kept until the switches were widened:

.. csv-table::
   :header: "Run (rfin floor, Rf l = 23.9)", "Gain I, Q (dB)", S11 (dB), Rin (ohm)

   "rx, tt, 0.96 GHz (12.23 mW)", "23.20, 23.21", -10.79, 41.9
   "rx, ff_cold, 0.7 GHz", "23.41, 23.42", -9.23, 29.1
   "rx, ff_cold, 0.96 GHz", "23.34, 23.42", -9.32, 28.4
   "rx_mid, ff_hot_1v62", "21.18, 21.21", -9.59, 45.9
   "rx, ff_hot_1v62, 0.96 GHz", "21.13, 21.16", -9.38, 44.8
   "rx, ss_cold, 0.96 GHz", "23.13, 23.19", -10.00, 48.7
   "rx_mid, ss_cold_1v98", "24.71, 24.76", -12.08, 39.4
   "rx_mid, ss_hot", "21.20, 21.90", -7.09, 56.5

ss_hot read -8.07 dB before the floor (rx_mid at 0.9 GHz on the earlier netlist). The loop left its
phases short of 25 % there (21.9 to 24.9 % in the model bench's phase_short), but the model with the
ss_hot parameters (``ron`` 69.7 ohm, Rf 2134 ohm) reads -7.06 dB at 0.9 GHz with the drawn edges and
-7.59 dB with ideal 25 % edges. At 0.96 GHz doubling the TIA's amplifier gain in the model moved S11
by 0.1 dB and taking the 0.3 pF bottom-plate load off the port by 0.5 dB. With ideal edges the model
gives -9.17 dB at 0.96 GHz for ``ron`` = 53.5 ohm and -10.28 dB for 45 ohm, and without the floor
ss_hot reads -7.81 dB (model, drawn edges, ``ron`` 9.4 ohm lower). Switches twice as wide (10.1 to
29.5 ohm) with a floor of about 21 ohm at tt (18 ohm at ff_cold, 24 ohm at ss_hot) would give 28 ohm
at ff_cold and 53.5 ohm at ss_hot, because the poly floor spreads only about 1.35 times. The TIA
rows with Rf at l = 23.9 um (tia_ac and tia_start, schematic) hold at every corner and crossed pair.
With the 825 ohm source that the floor implies by the 4(Rs + Rsw) estimate (``--at rsource=825``)
pm_deg reads 66.6 at ff_cold and 74.7 at ss_hot, and cm_pm_deg does not move.

.. csv-table::
   :header: Point, pm_deg, cm_pm_deg, lg5_db, recover_ns

   tt, 71.7, 68.1, 21.6, 96.7
   ss_cold, 73.2, 69.7, 21.7, 89.1
   ss_hot, 75.7, 70.0, 18.6, 79.7
   ff_cold, 67.4, 66.1, 25.2, 72.8
   ff_hot, 69.5, 66.9, 21.9, 63.8
   ss_cold_1v98, 72.6, 69.0, 22.2, 83.2
   ff_hot_1v62, 73.2, 68.5, 19.8, 65.0

The offset bench at tt with three mismatch samples (``--samples 3``) gave 3.4 to 22.3 mV for I and Q
against the specification's 50 mV. The 20 samples at every corner did not run then.

The trim range does not reach slow and hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: Each change drawn by layout/lo_core.py, DRC and LVS passed, phase at 0.96 GHz and 1.62 V unless said
   :header: Change, ss_hot, ss_cold and others, Runs

   "1.9/1 pull-up diode of two fingers, low-Vt pull-down diode of one, fixed pull-up of four, narrowing leg of twelve", "22.90 to 25.74 %, unsettled, lo0 vc 0.076 V", "25.33 to 26.12 %, unsettled, lo2 vc 1.18 V", "g4_ss_hot, g4_ss_cold"
   "with that, an enable switch of four fingers", "25.60 to 25.69 %, 137 ns, vc 0.49 to 0.63 V (25.37 to 25.43 % at 1.98 V)", "ss_cold 29.71 to 31.60 %, ff_cold 27.60 to 28.16 %, vc near 1.3 V", "fe4_ss_hot, fe4_ss_cold, fe4_ff_cold"
   "with that, a standard-Vt reference side, a low-Vt switch under the narrowing leg, sixteen narrowing fingers", "25.02 to 25.61 %, 188 ns, lo0 at vc 0.15 V and 12.4 mV below the tap (25.35 to 25.39 % at 1.98 V)", "26.02 to 28.00 %, unsettled, vc 1.17 to 1.24 V (25.15 to 25.27 % at 1.98 V)", "s2_ss_hot, s2_ss_cold"

Held open loop with single devices changed, narrowing switches of four and six fingers (with the
four-finger enable switch) gave 26.48 to 28.54 % and 24.26 to 26.79 % at ss_cold with vc at 1.4 V.
With a six-finger pull-up switch the six-finger narrowing switch took lo0 at ss_hot and vc = 0 from
26.39 to 13.30 % through its gate load on nd. Wider NAND pull-ups narrowed ss_hot by about 7 % and
ss_cold by 6.5 % for each added um. A 4 or 6 um degeneration resistor against 12 um moved the
pull-up cut-off by only about 0.15 V. The unchanged core at 8e319b9 gives 19.69 to 24.21 % at ss_hot
(vc 0.04 to 0.11 V, unsettled), 22.82 to 24.42 % at ss, 1.98 V and 85 C, 23.97 to 25.27 % at tt,
1.62 V and 85 C (unsettled) and 25.27 to 25.76 % at ss_cold (207 ns, vc 0.81 to 1.105 V, avg_err up
to 9.7 mV) (build/runs/base_ss_hot, base_tt_hot, base_ss_cold).

A trim range that follows the temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the open-loop edge deck qb falls 33 to 35 ps after q rises, and the extraction adds about 1 % at
ss_cold and takes 1 to 2.4 % off at ss_hot (the same deck on the extraction, 150 ns after en). Each
change below ran with the loop closed (phase, 0.96 GHz):

.. csv-table::
   :header: Change (build/scratch), Result

   "c1: 2.8 um NAND stack, 4 um NAND pull-ups, 2.8 um first-stage pull-down, three-finger enable switch, 6 um degeneration resistor", "schematic width at vc = 0 spreads 3.6 % between ss_cold and ss_hot against 6.4 %; ss_hot 25.30 to 25.44 % in 100 ns, ss_cold 26.37 to 28.05 % at vc 1.19 to 1.25 V"
   "k8: with a standard-Vt reference side and a low-Vt reference diode", "settled vc about 0.3 V lower; ss_cold 25.20 to 25.32 % in 69 ns (vc 0.77 to 1.01 V), ss_hot 24.46 to 25.19 %, lo0 at the bottom of vc"
   "k9: three fingers on the widening switch", "lo0 at ss_hot 24.85 %"
   "k11 (7995aaa): leg gate caps of 4 x 4 um instead of 10 x 10 um", "gp0 no longer falls from 1.47 to 1.02 V between 50 and 200 ns at ss_cold; ss_hot start-up 223 to 75 ns; with the enable retimer merged, ss_cold lo2 25.91 %"
   "m6 (kept): a floor of about 2.5 uA under the pull-up diode, ten narrowing fingers", "ss_cold back inside (table below)"
   "a 5 uA floor, or 2.5 uA with eight or nine narrowing fingers", "ss_cold 25.9 to 29.3 %"
   "a 2.5 uA bleed on the narrowing gate", "ss_hot rings for 100 ns"
   "a standard-Vt OTA pair in the dcc (43 dB at vc = 1.05 V in dcc_ota against 31 dB)", "ss_cold start 166 to 197 ns"

.. csv-table:: The design kept at 0918fb5 (build/scratch/m6 runs of the same netlist, extracted again at 0918fb5 to the same file)
   :header: Point, LO (GHz), High time (%), Settled (ns), vc (V)

   tt, 0.96, 24.94 to 24.98, 57, 0.45 to 0.50
   ss_cold, 0.96, 24.98 to 25.46, 136, 0.76 to 1.04
   ss_cold, 0.7, 24.79 to 25.05, 74, 0.55 to 0.71
   ss_hot, 0.96, 24.29 to 25.11, 145, 0.13 to 0.42
   ss_hot, 0.7, 24.85 to 24.99, 89, 0.32 to 0.41
   ff_cold, 0.96, 25.03 to 25.07, 43, 0.63 to 0.68
   ff_hot, 0.96, 24.93 to 25.11, 45, 0.46 to 0.55
   "ss, 1.98 V, -40 C", 0.96, 24.75 to 24.82, 63, 0.45 to 0.56
   "ff, 1.62 V, 85 C", 0.96, 24.90 to 25.05, 60, 0.40 to 0.49

At ss_hot and 0.96 GHz the quadrature lines make lo0's NAND output 1.4 to 2.4 % shorter than the
other three (27.56 % against 28.73 to 29.36 %, open loop), and at ss_cold lo2 is the widest phase by
about 1.9 %, still approaching its final value at 300 ns (vc 1.04 V, 8 mV above the tap). The
release kicks ss_hot to the narrow side (averaged error -290 mV 55 ns after en), because the 0.83 V
preset lies far above where ss_hot settles. The wider switches on the previous phasegen (branch
wip5-match, 2171b34 and 1d9965d, 2.5 times the width, a 24 ohm floor, the whole gate driver scaled)
gave -8.91 dB in the model with ideal phases at ss_hot and 0.96 GHz, and ff_cold met -9 dB on the
chain (-9.01 to -9.24 dB), but phase_short at ss_hot gave 14.8 to 20.4 % at 0.9 GHz, lo0 never
crossed half supply at 0.96 GHz, and rx at ss_hot read 5.82 dB gain on I and -2.77 dB S11.
First-stage splits of 1 and 1.6 times did no better.

The pulses before release
~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table::
   :header: Trial on 0918fb5, Overlap at ss_cold, Start-up

   "three times the tail bias and reference current at the same density (xrbias l=18.3, twelve diode fingers, xrref l=83.3, six), build/scratch/m9", "49 ps, 28 to 30 % before 25 ns as before", "131 ns ss_cold, 151 ns ss_hot (136 and 145 before)"
   "dcc preset 0.1 and 0.15 V higher (xrofs l=140 and 220, tools/variant.py), build/runs/pre140, pre220", 49 ps, 118 and 109 ns

rx_mid at ss_hot with the window at 300 and 450 ns ran as win300_ss_hot and rxmid_ss_hot.

Twice the switch width behind a tapered gate driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: swquad_ron at ad8142f (22.5 ohm floor, build/runs/ron_m2f_CORNER and ron_m2f_CORNER_VDD), ohm
   :header: Point, Switch, Floor, Series

   ff_cold, 9.99, 19.11, 29.10
   ff_hot, 14.66, 19.76, 34.42
   "ss, 1.98 V, -40 C", 12.40, 25.06, 37.46
   tt, 16.43, 22.49, 38.92
   "ff, 1.62 V, 85 C", 21.33, 19.76, 41.09
   ss_cold, 19.71, 25.06, 44.77
   ss_hot, 28.80, 25.92, 54.72

.. csv-table:: Trials of the driver's first stage, each drawn, DRC and LVS passed, phase with the loop closed (0.96 GHz, 1.62 V, build/runs/NAME_ph_CORNER_9.6e8), the four high times with the settled vc
   :header: Trial, First stage P / N (um), xsu / xcd fingers, ss_hot (%), ss_cold (%)

   A, 4.2 / 5.6, 3 / 10, 25.07 to 25.21 (0.47 to 0.58 V), "28.01 to 31.66 (1.26 to 1.33 V), not settled"
   B, 6.3 / 5.6, 3 / 10, "22.75 to 25.44, lo0 at 0.08 V, not settled", 24.79 to 25.10 (0.73 to 1.03 V)
   C, 8.4 / 5.6, 3 / 10, 16.60 to 21.74 (0.02 to 0.07 V), 24.96 to 25.10 (0.56 to 0.66 V)
   D, 6.3 / 8.4, 3 / 10, "23.81 to 25.11, lo0 at 0.11 V, not settled", not run
   F, 5.2 / 5.6, 3 / 12, "24.48 to 25.26, lo0 at 0.14 V", 24.78 to 25.11 (0.76 to 1.09 V)
   G, 5.2 / 8.4, 3 / 12, "24.97 to 25.64, lo0 at 0.29 V and still rising", 24.72 to 25.24 (0.77 to 1.12 V)
   "H, kept", 5.2 / 5.6, 4 / 12, 24.98 to 25.25 (0.18 to 0.45 V), 24.77 to 25.55 (0.80 to 1.16 V)
   J, 5.2 / 5.6, 4 / 14, "22.63 to 25.50, lo0 at 0.08 V, not settled", 24.72 to 24.93 (0.70 to 0.87 V)

G's larger pull-down widened ff_cold too, which ran out of narrowing range (25.08 to 25.99 %, vc
1.06 to 1.20 V, 5 to 22 mV left on the averagers, G_ph_ff_cold_9.6e8). H's fourth widening finger
gave lo0 at ss_hot its range and moved ss_cold's lo2 up by 0.44 %, and J's fourteen narrowing
fingers took lo0 at ss_hot back to the bottom of vc. H is b52dc84 with the 21 ohm floor (w=35.6),
and ad8142f's lo_core extraction is the same file.

.. csv-table:: The kept trim at b52dc84 (build/runs/H_ph_CORNER_9.6e8 and H_ph_CORNER_7e8)
   :header: Point, LO (GHz), High time (%), Settled (ns), vc (V)

   ss_hot, 0.96, 24.98 to 25.25, 207, 0.18 to 0.45
   ss_hot, 0.7, 24.96 to 25.00, 65, 0.51 to 0.55
   ss_cold, 0.96, 24.77 to 25.55, 165, 0.80 to 1.16
   ss_cold, 0.7, 24.76 to 25.24, 93, 0.70 to 1.02
   ff_cold, 0.96, 25.08 to 25.27, 36, 0.86 to 1.08
   ff_cold, 0.7, 25.05 to 25.33, 32, 0.86 to 1.11

Every point meets the 24 to 26 % row and settles within 210 ns, and every point but ss_hot at
0.96 GHz within the design's 200 ns. Only ss_cold at 0.96 GHz misses the design's 24.5 to 25.5 %,
with lo2 at 25.55 %. At ss_hot and 0.96 GHz lo0 still crept at 300 ns (vc0 from 0.14 to 0.18 V
between 200 and 300 ns, 6 mV below the tap), and the other three rang by about 10 mV on their
averagers until 250 ns. At ss_cold lo2 sat at the top of the narrowing range, 15 mV above the tap.
The gate overlap from en on was 85 ps at ss_cold (from the overshoot 50 to 100 ns after en), 31 ps
at ss_hot (held at 27 to 31 ps by ringing until 200 ns) and 38 ps at ff_cold within 50 ns of en,
against 33.1 ps at ss_cold at e50e72e, and from 200 ns on the same measure gives 6.0, 13.6 and
2.9 ps. On the chain the 21 ohm floor gave -9.20 dB at ff_cold and 0.96 GHz (m2a_rx_ff_cold_9.6e8)
and -11.10 dB at ss_hot and 0.7 GHz (m2a_rx_ss_hot_7e8). The chain with ad8142f's 22.5 ohm floor,
not kept (ss_hot at 0.96 GHz read 20.27 dB of gain in the sign-off run at b2e8d33):

.. csv-table::
   :header: Run, Gain I and Q (dB), S11 (dB), Rin (ohm), Power (mW)

   "rx, tt, 0.96 GHz (m3_rx_tt_9.6e8)", 23.66 to 23.67, -11.27, 39.3, 13.73
   "rx, ff_cold, 0.7 GHz (m3_rx_ff_cold_7e8)", 23.51 to 23.58, -9.05, 28.3, 15.61
   "rx_mid, ff_cold (m3_rx_mid_ff_cold)", 23.35 to 23.41, -9.51, 29.1, 17.35
   "rx, ff_cold, 0.96 GHz (m3_rx_ff_cold_9.6e8)", 23.35 to 23.44, -9.43, 28.6, 17.91
   "rx, ss_hot, 0.7 GHz (m3_rx_ss_hot_7e8)", 23.53, -10.90, 54.8, 9.35
   "rx_mid, ss_hot (m3_rx_mid_ss_hot)", 23.19 to 23.27, -9.68, 51.6, 10.33
   "rx, ss_hot, 0.96 GHz (m3_rx_ss_hot_9.6e8)", 23.13 to 23.19, -9.36, 50.1, 10.57

ff_cold at 0.7 GHz keeps the least margin (0.05 dB), and the tt power rises by 1.5 mW against
12.23 mW with the 9.4 ohm floor. The core's y carried 6.0 fF against 4.1 fF and x 9.7 fF against
8.9 fF (design loads 4 fF, extracted, every capacitor at its full value).

The loop is released before phasegen's legs are biased
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: Phase at ss_cold and 0.96 GHz, extracted at 8e319b9, run to 81 ns with vref, vbias, the leg gates, ibias_dcc, the tap, vpre and channel 0's OTA saved, each node averaged over one LO period (V)
   :header: Time (ns), vref, vbias, gp0, gn0, tap, vc0

   20, 0.448, 0.543, 1.417, 0.294, 0.405, 0.831
   30, 0.564, 0.687, 1.417, 0.295, 0.427, 0.852
   39 (release), 0.667, 0.738, 1.289, 0.911, 0.416, 0.861
   60, 0.717, 0.744, 0.638, 0.758, 0.408, 0.613
   80, 0.720, 0.745, 0.638, 0.890, 0.407, 0.734

mb drops from 0.418 to 0.298 V within 3 ns of release. A 300 um release delay resistor, up from
140 um (phase, 0.96 GHz, build/runs/rel300_ss_cold, rel300_tt, rel300_ff_hot) settled ss_cold in 193
against 207 ns and ss_cold at 1.98 V in 102 against 50 ns, tt in 85 to 88 and ff_hot in 67 to 74 ns.

The first enable released phasegen before the clock ran
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 16 ns probe at ss_cold and 0.96 GHz (build/runs/probe3_ss_cold) has the first ck high from 0.60
to 2.42 ns after en, i rising at 0.77 ns and q at 2.59 ns, a setting at 1.22 ns and enpg rising at
3.36 ns. phasegen's enb falls through the NAND's two 0.42 um nfets in series and crosses half supply
at 5.23 ns. The first pulses come from 7.27 ns, lo3 at 15.9 % and lo0 to lo2 at 18.9 to 23.9 %, at
0.7 GHz 17.0 to 22.7 %, and at tt 16.4 to 19.5 % from 3.6 ns after en. When en falls (phase_toggle,
en low at 400 ns) lo3 stays high alone for 2.1 and 3.2 periods at tt and ss_cold, its inputs ib and
qb both high in div2's reset state (2.4 and 3.6 periods on the unchanged core), and no other gate
rises. At tt phasegen's enb crosses half supply 0.99 ns after en against 0.95 ns before
(build/runs/probe3_fall_tt and probe_fall_tt_base, 17.5 ns probes). On the second rise at tt the
first lo1 pulse is cut to 2.2 % (23 ps above half supply), because enpg rises while i and q are both
high. A drawing that still took en to the retimer passed the extra lo0 pulse with the NAND in place
(206 ps with lo3, build/runs/retime2_toggle_tt).

The retimer adds 0.10 and 0.09 fF to ck and ckb (from crossings), and its gates and 5.4 to 6.5 fF to
each quadrature line (27.5, 26.4, 27.5 and 27.0 fF before). The first drawings took the four nets
across the divider, which added 6.6 to 9.5 fF each, up to 3.5 fF of it between i and ib, and gave
25.01 to 25.10 % at tt (build/runs/retime2_phase_tt). The same 6 fF on each line of the unchanged
extraction gives 25.00 to 25.05 % against 25.13 to 25.20 % (build/runs/exp_quad6_tt). The retimer
rows widen the core to 163.0 x 101.2 um, and lo_core passes DRC and LVS at e50e72e.

.. csv-table:: First enable, extracted core, de4e149 then e50e72e (enretime from i and q)
   :header: Run, High time (%), Settled (ns), overlap_ps

   "phase, ss_cold, 0.7 GHz", "25.06 to 25.54, then 24.98 to 25.39", "112.5, then 96.8", "90.7, then 14.5"
   "phase, ss_cold, 0.96 GHz", "25.27 to 25.76, then 25.24 to 25.61", "207.0, then 188.3", "129.6, then 33.1"
   "phase, tt, 0.96 GHz", "25.13 to 25.20, then 25.03 to 25.11", "44.7, then 45.7", "3.5, then 1.7"
   "phase_toggle, tt, after the second rise", "25.06 to 25.19, then 24.95 to 25.14", "38.8, then 38.8", "3.3, then 1.6"
   "phase_toggle, ss_cold, after the second rise", "25.30 to 25.78, then 25.30 to 25.66", "83.3, then 81.3", "11.0, then 14.0"

Runs are build/runs/base_* (de4e149, phase_toggle with the stand-in of 91b5b40, overlaps by the
interpolating overlap_ps of 91b5b40) and build/runs/retime3_* (e50e72e), with ss_hot, ff_cold and
ff_hot not run. The first cut (94d6a2b) clocked the same stages from ck and ckb and was not kept for
two reasons. ck and ckb carried 6.9 and 7.3 fF more wire (20.7 and 22.4 fF before) and one 0.42 um
gate pair each, so lo2 at ss_cold and 0.96 GHz reached 26.19 %, unsettled in 300 ns
(build/runs/retime_phase_ss_cold), and the same 7 fF on ck and ckb of the unchanged extraction gives
26.05 % (exp_ck) against 25.76 % for 0.5 fF on each line (exp_quad). At tt an extra lo0 pulse passed
after en fell (400.93 to 401.12 ns), above half supply with lo3 for 185 ps
(build/runs/retime_toggle_tt). On e50e72e the overshoot 55 to 62 ns after en left 33.1 ps at ss_cold
and 0.96 GHz, and taking back tt's 0.1 % shift needs about 2 fF of retimer load a line.

Narrowing range when cold at 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. csv-table:: A thirteenth narrowing finger (xcd m=13) on the design of bee5a35, not committed, drawn, DRC and LVS passed, phase on the extraction (build/runs/x13_*), lo0 at ss_hot at vc 0.09 V
   :header: Point, LO (GHz), High time (%), Settled (ns)

   "ss, 1.62 V, -40 C", 0.96, 24.73 to 24.99, 117
   "ff, 1.62 V, -40 C", 0.7, 24.97 to 25.97, 120
   "tt, 1.62 V, -40 C", 0.7, 24.73 to 25.40, 63
   "ss, 1.62 V, 85 C", 0.96, 23.37 to 25.62, not in 316

Settled vc outside the OTA's range when hot and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Phase and an open-loop deck with every vc forced, on variant extractions under build/scratch, drawn
but not checked by DRC or LVS unless said. The open-loop widths at ss_cold and vc = 0.8 V are from
build/scratch/olp_ss_cold (extracted) and s0/olp_ss_cold (schematic). Turning the clock-to-latch
couplings of the extraction (sm to ck 1.06 fF, ss to ckb 1.11 fF) into ground capacitance halves the
spread (cpl4), and grounding every coupling of the lines does not remove it (cpl3).

.. csv-table::
   :header: Trial (build/scratch), "ss_cold, 0.96 GHz", "ss_hot, 0.96 GHz"

   "t1 to t3: 13 narrowing fingers, 5 or 6 widening switch fingers, 6 to 8 widening fingers", "settled, vc 0.73 to 1.08 V", "lo0 22.4 to 23.3 %, vc 0.07 to 0.09 V, not settled"
   "t4 to t6: a 2.5 or 5 uA sink beside the narrowing leg's diode", not run, "not settled, 23.0 to 28.1 %"
   "t14, t15: the pull-up floor halved or quartered", "lo2 at vc 1.14 V, or settled at 0.75 to 1.00 V", "settled, or lo0 23.8 % at 0.11 V"
   "t7, t8, t10: NAND stack 3.5 or 4 um, pull-ups 4 to 6 um, div2 unchanged", "div2 skips cycles (t7, t8), or 27.6 to 30.8 % at vc 1.24 to 1.31 V (t10)", "settled, vc 0.34 to 0.61 V"
   "t11 to t13: stack 2.8 or 3.2 um, pull-ups 5 or 6 um, div2 outputs 1.5 times", "settled, vc 0.62 to 0.88 V, spread 0.08 to 0.17 V", lo0 at the bottom of vc
   "t16 to t18: stack 3.6 or 4 um, pull-ups 6 or 7 um, div2 outputs 1.5 times", "t17: settled, vc 0.74 to 0.93 V", "t17: settled, vc 0.21 to 0.43 V"
   "t19 to t22: t17 or bee5a35 with a divider reference at 0.36 to 0.48 of the supply and a low-Vt reference side (netlist edit of the extraction)", "t22: settled, vc 0.75 to 0.95 V", "t22: settled, vc 0.44 to 0.53 V"

f8b3335 with the old OTA held 1.62 V, but ff_cold and ff_hot read 25.37 to 25.98 % with up to 19 mV
averaged error (build/runs/n1_*). The bee5a35 OTA on this core took ss_cold at 0.96 GHz to its band
in 144 ns but was 6 mV off at 300 ns (n1_ss_cold_1.62_9.6e8). In the OTA trials (dcc_ota) the 0.45
tap gave 40.8 dB at 1.105 V at ss_cold against the VDD/4 tap's 24.9 dB (ls4, ls7), a tap at 0.4 of
the supply left 37.8 dB at 1.1 V (ls1), and wider loads (ls5, ls6) left ss_hot at 0.2 V under 30 dB.

.. csv-table::
   :header: Trial on f8b3335, Result, Kept

   "integrator capacitor halved (build/runs/ci_half, phase at 0.96 GHz)", "ss_cold start-up 214 to 176 ns, ss_hot 147 to 239 ns, ff at 1.62 V and 85 C 83 to 118 ns", no
   "tap at half the supply, pull-up cut to 8 units (build/runs/tap50, dcc_ota at each corner's settled vc)", "40.1 dB at ff_cold and 1.27 V, 39.2 dB at ff_hot and 1.09 V, OTA input error at the top of the range 4 to 5 mV (0.3 to 0.4 % of duty at 1.98 V)", no

The fast corners settle 0.4 to 0.6 V above the OTA's balance point near 0.7 V, which is why the tap
at half the supply grew the input error.

Counted start, first attempts
-----------------------------

Runs of the two branches that tried the counted start (design notes, 'A counted start that did not
land'), neither on main, made with copies of phase_short that save the start-up nodes, to about
500 ns, on each branch's own extraction. The stationary time is the first moment after which every
10-period average of each high time stays within 0.05 % of its final value and every vc within 5 mV,
stamped at the start of its window. The pre-release high time is read from 50 ns after en to the
release, and tap and avg 1 ns before the release.

.. csv-table:: dcc released on the 48th pulse (wip23-dcc at efb6e0e), extracted lo_core of main
   :header: Corner, LO (GHz), high_pct, stationary (ns), settle_ns, overlap_ps, release (ns), tap off (mV), pre-release high %

   tt, 0.96, 25.06 to 25.13, 463, 168, 5.6, 55.2, -0.35, 22.5 to 23.2
   tt, 0.70, 25.05 to 25.19, 460, 110, 4.6, 72.9, -0.07, 23.3 to 24.1
   ss_cold, 0.96, 25.24 to 25.49, 369, 54, 55.0, 59.5, 1.27, 24.6 to 27.2
   ss_cold, 0.70, 25.08 to 25.36, 445, 150, 31.6, 76.7, 0.13, 23.1 to 24.9
   ss_hot, 0.96, 25.34 to 25.48, 377, 156, 7.9, 60.9, 3.13, 18.8 to 22.9
   ss_hot, 0.70, 25.24 to 25.36, 414, 174, 7.1, 78.0, 0.19, 21.5 to 23.5
   ff_cold, 0.96, 25.02 to 25.15, 470, 97, 8.1, 53.3, -0.14, 23.4 to 24.4
   ff_cold, 0.70, 24.91 to 25.03, 503 (not stopped), 81, 6.3, 72.1, -0.01, 23.7 to 24.8
   ff_hot, 0.96, 25.02 to 25.10, 412, 145, 4.4, 53.4, -0.53, 22.3 to 23.8
   ff_hot, 0.70, 24.97 to 25.00, 466, 106, 2.6, 72.2, -0.10, 23.3 to 24.0

On main's circuits the same bench gives at 0.96 GHz a stationary time of 261 ns at ss_cold (55.0 ps
of overlap, tap 17.6 mV high and avg 36 mV above it at the RC release) and 295 ns at ff_hot (tap
90 mV high, avg 106 mV above it). These runs cost 600 to 820 CPU s for 500 ns against 219 s for
321 ns on main, on a loaded machine and not side by side. The time points per ns are the same, and
each costs about 2.1 times as much, from the counter's 190 transistors.

.. csv-table:: clkbuf servo released by a 32-cycle counter (wip23-clk at f747417), LO 0.96 GHz, dcc on its RC release
   :header: Netlist, Corner, high_pct, settle_ns, overlap_ps, servo release (ns), crossings before release (%), overshoot within 60 ns

   schematic, ss_cold, 25.30 to 25.43, 61.2, 27.9, 42.1, 50.64 to 51.07, none
   schematic, ff_hot, 24.78 to 24.79, 152, 0, 39.4, 48.43 to 48.60, 8 %
   schematic, tt, 24.79 to 25.01, 107.8, 1.6, 39.9, 49.20 to 49.63, none
   schematic, ss_hot, 24.97 to 25.02, 198.7, 1.1, 41.9, 48.61 to 48.92, none
   schematic, ff_cold, 24.90 to 24.99, 27.7, 8.9, 39.3, 49.54 to 49.90, 25 %
   extracted, ff_hot, 23.79 to 24.20 (150 ns run), 165.8, 0, 44.6, 48.08 to 48.29, 0.5 %
   extracted, tt, 24.11 to 24.64 (150 ns run), 148.1, 0, 47.0, 48.57 to 48.96, 2.3 %
   extracted, ss_cold, 25.47 to 25.66, 307, 61.4, 138.5, 49.70 to 50.85, 2 %

On the schematic at ss_cold the 2xLO range points (0.8 V square and sine, 48 and 52 %, 150 ns runs)
held 25.04 to 25.35 % with the crossings at 50.05 to 50.12 % at the end. On the extraction at
ss_cold the counter's first stage missed most edges and the release came at 138.5 ns.

Baseband held at vcm while en is low (branch wip23-tia, not on main)
--------------------------------------------------------------------

rx_mid at 0.9 GHz with the baseband saved from t = 0 (a copy of the deck), extracted lo_core,
against 0504cf7 on this machine. The common mode is the one-LO-period mean of the outputs from vcm.
The branch was merged (f2c1356) and reverted, because its sign-off run read the range_duty row's
centre error at ff_cold and 52 % as 1.025 degrees, against 0.645 on the circuits without it (design
notes, 'The baseband started at ground').

.. csv-table::
   :header: Corner, Circuits, gain I/Q (dB), chain I/Q phase (deg), chain I/Q gain (dB), chain IRR (dB), CM at 20/50/100 ns (mV), within 5 mV from (ns)

   tt, 0504cf7, 24.022 / 23.777, 0.888, -0.244, 35.89, -420 / -223 / -91, 237
   tt, holds, 24.032 / 23.870, 0.480, -0.161, 39.84, -61 / +5.1 / +4.4, 52 (Q 104)
   ss_cold, 0504cf7, 24.265 / 24.181, -0.105, -0.085, 46.10, -358 / -271 / -133, 323
   ss_cold, holds, 24.242 / 24.176, -0.096, -0.066, 48.16, -76 / -73 / -78, 284

tia_ac, tia_start and bias_start rows stay met at every corner (phase margins 67.18 to 76.06 and
67.92 to 71.61 degrees, recovery 49.9 to 92.3 ns). tia_pair over 20 sets gives -0.464 to
+0.286 degrees and -0.033 to +0.052 dB, against -0.275 to +0.422 degrees before, because the changed
device list draws other samples, and -0.464 degrees is 0.036 degrees inside the row's limit. The
offset bench at tt over 2 samples reads 11.15 mV worst against 14.71 mV before.

Duty loop with a clamped start
------------------------------

The dcc of this change (start string, output switch and halved integrator, design notes, 'The duty
loop's start kicked every vc') with the TIA holds, extracted lo_core, one ngspice thread a run, on
this machine with up to eight runs at once. Phase bench at 0.96 GHz unless said, 475 ns after en
(``--at settle=475n``) so that the loop's tail shows. Stationary is the printed stationary_ns (every
10-pulse average within 0.05 % and every vc within 5 mV of the last 20 periods).

.. csv-table:: phase bench, 475 ns runs, vdd at the corner's own supply
   :header: Corner, LO (GHz), high_pct, settle_ns, stationary (ns), overlap_ps, centre error (deg), vc at en (V), settled vc (V), averaged error (%)

   tt, 0.96, 24.99 to 25.18, 50, 461, 7.5, +0.31, 0.829, 0.657 to 0.748, -0.02 to 0.04
   tt, 0.70, 25.13 to 25.17, 50, 446, 7.6, +0.27, 0.829, 0.652 to 0.750, -0.03 to 0.08
   ss_cold, 0.96, 25.32 to 25.53, 132, 364, 55.0, -0.70, 0.838, 0.986 to 1.081, 0.20 to 0.29
   ss_hot, 0.96, 25.31 to 25.41, 130, 262, 11.7, +0.54, 0.780, 0.626 to 0.675, -0.02 to 0.01
   ff_cold, 0.96, 25.13 to 25.28, 33, 476, 7.5, +0.55, 0.883, 0.801 to 0.903, 0.07 to 0.09
   ff_hot, 0.96, 24.96 to 25.06, 62, 477, 5.0, +0.73, 0.831, 0.554 to 0.651, -0.06 to 0.00

Read from the waveforms (10-period means every 25 ns), no vc moves more than 50 mV from its preset
before release at any point, and none runs towards a rail. ff_hot's vc are within 5 mV of their
final values from about 175 ns, tt's from 200 ns and ss_hot's from 300 ns (the high times overshoot
to 25.7 % at 150 ns). At ss_cold vc0 creeps from 1.066 to 1.081 V between 250 and 475 ns, and at
ff_cold vc0 from 0.885 to 0.902 V between 250 and 450 ns. On main at b48eda9 the same bench at
ff_hot showed vc rising from 0.83 to 1.39 V before the loop took over, and the stationary times of
the sign-off run at 9b80ace were 265 to 457 ns. Each vc falls by 25 to 50 mV between en and release
at ss_cold, ss_hot and ff_hot (ss_cold 0.838 to 0.789 V), cause not probed. The rows' own points on
the same circuits, at the rows' run lengths (phase 300 ns plus 20 periods, rx its own window):

.. csv-table:: rows' points, LO 0.96 GHz
   :header: Bench, Corner, 2xLO, high_pct, settle_ns, release (ns), stationary (ns), overlap_ps, centre error (deg), settled vc (V)

   phase, ss_cold, 48 %, 25.36 to 25.57, 139, 44.0, 302, 61.2, +0.78, 1.006 to 1.047
   phase, ss_cold, 52 %, 25.39 to 25.56, 138, 44.0, 273, 52.6, +0.12, 1.009 to 1.068
   phase, ff_cold, 48 %, 25.12 to 25.25, 49, 22.1, 316, 7.3, +0.10, 0.805 to 0.875
   phase, ff_cold, 52 %, 25.09 to 25.24, 32, 22.1, 316, 9.7, +0.68, 0.770 to 0.876
   phase, ss_cold, 0.8 V square, 25.17 to 25.51, 187, 44.0, 260, 57.9, +0.29, 1.004 to 1.056
   phase, ss_cold, 0.8 Vpp sine, 25.45 to 25.67, 128, 44.0, 278, 63.1, +0.24, 0.980 to 1.034
   rx, ss_cold, 1 V square, 25.32 to 25.53, 133, 44.0, 367, 56.1, -0.71, 0.986 to 1.078
   rx, ff_hot, 1 V square, 24.95 to 25.07, 62, 24.3, 377, 4.5, +0.69, 0.552 to 0.650

rx also gave gain 24.11 to 24.16 dB, S11 -11.54 dB and a chain IRR of 48.44 dB at ss_cold, and 23.27
to 23.49 dB, -10.32 dB and 37.49 dB at ff_hot. The centre error at ff_cold and 52 %, which read
1.025 degrees when the TIA holds were first merged, reads +0.68 degrees here. dcc_ota (schematic,
the bias cell's own current) at the settled ranges, which the OTA rows of the five corners now hold
(the ranges at both LO ends of the sign-off run at b48eda9, and of f8b3335 for ss_cold and ss_hot,
widened to the 0.96 GHz runs above, tt's from its two runs above):

.. csv-table::
   :header: Corner, vc (V), gain (dB), gm (uS), balance point (V)

   ff_cold, 0.77 / 0.80 / 0.90, 41.84 / 41.86 / 41.84, 54.6 to 54.7, 0.694
   ff_hot, 0.55 / 0.58 / 0.70, 40.75 / 40.94 / 41.34, 46.2 to 46.3, 0.651
   ss_cold, 0.98 / 1.03 / 1.08, 41.64 / 41.42 / 41.05, 35.8 to 35.9, 0.686
   tt, 0.65 / 0.75, 41.67 / 41.79, 44.8, 0.674
   ss_hot, 0.54 / 0.62 / 0.68, 41.22 / 41.53 / 41.61, 37.6 to 37.7, 0.655

make release-held (a copy of dcc whose release delay never charges, rx at tt and 0.96 GHz, extracted
lo_core) gives release_ns = 445, the run's length after en, and released = 0, and the loop_release
row misses (at most 60 ns). With every vc left at its preset (0.828 V) the high times read 24.17 to
24.67 % and settle_ns 409 ns, so the start-up row misses too, and the high-time row alone would not
have caught the dead loop at this corner. make window-step on the extracted lo_core of b48eda9
(lo_core unchanged since), run at 4ce17ec with at most 8 ngspice runs at once, forces one vc on all
four phases at each corner (the target's WINDOW_VC), not each phase's own settled vc. Every point
misses, on the rail bound at least:

.. csv-table:: window_step, 48 against 52 % 2xLO at the corner's vc, and the widths at vc 0.4 and 1.3 V
   :header: Corner, LO (GHz), vc (V), window move (%), ratio, beyond a rail (mV), highest node (% of VDD), lowest s2 peak (% of VDD), width at 0.4 / 1.3 V (%)

   tt, 0.70, 0.85, 0.01 to 0.02, 0.48 to 1.52, 196, s1 106.5, 102.3, 26.03 to 26.32 / 22.94 to 23.23
   tt, 0.96, 0.85, under 0.01, -6.92 to 2.00, 196, s1 106.2, 101.7, 26.38 to 26.65 / 22.05 to 22.31
   ss_cold, 0.70, 0.87, under 0.01, nan to 1.44, 184, s1 109.1, 103.1, 28.47 to 29.20 / 23.15 to 23.88
   ss_cold, 0.96, 0.87, 0.01 to 0.02, 1.56 to 2.09, 181, s1 108.7, 98.6, 31.78 to 32.64 / 24.16 to 25.03
   ss_hot, 0.70, 0.60, 0.03 to 0.04, 1.06 to 1.16, 194, s1 106.6, 102.1, 26.43 to 26.85 / 21.61 to 22.04
   ss_hot, 0.96, 0.60, 0.01, 1.45 to 1.87, 191, s1 105.8, 96.6, 26.59 to 27.77 / 18.82 to 20.34
   ff_cold, 0.70, 1.20, 0.02, 0.16 to 1.37, 199, s1 106.1, 101.9, 26.12 to 26.35 / 23.94 to 24.16
   ff_cold, 0.96, 1.20, 0.01, -1.39 to 1.42, 199, s1 106.1, 101.9, 26.47 to 26.93 / 23.49 to 23.93
   ff_hot, 0.70, 1.00, 0.02 to 0.03, 0.65 to 0.96, 194, s1 104.4, 101.6, 25.51 to 25.65 / 23.23 to 23.36
   ff_hot, 0.96, 1.00, 0.02 to 0.03, 0.83 to 0.97, 194, s1 104.2, 101.6, 25.65 to 25.99 / 22.50 to 22.83

The clock buffer's servo now holds ck's crossings, so a 48 or 52 % 2xLO moves the div2 windows by
0.04 % or less, and the ratio of width change to window change is that of two differences of a few
hundredths of a percent. It is noise at most points (nan where the window did not move at all) and
reads 0.65 to 1.16 only where the windows moved 0.02 % or more, so the target no longer measures
what its bound is for, and a forced window step is needed. Every node rises above VDD within its
pulse, s1 by 4 to 9 % and the switch gates by 3 to 6 %, 161 to 261 mV beyond the rail in all (bound
100 mV), and at ss_cold and ss_hot at 0.96 GHz s2 reaches only 95.5 to 99.6 % of VDD (bound within
2 %). At ss_cold and 0.96 GHz the vc = 1.3 V end still gives 24.16 to 25.03 %, so the trim cannot
narrow a phase much below 24 % there. Side by side on this machine, after the sign-off run at
54e0750, seven runs at once: rx at tt and 0.9 GHz (the point of rx_mid's chain run) on the circuits
of 36a03c7, on those of 54e0750, and on 54e0750 with the integrator restored to 350 fF and Rz to
l = 120 (tools/variant.py), extracted lo_core. The 5 MHz column is the amplitude of the IF tone's
frequency on vc1 over the gain window (250 to 450 ns), a linear drift removed.

.. csv-table::
   :header: Circuits, gain I / Q (dB), chain I/Q phase (deg), chain I/Q gain (dB), chain IRR (dB), lo1 move over the window (%), vc1 at 5 MHz (mV), stationary (ns), CPU (s)

   36a03c7, 24.19 / 23.77, +0.96, -0.42, 31.90, -0.13, 5.7, 425, 472
   54e0750, 24.42 / 23.64, -2.42, -0.78, 26.05, -0.28, 12.4, 427, 494
   "54e0750, 350 fF", 24.33 / 23.59, -1.61, -0.74, 26.96, -0.28, 7.4, 425, 471
   "54e0750, OTA's second gate on the tap", 24.27 / 23.75, -2.44, -0.52, 28.66, -0.23, 13.2, 421, 452
   "54e0750, OTA's output on vc from en", 24.45 / 23.64, -2.93, -0.81, 25.52, -0.30, 13.6, 427, 452
   "54e0750, TIA and bias of 36a03c7", 24.30 / 23.76, -1.15, -0.54, 29.71, -0.21, 10.4, 429, 447
   "54e0750, start node tied to the tap after release", 24.34 / 23.74, -2.01, -0.59, 28.32, -0.24, 11.8, 427, 504
   "54e0750, no input clamps", 24.35 / 23.74, -2.25, -0.61, 27.90, -0.28, 13.2, 427, 506

The last five rows ran three and two at a time, each a copy of one cell made by tools/variant.py
(the TIA and bias row a copy of the configuration with both cells of 36a03c7). No one part of the
change brings vc1's 5 MHz back to main's 5.7 mV or the image rejection back to 31.90 dB, and the
mirror-node preset, the squared release and the wider preset switches were not tried alone. The same
runs at 54e0750 match rx_mid's chain run of the sign-off figure for figure. In that sign-off the
other rx points carry 0.1 to 7 mV at 5 MHz on their vc (ff_cold at 0.96 GHz 7.0 mV, ss_cold at
1.98 V 5.7 mV). The tone reaches the loop most likely through the switch gates, whose half-supply
width the baseband moves, but the path was not probed.

Integration method
------------------

.. csv-table:: phase_short, 320 ns, extracted lo_core, at 62b374d (from the fourth row on with a trial keeper from rfin's switch side to vcm, not kept), two to seven runs at a time; spread is the standard deviation of single high times after 150 ns, worst phase; high times are the four phases' range
   :header: Setting, tt CPU (s), tt high times (%), tt spread (%), tt centre (deg), tt stationary (ns), ss_cold CPU (s), ss_cold high times (%), ss_cold spread (%), ss_cold centre (deg), ss_cold stationary (ns)

   "trapezoidal, 20 ps", 338.3, 24.94 to 25.15, 0.199, 0.26, 286, , , , ,
   "trapezoidal, 50 ps", 338.8, 24.99 to 25.14, 0.314, 0.71, 318, , , , ,
   "trapezoidal, 100 ps", 345.2, 24.97 to 25.13, 0.317, 0.64, 317, , , , ,
   "trapezoidal, 20 ps (defaults)", 357.5, 25.05 to 25.15, 0.222, 0.43, 317, 397.0, 25.32 to 25.54, 0.088, -0.72, 263
   "Gear, 20 ps", 469.0, 25.10 to 25.19, 0.013, 0.41, 156, 450.2, 25.50 to 25.54, 0.233, 0.07, 311
   "Gear, 40 ps", 579.0, 25.11 to 25.18, 0.019, 0.37, 182, , , , ,
   "trapezoidal, damping xmu 0.3", 370.4, 24.99 to 25.12, 0.045, 0.37, 212, 345.3, 25.37 to 25.81, 0.087, 0.06, 294
   "trapezoidal, trtol 2", 772.7, 25.16 to 25.23, 0.039, 0.20, 198, 744.4, 25.43 to 25.50, 0.215, -0.07, 316
   "trapezoidal, reltol 3e-4", 778.3, 25.17 to 25.20, 0.056, 0.19, 282, 748.5, 25.44 to 25.50, 0.239, -0.12, 316
   "Gear, reltol 3e-4", 1067.4, 25.19 to 25.21, 0.030, 0.33, 150, 969.9, 25.41 to 25.51, 0.070, -0.10, 245
   "trapezoidal, reltol 1e-4 (reference)", 891.3, 25.20 to 25.23, 0.020, 0.37, 170, 812.2, 25.39 to 25.45, 0.057, -0.09, 230
   "trapezoidal, reltol 3e-5", 1385.3, 25.21 to 25.24, 0.017, 0.38, 170, 1294.6, 25.39 to 25.46, 0.054, -0.09, 226

tt is at 0.9 GHz and 1.8 V, ss_cold at 0.96 GHz and 1.62 V. The trtol 2 and both reltol 3e-4 rows
ran seven at a time, the reltol 3e-5 row beside up to four other runs and the rest two to four at a
time, so the CPU of those rows reads high against the rest. With the defaults lo1 and lo3 at tt jump
between two widths 0.45 % apart; at ss_cold Gear, trtol 2 and reltol 3e-4 show the same kind of
jumps on every phase. reltol 3e-5 moves no high time by more than 0.02 % and no centre error by more
than 0.004 degrees from the reference.

Tolerance check (``make tolerance-check``)
------------------------------------------

The target runs phase_short at 0.9 GHz and rx at 0.7 and 0.96 GHz at tt (1.8 V) and ss_cold
(1.62 V), and irr's 20 ss_cold sets, each at the sign-off's setting (trapezoidal, reltol 1e-3,
20 ps maximum step) and at reltol 1e-4, and tools/tolerance_check.py lists every point whose high
times differ by more than 0.05 % or whose centre error differs by more than 0.1 degree. The
crossings are the measurement package's cubic ones. The target was not run whole. Its parts
were run with the same benches and settings, three to eight runs at a time, so the CPU figures
below compare only within one row.

.. csv-table:: Sign-off setting less reference, extracted lo_core, circuits of 567d962 (branch of the cubic crossings)
   :header: Point, High time difference lo0 to lo3 (%), "Centre error, own and reference (deg)", "CPU, own and reference (s)"

   "phase_short, tt, 0.9 GHz", -0.058 -0.248 -0.138 -0.191, "0.269, 0.373", "99.4, 242.9"
   "phase_short, ss_cold, 0.9 GHz", +0.108 -0.148 -0.136 -0.226, "0.059, 0.246", "102.9, 220.8"
   "rx, tt, 0.7 GHz", -0.006 +0.007 -0.018 -0.008, "0.276, 0.270", "153.6, 324.3"
   "rx, tt, 0.96 GHz", -0.040 -0.105 -0.091 -0.193, "0.396, 0.356", "171.7, 367.2"
   "rx, ss_cold, 0.7 GHz", +0.015 -0.061 +0.026 -0.099, "0.230, 0.110", "166.2, 344.0"
   "rx, ss_cold, 0.96 GHz", +0.105 -0.070 +0.080 -0.075, "-0.714, -0.068", "185.8, 401.4"

On those circuits only rx at tt and 0.7 GHz lies inside both bounds (21 misses). irr's 20 ss_cold
sets on the same circuits miss on high time in every set and on centre error in 17 of 20, by
-0.324 to +0.149 % and -0.881 to +0.617 degree. The worst IRR reads 36.45 dB (set 1) at the
sign-off's setting and 38.97 dB (set 14) at the reference, and set 18 settles lo2 at 26.017 % at
the reference, past the mismatch high-time row.

.. csv-table:: The same on the rail-held path with the servo's held start (6525a8e, the circuits of 87c25dc)
   :header: Point, High time difference lo0 to lo3 (%), "Centre error, own and reference (deg)", "CPU, own and reference (s)"

   "phase_short, tt, 0.9 GHz", -0.018 -0.046 -0.095 -0.028, "0.212, 0.257", "166.0, 393.3"
   "phase_short, ss_cold, 0.9 GHz", -0.035 -0.055 +0.065 -0.053, "0.326, 0.044", "173.9, 370.9"
   "rx, tt, 0.7 GHz", +0.056 -0.086 +0.069 -0.077, "-0.011, 0.174", "279.9, 546.8"
   "rx, tt, 0.96 GHz", -0.102 -0.016 -0.034 -0.023, "-0.101, 0.265", "357.7, 805.4"
   "rx, ss_cold, 0.7 GHz", -0.029 -0.053 +0.005 -0.027, "0.519, 0.068", "335.7, 565.1"
   "rx, ss_cold, 0.96 GHz", -0.009 -0.063 -0.117 -0.093, "0.668, -0.405", "410.1, 797.2"

The worst high-time difference fell from 0.248 to 0.117 %, and 18 misses remain. The centre
error at ss_cold got worse: 1.07 degree between the settings on rx at 0.96 GHz, where the reference
itself moved from -0.07 to -0.41 degree. Its cause was not found. irr's 20 ss_cold sets on
these circuits (sign-off setting from the integration run, reference with --at reltol=1e-4, six
runs at a time) give 55 misses and no set inside both bounds, with high-time differences of
-0.21 to +0.11 % and centre differences of -0.38 to +0.84 degree. The worst IRR reads 36.18 dB
(set 15) at the sign-off's setting and 34.78 dB (set 15) at the reference, and at the reference
set 20's centre error is -2.47 degrees, past the 2 degrees of the mismatch centre-error row that
the sign-off's setting meets at -1.90 degrees. The reference's high times lie within 24.60 to
25.93 %. At the sign-off's setting the spread of single high times on these runs reads
0.006 to 0.035 % (rx at tt and 0.7 GHz the largest, where the loop is still moving at 356 ns),
and at the reference 0.011 to 0.037 %.

The cause was found on the same circuits (6525a8e's design at f6177ce), phase_short at ss_cold and
0.96 GHz. Run to 1 us, both settings are stationary from about 250 ns and keep the whole
difference over 600 to 1000 ns (centre +0.669 against -0.412 degree), with ck's crossing duty at
50.091 % in both and dcc's averages within 0.15 mV, so neither the run's length, nor the clock
buffer's servo, nor dcc is the cause. With every vc forced to the reference's settled value the
gap stays (+0.539 against -0.409 degree), and the first node whose timing departs is s1, the
trailing trim's starved ramp (design notes, 'The trailing trim's ramp at the maximum step'). The
check's points with a 10 ps maximum step (``--at tmax=10p``, one run a point, sign-off setting and
candidate less the same reference):

.. csv-table:: Setting less reference, extracted lo_core, f6177ce
   :header: Point, "Sign-off setting, high times (%)", "tmax 10 ps, high times (%)", "Centre: sign-off, tmax 10 ps, reference (deg)", "Newton iterations: sign-off, tmax 10 ps, reference"

   "phase_short, tt, 0.9 GHz", -0.018 -0.049 -0.097 -0.026, +0.006 -0.004 -0.040 -0.022, "0.223, 0.245, 0.257", "106033, 144648, 239632"
   "phase_short, ss_cold, 0.9 GHz", -0.022 -0.054 +0.071 -0.044, +0.005 +0.002 -0.010 -0.007, "0.326, 0.078, 0.051", "106452, 149759, 223399"
   "rx, tt, 0.7 GHz", not rerun, +0.006 -0.002 -0.020 -0.005, "not rerun, 0.176, 0.174", "not rerun, 199996, 312923"
   "rx, tt, 0.96 GHz", -0.104 -0.016 -0.034 -0.022, -0.024 -0.010 -0.005 -0.014, "-0.101, 0.250, 0.263", "152923, 211472, 333742"
   "rx, ss_cold, 0.7 GHz", -0.029 -0.054 +0.005 -0.028, -0.003 +0.005 +0.005 +0.015, "0.519, -0.038, 0.068", "151412, 219106, 302863"
   "rx, ss_cold, 0.96 GHz", -0.009 -0.062 -0.119 -0.091, -0.013 +0.002 -0.014 -0.027, "0.668, -0.320, -0.393", "163948, 233608, 354812"

At 10 ps one point misses, rx at ss_cold and 0.7 GHz by 0.106 degree (0.092 at 7 ps, which costs
1.84 times the sign-off's iterations). A 10 ps step costs 1.36 to 1.45 times the iterations, and
on irr's 20 ss_cold sets (first cut of the bias cell's fix, whose added device drew new TIA
mismatch) it read set 20's centre error at -2.595 degrees, so the mismatch centre-error row, which
the sign-off's setting meets, misses once the simulator resolves the trim. The sign-off keeps its
setting. The error it leaves on the present circuits is up to 0.12 % of high time and 1.1 degree
of centre error at ss_cold and 0.10 % and 0.36 degree at tt. The mismatch rows and the duty-range
centre error are met with less margin than that (pending, review_margins).

Window step with every node at its rail (``make window-step``)
--------------------------------------------------------------

lo_core open loop on the extraction of b3050ac (the rail-held path), every vc forced to its phase's
settled value, with clkbuf's servo held from 100 ns and stepped by -0.1, 0 and +0.1 V, which moves
every window by about 1 % of the period. The ratio is each pulse's width change over its window's
change, the peak each pulse node's least reach towards its rail within its pulse and between
pulses, and beyond the most that any path node goes past a rail.

.. csv-table:: Bounds: ratio at most 1.2, every node within 2 % of its rail, none more than 100 mV beyond a rail
   :header: Corner, LO (GHz), Ratio, Beyond (mV), Least peak (%), Result

   tt, 0.7, 1.00 to 1.01, 99.6, 101.6, met
   tt, 0.96, 1.03 to 1.04, 93.4, 101.5, met
   ss_cold, 0.7, 1.02 to 1.03, 98.7, 102.9, met
   ss_cold, 0.96, 1.58 to 2.02, 102.1, 99.5, "misses, ratio on every phase and beyond on lo2 (mu)"
   ss_hot, 0.7, 1.03 to 1.04, 85.3, 101.8, met
   ss_hot, 0.96, 1.21 to 1.26, 80.8, 99.2, "misses, ratio on every phase"
   ff_cold, 0.7, 1.01 to 1.02, 105.6, 101.3, "misses, beyond on every phase (mu)"
   ff_cold, 0.96, 1.00 to 1.01, 103.3, 101.3, "misses, beyond on every phase (mu)"
   ff_hot, 0.7, 1.00, 98.2, 101.0, met
   ff_hot, 0.96, 1.01, 97.7, 100.9, met

A peak above 100 % is a node that overshoots its rail within its pulse. At the trim ends (vc 0.4
and 1.3 V) the widths span 23.0 to 27.6 % at tt, 23.6 to 32.9 % at ss_cold, 19.7 to 27.7 % at
ss_hot, 24.5 to 27.5 % at ff_cold and 23.6 to 26.5 % at ff_hot.

With the leg switch at 2 x 1.1 um (db8692e, branch wip28-path2, not on main, its extraction, the
same forced vc, two runs at a time) 8 of the 10 points are inside the bounds. The change did not
land, because its extraction draws the mismatch sets afresh and irr's 20 ss_cold sets then miss the
mismatch centre-error row (+2.53 degrees, set 9; design notes, 'Widths that follow their windows,
second attempt').

.. csv-table:: The same bounds, db8692e
   :header: Corner, LO (GHz), Ratio, Beyond (mV), Least peak (%), Result

   tt, 0.7, 1.00 to 1.01, 91.2, 101.6, met
   tt, 0.96, 1.03 to 1.04, 87.3, 101.5, met
   ss_cold, 0.7, 1.02 to 1.03, 98.6, 102.9, met
   ss_cold, 0.96, 1.61 to 1.98, 98.6, 99.5, "misses, ratio on every phase"
   ss_hot, 0.7, 1.04, 84.7, 101.7, met
   ss_hot, 0.96, 1.24 to 1.30, 80.6, 98.5, "misses, ratio on every phase"
   ff_cold, 0.7, 1.01 to 1.02, 96.0, 101.3, met
   ff_cold, 0.96, 1.00 to 1.01, 93.0, 101.3, met
   ff_hot, 0.7, 1.00, 90.0, 101.0, met
   ff_hot, 0.96, 1.01 to 1.02, 84.0, 100.9, met

WINDOW_VC still holds b3050ac's settled values. At ss_hot and 0.96 GHz the design's own settled vc
(0.60 to 0.65 V) give 1.23 to 1.29, and at ff_hot and 0.96 GHz 1.01 to 1.02. The other points were
not run at the design's own vc. Why the two points miss is in the design notes ('Widths that follow
their windows, second attempt').

Settled loop on the rail-held path
----------------------------------

phase_short on the extraction of b3050ac (the path change alone), each corner at its own supply,
the default setting, spread computed from each run's waveforms over the last 20 LO periods.

.. csv-table::
   :header: Corner, LO (GHz), vc lo0 to lo3 (V), High times (%), Spread (%), Centre (deg), Stationary (ns)

   tt, 0.7, 0.78 0.75 0.84 0.76, 25.11 to 25.33, 0.007, +0.04, 286
   tt, 0.9, 0.81 0.76 0.84 0.75, 25.21 to 25.23, 0.003, +0.26, 241
   tt, 0.96, 0.78 0.77 0.84 0.77, 25.18 to 25.25, 0.002, -0.18, 261
   ss_cold, 0.7, 0.86 0.85 0.89 0.87, 25.32 to 25.46, 0.003, +0.38, 241
   ss_cold, 0.96, 1.01 1.00 1.04 1.01, 25.25 to 25.33, 0.004, +0.68, 244
   ss_hot, 0.7, 0.65 0.66 0.68 0.66, 25.25 to 25.27, 0.003, +0.27, 224
   ss_hot, 0.96, 0.68 0.67 0.71 0.67, 25.34 to 25.47, 0.007, +0.60, 261
   ff_cold, 0.7, 1.06 1.03 1.08 1.01, 25.05 to 25.19, 0.067, +0.32, 323
   ff_cold, 0.96, 1.04 1.03 1.06 1.02, 25.25 to 25.38, 0.074, +0.57, 316
   ff_hot, 0.7, 0.75 0.75 0.81 0.74, 25.11 to 25.17, 0.002, +0.32, 264
   ff_hot, 0.96, 0.76 0.79 0.88 0.73, 25.11 to 25.20, 0.056, +0.39, 298

The circuits of 567d962 read 0.209 % of spread at tt and 0.9 GHz (lo1) and 0.170 % at ff_cold and
0.7 GHz, with vc of 0.70 to 0.78 V at tt and 0.77 to 0.87 V at ff_cold. ff_cold now settles about
0.2 V higher. At ff_cold and 0.96 GHz most of the spread is the loop still drifting at the run's
end, and at ff_cold and 0.7 GHz and ff_hot and 0.96 GHz it is pulse to pulse.

With the servo's held start merged (6525a8e) the 2xLO range points on the phase bench read
-0.935 degree at ss_cold with a 48 % 2xLO (+0.78 in the sign-off run at 54e0750) and -0.367 at
52 %, -0.44 and -0.002 degree with a 0.8 V sine and square, +0.51 degree at ss_hot with a 1.8 Vpp
sine and +0.07 and +0.27 degree at ff_cold at 48 and 52 %, every high time within 25.18 to
25.54 %. These are the range rows' points, met, with 0.065 degree left at ss_cold and 48 %.

Enable toggle with the servo held (``make en-toggle``)
-------------------------------------------------------

phase_toggle at 0.96 GHz on the extraction of 098a02b (the servo's held start and dcc's faster
preset), en high at 5 ns, low at 400 ns and high again at 500 ns, each corner at its own supply.
The divider's swing is the least high and greatest low of i, ib, q and qb after the second rise.

.. csv-table::
   :header: Corner, Overlap from en's fall (ps), Overlap after the second rise (ps), Divider least high (V), Divider greatest low (V), vc at the second rise (V), CPU (s)

   tt, 6.62, 6.62, 1.834, -0.019, 0.8247, 240.6
   ss_cold, 49.18, 49.18, 1.680, -0.025, 0.8299, 223.9
   ss_hot, 14.13, 14.13, 1.654, -0.018, 0.7727, 215.3
   ff_hot, 4.57, 2.95, 2.018, -0.014, 0.8318, 239.3
   ff_cold, no figure, no figure, , , ,

The ff_cold run does not end within signoff's 30 minute limit, and on the circuits before this
change it stopped with "Timestep too small" at the bias cell's node ns 0.57 ns after en fell, a
cause not confirmed. At ss_cold the overlap after the second rise is the first enable's, from the
pulses before phasegen's bias is up, so the project's row of 15 ps misses there. Before the change
(b3b23c2) the same target gave 136.44 ps from en's fall at ss_cold, with vc at 0.843 to 0.906 V at
the second rise, and the circuits of 567d962 let qb peak at only 1.41 V after it. vctl comes within
5 mV of its preset 10.5 ns after en falls at ss_cold and 3.4 ns at tt. In a design copy of
clock_path at ss_cold and 0.96 GHz (schematic, not kept) with a DC current into clkbuf's input
setting ck's duty, div2 divided at full swing from 45.2 to 55.2 % and skipped cycles beyond about
41 and 58 %.

Enable toggle at ff_cold
------------------------

phase_toggle at ff_cold, 0.96 GHz and 1.98 V (make en-toggle's command), on the extraction of
f6177ce with the bias cell of c5fd973, whose ng clamp is the narrowest device (design notes, 'The
bias cell stalled as en fell at ff_cold'). The run finishes in 481.5 CPU s, where before it
stopped with "Timestep too small" at the bias cell's ns or ran past signoff's 30 minutes.

.. csv-table::
   :header: Overlap from en's fall (ps), Overlap after the second rise (ps), Divider least high (V), Divider greatest low (V), High times (%), Centre error (deg), stationary_ns

   12.41, 12.41, 2.012, -0.016, 25.417 to 25.472, +0.276, 170.8

bias_start reads the same reference current at every corner before and after (19.592, 14.89,
17.944, 21.137 and 24.059 uA at tt, ss_cold, ss_hot, ff_cold and ff_hot). tt, ss_hot and ff_hot
were not rerun on the changed bias cell, and ss_cold's figure comes from the sign-off run.
In the sign-off run at ca8a79d, whose only change against 87c25dc is this clamp, the start moved
enough to move figures read on the still-moving loop and baseband, most at ff_cold (S11 at 0.96
GHz -9.16 to -8.90 dB, gain at 0.96 GHz 23.51 to 23.36 dB, start-up at 0.7 GHz 65.5 to 68.4 ns) and
one irr set by 2.7 dB (ss_cold set 16), while the worst figure of every row stayed within 0.01 of
its value (S11 -8.816 dB, IRR 36.18 dB, mismatch centre error -1.901 degrees).

Mismatch sets on the rail-held path
-----------------------------------

irr at tt and ss_cold, 20 sets each, on the extraction of 6525a8e (the circuits of 87c25dc), at
the sign-off's setting:

.. csv-table::
   :header: Corner, IRR worst (dB), High times (%), Centre error (deg), Spread (%), TIA ratio (dB), TIA phase (deg)

   tt, 37.13 (set 15), 24.598 to 25.707, -0.713 to +1.156, 0.002 to 0.070, -0.031 to +0.052, -0.262 to +0.163
   ss_cold, 36.18 (set 15), 24.502 to 25.991, -1.901 to +1.672, 0.001 to 0.153, -0.033 to +0.046, -0.464 to +0.286

Every mismatch row is met, but with 0.009 % of high time (ss_cold set 17) and 0.10 degree of
centre error (ss_cold set 20) to spare, less than the simulator error of the tolerance check.

Held start with a fast bias and a narrow-side preset
----------------------------------------------------

phasegen's bias kick, enretime's count and dcc's pnp preset (design notes, 'A held start that met
the overlap rows and missed two mismatch rows'), on branch wip28-hold, not on main, on the
extraction of each commit named, with dcc, bias, rfin and the TIAs as schematics,
at most two runs at a time. vbias and vref come within 5 % of their settled values 7.7 and 12.0 ns
after en at ss_cold (6d5cf06, phase_short probe at 0.96 GHz), against 40.0 and 44.8 ns on
f6177ce's extraction, and enpg rises 10.9 to 12.5 ns after en.

.. csv-table:: rx at ss_cold (1.62 V), 67cfc2d, every row that rx holds met
   :header: LO (GHz), overlap_ps, spread_pct, Centre error (deg), release_ns, settle_ns, High times (%), IRR (dB), stationary_ns

   0.7, 8.80, 0.0196, 0.597, 44.07, 116.39, 25.303 to 25.423, 45.65, 350.40
   0.96, 10.31, 0.0079, 0.445, 44.07, 85.61, 25.296 to 25.448, 51.94, 246.81

.. csv-table:: phase at the other corners (each at its own supply), 6d5cf06
   :header: Corner, LO (GHz), overlap_ps, settle_ns, release_ns, High times (%), spread_pct, Preset (V), Settled vc (V)

   ss_hot, 0.7, 6.55, 97.11, 44.26, 25.265 to 25.301, 0.0016, 0.869, 0.648 to 0.675
   ss_hot, 0.96, 9.89, 113.99, 44.26, 25.426 to 25.528, 0.0132, 0.869, 0.663 to 0.703
   ff_hot, 0.7, 4.09, 34.90, 24.31, 25.111 to 25.141, 0.0021, 0.922, 0.745 to 0.783
   ff_hot, 0.96, 4.71, 54.72, 24.31, 25.107 to 25.187, 0.0089, 0.922, 0.734 to 0.806
   ff_cold, 0.7, 4.54, 28.05, 22.10, 25.019 to 25.181, 0.0023, 1.191, 0.994 to 1.088
   ff_cold, 0.96, 6.39, 50.24, 22.10, 25.332 to 25.339, 0.0446, 1.191, 1.017 to 1.094
   tt, 0.7, 4.33, 69.68, 31.48, 25.009 to 25.292, 0.0207, 1.017, 0.770 to 0.839
   tt, 0.96, 3.88, 71.53, 31.48, 25.159 to 25.253, 0.0016, 1.017, 0.779 to 0.823

Every preset lies above its corner's highest settled vc, so every phase approaches 25 % from
below. phase_toggle at ss_cold and 0.96 GHz read 24.84 ps after the second rise at 6d5cf06, whose
nfet preset switches left vc at 0.95 V after the off time, and 6.32 ps at 67cfc2d with the
transmission gates (vc back at 1.118 V, the divider's least high 1.679 V and greatest low
-0.030 V). Side by side with f6177ce (phase_short at tt and 0.9 GHz, started together on a loaded
machine) 67cfc2d read 222.81 against 183.71 CPU s (+21.3 %), and three earlier pairs +13.9 to
+51.6 %. The simulator's own counts do not depend on the load: 110239 against 105983 Newton
iterations, 26879 against 25503 time points and 3006 against 2825 equations.

Merged with the leg-switch change and the bias cell's fix (67cfc2d, db8692e and c5fd973, a branch
that is not on main), irr at ss_cold (20 sets, extracted) misses two rows that main meets:

.. csv-table:: irr at ss_cold on the merged held start
   :header: Row, Worst, Set, On main (sign-off run at 87c25dc)

   irr, 31.64 dB (met), 10, 36.18 dB (set 15)
   mismatch_high_time, 26.182 % (missed), 18, 25.991 % (set 17)
   mismatch_centre_error, -3.120 degrees (missed), 10, -1.901 degrees (set 20)
   mismatch_tia_phase, -0.464 degrees (met), 10, -0.464 degrees (set 10)

The TIA's figures are the same, because tia_pair's draws do not change, and every lo_core and dcc
draw does. The range rows at the phase bench (ss_cold, ff_cold and ss_hot, 0.96 GHz) were met on
the same merged design: range_duty_centre_error -0.930 degree at ss_cold and 48 %, the high times
within 25.12 to 25.54 %.

Mismatch contributions (``tools/mismatch_contrib.py``)
------------------------------------------------------

phase_short at 0.9 GHz with every vc forced and no mismatch drawn, schematic cells (clkbuf, div2,
enretime, phasegen and swquad with their wire loads), reltol 1e-4, the window the last 16 of 20
periods after 64 ns (the centre error holds within 0.02 degree from 56 ns there). Each run steps
one MOSFET's threshold by three of the kit's one-device sigmas, and the table gives the change per
sigma. A path device stands for all four paths. The looped column takes off the centre that the
trims would move in restoring every width. On main at e2f4344, ss_cold, vc 0.93 V:

.. csv-table:: largest contributions to the centre error, main, ss_cold
   :header: Device, Sigma (mV), Centre (deg per sigma), lo1 width (% per sigma)

   path xs1p (pfet 1.35/0.15), 13.01, -0.294, -0.324
   div2 xsd4 / xmd2 / xmd4 / xsd2 (data-gate pfets), 6.17, 0.134 to 0.136,
   div2 xmp1 / xmp2 / xsp1 / xsp2 (output pfets), 4.36, 0.124 to 0.131,
   path xs2n, 6.13, +0.099, +0.107
   path xfp, 12.41, -0.081, +0.153
   path xs2p, 6.76, -0.069, +0.154
   path xs1c, 7.90, -0.060, -0.086
   path xpb, 4.41, -0.059, -0.055
   div2 output nfets, 2.74, 0.054 to 0.058,

The sums of squares: clkbuf 0.069, div2 0.392, phasegen's shared part 0.005, the paths 0.711 and
all 0.815 degree. The variants of the phase path are in the design notes ('Fast fixed edges
beside the starved legs'). On the last unfingered variant (vc 0.85 V) the paths sum to 0.355
degree, with xs1p at -0.117, xpb at -0.053 and xs2p at -0.052 degree a sigma. The drawn design's
fingered sizes were run only without steps (high times 25.08 to 25.43 % at 0.85 V, slope
-10.4 %/V), so its own table was not made.

Mismatch sets on the fast fixed edges
-------------------------------------

irr at ss_cold, 20 sets, extracted, the sign-off's setting, each on its own draw:

.. csv-table::
   :header: Design, IRR worst (dB), High times (%), Centre error (deg), Centre mean and sigma (deg), vc (V)

   main (sign-off run at ca8a79d), 36.18 (set 15), 24.50 to 25.99, -1.90 to +1.67, +0.28 and 0.90, 0.85 to 1.16
   fast fixed edges (c5e8c70), 37.17 (set 2), 24.39 to 25.84, -0.70 to +1.77, +0.71 and 0.71, 0.71 to 0.90
   and the held start (b8185ff), 33.73 (set 9), 24.54 to 25.99, -1.58 to +1.15, +0.08 and 0.69, 0.68 to 0.97

The high times' standard deviations are 0.30, 0.28 and 0.33 %. phase_short without mismatch at
ss_cold (probe copies, every path node saved, tools/probe_deck.py) reads a centre error of +0.33
(main) and +0.57 degree (c5e8c70) at the sign-off's setting and +0.06 and +0.37 degree at reltol
1e-4, where each path's edges are 47.7 to 50.4 ps earlier than main's.

div2 sized for matching (branch wip28-div2, not on main)
--------------------------------------------------------

Five data-gate pfet fingers and ten output pfet fingers (from three and six), with the keepers
at 1 um (7f85a47) or 2 um (0b9d9fa). tools/mismatch_contrib.py on 7f85a47's div2 (schematic,
vc forced) gives div2's share as 0.236 degree at ss_cold and 0.086 degree at tt, against 0.392
and 0.111 on main. clock_path (schematic, no mismatch) divides at every corner at 0.7 and 0.96
GHz with every line within 104.6 % and -2.6 % of the supply at its extremes, the lines rising in
40 to 67 ps (60 to 101 ps on main), and ck's peak at ss_cold and 0.96 GHz at 1.611 V (1.618 V on
main). The two commits' own phase_short draws at ss_cold (20 sets, extracted, 0.9 GHz):

.. csv-table::
   :header: Commit, Centre error (deg), Mean and sigma (deg), High times (%)

   7f85a47, -1.50 to +1.04 (19 sets; set 13 locked with i and ib low), -0.34 and 0.72, 24.39 to 25.93
   0b9d9fa, -1.47 to +2.71 (set 19), +0.80 and 1.00, 24.34 to 26.02 (set 3)

On 7f85a47's extraction closed-loop phase_short at 0.96 GHz settles vc at 1.255 to 1.317 V at
ff_cold and 1.047 to 1.117 V at ff_hot (1.013 to 1.083 and 0.737 to 0.841 V on main), with 0.34
to 0.41 % and 0.26 to 0.45 % of averaged error, because the faster lines widen the pulses there.
These runs were made on main's phase paths, before the fast fixed edges.
