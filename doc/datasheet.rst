nextquadmixer datasheet
=======================

nextquadmixer is a mixer-first quadrature receiver front end for 0.7 to 0.96 GHz in SKY130
(1.8 V devices). A four-phase passive NMOS mixer drives two fully differential TIAs directly, and
an analog duty-cycle loop holds each LO phase at 25 % of the LO period. The receiver takes a
2xLO clock and delivers differential I and Q baseband outputs at a common mode of a quarter of
the supply.

Every figure in this datasheet says whether it comes from the schematic, the extracted layout or
the model. The curves below are from the first cut (schematic, commit c4a1335), and the current
figures of every row at the five corners are in the results document (Results). lo_core is drawn
now, but its extraction does not yet meet its rows, and the real-number model is not built yet.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - in
     - RF input, 0.7 to 0.96 GHz, for a 50 ohm source through a 1 pF pad, DC-blocked inside
   * - lo2x
     - in
     - 2xLO clock, 1.4 to 1.92 GHz, from a 50 ohm source, AC-coupled inside (the benches use
       0 to 1 V with 40 ps edges)
   * - en
     - in
     - Enable, CMOS level. Low powers every block down and presets the duty loop
   * - bbip, bbin
     - out
     - I channel, differential, common mode vcm
   * - bbqp, bbqn
     - out
     - Q channel, differential, common mode vcm; Q leads I for a tone above the LO
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, ground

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
     - 0.7 to 0.96 GHz (2xLO 1.4 to 1.92 GHz)
   * - Baseband load
     - 1 pF to ground on each output and 40 kohm across each pair (the benches' next stage)

Operation
---------

The 2xLO must be running before en rises, and en must stay low across any gap in the 2xLO.
With en high and no clock, every integrator of the duty loop runs to a rail and the receiver
draws milliamps, and the restart is not covered by the start-up figure below. With en low the
bias is off, ck is held low, the clock input is held at half supply, the divider is held in a
known state, every switch is off, the TIA inputs and outputs are clamped low, and the loop's
integrators and the averagers' output nodes are preset (the averagers to the live VDD/4 tap), so
the receiver rests at a defined DC state. en is not yet retimed to the 2xLO, so a rise of en
while the 2xLO runs can leave two switch gates high together for up to 20 ps (recorded runs).

After en rises, the bias settles within about 30 ns, the duty loop brings every phase within
24 to 26 % of the LO period (the start-up figure), and the baseband common mode settles through
Rf and the 20 pF baseband capacitors within about 200 ns. The benches open their measurement
windows 250 ns after en.

Electrical characteristics
--------------------------

The table in the results document (Results) holds every figure of the last sign-off run at each
corner: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 85 C), ss_cold_1v98
(ss, 1.98 V, -40 C) and ff_hot_1v62 (ff, 1.62 V, 85 C). The limits are the specification's:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - Conditions
   * - Conversion gain
     - 20 to 27 dB
     - available source voltage to differential output, 5 MHz IF, I and Q
   * - S11
     - -8 dB or better
     - 0.7 to 0.96 GHz, in transient
   * - High time of each phase
     - 24 to 26 %
     - at the switch gates, at half supply
   * - Start-up
     - 300 ns
     - every phase within 24 to 26 % after en
   * - Output offset
     - 50 mV
     - no RF input, untrimmed, worst of 20 mismatch runs
   * - TIA phase margins
     - 55 deg
     - differential and common mode, mixer as source
   * - Supply power
     - 18 mW
     - 1.8 V, tt, LO 0.96 GHz
   * - IRR
     - 30 dB
     - 0.9 GHz, model, worst of 20 mismatch sets (not measured yet)
   * - Out-of-band IIP3 (stretch)
     - +5 dBm
     - tones at LO + 55 and LO + 105 MHz, tt
   * - DSB noise figure (stretch)
     - 8 dB
     - estimate from TIA .noise and the model (not measured yet)

Area
----

lo_core (clock buffer, divider, phase generator and switch quad) is drawn: 162.0 x 101.2 um,
16,388 um2 (bounding box of build/gds/lo_core.gds at f584e4f). The rest is not
drawn. Its MIM capacitors alone take about 62,000 um2 (the DC block 10,000, the two TIAs 50,400
with their 20 pF baseband capacitors, the duty loop 1,800), so with the TIA, loop and bias
devices and routing the whole IP is estimated at about 0.12 mm2. This is an estimate from the
schematic's device sizes, not a layout.

Curves
------

.. image:: plots/startup.png

Duty-loop start-up at tt and 0.96 GHz (schematic, phase bench of `signoff run` at commit
c4a1335). The integrators start from their preset, vc_k first dips while the averagers and the
tap come up from ground, and the loop then rings down into 24 to 26 % by 138 ns after en. The
ringing shows a phase margin well short of the 60 degrees the loop was sized for.

.. image:: plots/baseband.png

I and Q outputs over the measurement window at tt and 0.9 GHz (schematic, rx_mid bench of the
same run). Q leads I by 90 degrees for a tone above the LO.
