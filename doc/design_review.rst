Design review
=============

The plan was reviewed before the first circuit, and again after each large change: the first
cut (C), the changed plan (D, S), the drawn core (E), the whole-range design (G), the plan for
G1 and G2 (H), the servo and the restored path (J), the changed start and budget (K) and the clamped start (L). Each
row is a case that was worked through the design and failed. The status is that of the circuits
on main today, and a figure names its run. Rows that are open are also on signoff/pending, whose
reasons give the longer history. Runs named as make targets are in the recorded runs, failures
too.

.. csv-table::
   :header: "#", "Failing case", "Sev.", "Fix", "Test or run, status"
   :widths: 4, 34, 6, 28, 28

   R1, "The match cannot come from the TIA's Rf/(1+A), mostly reactive at 5 MHz (S11 -4.4 to
   -7.5 dB).", fatal, "Switches near 45 ohm with vcm at 0.45 V, TIA loop gain 10 or more at
   5 MHz.", "s11 row, -8.75 dB worst (sign-off run at 54e0750). Closed."
   R2, "The offset noise gain is 5 to 10, so 10 mV of TIA offset gives 52 to 106 mV.", serious,
   "Noise gain about 5, TIA offset under 5 mV, tia_ac driven from 4(Rs + Rsw).", "offset row,
   36.17 mV worst of 20 (54e0750). The noise-gain estimate is 20 % high (review_r2_noise_gain)."
   R3, "Moving one edge turns 2xLO duty error and pin skew into about 5 degrees of I/Q error.",
   serious, "Centre-keeping trim, every leading edge from one AND pin, ck held at 50 % by the
   clkbuf servo.", "make clock-range at b48eda9: within 0.80 degrees at 48 and 52 %; the range
   rows judge it in CI. The 0.5 degree aim of make duty-skew is open (review_r3_centre_error)."
   R4, "With en high at the DC point latches sit metastable and integrators rail.", serious,
   "A defined en-low state; every bench raises en at 5 ns.", "make late-window, met at 13dce48;
   not rerun on today's circuits."
   R5, "The loop is slowest at ss_cold and 0.7 GHz.", serious, "Loop sized there, a zero in
   each integrator.", "startup row, 29.8 to 133 ns (54e0750). Met; the 100 ns target is J6."
   R6, "The gate's C-V bend makes its average differ from the half-supply high time by 0.7 %.",
   serious, "Half-supply slicer before each averager.", "avg_pct beside high_pct: up to 0.65 %
   apart at ss_cold (9b5ce86). Open (review_r6_average)."
   R7, "A 30 to 35 dB OTA held 0.4 V from balance leaves 0.4 to 0.8 % of error.", serious,
   "Control law centred on the OTA's balance point, 40 dB or more.", "dcc_ota rows; the settled
   vc lie 0.3 to 0.37 V from balance (J2). Open."
   R8, "Whole-chain and phase runs take 41 to 73 minutes on 8 cores.", serious, "en-low start, a
   fast loop, a budget per run.", "CPU table; see J7. make step-size met at cf3dd56."
   R9, "10 to 14 ohm switches cost 5.6 mW of drive.", serious, "45 ohm switches.", "power row,
   16.45 mW at tt (54e0750). Closed."
   R10, "A TIA loop gain near 1 at the IF turns 5 % GBW mismatch into 1.3 degrees.", serious,
   "Loop gain 10 or more at 5 MHz.", "tia_pair rows and irr, 36.29 dB worst (54e0750). Closed."
   R11, "S11 left out the DC block (-7.4 dB with 10 pF).", minor, "20 pF, bottom plate on the
   pad side.", "s11 row. Closed."
   R12, "A 2xLO that stops with en high runs every integrator to a rail.", minor, "Datasheet rule:
   en low across any 2xLO gap; the clock-present hold (H4 to H6) replaces it.", "make late-lo on
   the first cut. Open until the hold is built (review_h4_h6_clock_hold)."
   C1, "Mismatch moved the phases (4.2 degrees of centre error at tt) and no row looked.",
   fatal, "The starved stage carries only the trim beside a fixed path sized for matching.",
   "mismatch rows at tt and ss_cold met: 24.54 to 25.99 %, -1.58 to +1.15 degrees (sign-off run at
   333af50). The paths now have fast fixed edges, and the centre error's standard deviation at
   ss_cold is 0.69 degree and the high times' 0.33 % against 0.6 and 0.2 (review_margins). Open."
   C2, "The loop rang (damping near 0.08 at ss_cold).", serious, "Faster integrator with a zero,
   larger OTA pair.", "make long-run at ad8d23c: ss_cold moved 0.43 % from 300 ns to 1 us. Open
   (review_c2_long_run, J6)."
   C3, "Integrators released at en left vc 0.6 V from its preset.", serious, "One delayed
   release of averagers and integrators.", "vc_start_v, vc_move_v and vc_min_v in the phase and
   rx posts. Fixed with J1: no vc moves 50 mV before release. Closed."
   C4, "Rows were read while the loop rang.", serious, "rx's window at 300 ns below 1.7 V and
   250 ns above.", "make late-window, met at 0918fb5; the loop still moves in the window (J6)."
   C5, "The TIA kept a second state with every node at VDD.", fatal, "A start-up clamp in
   tia_amp.", "tia_recovery row, 49.86 to 92.28 ns (54e0750). Closed."
   C6, "The gain sat 2 dB low and followed the supply (18.8 dB).", fatal, "63 um switches
   behind a 21 ohm floor, Rf retuned.", "gain rows 23.25 to 24.42 dB, crossed supplies 22.39 to
   25.03 dB (54e0750). Closed."
   C7, "A second rise of en put all four gates high for 2.4 to 3.5 ns.", serious, "enretime
   starts phasegen a divider cycle after en.", "make en-toggle at e50e72e: 1.6 and 14.0 ps at tt
   and ss_cold. Open (review_e4_overlap)."
   C8, "A gate driver at P/N 2 rose twice as slowly as it fell.", serious, "P/N 3 in both
   stages.", "As R6."
   C9, "The clkbuf input reached 2.73 V (1 V clock) while en was low.", serious, "n1 held at
   half supply, both input stages cut.", "make clkbuf-idle at e2c6fd2: 1.76 to 2.05 V; not
   rerun on the servo design."
   C10, "The CMFB pair had 1 to 13 mV of headroom at ff_hot.", minor, "Low-Vt CMFB diodes and
   wider loads.", "tia_ac cmfb_pair_mv: 100 mV at ff_hot_1v62 (0851320). Closed."
   C11, "A whole-chain run cost 380 CPU s and the offset sets dominated CI.", serious, "KLU, the
   short phase bench, one set of mismatch runs, cpu_s in every deck.", "See J7."
   C12, "One TIA per IRR sample cancelled the I and Q TIA mismatch.", serious, "tia_pair with
   two TIAs, each its own draw.", "mismatch_tia rows met (54e0750); phase -0.464 degrees against 0.5. Closed."
   D1, "The sign-off did not fit 30 minutes with 40 mismatch sets.", serious, "Sets made once,
   merged fingers, short checks for faults.", "See J7."
   D2, "A release of the integrators alone left the averagers 0.23 to 0.41 V from the tap.",
   serious, "Tap string always on; both OTA inputs on a start string until release.", "No tap
   kick left (J1). Closed."
   D3, "A slope spread of four times left the loop slow at its shallowest corner.", serious,
   "Not met; no third averager section.", "lo_openloop at f8b3335: -6.0 to -41.2 %/V, 6.8 times.
   Open (review_d3_slope_spread)."
   D4, "An asynchronous en gave a first pulse of any length.", minor, "enretime.", "First pulses
   whole; the overlap left is E4's."
   D5, "No bench entered the TIA's all-VDD state.", minor, "tia_start.", "tia_recovery row.
   Closed."
   S1, "With en low nothing set the TIA's nodes.", fatal, "As C5.", "tia_recovery row, make
   stuck-start at e2c6fd2. Closed."
   S2, "One TIA for I and Q read 33.2 dB against a true 28.8 dB.", serious, "As C12.", "Closed."
   E1, "phase_short returned the baseband to a 33 kohm tap and read 0.2 % low.", serious, "A
   stand-in string of its own at VDD/4 behind 400 ohm.", "make short-vs-chain at 104a720, within
   0.04 %. rx starts from a different baseband (K4)."
   E2, "The dcc OTA gave 36 to 39 dB near balance and 3 to 25 dB at 1.105 V.", serious, "Tap at
   0.45 VDD, L = 4 um pair and loads.", "dcc_ota rows: ff_cold, ff_hot and 1.105 V sit at stale
   points (J5). Open."
   E3, "The loop is released while phasegen's legs settle, and ss_cold undershoots.", serious,
   "Leg caps and a floor current; the release timing is J1.", "startup row; see J1 and J2."
   E4, "The first enable at ss_cold put two gates high for 120 ps.", minor, "enretime; the
   overlap left is the pre-release width.", "gate_overlap row: 55.87 ps at ss_cold, 0.96 GHz
   (rx). Open (J2)."
   E5, "make run failed on a fresh clone.", serious, "make run builds its venv and the
   extraction.", "A fresh clone of 0504cf7 timed out under load (30 minutes); rx_mid now has 60."
   E6, "CI took 3614 s at d3cd983.", serious, "Sets made once, faults on short benches.", "See
   J7."
   E7, "ff_cold gave S11 -7.54 dB with Rin 22.5 ohm.", serious, "63 um switches, 21 ohm floor.",
   "s11 row -8.75 dB worst (54e0750). Met; the design's -9 dB is missed at ff_cold."
   E8, "ss_hot ran out of widening range (19.69 %).", fatal, "Faster NAND, supply-divider
   reference with low-Vt steering.", "high_time rows (54e0750). Closed."
   G1, "At ss_cold a pulse's width follows its window 2.1 to 2.3 times.", fatal, "Every path node
   at its rail within its pulse.", "window_step at ss_cold, 0.96 GHz (59fcf0e): 1.32 to 1.47
   against 1.2; irr 36.29 dB (54e0750). In part; make window-step at 4ce17ec misses (J4)."
   G2, "The clock path held only near a 1 V square; at 0.5 V one gate stayed high.", serious, "A
   stated range, low-Vt input stages, the servo, the clock-present hold.", "Range rows on the
   phase bench in CI. The sensitivity and a bench below it are not built."
   G3, "The irr row went back onto the pending list after a change missed it.", serious, "A
   change that misses a met row does not land.", "irr met and off the list (54e0750). Closed."
   G4, "dcc_ota, tia_ac and tia_pair took an ideal 20 uA.", minor, "Bias from the bias cell.",
   "Closed (258ed42)."
   G5, "The loop still moved when the ss_cold sets were read.", minor, "Remove the slow tail,
   overshoot under 15 %.", "As J6."
   G6, "The documents drifted from the design.", minor, "Figures from one named run.", "README,
   datasheet and results from one run; no generator for the README's narrative. Open."
   H1, "Making x settle in the pulse removes ss_cold's narrowing (7 % of the period).", fatal,
   "Trim sets only the crossing, a restoring stage takes the node to its rail.", "window_step at
   ss_cold, 0.96 GHz only. In part (J4)."
   H2, "The 0.35 x 9.8 um averager units spread each duty by 0.22 %.", serious, "Units of about
   70 um2.", "Not merged: the larger units left ss_cold unsettled. Open
   (review_h2_averager_units)."
   H3, "A 48 or 52 % 2xLO needs 1 % more trim than ff_cold has.", serious, "clkbuf duty
   servo.", "Range rows at ss_cold and ff_cold, 48 and 52 %, in CI."
   H4, "A held vc drifts to the OTA's mirror voltage within about 1 us.", serious, "Open the
   integrator from its OTA.", "Gap bench not built. Open (review_h4_h6_clock_hold)."
   H5, "Gating through phasegen's enable grounds vref and vbias for 25 to 50 ns.", serious, "Gate
   x or y only.", "Not built. Open."
   H6, "The first ck high after en lasts 1.82 ns at ss_cold.", minor, "Blank the detector until
   phasegen starts.", "Not built. Open."
   H7, "The range rows add phase runs to a spent budget.", minor, "Seven phase runs.", "See J7."
   J1, "dcc is released as its OTA tails come on: the tap is kicked 92 mV at ff_hot and every vc
   slews from 0.83 to 1.39 V.", serious, "Release by a count of divider cycles, avg held firmly
   to the tap.", "Both OTA inputs clamped to a start string and the OTA's output on its own mirror
   until an RC release of 22 to 44 ns: no vc moves 50 mV before release (recorded runs, 'Duty loop
   with a clamped start'). The count (wip23-dcc) is not on main. Open for K1."
   J2, "At ss_cold the pulses before release overlap for 55 ps, and the settled vc lie 0.3 to
   0.37 V from the OTA's balance.", serious, "Narrow-side preset; settled vc within 0.15 V of
   balance.", "gate_overlap row met with a fast bias, a counted hold and a pnp preset on the
   narrow side: 7.61 ps worst (rx, sign-off run at 333af50). With the paths' fast fixed edges
   ss_cold settles at 0.69 to 0.94 V, still up to 0.25 V above the OTA's balance, with 0.15 to
   0.17 % of averaged error at 0.96 GHz (review_j2_balance). Open."
   J3, "The servo leaves its preset before release and rings 120 % at ff_hot.", serious,
   "Averagers tied and vctl held until a counted release, a zero on xcint.", "Tried (wip23-clk):
   met on the schematic; the drawn counter misses edges at ss_cold and releases at 138 ns. On main
   the servo starts balanced (averagers tied until its RC release) and its preset holds while en
   is low; the count is not built (L7). Open."
   J4, "window_step saw only nd, x and y; ms reached 2.18 V on 1.98 V at ff_hot.", serious,
   "Probe every path node, no node 0.1 V beyond a rail.", "make window-step on the rail-held path
   (b3050ac) with a forced window step: ms is gone and every pulse node reaches its rail, but mu
   is 102 to 106 mV beyond VDD at ff_cold and the ratio reads 1.58 to 2.02 at ss_cold and 1.21 to
   1.26 at ss_hot, 0.96 GHz. A smaller leg switch (branch wip28-path2) fixes mu but redraws the
   mismatch sets and misses the centre-error row, so it did not land (review_g1_window_step). Open."
   J5, "Netlists and comments misstate the evidence (clkbuf's loads, clock_path's NANDs, release
   times).", minor, "Drawn blocks lose their loads, clock_path as drawn, comments corrected.",
   "clock_path has phasegen's NANDs and the extracted line loads; dcc's release comment gives its
   runs. The OTA rows' points no longer span the settled vc at ff_cold (1.04 to 1.11 V on rx in
   the sign-off run at 87c25dc, the row at 0.77 and 0.90 V) and ff_hot (0.75 to 0.84 V, the row at
   0.55 and 0.70 V), although dcc_ota reads 41.10 and 41.14 dB at their upper ends (schematic).
   The ``cw_`` lines of the drawn cells are not changed. Open."
   J6, "Every row is read on a loop still moving 300 ns after en.", serious, "Stationary by
   100 ns; every phase bench prints its moves and fails an unsettled run.", "rx and phase print
   high_move_pct and stationary_ns, and rx fits out a linear drift; the loop is not stationary
   by 100 ns. A reltol 1e-4 reference reads 170 ns (tt) and 230 ns (ss_cold), where the
   defaults' error (0.15 %, 0.6 degrees) is above the 0.05 % band. Open."
   J7, "The sign-off costs 782 CPU minutes, and three groups of runs repeat one point.",
   serious, "Shared benches, shorter windows, 8 ngspice at most.", "The lock reads shared rows,
   the model bench is gone, make signoff runs 8 ngspice at most. The CPU table gives the rest."
   K1, "A dcc release gated on the crossings can fire at once or never.", fatal, "Counts of
   divider cycles, reset while en is low.", "Both counts tried, neither on main (J1, J3). Open."
   K2, "One loop speed cannot be stationary by 100 ns inside the ripple bound.", serious, "A
   two-speed loop.", "Not built. Open."
   K3, "One preset cannot put every phase within 1 %, and a preset inside 24 to 26 % hides a dead
   loop.", serious, "Narrow-side preset, the loop's own start printed and held by a row.",
   "release_ns, vc_move_v and stationary_ns printed; row loop_release (15 to 60 ns) on rx, which
   make release-held misses. No row holds the stationary time yet (J6). Open."
   K4, "On rx the baseband starts at ground, 80 mV low 100 ns after en.", serious, "TIAs hold the
   baseband at vcm while en is low.", "Holds on main with the clamped start (range_duty at ff_cold and 52 %: +0.68 degrees,
   recorded runs): within 5 mV from 52 ns at tt on rx_mid (wip23-tia), 78 mV low at ss_cold from
   the DC block's floating side. rx against phase_short not run. Open."
   K5, "The budget did not add up; 340 CPU minutes is the bottom-up figure.", serious, "The
   bottom-up table, side by side on one machine.", "CPU table. Open."
   L4, "Every switch-gate edge is solved at the 20 ps maximum step, and the irr sets move by 4 to
   8 dB between settings.", serious, "Cubic crossings; the sign-off's setting checked against a
   reltol 1e-4 reference within 0.05 % and 0.1 degree.", "The measurement package's crossings
   are cubic, with tests of known edges. make tolerance-check's parts on the rail-held path still
   miss: high times within 0.117 %, the centre error at ss_cold 1.07 degree off, and set 20's
   centre error at -2.47 degrees at the reference, past the mismatch row that the sign-off's
   setting meets. The cause is phasegen's s1 ramp taken in 20 ps steps (design notes, 'The
   trailing trim's ramp at the maximum step'). A 10 ps step leaves one miss of 0.106 degree at
   1.4 times the iterations but misses the mismatch centre-error row, so it is not taken
   (review_l4_tolerance). Open."
   L6, "lo1's width alternates pulse to pulse between 24.7 and 25.2 % at tt, from ms charged to
   1.99 V on 1.8 V.", serious, "Every path node starts each cycle from its rail; the spread of
   single high times held at 0.02 % on rx.", "The series device of the trailing leg is gone and a
   keeper holds x (b3050ac): spread 0.003 % on phase_short at tt against 0.209 %. With the fast
   fixed edges the row gate_spread misses at 8 of 10 points on rx (0.089 % worst, ff_cold at 0.96
   GHz, sign-off run at 333af50; 4 points and 0.049 % before), alternate pulses differ there, and
   the leading leg's mu falls to 1.09 V between pulses. Open."
   L7, "An en toggle at ss_cold runs ck to 55.6 % and div2's qb peaks at 1.41 V.", serious,
   "Servo preset held while en is low, released by a count; the toggle run repeated.", "make
   en-toggle (098a02b): vctl within 5 mV of its preset 10.5 ns after en falls, the divider at its
   rails at every corner run. The ff_cold run finishes since the bias cell's ng clamp is the
   narrowest device (12.41 ps, c5fd973). The overlap after the second rise at ss_cold reads 40.19
   ps before the counted hold. With it toggle_overlap is met at ss_cold, 7.18 ps (sign-off run at
   333af50). tt, ss_hot, ff_hot and ff_cold were not rerun on it (review_l7_toggle). Open."
