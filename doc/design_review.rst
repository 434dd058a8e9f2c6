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
       48 %); irr row, worst of 20: not yet (needs the model).
   * - R4
     - With en high at the DC operating point nothing toggles, integrators rail, latches may sit
       metastable and settling from there is bounded by no row.
     - serious
     - Defined power-down state (ck low, ckb high, div2 held, integrators and averagers preset).
       Every whole-chain and phase bench starts with en low and raises it at 5 ns.
     - ``make late-window`` (rx_mid against a window 200 ns later, within 0.05 dB): met at tt
       and ff_hot, fails at ss_cold (0.13 dB); no run log shows a transient operating point.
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
       with the slicer's trip point lowered (by up to 1.1 % before), against the 0.3 % asked;
       the extracted run: not yet (no layout).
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
       0.005 dB, the 2 ps run not finished yet.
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
