Design review
=============

The plan was reviewed once before any circuit was designed. Each finding below is a case that
was worked through the plan and failed, with the fix that went into the design and the run that
now covers it. Runs named as make targets are in the recorded runs document, failures too.
Where a covering test does not exist yet, the table says "not yet".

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
     - rx s11_db and gain_db at every corner and both LO ends (met in the sign-off run at
       9b5ce86, S11 -8.93 dB worst); ``make ron`` on the first cut (42 to 51 ohm over the
       corners), and on the 63 um switches 10.0 to 28.8 ohm for the switch alone (swquad_ron at
       ad8142f); ``make tia-bias`` on the first cut (TIA bias x0.7 and x1.3, S11 moves under
       0.5 dB).
   * - R2
     - The offset noise gain is about 5 to 10, because each TIA input sees 4(Rs + Rsw) at DC.
       10 mV of input offset gives 52 to 106 mV.
     - serious
     - Noise gain budgeted at about 5, TIA input offset under 5 mV worst of 20, LO feedthrough
       under 15 mV, tia_ac driven from 4(Rs + Rsw).
     - offset row, 20 seeds (met in the sign-off run at 9b5ce86, 33.59 mV worst);
       ``make offset-step`` (5 mV in series with one I input): the bench reads the noise gain
       less one, so the first cut's 3.6 is 4.6 against 5.2. The 1 + Rf/(4(Rs + Rsw)) estimate
       is about 20 % high (392 ohm a side against 328 ohm), and the TIA benches use the
       measured 780 ohm. Open (review_r2_noise_gain).
   * - R3
     - Moving one edge of each pulse turns 2xLO duty error and AND pin skew into I/Q phase
       error, about 5 degrees and an IRR near 27 dB in all.
     - serious
     - Centre-keeping trim: vc_k moves both edges by equal and opposite amounts, and every path
       takes its leading edge from the same AND pin.
     - ``make duty-skew`` (phase bench at ss_cold and ff_hot, 0.96 GHz, 2xLO at 48, 50 and
       52 %, I/Q centre error under 0.5 degrees). On the circuits of f8b3335 (run at ad8d23c,
       extracted) it fails at both corners: ss_cold -6.07, -1.31 and +2.05 degrees, ff_hot
       +1.30, +0.71 and +0.04 degrees. At ss_cold the centre follows ck's duty almost one for
       one. irr row, worst of 20: missed at ss_cold (28.56 dB, sign-off run at 9b5ce86). Open
       (review_r3_centre_error, irr).
   * - R4
     - With en high at the DC operating point nothing toggles, integrators rail, latches may sit
       metastable and settling from there is bounded by no row.
     - serious
     - Defined power-down state (ck low, ckb high, div2 held, integrators and averagers preset).
       Every whole-chain and phase bench starts with en low and raises it at 5 ns.
     - ``make late-window`` (rx_mid against a window 200 ns later, within 0.05 dB): on the
       first cut met at tt and ff_hot, failed at ss_cold (0.13 dB); no run log shows a transient
       operating point. On the extracted core at 13dce48, with rx opening at 450 ns below 1.7 V,
       met at all three corners. rx now opens at 300 ns below 1.7 V (C4), and the target has
       not been run on the circuits of f8b3335.
   * - R5
     - The loop is slowest at ss_cold and 0.7 GHz; sized at tt it needs about 500 ns.
     - serious
     - Loop sized at ss_cold and 0.7 GHz, open-loop duty 23 to 27 %, a zero in each integrator,
       averagers preset to the VDD/4 tap.
     - startup row at every corner and both LO ends: 35 to 214 ns in the sign-off run at
       9b5ce86 (met, row 300 ns), with the design's 200 ns missed at ss_cold and 0.96 GHz
       (target_startup); ``make preset-span`` on the first cut (preset at 0.29 V and
       1.00 V, ss_cold, 0.7 GHz: 187 and 169 ns).
   * - R6
     - The switch gate's C-V curve bends the edges, so the gate's average differs from its high
       time at half supply by up to 0.7 %.
     - serious
     - Each averager is fed from a half-supply slicer at the gate; the phase bench prints the
       average beside high_pct.
     - phase bench (avg_pct beside high_pct) on the schematic: they differ by 0.1 to 0.65 %
       with the slicer's trip point lowered (by up to 1.1 % before), against the 0.3 % asked.
       In the sign-off run at 9b5ce86 (extracted) they differ by up to 0.65 % at ss_cold and
       0.96 GHz, 0.42 % at ss_cold at 1.98 V and 0.32 % at tt. Open (review_r6_average).
   * - R7
     - A 5T OTA with 30 to 35 dB of gain, held 0.4 V from its balance point, leaves 0.4 to 0.8 %
       of duty error.
     - serious
     - Control law centred on the OTA's balance point (phasegen's steering reference is a
       replica of the OTA load), OTA gain 40 dB or more.
     - phase bench prints vc_v and avg_err_mv; high_time row at every corner and LO end (24.67
       to 25.28 %, met in the sign-off run at 9b5ce86); the dcc_ota rows miss 40 dB at ff_cold
       (38.04 dB), ff_hot (36.20 dB) and vc = 1.105 V (E2). Open.
   * - R8
     - CPU time of all whole-chain and phase runs comes to 41 to 73 minutes on 8 cores.
     - serious
     - en-low start, a fast loop, a CPU budget per run, the start-up row sharing the phase
       bench.
     - per-bench CPU times (cpu_s, printed by every deck, in the CPU time document; the
       sign-off at 9b5ce86 took 31.8 minutes against 30, E6 and H7); ``make step-size``
       (rx_mid at 2, 5 and 20 ps maximum step, within 0.05 dB): 5 and 20 ps agree within
       0.005 dB on the first cut; on the second cut (cf3dd56) 2 and 5 ps agree within
       0.002 dB (met), and 20 ps reads the gains up to 0.03 dB low.
   * - R9
     - Gate drive for 10 to 14 ohm switches takes 5.6 mW, leaving the total at the 18 mW limit.
     - serious
     - 45 ohm switches keep the drive within 3.5 mW.
     - power row (rx power_mw at tt, 0.96 GHz): 14.91 mW in the sign-off run at 9b5ce86, met.
   * - R10
     - With a TIA loop gain near 1 at the IF, a 5 % GBW mismatch between the I and Q TIAs costs
       1.3 degrees and 0.2 dB.
     - serious
     - Loop gain of 10 or more at 5 MHz.
     - tia_ac prints lg5_db; the TIA I/Q ratio and phase rows are met (sign-off run at 9b5ce86,
       tia_pair); the irr row misses at ss_cold (28.56 dB), where the LO's centre error is the
       limit (R3, G1).
   * - R11
     - S11 left out the DC block: 10 pF at 0.7 GHz with Rin of 35 ohm gives -7.4 dB.
     - minor
     - DC block of 20 pF, its bottom plate on the pad side.
     - rx s11_db.
   * - R12
     - If the 2xLO stops or starts late with en high, every integrator runs to a rail.
     - minor
     - Datasheet rule: the 2xLO runs before en rises, and en stays low across LO gaps.
     - ``make late-lo`` on the first cut (lo2x starting 200 ns after en at tt: settled 382 to
       387 ns after en).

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
       lo2, and 1 of 20 centre errors outside, with 7 sets not settled in 300 ns. In the
       sign-off run at 9b5ce86 (circuits of f8b3335) tt meets both rows, and ss_cold gives 23.94
       to 25.41 % (1 of 80 outside, a set not settled in 300 ns) and -4.81 to 3.50 degrees (6 of
       20 outside, standard deviation 1.75). Open (mismatch_high_time, mismatch_centre_error).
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
       at four of the ten points. On the circuits of f8b3335 the sign-off run at 9b5ce86
       settles in 35 to 214 ns, and ``make long-run`` at ad8d23c holds 8 of the 10 points
       within 0.05 %, ss_cold moving by 0.105 % at 0.7 GHz and 0.430 % at 0.96 GHz. Open
       (review_c2_long_run).
   * - C3
     - The integrators were released at en, 15 to 25 ns before the first pulse reached the
       averagers, and vc left its preset by 0.6 V.
     - serious
     - One delayed enable (about 20 ns) releases averagers and integrators together.
     - phase post prints vc_start_v, vc_min_v and vc_max_v; at 75d1c47 the least vc after en
       is 0.41 to 0.66 V in nine of the ten corner and LO-end runs, and falls to 0.06 V at
       ss_cold_1v98 and 0.96 GHz, where the trim range ran out then. In the sign-off run at
       9b5ce86 the loop undershoots to vc 0.49 V after release at ss_cold and 0.96 GHz (E3).
   * - C4
     - Rows were read while the loop still rang (ss_cold, 0.96 GHz: 25.69 % at 420 ns and
       25.38 % at 1 us).
     - serious
     - The loop settles faster, and rx's window opens later below 1.7 V: first at 450 ns, after
       the late-window run at 13dce48, and at 300 ns from ccf408b, once the redesigned trim
       settled within about 150 ns there. Above 1.7 V it opens at 250 ns.
     - ``make late-window`` (rx_mid, extracted lo_core, each corner's window against one
       200 ns later): at 13dce48 tt agreed within 0.017 dB, but ss_cold differed by up to
       0.12 dB, because the drawn core's loop was still settling at 250 ns. With rx at 450 ns
       below 1.7 V the rerun gave tt 0.017 dB, ss_cold 0.006 dB and ff_hot 0.007 dB. rx now
       opens at 300 ns below 1.7 V: rx_mid at 0918fb5 with the window at 300 and 450 ns agrees
       within 0.03 dB at ss_cold and 0.02 dB at ss_hot (design notes, 'The pulses before
       release'). The late-window target has not been run on the circuits of f8b3335.
   * - C5
     - The TIA had a second stable state with every node at VDD, which the whole chain kept
       for 1 us (gain -108 dB).
     - fatal
     - A start-up clamp in tia_amp grounds both inputs while the output common mode is within
       about 0.9 V of VDD, and both inputs are clamped low while en is low. tia_ac's source is
       open for the common mode.
     - Project row tia_recovery (tia_start, every node at VDD and the latched state, five
       corners): 63.81 to 96.73 ns in the sign-off run at 9b5ce86 (met, 200 ns).
       ``make stuck-start`` at 9583fce, before the
       fix: tt stayed dead (gain -43 dB, recovered 0). At e2c6fd2, on the extracted core, the
       chain recovers from every baseband node at VDD in 92 to 97 ns at tt and 150 to 166 ns
       at ss_cold.
   * - C6
     - The gain sat 2 dB under its centre and followed the supply: 18.8 dB at ff_hot_1v62.
     - fatal
     - Switches widened to 31.5 um (32 ohm at tt) and Rf in poly at 1.73 kohm, so that the
       crossed supply ends keep equal margins. The switches are now 63 um behind a 21 ohm floor
       in rfin, with Rf at l = 23.9 um (E7).
     - gain and s11 rows at the five corners and the crossed supply rows, sign-off run at
       9b5ce86 (extracted): 23.20 to 24.26 dB at the five corners, 24.83 to 24.93 dB at ss,
       1.98 V, -40 C and 22.18 to 22.24 dB at ff, 1.62 V, 85 C, S11 -8.93 dB or better. Met.
   * - C7
     - A second rise of en with the 2xLO running put all four gates high together for 2.4 to
       3.5 ns.
     - serious
     - en retimed to the 2xLO inside clkbuf was tried and not kept, because one of 12 samples
       never started at ss_cold. enretime, clocked from div2's own outputs, holds phasegen
       until the divider runs (e50e72e, E4).
     - ``make en-toggle`` at 75d1c47 (tt, 0.96 GHz, no retiming): settled 38 ns after the
       second rise. Its 20 ps overlap was one simulator step, and the interpolating overlap_ps
       reads 3.3 ps on the circuits of de4e149. At
       e50e72e (extracted) the second rise settles in 38.8 and 81.3 ns at tt and ss_cold with
       1.6 and 14.0 ps, against the check's no overlap. Open (review_e4_overlap).
   * - C8
     - The gate driver's P/N of 2 made the gates rise twice as slowly as they fall, and
       adjacent phases overlapped.
     - serious
     - Gate driver at P/N 3 in both stages, sized 1.4 times for the wider switch; slicer back
       at half supply with one driver.
     - phase post avg_pct beside high_pct: with the slicer nfet at 1.35 um, 0.01 to 0.28 %
       apart at nine of the ten points and 0.34 % at ff_hot_1v62 and 0.96 GHz, against 0.3 %
       (phase_short, schematic, new trim stage); up to 0.65 % at ss_cold and 0.96 GHz in the
       sign-off run at 9b5ce86 (extracted). Open (review_r6_average).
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
       150 CPU seconds on average at 4c1d35d, and CI 16.5 minutes. The clean-clone sign-off at
       9b5ce86 ran make test in 31.8 minutes (E6, open).
   * - C12
     - The IRR row took one TIA per sample, so the I and Q TIA mismatch cancelled.
     - serious
     - tia_pair holds two TIAs, each with its own draw of Rf, Cf and the amplifier, and
       irr_est takes its ratio and phase for each set. Rf stays in poly, whose mismatch the
       kit models, at 106 um2.
     - tia_pair, 20 sets at 54988d6: tt -0.046 to 0.024 dB and -0.32 to 0.33 degrees, ss_cold
       -0.040 to 0.022 dB and -0.39 to 0.40 degrees, against 0.1 dB and 0.5 degrees; the same
       rows are met in the sign-off run at 9b5ce86. The model's irr row is built and misses at
       ss_cold (28.56 dB), from the LO's centre error (R3).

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
       of which the 80 irr_est runs take 35. With the model's benches in, the clean-clone
       sign-off at 9b5ce86 took 31.8 minutes against the 30 aimed at (E6, H7). Open.
   * - D2
     - A delayed release of the integrators alone left the averagers 0.23 to 0.41 V from the
       tap.
     - serious
     - The VDD/4 string is always on (about 60 uA, four times the planned current, because a
       higher string impedance recovered too slowly from the start-up kick), and the second
       averager node is held at the live tap until the common release.
     - vc_min_v and vc_max_v in the phase post at every corner. The preset lies on the narrow
       side at ss_hot but not at ss_cold on the circuits of f8b3335 (E3, review_e3_release).
   * - D3
     - A slope spread of four times over the corners left the loop too slow at its shallowest
       corner.
     - serious
     - Not met: lo_openloop at 75d1c47 gave -4.25 %/V (ss_cold_1v98, 0.7 GHz) to -16 %/V
       (ss_cold, 0.96 GHz), 3.8 times, against 2.5. With the low-Vt leg mirrors it reads
       -5.0 to -28 %/V at four points, 5.7 times, though lo_openloop opens its window 25 ns
       after en while the widths at a fixed vc still settle, and a settled sweep gave about
       -10 %/V at ss_cold. No third averager section was added.
     - ``lo_openloop`` slope at every corner and LO end: at f8b3335, with the window at 120 ns,
       -6.0 %/V (ff_cold, 0.7 GHz) to -41.2 %/V (ss_hot, 0.96 GHz), 6.8 times (extracted);
       startup row. Open (review_d3_slope_spread).
   * - D4
     - An asynchronous en gave a first pulse of any length.
     - minor
     - enretime (e50e72e, C7) starts phasegen a whole divider cycle after en, so the first
       pulses are whole. The pulses before release still overlap (E4).
     - ``make en-toggle``; gate_overlap row, up to 71.8 ps in the sign-off run at 9b5ce86.
       Open (gate_overlap).
   * - D5
     - No bench entered the TIA's all-VDD state.
     - minor
     - tia_start starts one cell from every node at VDD and one from the latched state.
     - tia_recovery row at every corner (63.81 to 96.73 ns in the sign-off run at 9b5ce86,
       met).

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
     - mismatch_tia_ratio and mismatch_tia_phase rows (met in the sign-off run at 9b5ce86);
       the model's irr row misses at ss_cold (28.56 dB), from the LO's centre error (R3).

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
     - A fresh clone of cf217a1 with an empty HOME printed the gain after 6 minutes 16 s, and
       one of ad8d23c after 5 minutes (README, recorded runs).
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

Review of the whole-range design
--------------------------------

The design of f8b3335, which holds every row at the five corners and keeps the PVT scan inside
24.5 to 25.5 %, was read again as at a design review: its netlists, the waveforms of a
clean-clone sign-off at 20d7600 and fresh single-bench runs, among them open-loop variants of
the extracted core. Every finding below is open on the design of f8b3335 and its sign-off run
at 9b5ce86. The status column says what covers each one today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 22 25 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - G1
     - At ss_cold a phasegen pulse's trailing edge follows the window that div2 gives it, so an
       I/Q window difference becomes a centre error that the width loop does not see. Open loop
       on the extracted core (ss_cold, 0.9 GHz, vc 0.9 V) the leading edges follow their inputs
       within 1 ps, but a pulse's width moves 2.1 to 2.3 times as much as its window (1.13 times
       at tt), because x reaches only 84 to 87 % of VDD within a 25 % pulse. That gives -1.19
       degrees with a 50 % 2xLO and -2.87 with 48 % (0.03 for an ideal AND), turns the clock
       path's mismatch (a standard deviation of 0.61 % of the period in W_Q - W_I, clock_path,
       20 sets) into 1.3 to 1.7 degrees, and gives 7.5 degrees with a 1 Vpp sine 2xLO at
       ss_cold and 0.96 GHz.
     - fatal
     - The trim stage and the driver's first stage must settle within the shortest pulse at
       ss_cold and 0.96 GHz, so that each pulse is delayed whole. H1 limits how.
     - ``make window-step`` (window_step, open loop on the extraction, 2xLO at 48, 50 and 52 %,
       every corner and LO end): recorded, and it misses at the slow corners (recorded runs).
       irr, 20 sets at tt and ss_cold: 28.56 dB at ss_cold, missed.
     - in part. 59fcf0e restores every path node within the pulse (four stages after the trim,
       the trailing trim at s1's rise, legs that start each pulse from one state): on the
       extraction at ss_cold and 0.96 GHz the ratio is 1.32 to 1.47 (from 3.53 to 4.42) with
       every node at its rail; the bound of 1.2 is still missed (design notes, 'Pulse widths
       that follow their windows at ss_cold'). With clkbuf's servo on ck against ckb
       (b48eda9) the irr row reads 34.40 dB worst of 20 at ss_cold and both mismatch rows
       are met (sign-off run at b48eda9); window-step was not rerun on that design
   * - G2
     - The clock path holds only near the benches' 1 V square 2xLO. Closed loop at ss_cold and
       0.9 GHz (phase on the extracted core, review runs) the centre error is +1.26, -1.61 and +1.10 degrees for 0.85, 1.0 and 1.8 V and
       +2.23 for a 1 Vpp sine. At 0.7 V the loop loses regulation (lo3 27.61 %, vc3 1.43 V,
       +14.07 degrees). At 0.5 and 0.6 V clkbuf gives one ck pulse and stops, div2 rests at
       i = q = 1, enretime releases phasegen, and lo1 stays high from 12.6 ns on, so a switch
       is held on with en high. clkbuf's input inverter (series enable devices, 15 kohm
       feedback) has a gain of about 1.6 at ss_cold, and no document states a 2xLO range.
     - serious
     - A stated 2xLO range (square and sine, amplitude, edges, duty) held at every corner,
       more clkbuf gain at ss_cold, and every switch gate low for a 2xLO below the sensitivity.
       H3 adds a duty servo for ck.
     - phase at tt, ss_cold and ss_hot, both LO ends, at both ends of the range, square and
       sine; irr at ss_cold at one end; a bench below the sensitivity that fails if a gate is
       high after en: not yet.
     - in part: the range is stated in the plan and the benches take lo_amp, lo_sine,
       lo_edge and lo_duty; clkbuf has low-Vt input stages and a duty servo (b48eda9), whose
       crossings hold 49.88 to 50.13 % over the range on the schematic; ``make clock-range``
       exists but the range rows, the sensitivity and the bench below it are not built
   * - G3
     - The irr row was met at b2e8d33 (30.58 dB worst of 20 at ss_cold) and missed after the
       trim of f8b3335 (28.56 dB at 9b5ce86). CI stayed green, because the row went back onto
       the pending list.
     - serious
     - A change that misses a met row is not merged, or is reverted, until the row is met
       again. The trim of f8b3335 is still in.
     - irr met and off the pending list.
     - open (irr on the pending list)
   * - G4
     - dcc_ota, tia_ac and tia_pair take an ideal 20 uA, where the bias cell gives 12.85
       (ss_cold), 17.9 (ss_hot), 20.0 (tt), 22.0 (ff_cold) and 29.3 uA (ff_hot). With the real
       currents no row flips, but the TIA loop gain at 5 MHz at ss_cold is 18.5 dB against
       21.7, the OTA gain at ff_hot and vc 1.09 V 35.93 dB against 36.20, and one TIA draws
       4.75 mW at ff_hot against 3.25 mW (schematic).
     - minor
     - The three benches take their bias from the bias cell at each corner.
     - tia_ac and dcc_ota with the bias cell in (eb0bf64): no row flips. tia_pair with it
       first missed the mismatch_tia_phase row at ss_cold (-0.88 to +0.70 degrees over 20
       sets). With each TIA's tail current matched and the bias core reworked (design notes,
       'The TIA pair's phase followed its tail current') tia_pair takes the bias cell since
       258ed42 and reads -0.28 to +0.42 degrees at ss_cold and -0.14 to +0.20 at tt
       (schematic, 20 sets).
     - closed; the irr bench judges the row in the sign-off
   * - G5
     - The loop still moves when the ss_cold mismatch sets are read. At 0.9 GHz lo2's averaged
       error is 11.4, 8.7, 7.3 and 6.2 mV at 250, 280, 300 and 320 ns (phase, extracted), a
       tail of about 75 ns,
       and at 0.96 GHz the 214 ns start-up follows an undershoot to about 1 % and an overshoot
       to 31 % (datasheet, start-up plot).
     - minor
     - Remove the tail at its cause, the slow pole, and keep the overshoot under 15 % of the
       step.
     - phase at ss_cold at both LO ends: averaged error within 1 mV of its final value by
       200 ns, startup under 200 ns. On f8b3335 214 ns, and ``make long-run`` at ad8d23c
       moved ss_cold by 0.430 % between 300 ns and 1 us (review_c2_long_run).
     - in part: start-up is 191.4 ns worst (ss_hot, 0.7 GHz, sign-off run at b48eda9) and
       ss_cold settles within 83 ns; the averaged error by 200 ns and long-run were not rerun
   * - G6
     - The documents drifted from the design. The README's narrative gave figures of an older
       run beside the table of 9b5ce86 and an area of 176.9 x 94.1 um against the GDS's
       180.5 x 94.1 um, R3 said met at ff_hot where the circuits miss it (+1.30 and +0.71
       degrees), C4 said rx opens at 450 ns where it opens at 300 ns, and the design notes
       (1618 lines) and recorded runs (2441) were mostly seven-line list-table rows.
     - minor
     - Every figure of the README and the datasheet from one named run, by a generator where
       it can be; the design notes as short notes; the recorded runs in compact tables.
     - A read of the README, the datasheet and this table against the named run. The README's
       narrative, R3, C4 and the older rows now give the sign-off run at 9b5ce86, and the notes
       and recorded runs use csv tables, but no generator makes the README's narrative.
     - open (no generator)

Review of the plan for G1 and G2
--------------------------------

The plan's fixes for G1 and G2, and its first steps beyond the specification, were read once by
hand calculation against the specification, the plan, the review above and the landed netlists.
The figures below are hand calculations, not runs. Every finding is open on the design of
f8b3335, and none of its tests exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 22 25 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - H1
     - Making x settle within the pulse removes ss_cold's narrowing. x rises with a time
       constant of about 160 ps at ss_cold, and settling within 2 % in 260 ps needs about
       66 ps. That starts the pulse about 65 ps earlier and widens ss_cold by about 7 % of the
       period at 0.96 GHz (5 % at 0.7 GHz), where the narrowing leg is already fully on and lo2
       sits at vc 1.03 V, the top of the OTA's range. The hot corner widens by only about 4 %,
       so the hot-to-cold span the trim must cover grows by about 3 %.
     - fatal
     - The trim sets only the crossing time of its starved edge, and a restoring stage (a
       keeper from the next stage or a second full-swing stage) takes the node to its rail
       before the window ends, or the trim moves ahead of the AND. The rule holds at each
       phase's settled width and vc, not at the start-up's short pulses.
     - Open loop on the extracted core at ss_cold and ss_hot, both LO ends, vc at its settled
       value and at both trim ends (peak of x, width change over window change, widths at the
       trim ends), then the PVT scan and irr. ``make window-step`` covers the open-loop part at
       the middle of each corner's settled vc and at 0.4 and 1.3 V (recorded runs). 59fcf0e
       takes the narrowing from s2's and y's skew and div2's line duty instead of a slow x, and
       keeps a trim that moves both edges (about 1 to 2 at ss_cold).
     - in part: only ss_cold at 0.96 GHz was rerun open loop on the extraction
   * - H2
     - The averager's 11:4 pull-up of 0.35 x 9.8 um units spreads each phase's duty by about
       0.22 % (1.87 % a unit by the kit's model, 1.09 % in the ratio, times 0.20), the whole
       0.2 % budget. The averager's gain of 0.733 VDD per unit of duty raises the OTA offset's
       share to 0.135 %, so about 0.28 % a phase, and the worst of 80 phases reaches about
       0.7 %, at the row's limits from ss_cold's nominals.
     - serious
     - The 15 units sized for 0.05 % or less (about 70 um2 of body each), the OTA offset
       budgeted at 0.733 VDD per unit of duty, and the averaged error stated in duty.
     - The mismatch rows at tt and ss_cold with the resistors' mismatch in, and a dcc bench
       fed a 25 % pulse over 20 sets printing each channel's duty error: not yet.
     - open
   * - H3
     - A stated 2xLO range needs 1 % more trim on every phase. The windows alternate between D
       and 1 - D of the 2xLO period, so a 48 or 52 % ck widens one parity by 1 %. ff_cold's
       widest phase already settles at vc 1.27 V, where the OTA gives 38.04 dB (sign-off run
       at 9b5ce86), and one more percent needs 0.07 to 0.25 V more, past where the OTA pair
       leaves saturation (about 1.3 V).
     - serious
     - A slow duty servo in clkbuf holds ck at 50 %, so that the 2xLO's duty and shape and the
       buffer's own offset take no trim range.
     - phase at ff_cold, ss_cold and ss_hot, both LO ends, with the 2xLO at 48 and 52 % and
       as a 0.8 V sine: settled vc inside the OTA's 40 dB range, high times 24.4 to 25.6 %,
       centre error printed. Not yet; ``make duty-skew`` covers ss_cold and ff_hot at
       0.96 GHz only (R3). A first servo held ck at 49.87 to 50.48 % over the range but did
       not narrow its mismatch spread (design notes, 'The duty servo of clkbuf held ck, not
       the crossings'). The servo of b48eda9 compares ck with ckb: the crossings hold 49.88 to
       50.13 % over the range on the schematic and 50.05 % on the extraction at ss_cold, and a
       48 to 52 % step undershoots by 9 to 13 % of the step without ringing.
     - in part: the phase runs at 48 and 52 % and as a 0.8 V sine on the drawn core are not run
   * - H4
     - A held vc drifts. With the averagers on the tap the OTA still runs and drives vc
       towards its mirror voltage (about 0.7 V) plus its gain times its offset, with a time
       constant of about 0.6 to 1 us. Held vc lies above 0.7 V at four corners, so after a
       1 us gap lo2 at ss_cold returns about 2.7 % wide with about 20 ps of overlap, and
       ff_cold overlaps 15 to 65 ps.
     - serious
     - Hold vc by opening each integrator from its OTA, with the OTA kept balanced. State the
       longest gap that leakage allows at ff_hot, and restart as from en past it.
     - phase at ss_cold, ff_cold and ff_hot, 0.96 GHz, with the 2xLO stopped 0.1, 1 and 10 us
       after settling (vc drift, overlap_ps, high_pct and settle time after the return): not
       yet. Until then the datasheet keeps en low across any 2xLO gap.
     - open
   * - H5
     - Pulling the gates low through phasegen's enable also grounds vref and vbias, which take
       about 50 and 25 ns to return. Meanwhile the pulses run 28 to 30 % and then 19 to 22 %
       with about 49 ps of overlap at ss_cold, and each averager's first section decays
       towards 4/15 of VDD in about 3 ns, 0.30 to 0.36 V below the tap.
     - serious
     - Gate only the pulse path (x or y), keep the references and leg mirrors biased through
       the gap, and rejoin the averagers and integrators through the delayed release about
       15 ns after whole pulses return.
     - The gap bench, probing vref, vbias, gp, gn, each first section and vc: overlap_ps of
       15 ps or less, and vc within a few mV of its held value 20 ns after the return. Not
       yet.
     - open
   * - H6
     - The first ck high after en lasts 1.82 ns at ss_cold, 2.6 periods of the lowest 2xLO, so
       a clock-present detector that trips after a few periods would trip at every enable.
     - minor
     - The detector is blanked until enretime has started phasegen.
     - en rising at every corner at the small end of the stated range, the detector's output
       printed: not yet (no detector is fitted).
     - open
   * - H7
     - The CPU budget is spent already (31.8 minutes at 9b5ce86 against 30), and the 2xLO
       range rows add phase runs.
     - minor
     - Few range rows (eight phase runs), paid for by cuts named in the CPU table.
     - The CPU table side by side on one machine (152 CPU minutes for bee5a35 against 110 at
       d3cd983 today, review_e6_cpu).
     - open
