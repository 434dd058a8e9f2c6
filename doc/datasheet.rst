nextquadmixer datasheet
=======================

.. |run| replace:: the sign-off run at 333af50

nextquadmixer is a mixer-first quadrature receiver front end for 0.7 to 0.96 GHz in SKY130 with
1.8 V devices. Four NMOS switches, each driven by one 25 % phase of the LO, sample the RF input
onto four baseband capacitors, and two fully differential TIAs turn the baseband currents into
the I and Q outputs. The phases come from a 2xLO clock through a static divide-by-2 and a phase
generator. An analog duty-cycle loop averages each switch-gate waveform and holds its high time
at 25 % of the LO period against a reference tap, so the phases neither overlap nor leave gaps
over process, supply and temperature. The averager lifts a 25 % pulse to 0.45 of the supply,
where the tap sits, so that the loop's amplifier keeps its gain over the whole control range.

::

               rfin (50 ohm source, 1 pF pad)
                 |
              [rfin] DC block              bb0 --+--[tia i]-- bbip, bbin
                 |                         bb2 --+
           rf ---+--[swquad]-- bb0..bb3 ---bb1 --+--[tia q]-- bbqp, bbqn
                     ^ lo0..lo3            bb3 --+
      lo2x -> [clkbuf] -> ck,ckb -> [div2] -> i,ib,q,qb -> [phasegen] -> lo0..lo3
                                                     ^ vc0..vc3      |
                                                  [dcc] <---- slicer and RC average of lo0..lo3
      en -> every block            [bias] -> currents, vcm
      lo_core = clkbuf + div2 + enretime + phasegen + swquad

lo_core is drawn, and every figure of a bench that holds it comes from its extraction. The duty
loop (dcc), the bias, the DC block (rfin) and the TIAs are schematics.

The design does not meet its specification yet. Every binding row holds at every corner, the IRR
among them (33.73 dB worst of 20 at ss_cold), and so do the project's own mismatch rows, the
high-time row with 0.014 % to spare. Single high times spread from pulse to pulse by up to
0.089 % against the project's 0.02 % (ff_cold), and the duty loop's OTA has under 40 dB at vc = 1.105 V, where no corner settles now; at each
corner's settled range it has 40.74 dB or more. The table below
marks each row, and the project's pending list gives every open item with its reason.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - in
     - RF input, single-ended, DC-blocked inside
   * - lo2x
     - in
     - 2xLO clock, AC-coupled inside
   * - en
     - in
     - Enable, CMOS level, active high
   * - bbip, bbin
     - out
     - I output, differential, common mode a quarter of the supply
   * - bbqp, bbqn
     - out
     - Q output, differential, same common mode. Q leads I for a tone above the LO
   * - vdd
     - supply
     - Supply
   * - vss
     - supply
     - Ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - LO frequency
     - 0.7 to 0.96 GHz
   * - 2xLO input
     - 1.4 to 1.92 GHz from a 50 ohm source (the testbenches drive 0 to 1 V square waves with
       40 ps edges). clkbuf's duty servo holds the ck/ckb crossings within 49.88 to 50.13 % for
       0.8 and 1.8 V squares and sines and for 48 and 52 % duty (schematic, recorded runs); the
       phase rows are signed off with the 1 V square only, and the smallest swing that still
       regulates has not been measured on the drawn core
   * - RF source
     - 50 ohm, behind a 1 pF pad
   * - Baseband load
     - 1 pF to ground on each output and 40 kohm across each pair

The characteristics are given at five corners. The resistors and capacitors follow the
transistors, high at ss and low at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C

The crossed supplies (ss at 1.98 V and -40 C, ff at 1.62 V and 85 C) are covered by rows of the
project's own at LO 0.9 GHz (gain and S11) and 0.96 GHz (high time), listed in the table below.

Operation
---------

In normal use the 2xLO is running when en is asserted. The bias then comes up, and 22.1 to 44.3 ns
after en (release_ns of the whole-chain bench) the duty loop's averagers and integrators are
released from their preset; until then each loop OTA runs with both inputs on a start string
and its output on its own mirror, and each control voltage stays within 50 mV of its preset. The loop pulls every phase
into 24 to 26 % of the LO period, and the start-up row gives the time from en until every phase
stays there. The baseband starts at vcm, where the TIAs hold it while en is low. Our whole-chain testbenches raise en at 5 ns and
read the outputs from 250 ns on, or from 300 ns on below 1.7 V, where the loop takes longest
to settle.

Three rules must be kept:

- en must rise only once the supply is steady within 1.62 to 1.98 V. With en tied to the supply,
  the phases were seen to settle later than the start-up row allows after a slow supply ramp at
  ss_cold, so the start-up figure does not hold then.
- The 2xLO must run before en rises. A 2xLO started 200 ns after en at tt was recovered about
  180 ns after its first edge, but the start-up figure does not hold then (Recorded runs, start
  with the 2xLO 200 ns late).
- en must stay low across any gap in the 2xLO. With en high and no clock the loop's integrators
  run to a rail, and the restart from there is not covered by the start-up row.

en may be toggled while the 2xLO runs. The servo's preset is back within 5 mV 10.5 ns after en
falls at ss_cold (3.4 ns at tt), every control voltage of the loop is back at its preset before a
100 ns off time ends, and the divider keeps its rails through the restart at tt, ss_cold, ss_hot
and ff_hot (phase_toggle with en low from 400 to 500 ns, extracted lo_core, recorded runs, 'Enable
toggle with the servo held'), and at ff_cold (12.41 ps of overlap, divider at 2.012 V and -0.016 V,
c5fd973, extracted, recorded runs, 'Enable toggle at ff_cold'). After the restart at ss_cold two
adjacent gates are high together for at most 7.18 ps (|run|), as after the first enable.

phasegen's bias is up within about 12 ns of en at ss_cold, and enretime holds phasegen's first
pulse until the sixth fall of q, retimed on ib, so the first pulses are whole and come from
biased legs. The duty loop starts from a preset above every corner's settled control voltage,
so the first pulses are narrower than 25 % and the loop widens them. Two adjacent switch gates
are high together for at most 7.61 ps (ss_cold, 0.96 GHz, rx in |run|, extracted). The
whole-chain bench prints this time as overlap_ps.

With en low the receiver rests in a defined DC state:

- the bias is off and its mirrors are clamped
- both stages of the clock buffer are cut, its input is held at half supply by a 200 kohm
  divider so that the coupled 2xLO swings inside the rails, and ck is held low
- the divider holds its state, and every switch is off
- the TIAs' mirror gates go to vdd and their first stages to ground, while their inputs and
  outputs are held at vcm
- the loop's integrators and its OTAs' mirror nodes are preset, and the averagers are open
  between their two sections
- the clock buffer's duty servo holds its integrator at its reference and its mirror node at
  the supply

Note that en low is not a zero-current state. The loop's reference string stays on (about 60 uA)
so that the tap is live at release, the bias cell's vcm string (about 10 uA) so that the
baseband rests at vcm, the loop's preset (about 15 uA, so that every control voltage is back at its preset well inside a 100 ns off time), and the clock buffer's input divider
draws about 9 uA.

Electrical characteristics
--------------------------

Each row of the table is defined as follows.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Conditions
   * - Conversion gain
     - Available source voltage (half the EMF of the 50 ohm source) to the differential output
       of each channel, tone 5 MHz above the LO, I and Q each
   * - S11
     - At the tone, 5 MHz above the LO, measured in transient
   * - High time of each phase
     - At the switch gates, crossing half the supply, share of the LO period, mean of the last
       20 LO periods of the run
   * - Start-up from en
     - en raised once the supply is steady, 2xLO running, until every phase stays within 24 to
       26 %
   * - Output offset
     - No RF input, untrimmed, I and Q, worst of 20 fixed-seed mismatch sets at tt
   * - TIA phase margins
     - Differential loop and common-mode loop, with the mixer as the TIA's source
   * - Reference current after ramp
     - The self-biased reference after a 10 us supply ramp, which shows that it has left the
       zero-current state
   * - Supply power
     - At 1.8 V, tt, LO 0.96 GHz, from a transient
   * - IRR
     - LO 0.9 GHz, model, with parameters from the extracted phase benches and the TIA
       benches of each of 20 mismatch sets at tt and ss_cold, polyphase formula
   * - Out-of-band IIP3
     - Tones 55 and 105 MHz above the LO, tt
   * - DSB noise figure
     - Estimate at tt (see below)

The table is generated from the values of |run| by doc/make_results.py. Min and Max are taken
over the five corners, both LO ends, every phase and channel and every mismatch set, and Typ is
the range at tt. The netlist column says whether a figure comes from the schematic, from the
extracted lo_core with the other blocks as schematics, or from the model. Rows marked stretch
are targets beyond the specification's binding rows, and rows marked own are the project's.

.. include:: datasheet_table.rst

The phase figures (high times, I/Q centre error, start-up) come from ngspice's default tolerances,
which at this loop's scale are not exact. Single high times spread from pulse to pulse by up to
0.089 % on rx (ff_cold, 0.96 GHz, |run|), and on phase_short and rx at tt and ss_cold (6525a8e, the circuits of 87c25dc) a run with ten times tighter relative
tolerance still reads the high times up to 0.117 % and the I/Q centre error up to 1.07 degrees
(ss_cold, 0.96 GHz) away from the default run, and on the 20 ss_cold mismatch sets the worst IRR
reads 34.78 dB against the default's 36.18 dB, with one set's I/Q centre error at -2.47 degrees
(recorded runs, 'Tolerance check'). That check was not repeated on the present phase paths. The
error comes from the trailing trim's slow ramp, which the
default setting takes in 20 ps steps, and a 10 ps maximum step removes most of it at 1.4 times the
simulation cost. Read every phase figure with that error beside it.

Noise figure
------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figure of this clocked receiver is an estimate, and it is labelled as one in the table. The nf
bench takes the TIA's own output noise from ``.noise`` with the mixer's equivalent baseband
source (780 ohm differential) and combines it with the source, switch and harmonic-shunt terms
in the noise factor of the passive mixer-first receiver, with the gain and switch resistance
from the model (Real-number model, noise figure estimate).

In |run| the estimate reads 11.91 dB at tt against the stretch target of 8 dB. The TIA's own
noise, mostly from its first-stage loads and input pair, makes most of the noise factor.

Area
----

lo_core measures 201.0 x 108.5 um (21,800 um2), the bounding box of its GDS as ``make gds``
prints it. The rest of the IP is not drawn, so its area is an estimate, and most of it is MIM
capacitance: the DC block and the two TIAs' 20 pF baseband capacitors alone are over half of
it. doc/area_estimate.py sums the plate area (w times l) of every MIM capacitor in the
schematics. For the transistors and poly resistors of the blocks outside lo_core it takes their
gate and body area and scales it by the ratio that the drawn core shows between its bounding
box, less its own MIM plates, and its own gate and resistor area (4.1).

The table is from ``python3 doc/area_estimate.py`` on the schematics
at 87c25dc, with its own GDS.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Basis
   * - lo_core
     - 21,800
     - drawn
   * - MIM plates of rfin, two TIAs, dcc and bias
     - 63,078
     - schematics (rfin 10,000, TIAs 50,439, dcc 1,616, bias 1,024)
   * - Other devices of those blocks
     - 27,998
     - schematics, at the drawn core's ratio
   * - Whole IP, before the routing between blocks
     - about 112,900
     - estimate

The estimate leaves out the wiring between the blocks and the spacing around the MIM plates,
so the whole IP will come out somewhat over 0.113 mm2.

Plots
-----

Every plot below is made by ``make plots`` (doc/plots/make_plots.py) from the run folders of
|run|, and each plot's title says which netlists it ran on.

.. figure:: plots/gain.png

   Conversion gain against LO frequency at each corner (rows gain at 0.7 and 0.96 GHz and
   function at 0.9 GHz). Each marker is the mean of I and Q, and its bar spans the two,
   |run|.

.. figure:: plots/high_time.png

   High time of each of the four phases at each corner, at LO 0.7 GHz (left of each pair) and
   0.96 GHz (right), |run|.

.. figure:: plots/irr.png

   Image rejection at LO 0.9 GHz of each of the 20 mismatch sets at tt and ss_cold (row irr,
   model), for the tone above and below the LO, |run|. The worst, 33.73 dB, is in ss_cold set
   9, whose I/Q centre error is -1.58 degrees.

.. figure:: plots/s11.png

   S11 against LO frequency at each corner, with the tone 5 MHz above the LO (row s11 at 0.7
   and 0.96 GHz, and the 0.9 GHz whole-chain run of each corner), |run|.

.. figure:: plots/startup.png

   Start-up of the duty loop at ss_cold and LO 0.96 GHz. Each point is the high time of one
   pulse at half supply, a pulse wider than half the LO period is pinned to the top edge with
   its value, and the dotted line is the start-up row's figure, |run|.

.. figure:: plots/lo_core_layout.png
   :width: 80 %

   The drawn lo_core, with the I half (lo0, lo2) below the divider and the Q half (lo1, lo3)
   above it. The layout notes (lo_core layout) describe the floorplan.
