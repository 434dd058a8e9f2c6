Design review
=============

The plan was reviewed once before any circuit was designed. Each finding below is a case that
was worked through the plan and failed, with the fix that went into the design and the run that
now covers it. Runs named as make targets are recorded in the section on recorded runs below,
failures too. Where a covering test does not exist yet, the table says "not yet".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The match cannot come from the Miller TIA's Rf/(1+A), which is mostly reactive at the
       5 MHz IF. At tt and 0.96 GHz, Rf of 1.6 to 2.2 kohm gives S11 of -4.4 to -7.5 dB.
     - fatal
     - Switches sized for Rsw of about 45 ohm with vcm near 0.45 V, and TIA loop gain of 10 or
       more at 5 MHz at ss_cold. Fallback: 230 ohm in series with each TIA input.
     - rx s11_db and gain_db at every corner and both LO ends (met); ``make ron`` (42 to 51 ohm
       over the corners); ``make tia-bias`` (TIA bias x0.7 and x1.3, S11 moves under 0.5 dB).
   * - R2
     - The offset noise gain is about 5 to 10, because each TIA input sees 4(Rs + Rsw) at DC.
       10 mV of input offset gives 52 to 106 mV.
     - serious
     - Noise gain budgeted at about 5, TIA input offset under 5 mV worst of 20, LO feedthrough
       under 15 mV, tia_ac driven from 4(Rs + Rsw).
     - offset row, 20 seeds (met); ``make offset-step`` (5 mV in series with one I input,
       output change against 1 + Rf/(4(Rs + Rsw)) within 10 %): fails, the noise gain is 3.6
       against 5.2.
   * - R3
     - Moving one edge of each pulse turns 2xLO duty error and AND pin skew into I/Q phase
       error, about 5 degrees and an IRR near 27 dB in all.
     - serious
     - Centre-keeping trim: vc_k moves both edges by equal and opposite amounts, and every path
       takes its leading edge from the same AND pin.
     - ``make duty-skew`` (phase bench at ss_cold and ff_hot, 0.96 GHz, 2xLO at 48 % and 52 %,
       I/Q centre error under 0.5 degrees): met at ff_hot, fails at ss_cold (-1.33 degrees at
       48 %). On the extracted core at 13dce48: ff_hot -0.39 and 0.35 degrees (met), ss_cold
       -1.93 and 0.86 degrees (fails; at 48 % lo2 runs out of narrowing range). irr row, worst
       of 20: not yet (needs the model).
   * - R4
     - With en high at the DC operating point nothing toggles, integrators rail, latches may sit
       metastable and settling from there is bounded by no row.
     - serious
     - Defined power-down state (ck low, ckb high, div2 held, integrators and averagers preset).
       Every whole-chain and phase bench starts with en low and raises it at 5 ns.
     - ``make late-window`` (rx_mid against a window 200 ns later, within 0.05 dB): met at tt
       and ff_hot, fails at ss_cold (0.13 dB); no run log shows a transient operating point.
       On the extracted core, with rx opening at 450 ns below 1.7 V: met at all three corners
       (C4).
   * - R5
     - The loop is slowest at ss_cold and 0.7 GHz; sized at tt it needs about 500 ns.
     - serious
     - Loop sized at ss_cold and 0.7 GHz, open-loop duty 23 to 27 %, a zero in each integrator,
       averagers preset to the VDD/4 tap.
     - startup row at every corner and both LO ends (fails at ss_cold, 0.96 GHz: 357 ns);
       ``make preset-span`` (preset at 0.29 V and 1.00 V, ss_cold, 0.7 GHz: 187 and 169 ns).
   * - R6
     - The switch gate's C-V curve bends the edges, so the gate's average differs from its high
       time at half supply by up to 0.7 %.
     - serious
     - Each averager is fed from a half-supply slicer at the gate; the phase bench prints the
       average beside high_pct.
     - phase bench (avg_pct beside high_pct) on the schematic: they differ by 0.1 to 0.65 %
       with the slicer's trip point lowered (by up to 1.1 % before), against the 0.3 % asked.
       On the extracted core (sign-off run at f584e4f): 0.04 to 0.27 % at seven of the ten
       points, 0.32, 0.34 and 0.41 % at ff_hot, ss_cold and ff_hot_1v62 at 0.96 GHz. Open.
   * - R7
     - A 5T OTA with 30 to 35 dB of gain, held 0.4 V from its balance point, leaves 0.4 to 0.8 %
       of duty error.
     - serious
     - Control law centred on the OTA's balance point (phasegen's steering reference is a
       replica of the OTA load), OTA gain 40 dB or more.
     - phase bench prints vc_v and avg_err_mv; high_time row at every corner and LO end.
   * - R8
     - CPU time of all whole-chain and phase runs comes to 41 to 73 minutes on 8 cores.
     - serious
     - en-low start, a fast loop, a CPU budget per run, the start-up row sharing the phase
       bench.
     - per-bench analysis times (sim_s, printed by every whole-chain bench); ``make step-size``
       (rx_mid at 2, 5 and 20 ps maximum step, within 0.05 dB): 5 and 20 ps agree within
       0.005 dB on the first cut; on the second cut (cf3dd56) 2 and 5 ps agree within
       0.002 dB (met), and 20 ps reads the gains up to 0.03 dB low.
   * - R9
     - Gate drive for 10 to 14 ohm switches takes 5.6 mW, leaving the total at the 18 mW limit.
     - serious
     - 45 ohm switches keep the drive within 3.5 mW.
     - power row (rx power_mw at tt, 0.96 GHz).
   * - R10
     - With a TIA loop gain near 1 at the IF, a 5 % GBW mismatch between the I and Q TIAs costs
       1.3 degrees and 0.2 dB.
     - serious
     - Loop gain of 10 or more at 5 MHz.
     - tia_ac prints lg5_db; irr row: not yet (needs the model).
   * - R11
     - S11 left out the DC block: 10 pF at 0.7 GHz with Rin of 35 ohm gives -7.4 dB.
     - minor
     - DC block of 20 pF, its bottom plate on the pad side.
     - rx s11_db.
   * - R12
     - If the 2xLO stops or starts late with en high, every integrator runs to a rail.
     - minor
     - Datasheet rule: the 2xLO runs before en rises, and en stays low across LO gaps.
     - ``make late-lo`` (lo2x starting 200 ns after en at tt: settled 382 to 387 ns after
       en).

Review of the first cut
-----------------------

The first transistor-level cut was reviewed from its netlists, its benches and fresh single-bench
runs (schematic, kit mismatch where named). Each finding below was fixed in the circuit or the
bench where the table says so. Figures are schematic unless marked extracted, and each names its
bench, corner and commit. "Open" means the fix is not done or the check still fails, and the
item is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Mismatch moved the phases and no row looked. Over 20 kit samples at tt the I/Q centre
       error had a standard deviation of 4.2 degrees and the high times spread from 23.0 to
       29.3 %, so the worst sample alone limited IRR to 22.5 dB.
     - fatal
     - The starved stage now carries only the trim, beside a fixed inverter that sets half of
       each edge. The fixed devices got long channels, because the kit's nfet spread grows
       steeply below 2 um (a 0.5/0.15 pull-down alone gave 1.8 degrees). Mirror diodes match
       one starving finger.
     - Project rows mismatch_high_time and mismatch_centre_error on irr_est (phase_short, 20
       sets at tt and ss_cold). phase_short at d398489: tt meets them (0.54 degree standard
       deviation, -0.76 to 1.16 degrees, 24.34 to 25.22 %); ss_cold fails (-4.1 to 2.7
       degrees, 21.8 to 27.3 %, 3 sets unsettled), because clkbuf's first two stages set the
       ck duty spread there. With the input stages resized, irr_est at 4bb18b6 gives ss_cold
       23.56 to 26.02 % and -2.17 to 3.21 degrees (2 high times and 2 centre errors
       outside). With the new trim stage as well (make test at 806c0f0) tt meets both rows
       (24.20 to 25.13 %, -1.11 to 0.88 degrees, standard deviation 0.49) and ss_cold gives
       24.41 to 26.26 % and -2.63 to 2.25 degrees (3 of 80 high times and 5 of 20 centre
       errors outside). On the extracted core (irr_est, signoff sim at 13dce48, with the
       ss_cold sets run for the whole 300 ns start-up limit) ss_cold gives 24.88 to 26.72 %
       and -2.07 to 1.29 degrees (standard deviation 0.97): 6 of 80 high times, all of them
       lo2, and 1 of 20 centre errors outside, with 7 sets not settled in 300 ns. Open.
   * - C2
     - The duty loop rang with a damping factor near 0.08 at ss_cold and never settled at ss
       and 1.98 V.
     - serious
     - Faster integrator (0.35 pF with a 57 kohm zero), larger OTA pair, a single slicer
       driver.
     - phase_short at five corners and both LO ends at 806c0f0 (schematic): settled in 28 to
       78 ns at all ten points. Runs to 1 us at 0.96 GHz on the new trim stage (schematic):
       ss_cold overshoots about 5 % and holds within 0.02 % from 420 ns to 1 us (met), but tt
       still creeps by 0.09 % (fails 0.05 %), because vc settles near the wide end where the
       slope is shallow. On the extracted core (sign-off run at f584e4f) the ten points
       settle in 35 to 233 ns, the longest at ss_cold and 0.96 GHz, and ``make long-run`` at
       686aa6c moves each phase by 0.004 to 0.150 % between 300 ns and 1 us, within 0.05 %
       at four of the ten points. Open.
   * - C3
     - The integrators were released at en, 15 to 25 ns before the first pulse reached the
       averagers, and vc left its preset by 0.6 V.
     - serious
     - One delayed enable (about 20 ns) releases averagers and integrators together.
     - phase post prints vc_start_v, vc_min_v and vc_max_v; at 75d1c47 the least vc after en
       is 0.41 to 0.66 V in nine of the ten corner and LO-end runs, and falls to 0.06 V at
       ss_cold_1v98 and 0.96 GHz, where the trim range runs out (C2).
   * - C4
     - Rows were read while the loop still rang (ss_cold, 0.96 GHz: 25.69 % at 420 ns and
       25.38 % at 1 us).
     - serious
     - Loop settling cut to under 90 ns where it settles, against whole-chain windows that
       open at 250 ns.
     - ``make late-window`` (rx_mid, extracted lo_core, each corner's window against one
       200 ns later): at 13dce48 tt agreed within 0.017 dB, but ss_cold differed by up to
       0.12 dB, because the drawn core's loop was still settling at 250 ns. rx now opens at
       450 ns below 1.7 V, and the rerun gives tt 0.017 dB, ss_cold 0.006 dB and ff_hot
       0.007 dB, inside 0.05 dB.
   * - C5
     - The TIA had a second stable state with every node at VDD, which the whole chain kept
       for 1 us (gain -108 dB).
     - fatal
     - A start-up clamp in tia_amp grounds both inputs while the output common mode is within
       about 0.9 V of VDD, and both inputs are clamped low while en is low. tia_ac's source is
       open for the common mode.
     - Project row tia_recovery (tia_start, every node at VDD and the latched state, five
       corners): 80.6 to 92.8 ns at 0851320. ``make stuck-start`` at 9583fce, before the
       fix: tt stayed dead (gain -43 dB, recovered 0). At e2c6fd2, on the extracted core, the
       chain recovers from every baseband node at VDD in 92 to 97 ns at tt and 150 to 166 ns
       at ss_cold.
   * - C6
     - The gain sat 2 dB under its centre and followed the supply: 18.8 dB at ff_hot_1v62.
     - fatal
     - Switches widened to 31.5 um (32 ohm at tt), Rf in poly at 1.73 kohm, so that the
       ff_hot_1v62 and ss_cold_1v98 ends keep equal margins.
     - gain and s11 rows at five corners, sign-off run at f584e4f on the extracted core:
       21.38 dB (ff_hot_1v62, 0.96 GHz) to 25.55 dB (ss_cold_1v98, 0.7 GHz), 23.68 to
       23.69 dB at tt and 0.9 GHz, S11 -9.81 dB or better.
   * - C7
     - A second rise of en with the 2xLO running put all four gates high together for 2.4 to
       3.5 ns.
     - serious
     - en retimed to the 2xLO inside clkbuf: tried and not kept, because one of 12 samples
       never started at ss_cold.
     - ``make en-toggle`` at 75d1c47 (tt, 0.96 GHz, no retiming): settled 38 ns after the
       second rise, but two gates overlap for up to 20 ps. Open.
   * - C8
     - The gate driver's P/N of 2 made the gates rise twice as slowly as they fall, and
       adjacent phases overlapped.
     - serious
     - Gate driver at P/N 3 in both stages, sized 1.4 times for the wider switch; slicer back
       at half supply with one driver.
     - phase post avg_pct beside high_pct: with the slicer nfet at 1.35 um, 0.01 to 0.28 %
       apart at nine of the ten points and 0.34 % at ff_hot_1v62 and 0.96 GHz, against 0.3 %
       (phase_short, schematic, new trim stage). Open (review_r6_average).
   * - C9
     - The clkbuf input rose to 2.73 V (1 V clock) and 3.47 V (1.8 V clock) while en was low.
     - serious
     - While en is low a 200 kohm divider holds n1, and with it the input, at half supply,
       and both input stages are cut at both rails.
     - ``make clkbuf-idle`` at e2c6fd2 (every corner, 1.8 V clock, clkbuf in its finger
       form): input peak 1.76 to 2.05 V, each under VDD + 0.3 V (closest at ss_cold, 1.87 V
       against 1.92 V), 5.7 to 11.5 uA from the supply.
   * - C10
     - The CMFB pair had 1 to 13 mV of Vds above Vdsat at ff_hot.
     - minor
     - Low-Vt CMFB diodes and first-stage loads, 1.5 times wider.
     - tia_ac prints cmfb_pair_mv: 100 mV at ff_hot_1v62 and 226 mV at ff_hot (0851320),
       against -63 mV before at ff_hot_1v62.
   * - C11
     - A whole-chain run cost about 380 CPU seconds and the offset samples dominated a
       34 minute CI.
     - serious
     - KLU in every transient deck, the rows' phase bench on phase_short, the mismatch sets
       made once in irr_est, and every deck prints its own user CPU time (cpu_s).
     - The CPU time table (doc/cpu_time.rst) and the CI wall time: a whole-chain run costs
       150 CPU seconds on average at 4c1d35d, and CI 16.5 minutes.
   * - C12
     - The IRR row took one TIA per sample, so the I and Q TIA mismatch cancelled.
     - serious
     - tia_pair holds two TIAs, each with its own draw of Rf, Cf and the amplifier, and
       irr_est takes its ratio and phase for each set. Rf stays in poly, whose mismatch the
       kit models, at 106 um2.
     - tia_pair, 20 sets at 54988d6: tt -0.046 to 0.024 dB and -0.32 to 0.33 degrees, ss_cold
       -0.040 to 0.022 dB and -0.39 to 0.40 degrees, against 0.1 dB and 0.5 degrees. The
       model's irr row is not built yet.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The sign-off did not fit 30 minutes at five corners with 40 mismatch sets.
     - serious
     - Mismatch sets made once (irr_est), the rows' phase bench on phase_short, faults aimed
       at short checks, and the extraction's parallel fingers merged back into one instance
       each (layout/merge_fingers.py), a third of the CPU time for the same figures.
     - CI wall time and the CPU table: at 4c1d35d, with every row that holds lo_core on its
       merged extraction and the ss_cold mismatch sets run for 300 ns, ``make test`` took
       16.5 minutes on 8 cores (``bash .ci/run`` on a clean clone), 112 CPU minutes in all,
       of which the 80 irr_est runs take 35. Met.
   * - D2
     - A delayed release of the integrators alone left the averagers 0.23 to 0.41 V from the
       tap.
     - serious
     - The VDD/4 string is always on (about 60 uA, four times the planned current, because a
       higher string impedance recovered too slowly from the start-up kick), and the second
       averager node is held at the live tap until the common release.
     - vc_min_v and vc_max_v in the phase post at every corner; preset 0.15 V on the narrow
       side.
   * - D3
     - A slope spread of four times over the corners left the loop too slow at its shallowest
       corner.
     - serious
     - Not met: lo_openloop at 75d1c47 gave -4.25 %/V (ss_cold_1v98, 0.7 GHz) to -16 %/V
       (ss_cold, 0.96 GHz), 3.8 times, against 2.5. With the low-Vt leg mirrors it reads
       -5.0 to -28 %/V at four points, 5.7 times, though lo_openloop opens its window 25 ns
       after en while the widths at a fixed vc still settle, and a settled sweep gave about
       -10 %/V at ss_cold. No third averager section was added.
     - ``lo_openloop`` slope at every corner and LO end; startup row. Open.
   * - D4
     - An asynchronous en gave a first pulse of any length.
     - minor
     - Retiming not kept (see C7).
     - ``make en-toggle``. Open.
   * - D5
     - No bench entered the TIA's all-VDD state.
     - minor
     - tia_start starts one cell from every node at VDD and one from the latched state.
     - tia_recovery row at every corner.

Second review of the plan
-------------------------

Two cases came from a second reading of the plan and the specification, without simulation.
Both held, and both are the same faults as C5 and C12.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With en low nothing set the TIA's nodes, and leakage through Rf could leave inputs and
       outputs at VDD, where the PMOS pair has no drive and the CMFB nothing to steer. Every
       bench started from one computed en-low operating point, so no row could see it.
     - fatal
     - As C5: inputs and outputs clamped low while en is low, and a start-up clamp that acts
       with the input pair cut off.
     - tia_recovery row (tia_start) at every corner; ``make stuck-start`` at tt and ss_cold
       (at e2c6fd2, extracted core: recovered in 92 to 97 and 150 to 166 ns).
   * - S2
     - The IRR sample used one TIA for I and Q, so a 0.5 dB Rf and Cf mismatch with 2.5
       degrees of LO error read 33.2 dB against a true 28.8 dB.
     - serious
     - As C12: two TIAs with their own draws, each one's transimpedance at 5 MHz kept for its
       own channel.
     - mismatch_tia_ratio and mismatch_tia_phase rows, irr_transistor_estimate; the model's
       irr row is not built yet.

Review of the drawn core
------------------------

The landed design (lo_core drawn and extracted, every row on its extraction) was read again from
its netlists, the sign-off run's waveforms and single-bench runs at d3cd983, including points
of the operating range that no corner held. The corners then paired slow process with cold and
fast with heat. The sign-off's corners are now tt, ss_cold, ss_hot, ff_cold and ff_hot, and
the crossed supply pairs (ss at 1.98 V and -40 C, ff at 1.62 V and 85 C) are rows of the
project's own. Figures below are on the extracted lo_core with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - phase_short returned each baseband node to bias's vcm tap, about 33 kohm into 80 pF, so
       the baseband sat near ground and the switch gates saw a different C-V step. At 0.96 GHz
       the rows' high times read 0.17 to 0.21 % low at tt against the whole chain.
     - serious
     - Each baseband node goes through the kit's 400 ohm resistor (w=1.41 l=0.54, as the
       deck now states) to a VDD/4 string of the stand-in's own (about 800 ohm Thevenin), on
       which the operating point puts it before en rises.
     - ``make short-vs-chain`` at 104a720: high times within 0.002 % at tt, 0.037 % at
       ss_cold and 0.000 % at ss_hot of the whole chain; settled 1.0 and 18.7 ns sooner at tt
       and ss_cold, and not settled on either bench at ss_hot (recorded runs).
   * - E2
     - The dcc OTA's gain is short: 36.4 to 39.2 dB at vc = 0.7 V, near its balance point, and
       3.3 dB (ss_hot) to 24.9 dB (ss_cold) at vc = 1.105 V, where lo2 settles at ss_cold.
     - serious
     - Partly fixed. The trim of f8b3335 (a 4 um NAND stack, 7 um pull-ups, div2's output
       stage 1.5 times, a steering reference at 0.36 of the supply with both steering sides
       low-Vt) holds the settled vc at 0.54 to 1.27 V over the corners instead of 0.13 to
       1.16 V. The OTA's tap moved from VDD/4 to 0.45 of the supply, with a pull-up on each
       averager so that a 25 % pulse still averages to it, and its pair and loads got L = 4 um.
       It now gives 40.4 to 41.9 dB over the settled range at tt, ss_cold and ss_hot, but
       36.2 and 38.0 dB at the top of that range at ff_hot and ff_cold, where the reference
       moves the settled vc up with the supply (design notes, 'Settled vc outside the OTA's
       range when hot and cold').
     - dcc_ota bench, the dcc_ota_gain row at 1.105 V and a row for each corner's own settled
       range (sign-off run at 9b5ce86): met at tt, ss_cold and ss_hot; ff_cold (38.04 dB),
       ff_hot (36.20 dB) and the 1.105 V row (31.6 dB at ss_hot) on the pending list.
   * - E3
     - The loop is released while phasegen's leg gates still settle (ss_cold, 0.96 GHz: gp0
       at 1.29 V against a final 0.64 V), so the phases fall to 18 to 23 %, then overshoot,
       and ss_cold settles in 207 ns. Mismatch sets at ss_cold do not all settle in 300 ns.
     - serious
     - Partly fixed. Leg gate caps of 4 x 4 um and a 2.5 uA floor under the widening leg's
       diode took the slow drift of gp0 out. On the trim of f8b3335 the preset lies on the
       narrow side at ss_hot, but the pulses before release are still as wide as the trim gives
       at the preset, because phasegen's bias comes up after its first pulses, and at ss_cold
       the loop undershoots to vc 0.49 V and then creeps to its final vc with a time constant
       of about 60 ns. A start-up order that holds the pulses until the bias has settled
       (branch wip8-start, merged onto f8b3335 as wip9-merge) removes the early pulses, but on
       this trim it leaves ss_cold at 245 ns and 24.34 % at the end of the run, so it is not in
       the sign-off (design notes).
     - startup row, 35 to 214 ns in the sign-off run at 9b5ce86 (ss_cold, 0.96 GHz, the
       slowest; the design's 200 ns target is on the pending list); at ss_cold 19 of the 20
       mismatch sets settle within 300 ns, and the irr and centre-error rows miss there (28.56
       dB, -4.81 degrees), on the pending list.
   * - E4
     - The first enable at ss_cold leaves two gates above half supply together for 120 ps
       (lo0's first pulse 131 % of the LO period), and a second rise of en at tt for 20 ps.
     - minor
     - enretime holds phasegen until the divider has run a cycle, clocked from i and q with
       dummy gates on ib and qb, and en still stops phasegen through one gate. The first
       pulses are clean. The overlap now comes from the pulses before release (E3), so the
       gate_overlap row (15 ps, every corner and LO end) misses.
     - gate_overlap row: 0 to 71.8 ps in the sign-off run at 9b5ce86, 8 of 10 points outside,
       on the pending list; ``make en-toggle`` at tt and ss_cold (recorded runs, e50e72e).
   * - E5
     - ``make run`` failed on a fresh clone, because the rows need the drawn core and gdstk.
     - serious
     - ``make run`` builds a venv of the project's own from requirements.txt, draws and
       extracts lo_core, then runs the whole chain at tt.
     - A fresh clone of cf217a1 with an empty HOME printed the gain after 6 minutes 16 s
       (README, recorded runs).
   * - E6
     - CI took 3614 s at d3cd983 on an 8-core machine, about 410 CPU minutes, before the
       model's benches were added.
     - serious
     - The irr bench replaces irr_est and makes the 40 mismatch phase runs once. The fault
       that moves a model figure is aimed at model_ideal (seconds a corner), not at the
       whole-chain model bench. rx opens its window at 300 ns below 1.7 V instead of 450 ns,
       now that the loop settles within about 150 ns there (gain within 0.05 dB, S11 within
       0.08 dB of the later window at ss_cold and ss_hot).
     - Not met. Side by side on this machine, one run of each bench at tt times its run count,
       the circuits of bee5a35 take 152 CPU minutes against 110 at d3cd983 (CPU time document,
       side-by-side comparison). The clean-clone sign-off at 9b5ce86 ran make test in 31.8
       minutes of wall time. On the pending list.
   * - E7
     - At ff_cold (ff, 1.98 V, -40 C) S11 was -7.54 dB at 0.9 GHz and -7.30 dB at 0.7 GHz,
       with Rin 22.5 ohm, because the switches run from 20 ohm (ff_cold) to 59 ohm (ss_hot).
     - serious
     - Switches twice as wide (63 um) behind a 21 ohm poly floor in rfin, with the gate
       driver's output stage doubled and its first stage grown only at the pull-down, and the
       trim retuned for the heavier load. The switches and floor now span 29 to 55 ohm over
       the range against 28 to 70 ohm.
     - s11 and gain at every corner and both LO ends (sign-off run at 9b5ce86: S11 -8.93 dB
       worst, at ff_cold and 0.7 GHz, and -9.53 dB at ss_hot and 0.96 GHz; gain 23.20 to
       24.26 dB); rx_mid over the PVT scan (recorded runs). The design's -9 dB is missed at
       ff_cold and 0.7 GHz; a 22.5 ohm floor (ad8142f, on the trim of b52dc84, not in a
       sign-off run) gave -9.05 dB there.
   * - E8
     - Hot at low supply the duty loop runs out of widening range: ss_hot gives 19.69 to
       24.21 % at 0.96 GHz with every vc at the bottom rail. The width at a mid-range vc runs
       from about 30 % at ss_cold to 17 to 21 % at ss_hot, and the trim spans only a few
       percent beside the fixed path.
     - fatal
     - Fixed at bee5a35 (faster NAND edges, a standard-Vt reference side), and reworked at
       f8b3335 so that the settled vc stays inside the OTA's range: the quadrature lines'
       window differences, which the NAND's slow nd stretched about three times, are cut by a
       4 um stack and 7 um pull-ups, and a supply divider with both steering sides low-Vt takes
       the threshold's shift out of the control (design notes, 'Settled vc outside the OTA's
       range when hot and cold').
     - high_time 24.67 to 25.28 % and startup 35 to 214 ns at every corner and LO end in the
       sign-off run at 9b5ce86; ``make pvt-scan`` (recorded runs).
