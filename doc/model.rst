Real-number model
=================

model/nqm_rx.sv is a small-signal model of the whole receiver in plain SystemVerilog with
real-valued signals, run in Icarus (``iverilog -g2012``). It carries the 50 ohm source, the
pad, the DC block, the rf node, the four switches with each phase's own rise and fall edge, the
four baseband capacitors and the I and Q TIAs, each with its own Rf, Cf and amplifier. The
model exists to run what the transistors cannot afford (long spectra, IRR sweeps, every
mismatch set), so it is linear and silent, and it is compared with the transistors on the
gain.

Operation
---------

The network is integrated by backward Euler at a fixed fraction of the LO period (``steps``,
256 by default). Every step that holds a switch edge is split at that edge, so the phases'
edges are exact to the model and not rounded to the step. While its phase is inside its
window (``rise`` to ``fall``, as fractions of the LO period, wrapping past 1), a switch is a
conductance 1/``ron`` between rf and its baseband node. The phases may overlap or leave gaps,
exactly as the block simulation drew them. An ideal closed switch (``ron`` = 0) is taken as
1 milliohm.

Each TIA is a fully differential amplifier with a single pole, vod = a0/(1 + jf/fp) times the
input difference, with Rf and Cf from each input to the opposite output and its output common
mode held at zero as by an ideal CMFB. bb0 and bb1 are the positive inputs of the I and Q TIAs,
bb2 and bb3 the negative ones. The I output is bbip - bbin and the Q output bbqp - bbqn.

We model each TIA by Rf, Cf and its amplifier rather than by one transimpedance at the IF for
two reasons. The mixer sees the TIA's input impedance, 2 Zf/(1 + A), which at 5 MHz is about
50 ohm differential at tt and is mostly inductive, and at the slow corner the loop gain falls
towards 10, where a bare transimpedance would read the gain high. An Rf and Cf network also
gives the IF roll-off for the gain-against-IF record. The four values of each TIA are fitted to
tia_pair, so that the model's own closed loop from tia_pair's 780 ohm Norton source gives
exactly the measured transimpedance (magnitude and phase) and loaded amplifier gain at 5 MHz.
The I and Q TIAs therefore keep their own mismatch. At tt the fit gives Rf = 1816 ohm and
Cf = 4.23 pF against the schematic's 1.82 kohm and 4.2 pF, with a0 = 149 and fp = 2.39 MHz
(model bench at tt, schematic TIA).

Parameters
----------

The parameter file holds one "name value" pair a line, in SI units, and the model fails on an
unknown, garbled or missing name. The model reads it from ``+params=FILE`` and writes its output
to ``+out=FILE``. model/params.py writes the file from the block simulations of one corner
(``python3 model/params.py --phase DIR --ron LOG --tia LOG --out FILE``).

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Source
   * - flo
     - Hz
     - LO frequency at which the edges were measured
     - phase_short (phase.param)
   * - rise0 .. rise3, fall0 .. fall3
     - period
     - half-supply crossings of lo0 .. lo3, mean over the last 20 LO periods, from lo0's rise
     - phase_short (phase.dat)
   * - ron
     - ohm
     - on-resistance of one switch with rfin's series floor, gate at VDD, both ends near 0.45 V
     - swquad_ron (ron_ohm)
   * - rf_i, cf_i, a0_i, fp_i
     - ohm, F, 1, Hz
     - I TIA: Rf, Cf, amplifier gain and pole
     - tia_pair (zt_i_db, zt_i_deg, amp_i_db, amp_i_deg)
   * - rf_q, cf_q, a0_q, fp_q
     - ohm, F, 1, Hz
     - Q TIA, the same
     - tia_pair (zt_q_db, zt_q_deg, amp_q_db, amp_q_deg)
   * - rs
     - ohm
     - source resistance, 50
     - bench
   * - c_pad
     - F
     - 1 pF pad and the DC block's 0.3 pF bottom-plate load, 1.3 pF
     - bench and rfin schematic
   * - c_block
     - F
     - DC block, 20 pF
     - rfin schematic
   * - c_rf
     - F
     - rf node load, 0.2 pF
     - estimate (wire loads, extracted rf wiring, switch junctions and overlaps)
   * - c_bb
     - F
     - each baseband capacitor with its wire load, 20.03 pF
     - tia schematic

The runner adds the run controls below, which a parameter file from the block simulations
does not hold.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
   * - tone_f, tone_v
     - Hz, V
     - frequency and EMF amplitude of the RF tone, a sine from t = 0
   * - t_start, t_stop
     - s
     - output window; the model runs from rest to t_stop
   * - steps
     - 1
     - steps a LO period (8 to 4096)

The output file has a header line and one row a step from t_start on, with the columns time,
vi, vq, vport (the port), vsource (the EMF) and vrf (the switch node), in volts.

Runner
------

``python3 model/run.py PARAMS FOLDER`` compiles the model into FOLDER, runs it with a tone of
2 mV EMF at flo + 5 MHz, reads one IF period from 200 ns on and prints the whole-chain
bench's figures as "name = value" lines. It writes nothing outside FOLDER, and it fails
(non-zero, with the reason) on a missing parameter, a failed compile or run, or an output line
it cannot read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain_db
     - I, then Q: differential output over the available source voltage (half the EMF)
   * - iq_phase_err_deg, iq_gain_err_db
     - Q against I, from 90 degrees and from equal amplitude
   * - irr_db
     - image rejection by the polyphase formula
   * - rin_ohm, s11_db
     - port resistance and reflection at the tone

The same functions (``simulate`` and ``figures``) serve the recorded runs and the benches that
build on the model.

Testbench
---------

model/tb_nqm_rx.sv runs the model with ideal 25 % phases, ``ron`` = 0, no pad or rf
capacitance, a 1 nF DC block and flat amplifiers (a0 = 20), Rs = 50 ohm, 20 pF baseband
capacitors, Rf = 1.73 kohm and Cf = 4.2 pF, with a tone at 905 MHz and a 900 MHz LO. It
compares the result with the passive mixer-first analysis of M. Kaltiokallio, "Integrated
radio frequency circuits for wideband receivers", doctoral dissertation, Aalto University,
2014, section 4.2. There the port sees Zin = Rsw + (gamma Z_L) || Z_sh, with gamma = 2/pi^2, the
harmonic shunt Z_sh = 4 gamma/(1 - 4 gamma) (Rs + Rsw) and Z_L the baseband impedance at the
IF, and the differential output is (pi/sqrt 2) A Z_p / (Rs + Rsw + Z_p) times the EMF, with
Z_p = (gamma Z_L) || Z_sh. The testbench prints PASS only if both gains are within 0.2 dB of the
hand result, the input resistance within 5 %, Q over I within 0.05 dB and the I/Q phase within
1 degree of Q leading I by 90 degrees, and it stops with ``$fatal`` otherwise. A factor of 2 in
any impedance moves the gain by several dB, and two swapped phases turn the I/Q phase by
180 degrees. tests/test_model.py runs it in Icarus, and fails if Icarus is missing.

.. list-table::
   :header-rows: 1

   * - Figure (model, ideal)
     - Hand result
     - Model
   * - Gain, I and Q
     - 26.28 dB
     - 26.26 dB
   * - Input resistance
     - 14.51 ohm
     - 14.58 ohm
   * - I/Q phase error
     - 0
     - -0.005 degrees

Limits
------

Each switch is a fixed resistance that opens and closes at the half-supply crossings of its
gate, so the slope of the gate edge and the switch's nonlinearity are not modeled. The CMFB is
ideal and the model has no noise or offset. The rf node's load is an estimate.
