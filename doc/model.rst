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

A real switch does not close at once. It starts to conduct near half supply (0.45 V at its
source plus its threshold), and its conductance grows with the overdrive until the gate
reaches VDD, where swquad_ron measures ``ron``. We therefore narrow each window by half of
``ramp`` at each end, where ``ramp`` is the on-time that the gate's ramps cost, the half-supply
width less the integral of the gate's overdrive above half supply normalized to VDD/2. In
phase_short at tt and 0.9 GHz (extracted lo_core, ``make model-records`` at 8bb4d70) the gates
take about 39 ps to rise from half supply to 90 % and 31 ps to fall, and ``ramp`` is 0.037 to
0.038 of the period. Without it the model read the gain 0.65 dB higher than the transistors
(doc/design_notes.rst).

Each TIA is a fully differential amplifier with a single pole, vod = a0/(1 + jf/fp) times the
input difference, with Rf and Cf from each input to the opposite output and its output common
mode held at zero as by an ideal CMFB. bb0 and bb1 are the positive inputs of the I and Q TIAs,
bb2 and bb3 the negative ones. The I output is bbip - bbin and the Q output bbqp - bbqn.

We model each TIA by Rf, Cf and its amplifier rather than by one transimpedance at the IF for
two reasons. The mixer sees the TIA's input impedance, 2 Zf/(1 + A), which at 5 MHz is about
53 ohm differential with a phase of 50 degrees at tt, against a mixer source of about 780 ohm,
and which grows as the loop gain falls at the slow corner. A bare transimpedance would leave
it out. An Rf and Cf network also gives the IF roll-off for the gain-against-IF record. The four values of each TIA are fitted to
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
   * - ramp0 .. ramp3
     - period
     - on-time lost on the gate's ramps, same window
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
     - rf node load, 0.29 pF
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

model/tb_nqm_rx.sv runs the model with ideal 25 % phases, ``ron`` = 0, no ramp loss, no pad or
rf capacitance, a 1 nF DC block and flat amplifiers (a0 = 20), Rs = 50 ohm, 20 pF baseband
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

   * - Figure (model, ideal, testbench at 71709f0)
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
     - 0.000 degrees

Agreement with the transistors
------------------------------

The model's parameters came from phase_short (extracted lo_core), swquad_ron and tia_pair at
tt and 0.9 GHz (``make model-records`` at 7274f1c), and the whole chain ran on the extracted
core at the same point (``signoff sim ... rx_mid --corner tt`` at 479cb2b, with the same
benches and cells).

.. list-table::
   :header-rows: 1

   * - Figure, tt, 0.9 GHz
     - Model
     - Whole chain, lo_core extracted
   * - Gain I, Q
     - 23.74, 23.76 dB
     - 23.68, 23.69 dB
   * - S11
     - -11.22 dB
     - -11.13 dB
   * - Rin
     - 36.1 ohm
     - 36.5 ohm
   * - I/Q phase error
     - 0.077 deg
     - 0.009 deg
   * - Q over I
     - 0.019 dB
     - 0.014 dB

The model reads the gain 0.07 dB high. Halving the step (512 a period) moves it by another
0.02 dB. Note that neither output's I/Q phase error equals the error of the pulse centres,
0.124 degrees in the same phase_short run. The baseband nodes charge within each window and
the phases share the rf node, so part of an edge error does not reach the outputs. In the
model, with the testbench's network, ron = 30 ohm, the 1.3 pF pad and amplifiers of 60 dB
with a 1 MHz pole, a 0.5 degree delay of both Q phases turns Q by only 0.21 degrees
(tests/test_model.py). The long records that run on the model are in doc/recorded_runs.rst.

Command benches
---------------

Two command benches of signoff/nextquadmixer.toml run the model from block simulations made in
their own run folder, through the corner's or the sample's header and netlist, so that no
figure comes from a shared file. benches/block_runs.py builds their decks, with the phase_short
window (``PHASE_SETTLE``) that both use.

The ``rx_mid`` bench (benches/rx_mid.py) first runs the whole chain at 0.9 GHz (rx, with
the point's own settings, such as a crossed supply, passed on to the deck) and prints every
figure of that run, then runs phase_short at 0.9 GHz, swquad_ron and tia_pair, writes
model_params.txt, runs the model, and prints model_gain_db and model_gain_err_db, each for I
and then Q. The chain run is the one that the gain rows at 0.9 GHz judge, so the model is
compared with the very run that gives the gain. The locked model_gain row holds
model_gain_err_db within 1 dB at every corner.

The ``irr`` bench (benches/irr.py) runs phase_short, tia_pair and swquad_ron on one mismatch
draw, writes the parameters, and runs the model with the tone 5 MHz above the LO and again
5 MHz below. It prints irr_db for each sideband, from the I/Q amplitude ratio and phase error
of the model's outputs by the polyphase formula. It also prints the set's four high_pct,
iq_centre_err_deg, settled, settle_ns, zt_ratio_db and zt_phase_diff_deg, which the project's
mismatch rows judge. Both benches exit non-zero when a simulation, the parameter fit or the
model fails.

The model bench (then a bench of its own) was run at tt and ss_hot with rfin's series floor in (``signoff sim ... model``,
lo_core extracted, other blocks schematic) and has not run at the other corners.

.. list-table::
   :header-rows: 1

   * - Corner, 0.9 GHz
     - Model gain I, Q
     - Whole chain I, Q
     - gain_err_db
   * - tt
     - 23.19, 23.21 dB
     - 23.24, 23.26 dB
     - 0.048, 0.057
   * - ss_hot
     - 21.11, 21.78 dB
     - 21.20, 21.90 dB
     - 0.090, 0.120

At ss_hot the duty loop leaves the phases at 21.9 to 24.9 %, and the model follows the chain's
0.7 dB I/Q gain error that this gives. The irr bench ran two sets at tt (``--samples 2``, the
least that signoff sim takes), which gave irr_db from 40.9 to 43.7 dB over both sidebands
(model, parameters from the extracted lo_core and the schematic TIAs). The 20 sets at tt and
ss_cold have not run.

Noise figure estimate
---------------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise
figure of this clocked circuit is an estimate and is labelled as one wherever it is quoted.
The ``nf`` command bench (benches/nf.py, tt only) runs the block simulations of the model at
0.9 GHz, the model itself, and benches/tia_noise.sp. That deck is one TIA driven from a
noiseless 780 ohm differential source, the mixer's baseband source impedance that tia_pair
also uses, and gives the TIA's own differential output noise at 5 MHz by ``.noise`` (without
KLU, which breaks ``.noise``). The bench combines it in the form of the noise factor of the
passive mixer-first receiver in section 4.2 of the wideband receiver dissertation cited above::

    F = 1 + (Rsw/Rs)(T/T0) + (Rs + Rsw)^2 / (Rs Z_sh) + S_tia / (2 G^2 4 k T0 Rs)

Rsw is the model's switch as one resistance over the half-supply window (``ron`` scaled up by
the window's share that the ramps leave conducting), Z_sh = 4 gamma/(1 - 4 gamma) (Rs + Rsw)
is the harmonic shunt, T is the corner's temperature and T0 = 290 K. The last term is the
TIA's output noise S_tia over the source's own noise at the output, both sidebands (DSB) at
the model's gain G from the EMF. The pad, the DC block and the rf load are left out of the
first three terms.

.. list-table::
   :header-rows: 1

   * - Figure (estimate, tt, 0.9 GHz, ``signoff sim ... nf`` at 479cb2b)
     - Value
   * - Model gain (lower of I and Q)
     - 23.69 dB
   * - Rsw
     - 39.4 ohm
   * - TIA output noise at 5 MHz
     - 34.6 nV/sqrt(Hz)
   * - Switch, shunt and TIA terms
     - 0.82, 0.42, 12.8
   * - nf_db
     - 11.8 dB

The stretch row asks for 8 dB or less, so it is missed. The TIA's term is 12.8 of the noise
factor's 15.1. Per device in the same ``.noise`` point (a rerun of the nf bench's tia_noise deck
with a per-device summary), the MOSFETs give 96 % of the TIA's output noise power, and of that
the first-stage loads (xn3a, xn3b, xn4a, xn4b) 62 % and the input pair 38 %, with flicker noise
3.5 %. The two Rf together give 7.3 nV/sqrt(Hz), so the poly resistors do make noise in
``.noise``.

Limits
------

Each switch is a fixed resistance in a window narrowed for its gate's ramps, which assumes a
conductance linear in the overdrive and a threshold at half supply. The switch's nonlinearity
and its charge injection are not modeled. The CMFB is ideal and the model has no noise or
offset. The rf node's load is an estimate. rfin's series
floor is lumped into ``ron``, so the model's rf load sits on the DC block's side of the floor,
where the circuit has most of it on the switches' side.
