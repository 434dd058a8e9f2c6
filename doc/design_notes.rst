Design notes
============

Each entry is a design failure met while building the first cut, with its cause and the fix.
Figures are schematic, from the run named in the entry.

The DC block was 0.8 pF, not 20 pF
----------------------------------

The first rfin netlist used one 20 um MIM square with ``mult=25``. The kit's capacitor and
transistor subcircuits use ``mult`` only in their mismatch terms, so the value stayed that of a
single square. A DC check of one nfet_01v8 confirmed the same for transistors (``mult=16`` gave
the current of one device). The fix is separate instances (rfin now has four 50 um squares), and
``mult`` is used nowhere in ip/.

The whole chain cost 10 ms of CPU a time point
----------------------------------------------

The first whole-chain netlist had about 420 MOSFETs, 183 of them in phasegen, where every
current ratio was built from parallel unit devices. A 30 ns profile of rx_mid at tt spent 10.8 ms
a time point with a 5 ps maximum step, so the 500 ns run would have taken about 20 CPU minutes.
Each BSIM4 instance costs about 6 us a Newton iteration whatever its width. The fix is to use one
multi-finger instance in place of a unit array, fewer power-down devices, and a 20 ps maximum
step (the default in every whole-chain deck; ``make step-size`` found 5 ps and 20 ps within
0.005 dB of each other, and its 2 ps run has not finished).
clkbuf and div2 went from 80 to 51 MOSFETs.

The first phase generator could not reach 25 %
----------------------------------------------

With vc_k at the control centre the first phasegen gave 26.8 % at tt and 27.4 % at ff_hot
(0.96 GHz), and vc_k from 0.3 to 1.2 V only moved the high time from 27.4 to 25.8 % at tt. In the
first closed-loop run (rx_mid, tt) every vc_k ran to 1.13 V and the phases stayed at 27.5 and
28.1 %. The starving devices sat next to the rails, so the charge stored on their inner nodes
dumped into the starved node at each edge and swamped the current control.

The second cut puts each current-source device on the output side of its switch, so that its
inner node is not left charged at the rail, and adds fixed floor currents in both legs (25 uA up,
20 uA down) beside the steered 10 uA tails. With vc_k at the control centre it gives 24.2 to
26.3 % at every corner and LO end (lo_openloop), vc_k from 0.3 to 1.2 V moves the high time by
8 to 22 % a volt, and phasegen went from 183 to 100 MOSFETs. Two cases still miss the control
range (ff_hot at 0.7 GHz reaches only 22.3 % at 1.2 V, and at ss_cold and 0.96 GHz the pulse
vanishes before 1.2 V), and the pulse centre moves 10 to 19 ps over the whole control range,
because one edge's delay goes as 1/(I0 - dI) and the other's as 1/(I0 + dI). Near the centre,
where the loop works, the move is second order. These stay open for the next cut.

The slicer read the gate's high time low
----------------------------------------

The switch gate rises slowly above mid-supply (its C-V curve), so a two-stage slicer chain read
the high time 1.0 % (tt) and 1.9 % (ss_cold) below the half-supply value, on recorded gate
waveforms. A closed loop with it balanced with two phases at 26.8 % at ss_cold. The slicer was
made smaller and faster (four stages, 5 fF of input capacitance), which leaves 0.47 % (tt) and
0.82 % (ss_cold).

In the first whole-chain sign-off run the loop still held the gates 0.6 % (tt) and 1.1 %
(ss_cold, 0.7 GHz) above 25 %, with every averager on the tap, so ss_cold at 26.1 % failed the
high-time row. The slicer's nfet was widened from 0.84 to 1.26 um, which moves its trip point
below half supply and lengthens the high time it reports. The phase bench then gave 24.7 % at tt
and 25.2 to 25.7 % at ss_cold.

The loop ran a limit cycle at ss_cold and 0.96 GHz
--------------------------------------------------

In the same run the phases at ss_cold and 0.96 GHz swung between 25.8 and 27.2 % with a period of
about 31 ns, and vc_k moved 30 mV peak to peak, so the run never settled. phasegen's slope there
is about 20 %/V above the centre against the 5 %/V at which the loop was sized, so the crossover
moved up to the averagers' poles near 20 MHz. Doubling the integrator capacitance (the zero
resistor kept) ended the limit cycle, but the loop now takes 357 ns to settle in that case
against the 300 ns limit. The next cut should flatten phasegen's slope at ss_cold instead.

The clock buffer's crossings were 25 ps apart
---------------------------------------------

The first clkbuf made ck and ckb through different gate types, and their crossings were 12 ps
apart at tt and 25 ps at ss_cold, which costs I/Q phase. The second cut takes ckb through two
inverters and ck through a pass gate and one inverter, and a cross-coupled pair at half the
driver size aligns the crossings to within 4 ps at every corner.

The TIA's loops had no break point
----------------------------------

With Rf, Cf, the baseband capacitors and the common-mode sense inside one subcircuit, no port lay
in either loop, so Tian's method could not be applied from a bench. The TIA is now the amplifier
core (tia_amp) and its passive network (tia_network) joined in tia, and tia_ac breaks both loops
at the core outputs.

The TIA latched with its nodes at VDD
-------------------------------------

With the outputs high, Rf holds the inputs high and cuts off the PMOS input pair. The CMFB acts
only through the first-stage loads, which have nothing to steer without pair current, and the
DC-blocked mixer gives the common mode no path of its own, so the cell rests there. The whole
chain started with its baseband nodes at VDD stayed dead at tt (``make stuck-start`` at 9583fce:
gain -43 dB). We added a detector that compares the output common mode with a mirror of the CMFB
diode current and grounds both inputs until the pair conducts, and both inputs are now clamped
low while en is low. Note that tia_start must also start from the latched state (signal nodes
at VDD, first stage at ground), because the all-VDD start alone recovered even in the first cut.

The TIA's operating point needed gmin stepping
----------------------------------------------

Since the start-up clamp went in, tia_ac's operating point at every corner failed Newton from
ngspice's all-zero start and was found only by gmin stepping, because the clamp gives the
solver a second state near the rails. The point it reached was the normal one. The TIA benches
now give the outputs and the sense node a .nodeset at vcm, and Newton converges directly at all
five corners with the same figures (ss_cold: vocm 406.44 mV and 72.7 degrees either way, tia_ac,
schematic).

The CMFB pair was in triode at ff_hot_1v62
------------------------------------------

The pair's drain headroom is vcm plus its own threshold less the diode's Vgs, whatever the
pair's size, so standard-Vt diodes left it -63 mV at ff_hot_1v62. Low-Vt diodes and first-stage
loads, 1.5 times wider, give 100 mV or more. The loads then run at a higher Vds than the diodes,
which lifted the output common mode by 20 mV, so they are 2 % narrower than the diode ratio.

The gain spread over the crossed corners
----------------------------------------

The poly Rf (+14 % and -15 % at its corners) and the switch resistance (up at low supply and
high temperature) add at ff_hot_1v62 and ss_cold_1v98. Wider switches (31.5 um, 32 ohm at tt)
help a little and cost S11 at ss_cold_1v98 if taken further. An n-diffusion Rf, whose positive
temperature coefficient follows the switches, roughly halved the spread (21.8 to 24.6 dB), but
the kit models no mismatch for that resistor, so the I/Q balance that it sets could not be
simulated. We kept poly at 102 um2 (0.2 % per resistor) and set Rf to 1.73 kohm, midway between
the two ends, which leaves 21.40 dB at ff_hot_1v62 and 25.64 dB at ss_cold_1v98 (make test at
176fe5f). A series poly
resistor at each TIA input cut the spread to about 2 dB but brought S11 near -8.1 dB.

The offset-step bench read the noise gain less one
--------------------------------------------------

benches/offset_step.sp places its source between the mixer and the TIA, outside the feedback
network, so it reads Rf over the DC source resistance and not 1 + Rf/Rsource. The first cut's
3.6 was therefore a noise gain of 4.6. The mixer's DC source per input is about 1.2 times
4(Rs + Rsw), because the RF node's capacitance keeps the LO harmonics from seeing the 50 ohm
source, so the TIA benches now use 780 ohm across the inputs, the figure that this bench gives.

Small standard nfets set the edge mismatch
------------------------------------------

The kit scales the standard nfet's threshold spread up at small width, length and area, to about
44 mV at 0.5/0.15. The first trim-stage pull-down of that size set most of the I/Q error, which
we found by switching mismatch off one device group at a time. A 2.2/0.45 pull-down and a
1.8/0.35 low-Vt pull-up brought the open-loop I/Q standard deviation at tt from 3.3 to 0.58
degrees.

The ck duty spread at ss_cold beats the trim range
--------------------------------------------------

Open loop at ss_cold, the width split between even and odd phases has a standard deviation of
2.7 % of the LO period under mismatch, almost all from clkbuf's first two stages, while the
trim covers about 2 % each way, so vc rails and the centre-keeping fails (C1 at ss_cold). Four
and two times larger stages cut the split to 1.6 %, but narrowed the ss_cold widths by 2 %, and
were not kept at the time. The entries on the design wire loads below give the fix that was
kept.

Four averagers pulled the held tap down
---------------------------------------

With both averager nodes clamped to the tap while the slicer outputs sat at 0 V, four 40 kohm
loads pulled the tap to 0.1 V. A gate between the two sections now leaves only the output node
on the tap, and the first section already holds the pulse average at release.

The tap was kicked at start-up
------------------------------

The OTAs turning on at the release, and the bias coming up, kicked the tap by 25 to 57 mV, which
took 60 to 100 ns to decay. The OTAs now run from en, and the string has a quarter of its former
resistance (with four times the area, which also cut the tap's mismatch).

The averager path moved the average
-----------------------------------

A transmission gate in series with the averager's driver, and each extra inverter after the
slicer, moved the average against the high time by up to 0.6 %. The gate moved to the quiet
middle node, and a single P/N 3 driver follows the slicer.

The trim runs out at ss_cold_1v98
---------------------------------

At ss and 1.98 V the fixed inverter is at its strongest, so the slope falls to 4 to 6 %/V and
the open-loop width to 22.8 %, and vc reaches its low rail before 25 %. This needs more leg
share at high supply, or a bias that tracks the fixed inverter, and it is tied to the slope
spread of D3. It is still open.

En retiming did not start at ss_cold
------------------------------------

A two-flop retimer of en, clocked from the clkbuf input stage, never started in one of 12
mismatch samples at ss_cold and shifted the nominal ck duty, so it was not kept (C7 is open).

The first drawn core dropped pulses
-----------------------------------

The first extraction lost LO pulses at tt because the starved node x carried 33 fF, with the
steering section placed between the starved stage and the driver. Putting the steering first
and drawing each diffusion against the channel brought x to 11 fF. The quadrature lines then
differed by 7 fF, because their neighbours and track heights differed, and now run in a band
with quiet neighbours and equal spans. The switch-gate tracks ran the full 163 um of the quad
(42 fF) and now stop at their ends (10 fF).

The drawn core is wired far over its budget
-------------------------------------------

Every block of the first drawn core is one row under a channel with one track a net, so most
nets span their whole row. The extraction gives 49 to 51 fF on ck and ckb against a 6 fF budget,
52 to 54 fF on each quadrature line against 10 fF, 11 fF on x against 1 fF, and 32 fF on clkbuf's
second-stage node. On that extraction the clkbuf chain lost its swing at tt, and div2 skipped
cycles at ss_cold (8 output edges in 14 clock periods at 0.7 GHz). Line drivers after the latches,
tried on the schematic, narrowed every pulse by about 2.5 % at tt, beyond the trim range, so they
were taken out. Doubling div2 and clkbuf's input stages brought back the clock at tt and the
division at ss_cold and 0.7 GHz on the extraction, but the phases still did not settle at tt
and ss_cold, and div2 stopped at ss_cold and 0.96 GHz, so that change was not kept either.
The schematic therefore keeps the floorplan's wire budget, and the drawn core fails its own
high-time row (lo_core:spec:high_time) until it is redrawn to that budget, with each latch and
the clock buffer drawn compactly rather than as one long row.

The redrawn core still misses some design loads
-----------------------------------------------

The second drawing (layout/lo_core.py at 25651c5) puts the clock buffer and the divider in two
rows between the path halves, runs the quadrature lines straight up over the middle of the
divider, moves the gate contacts between the diffusion and the channel, lets neighbouring
devices share diffusion stripes and n-taps, and keeps source and drain stripes on li. ck and
the quadrature lines came down from 46 to 49 fF to 19 to 25 fF, but x (7.0 fF against 4), the
div2 storage nodes (3.9 to 4.0 fF against 3) and clkbuf's in, n1, n3, a1 and b0 stay over
(layout notes, extracted wire loads). x is mostly the drain stripes of the two six-finger trim
devices, and in is mostly the wiring between the input capacitor's own plates, so neither
moves much with placement. Meeting them needs latches and a trim stage drawn by hand or fewer
fingers in the schematic.

A wider quadrature pitch did not help
-------------------------------------

Magic's sidewall coupling falls off slowly with distance, so at a 2 um pitch each quadrature
line couples 4 to 5 fF to its nearest neighbour. On a trial layout (extracted, with div2's
enable complement in the slave row) i carried 25.9 fF at a 2 um pitch, 26.3 fF at 3 um,
27.1 fF at 4 um and 28.2 fF at 5 um, while its coupling to ib fell from 4.5 to 2.7 fF. The
leading-edge and trailing-edge tracks that cross the wider gap added more than the spacing
saved, so the pitch stays at 2 um.

The divider's enable inverter in the slave row spread the quadrature lines
--------------------------------------------------------------------------

Moving div2's enable complement from the master row to the slave row took en off the clock
chain and cut ckb by 0.6 to 1.1 fF, but the four quadrature loads spread to 1.2 fF against the
1 fF allowed (extracted). Keeping the other columns 3 um from the quadrature lines did not
close it. The move was kept, and the spread was closed by the line order and position below.

Long met1 on the stripes loaded every node
------------------------------------------

With met1 along every source and drain stripe, neighbouring stripes of different nets faced
each other in met1 over the whole diffusion height. Keeping the stripes on li with met1 only
over the two contacts at the end towards the track or rail cut ck by 1.6 fF, each quadrature
line by about 1 fF, the gate lines by 2 fF and x by 1 fF. On the switches the same change
lowered rf from 42 to 32 fF, but the li along each 2.5 um stripe would add several ohms to the
32 ohm switch, which the capacitance-only extraction does not show, so the switches keep met1.

Grid, implant and capacitor rules after closing the rows up
-----------------------------------------------------------

Three DRC failures came with the denser drawing. Spacers of any length put devices off the
5 nm grid, which Magic read as tap contacts short of their 0.12 um enclosure and which cost
LVS the gate driver's fingers in a build with wider devices, so every device and resistor
now starts on the grid. Devices of one type 0.5 um apart left their implants 0.25 um apart
(nsdm.1, psdm.1 need 0.38 um), so each implant runs on from the one before it, and a shared
stripe between two widths starts the second implant at its own diffusion edge, because the
taller diffusion's lower corner was otherwise left bare. Capacitor straps closer than 1.6 um
over a MIM failed capm.11 (1.34 um to unrelated met3 and 0.4 um beside wide met3), so the
runs keep 1.6 um and only their pitch went down to 0.8 um.

The switch quad lost a dummy and its labels with resized switches
-----------------------------------------------------------------

The quad used to start at the top path's row, so when the rows moved the upper dummy fell
outside the rail and its gate floated, and in a build with wider switches the switches were
spaced by the first switch's width, so the bb labels fell off their tracks. The quad now
starts from the highest switch, and each switch is placed by its own width.

A line order chosen for the static loads split the I and Q halves
-----------------------------------------------------------------

Of twelve orders of the quadrature lines, q, i, ib, qb matched the four extracted loads best
(0.6 fF), but in the extracted phase_short runs at tt and 0.96 GHz the I half fell behind the
Q half. At 5e0411b lo0 and lo2 sat at 21.6 and 22.1 % with their vc on the low rail while lo1
and lo3 held at 24.7 and 25.1 %, and the I/Q centre error was 1.2 degrees (391ed93, with the
split driver's branches swapped, gave the same split, so the driver was put back). The order
i, q, ib, qb, which keeps every line away from its complement, left 22.5 to 24.5 % and 0.56
degrees (2c75f90). The order i, ib, q, qb, with each line beside its complement, gave 23.0 to
24.0 % and 0.02 degrees on a trial build, so the halves stay together, but its static loads
spread 1.1 fF. Shifting the lines 1 um left of the divider's middle brings that spread to
0.98 fF (25651c5). The static figure counts every coupling once, while the lines switch
against each other in different ways, so the order has to be checked in the phase run.

The clock path stopped at the design wire loads
-----------------------------------------------

With the redraw's design loads in the ``cw_`` lines (ck and ckb 20 fF, each quadrature line
25 fF, clkbuf's n2 6 fF), the first-cut clkbuf no longer switched at ss_cold and 0.96 GHz. n1
swung only from 0.19 to 1.16 V and n2 from 0.51 to 1.26 V, so ck sat at VDD (clock_path,
schematic, with the first-cut sizes). The two input stages are now four times wider and the
split driver twice, and n1 and n2 swing rail to rail at every corner. div2 at scale 1.0 then skipped cycles at ss_cold and
0.96 GHz. At scale 2.0 it divides at every corner, and at ss_cold still with a 2.3 GHz 2xLO.
Line drivers after the latches were not tried again, because they narrowed every pulse by
about 2.5 % in the earlier attempt.

The doubled coupling capacitor lifted the held input
----------------------------------------------------

A 200 fF coupling capacitor, tried beside the wider input stages, changed the ck duty by under
0.1 % but lifted the input held while en is low to 2.13 V at tt with a 1.8 V 2xLO (clkbuf_idle,
schematic), over VDD + 0.3 V. The input starts from the clock's first edge offset by half the
clock's swing and returns to half supply with the hold divider's time constant, which the
larger capacitor doubles. The capacitor stays at 100 fF.

The input stages were sized for the ck duty
-------------------------------------------

The AND of two quadrature signals keeps its pulse centres in quadrature whatever the ck duty,
so the duty only sets how far the even phases (lo0, lo2) and the odd ones (lo1, lo3) start from
each other, and the loops must trim half that split. A divider that takes one clock edge type
alone would need a 4xLO, so the duty is held by sizing instead. It follows the offset between
the two input stages' trip points over the slope of n1. With four-times stages the crossing
duty of ck and ckb has a standard deviation of 0.56 % at ss_cold, and six-times stages gave
0.50 % for 0.25 mW more at tt, so four was kept (clock_path, 20 mismatch sets at 0.9 GHz,
schematic).

n1 rises more slowly than it falls, and with the second stage an exact copy of the first the
crossings sat at 52.4 % duty at ss_cold and 51.0 % at tt, a fixed trim that the loops would
have carried on top of the spread. A second-stage pull-up 14 % narrower lowers its trip point
and brings the crossings to within 1.2 % of 50 % at the five corners.

The ss_cold mismatch rows still miss
------------------------------------

With the resized clock path, irr_est at ss_cold (20 sets, schematic, at 4bb18b6) gives high
times of 23.56 to 26.02 % and I/Q centre errors of -2.17 to 3.21 degrees (standard deviation
1.29), against 17.0 to 31.6 % and -7.1 to 9.0 degrees from the first-cut clock path at the
floorplan's wire budget (irr_est at 37ace62). Two of 80 high times and two of 20 centre errors still miss their
rows. Both high times that miss belong to sets whose loops had not settled when their 110 ns
runs ended (settle_ns 127).

The centre errors correlate with half the difference between the even and odd phases' vc at
only -0.44. That half difference has a standard deviation of 0.098 V, while two phases of one
parity differ by 0.070 V, so some of it is common to each parity. div2's master and slave
outputs lead the pulses of opposite parities, and ck's duty splits them too, but the open-loop
clock_path runs put the whole clock path at 0.29 % of the period a phase and 0.34 degrees of
centre error (standard deviation, ss_cold). Where the rest arises is not found yet. At tt every
row is met.

The redrawn core's wire loads narrowed every phase
--------------------------------------------------

With the redrawn core's design loads on x and y (4 fF each, against 1 and 2 fF before), the
open-loop width at the control centre fell to 21.5 % at ss_cold_1v98 and 0.96 GHz, and even full
trim left the even phases of tt at 0.96 GHz below 24 % (vc staircase on lo_core, schematic).
Larger starving devices did not win it back. Pull-up legs of 18 and 24 um made the phases
narrower at ss_cold and ss_cold_1v98, because their drains add to the same node, and a pull-down
leg twice as wide narrowed ss_cold by 3.4 % without widening its range. The fixed inverter now
carries more of each edge (a 3.2/0.35 low-Vt pull-up and a 3.6/0.45 low-Vt pull-down).

The pull-up mirror had no headroom at ss_cold
---------------------------------------------

At ss_cold and 1.62 V the standard-Vt leg diodes needed about 1.4 V at the leg current, so gp sat
near 0.2 V, the steering pair and its tails ran in triode, and gp moved by only 50 mV over the
whole control range, gn by 110 mV (vc staircase on lo_core, schematic). The pull-up leg was then a
switch rather than a current source, and ss_cold could hardly be trimmed narrower. Low-Vt diodes
and a low-Vt pull-up starving device lift gp to about 0.6 V there. A four times wider steering pair
gave the tails little more headroom (their drains sit near 0.1 V at ss_cold), and its gate load on
vref stretched the reference's settling after en from 25 to 60 ns, so it was not kept.

The leg floors were dropped and the tails raised from 20 to 60 uA, so that the whole leg current
is steered. Wider NAND pull-ups (4 um) narrowed ss_cold at 0.96 GHz by 8 %, because the NAND's
rising output sets the trailing edge, and were not kept.

A standard fixed pull-down made the width follow the supply
-----------------------------------------------------------

With a standard-Vt 3.6/0.45 pull-down beside the low-Vt pull-up, ss_cold at 1.62 V came out 2.6 %
wider than ss_cold_1v98 at 0.96 GHz, more than the trim spans. A low-Vt pull-down of the same size
cut the difference to 1.6 % (vc staircase on lo_core, schematic). The low-Vt leg diodes that
came after it raised the difference to 2.4 % again, which the wider trim now covers. The even and
odd phases still differ by up to 1.9 % open loop, narrow-even at tt and ff and wide-even at
ss_cold, which comes from the clock's duty ahead of phasegen and takes most of the remaining trim.

The slicer read ss_cold's high time short again
-----------------------------------------------

With the new trim the loop held every averager within 1.2 mV of the tap at ss_cold and 0.96 GHz,
yet the phases stood at 25.52 to 25.67 %, because the averaged slicer output read the high time
at half supply 0.6 % short (0.45 % at tt). An nfet of 1.5 um in the slicer (P/N 2.5) overshot,
giving 24.67 to 24.95 % at ss_cold, and it drove one vc_k to 0.95 V, where the OTA no longer
held its average on the tap. At 1.35 um (P/N 2.8) ss_cold gives 25.16 to 25.38 % and tt 24.80 to
25.07 % at 0.96 GHz, with the average and the high time within 0.25 % of each other
(phase_short, schematic).

The ten corner and LO cases on phase_short (schematic) then give the figures below. High - avg
is the high time less the averaged slicer output, phase by phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - LO (GHz)
     - High time (%)
     - Settle (ns)
     - I/Q centre (deg)
     - High - avg (%)
   * - tt
     - 0.7
     - 24.97 to 25.04
     - 57.1
     - 0.15
     - 0.10 to 0.18
   * - tt
     - 0.96
     - 24.80 to 25.07
     - 71.7
     - 0.90
     - 0.16 to 0.22
   * - ss_cold
     - 0.7
     - 25.06 to 25.27
     - 45.6
     - -0.52
     - 0.09 to 0.14
   * - ss_cold
     - 0.96
     - 25.16 to 25.38
     - 41.0
     - -0.88
     - 0.18 to 0.24
   * - ff_hot
     - 0.7
     - 25.02 to 25.15
     - 35.6
     - -0.06
     - 0.16 to 0.17
   * - ff_hot
     - 0.96
     - 25.06 to 25.22
     - 41.4
     - 0.14
     - 0.24 to 0.25
   * - ss_cold_1v98
     - 0.7
     - 24.88 to 24.89
     - 61.0
     - -0.28
     - 0.01 to 0.06
   * - ss_cold_1v98
     - 0.96
     - 24.86 to 24.91
     - 79.0
     - 0.45
     - 0.03 to 0.14
   * - ff_hot_1v62
     - 0.7
     - 25.08 to 25.20
     - 59.3
     - -0.20
     - 0.27 to 0.28
   * - ff_hot_1v62
     - 0.96
     - 25.03 to 25.20
     - 61.9
     - 0.18
     - 0.34

The loop still approaches 25 % slowly once it is inside the row. Between 150 and 300 ns after
the start the phases move by up to 0.3 % (tt and ss_cold_1v98 at 0.96 GHz), where vc_k settles
towards the wide end of the trim (down to 0.32 V at tt) and the control slope is shallow. The
integrator is unchanged. Run to 1 us at 0.96 GHz, ss_cold holds within 0.02 % between 420 ns
and 1 us and overshoots its start-up step by about 5 %, but the even phases at tt still gain
0.09 % in that time (phase_short, schematic). At ff_hot_1v62 and 0.7 GHz adjacent gates overlap
by up to 8 ps at half supply once the phases sit above 25 %.

The control slope now spreads further than before. lo_openloop (schematic) gives -28 %/V at
ss_cold and 0.96 GHz, -11 %/V at ff_hot_1v62 and 0.96 GHz, -9.5 %/V at tt and 0.96 GHz and
-5 %/V at ss_cold_1v98 and 0.7 GHz, 5.7 times from end to end against 3.8 before. Its window opens
25 ns after en, while the widths at a forced vc are still moving, and a settled staircase with
0.1 V steps on a near copy of this trim gives about -10 %/V at ss_cold. The 1 us run at ss_cold
and 0.96 GHz shows no ringing.

Over 19 of the 20 mismatch sets at tt (irr_est, schematic) the high times span 23.55 to 25.32 %,
with 6 of 76 phases under 24 %, all in the 4 sets that had not settled in the bench's 110 ns. The
I/Q centre error spans -0.80 to 1.52 degrees (standard deviation 0.67), against -0.97 to 1.33
degrees (0.60) and 23.14 to 25.56 % at 37ace62. The twentieth set ended without output (signal 7)
and was not rerun. At ss_cold the 20 sets still give 19.6 to 31.6 % (37 of 80 phases outside
24 to 26 %) and -7.3 to 8.7 degrees (12 of 20 outside 2 degrees), with 15 sets unsettled in
110 ns, against 42 and 13 outside at 37ace62. The clock's duty spread under mismatch still
exceeds the trim there.

The extracted core runs out of narrowing trim at ss_cold
--------------------------------------------------------

With the clock path, the new trim stage and the redrawn core together (806c0f0), the schematic
with the design wire loads meets the high-time target at all ten corner and LO-end points
(24.80 to 25.48 %, settled in 28 to 78 ns, phase_short). The extracted core meets it at tt
(25.00 to 25.16 % at both LO ends, settled in 40 ns), but at ss_cold it comes out about 1 %
wider. At 0.96 GHz the phases sit at 25.5 to 26.3 % after 300 ns, with vc still creeping up at
about 6 mV in 50 ns and the averagers up to 15 mV above the tap, so the steering is close to
fully on its narrowing side. At 0.7 GHz the loop reaches 25.2 to 25.7 % but takes 192 ns.
The schematic with every extracted load of the table in the layout notes lumped into its ``cw_``
lines does not show this (25.12 to 25.35 %, vc at most 0.91 V, ss_cold and 0.96 GHz), so the
difference is not the loads to ground alone. The likely part is the coupling between nodes that
switch in opposite directions in the trim stage and the driver (x against nd and y), which the
lumped loads count once and the extraction counts with its Miller gain, but that has not been
shown yet. The open-loop width at ss_cold needs about 1 % more narrowing range, or the trim
stage drawn with less coupling, before the extracted core can stand in for the schematic.

The schematic did not simulate the drawn fingers
------------------------------------------------

The kit's MOSFET subcircuit takes its model bin and its narrow-width threshold term from the
instance's own w. A device written as w=6 nf=3 or as one 6 um device is therefore not the same
as the three 2 um fingers that the layout draws and that Magic extracts as three devices. At
ss_cold and 0.9 V on gate and drain, three 2 um low-Vt nfets (l=0.35) carry 235 uA, one 6 um
device 277 uA, and w=6 nf=3 picked a bin whose parameters ngspice refused. For the standard
nfet the figures are 101 uA, 123 uA and 107 uA. This, and not the coupling in the trim stage
that the note above suspected, is why the schematic with the extracted loads lumped in did not
reproduce the drawn core. Every MOSFET of the five lo_core files is now written as its drawn
fingers: w is one finger, m and mult are the count (m for the current, mult for the kit's
mismatch term, so the device keeps the spread of its whole area), and ad, as, pd and ps are one
finger's share of the drawn junctions. The layout takes the finger count from m. The other
blocks are not drawn and still use nf, so their figures will move when they are.

With the fingers in the schematic the extracted loads lumped into the ``cw_`` lines do reproduce the
drawn core at ss_cold and 0.96 GHz (25.63 to 25.93 % against 25.54 to 26.35 % extracted, phase
bench). Bisecting the lumped loads put the cause on the top-level clock nets (ck, ckb, the four
quadrature lines and the lighter gate lines together), not on the trim stage.

The drawn quadrature lines lost their duty match at ss_cold
-----------------------------------------------------------

On the extraction at ss_cold and 0.96 GHz (with the low-Vt narrowing leg below, at a 2 um pitch) the four
quadrature lines have 53.4 % (i), 54.7 % (ib), 54.0 % (q) and 54.2 % (qb) duty at half supply
and ck 48.1 %, against 52.9 to 53.0 % and 49.7 % on the schematic of the same circuit. The lines couple 3.5 to 5 fF
to each other, ib most to q, so at the slow corner, where their edges overlap, ib stays high
longest. lo2 (ib rising to q falling) then needs most of the narrowing range (vc 1.16 V against
0.88 to 1.07 V for the others) and the loop runs out of it. These changes were tried, each on
the schematic with the extracted loads lumped in (ss_cold, 0.96 GHz, unless said):

- steering tails of 16 fingers instead of 12: no change (25.67 to 26.13 %, unsettled), because
  the leg current is not what limits the narrowing;
- NAND pull-ups of 3.5 um instead of 2.5 um: every corner 1 to 3 % narrower, and ss_cold_1v98
  ran out of widening range (21.3 to 22.6 %);
- half of the fixed pull-up standard-Vt: the same, with tt at 0.96 GHz at 22.7 to 23.2 %;
- the fixed pull-up at l=0.38: ss_cold 25.48 to 25.73 %, settled in 199 ns, but ss_cold_1v98
  down to 24.61 %;
- the narrowing leg (xcd) low-Vt against its standard diode (extracted): 25.32 to 25.92 %,
  settled in 254 ns, with the other corners in place;
- with that, a 3 um quadrature pitch (extracted): 25.35 to 25.86 %, settled in 233 ns.

The last two are kept. Two more were tried on the extraction and not kept, because neither moved
the worst phase by more than 0.03 %:

- a grounded met3 shield between ib and q along the band (ib to q coupling from 4.5 to 2.7 fF):
  25.37 to 25.89 %;
- 0.64 and 0.58 fF added to div2's tm and ts, to match sm and ss: 25.38 to 25.83 %.

The margin at ss_cold and 0.96 GHz is thin (0.14 % under the row's 26 %, and 0.36 % over the
25.5 % target). The coupling that remains lies in the centre rows and the path rows, where
every quadrature line still meets the other three (2.2 to 3.5 fF each), and that is where the
next drawing has to start.

Magic's fingers tripled the cost of every extracted run
-------------------------------------------------------

Magic writes each finger as its own device, so the drawn core came out with 530 MOSFETs
against 166 in the schematic, and an extracted phase run cost 3.2 times a schematic one.
layout/merge_fingers.py merges the fingers that share all four nets back into one instance with
m and mult, keeps every capacitor, and shares the junction areas out per net. The two
netlists give the same high times, settling times and vc to the printed digit at tt and at
ss_cold (``make merge-check``, recorded runs) at a third of the CPU time. On the earlier core,
whose loop was still creeping at ss_cold after 300 ns, they differed there by 0.03 to 0.06 %.
Both sign-off configurations run on the merged netlist (``make extract``).

The drawn resistors read higher than the schematic's
----------------------------------------------------

The layout draws each poly resistor as equal pieces in series, each with its own heads, and
the kit adds a head resistance for every piece. The extracted 250 um reference resistor (44
pieces) reads 18 % above the schematic's single device and the tail-bias resistor (10 pieces)
about 16 % above, so the drawn core runs its phasegen bias 14 to 16 % lower. Written as pieces
in the schematic, the change moved the ss_cold high times by under 0.06 %, because the loop
takes it up, so the schematic keeps one device a resistor. The whole rows run on the extraction,
which has the pieces.

The whole-chain window opened before the drawn core settled at ss_cold
----------------------------------------------------------------------

On the extracted core the duty loop takes up to 233 ns at ss and 1.62 V, and rx_mid's window at
250 ns read the gain up to 0.12 dB higher than a window 200 ns later (``make late-window`` at
13dce48). rx now opens its window at 450 ns wherever the supply is under 1.7 V, which costs
about 45 % more CPU time on those runs. The 450 ns window agrees with one at 650 ns within
0.006 dB at ss_cold.

The mismatch sets at ss_cold ran out of time
--------------------------------------------

irr_est ran every mismatch set for 110 ns plus 20 LO periods, which was enough while the loop
settled within 90 ns everywhere. On the extracted core 14 of the 20 sets at ss_cold were not
settled by then, and 19 high times fell outside 24 to 26 % (sign-off run at f584e4f). The sets
off tt now run the whole 300 ns of the start-up limit, which leaves 6 high times outside and 7
sets not settled (irr_est at 13dce48).

The model read the gain 0.65 dB high
------------------------------------

The first model closed each switch at full conductance for the whole half-supply width of its
gate pulse. At tt and 0.9 GHz it read 24.33 dB against the transistors' 23.68 dB (rx_mid,
sign-off run at 4c1d35d), because the gate takes about 39 ps to rise from half supply to 90 %
of VDD and 31 ps to fall, and the switch conducts only partly on those ramps. With ``ron``
5 ohm higher the model moved by 0.47 dB, the size of the gap. The fix narrows each window by
the on-time that its ramps cost, taken from the gate waveform in phase_short (``ramp0`` to
``ramp3``, about 0.037 of the period at tt), and the model now reads 23.74 and 23.76 dB.

The model solved its network in 1.5 ms a step
---------------------------------------------

The first model built the eight-node nodal matrix and solved it by Gaussian elimination at
every step. In Icarus that cost 1.5 ms a step, 2 minutes 18 s for 400 ns at 256 steps a LO
period. Each TIA is now reduced by hand to its two inputs as seen from rf, which leaves a
two-node solve for the port and rf, and the same run takes 7.9 s with the same output to the
printed digit.

swquad_ron lost its cell to the drawn core
------------------------------------------

Once lo_core ran as its extraction, swquad existed only inside the flat lo_core, and
swquad_ron stopped with "unknown subckt swquad". The deck now reads ip/swquad.spice itself.
The switch devices are the same in both, and extraction adds no resistance.

The input match missed -9 dB at ff_cold
---------------------------------------

At ff_cold (ff, 1.98 V, -40 C) rx_mid at 0.9 GHz gave S11 = -7.54 dB with Rin = 22.5 ohm and rx
at 0.7 GHz gave -7.30 dB, against the specification's -8 dB and the design's -9 dB (lo_core
extracted, other blocks schematic, before the change below). The input resistance follows the
switches far more than the TIAs. swquad_ron gives the switch alone as:

.. list-table::
   :header-rows: 1

   * - Point
     - ff_cold
     - tt at 1.98 V
     - ss_cold_1v98
     - ff_hot
     - tt
     - ss_cold
     - ff_hot_1v62
     - ss_hot
   * - Switch, ohm
     - 20.2
     - 28.4
     - 25.3
     - 29.6
     - 33.4
     - 40.6
     - 43.2
     - 58.9

The TIA adds only a few ohm on top. Its input impedance at 5 MHz is about 26 ohm differential at
ff_cold and 58 ohm at ss_hot (an AC deck of the tia cell alone, schematic, not kept), and the
port sees roughly a tenth of that. So ff_cold sets the least Rin, with the strongest switches and
the highest TIA loop gain together, and ss_hot (ss, 1.62 V, 85 C) sets the greatest, with the
weakest switches and the lowest loop gain. Among the points where the duty loop regulates, the
greatest Rin is at ff_hot_1v62.

We mapped the window on the model (model/run.py with ideal 25 % phases and no ramp loss, the
tt TIA fit of Rf = 1726 ohm, Cf = 4.23 pF, a0 = 143 and fp = 2.48 MHz, and ``ron`` swept). With
these TIAs, S11 is -9 dB or better at 0.7, 0.9 and 0.96 GHz for a series resistance from about
28 ohm to about 70 ohm.

.. list-table::
   :header-rows: 1

   * - ron, ohm (model)
     - 20
     - 26
     - 28
     - 45
     - 60
     - 70
     - 78
   * - S11 at 0.7 GHz, dB
     - -7.17
     - -8.81
     - -9.31
     - -11.74
     - -10.98
     - -9.97
     - -9.17
   * - S11 at 0.9 GHz, dB
     - -7.28
     - -8.87
     - -9.35
     - -11.29
     - -10.33
     - -9.34
     - -8.59
   * - S11 at 0.96 GHz, dB
     - -7.28
     - -8.86
     - -9.31
     - -11.09
     - -10.10
     - -9.12
     - -8.39

The switches span 2.9 times and this window 2.5 times, so a floor of about 8 ohm at ff_cold
could fit both ends only if ss_hot's port behaved like this map.

Attempts, each on the whole chain with lo_core extracted and the other blocks schematic:

1. A poly resistor in series with each TIA input (high_po w=12 l=1, 53 ohm at ff_cold, 62 ohm at
   tt, 72 ohm at ss_hot), with the baseband capacitor on the mixer side. At ff_cold rx_mid gave
   Rin = 29.0 ohm and -9.07 dB, but the gain fell by 1.5 dB to 22.34 dB, and at ss_hot it gave
   Rin = 54.5 ohm, -6.79 dB and 20.46 to 21.08 dB. tia_ac gave pm_deg 89.2, 86.1 and 92.7 and
   cm_pm_deg 68.5, 66.5 and 70.3 at tt, ff_cold and ss_hot. The resistor reaches the port only
   through the baseband path, so it costs more gain than the same Rin bought at RF, and it is
   largest at the slow corners, where Rin is already highest. Not kept.
2. A floor of 9.4 ohm at tt in rfin, between the DC block and the switch node (high_po w=80 l=1,
   7.96 ohm at ff_cold and 10.8 ohm at ss_hot), with Rf 5.5 % longer (l = 23.9 um) to give back
   the gain at ff_hot_1v62. This is the kept fix. The figures are in the table below.

.. list-table::
   :header-rows: 1

   * - Run (rfin floor, Rf l = 23.9)
     - Gain I, Q (dB)
     - S11 (dB)
     - Rin (ohm)
   * - rx, tt, 0.96 GHz (12.23 mW)
     - 23.20, 23.21
     - -10.79
     - 41.9
   * - rx, ff_cold, 0.7 GHz
     - 23.41, 23.42
     - -9.23
     - 29.1
   * - rx, ff_cold, 0.96 GHz
     - 23.34, 23.42
     - -9.32
     - 28.4
   * - rx_mid, ff_hot_1v62
     - 21.18, 21.21
     - -9.59
     - 45.9
   * - rx, ff_hot_1v62, 0.96 GHz
     - 21.13, 21.16
     - -9.38
     - 44.8
   * - rx, ss_cold, 0.96 GHz
     - 23.13, 23.19
     - -10.00
     - 48.7
   * - rx_mid, ss_cold_1v98
     - 24.71, 24.76
     - -12.08
     - 39.4
   * - rx_mid, ss_hot
     - 21.20, 21.90
     - -7.09
     - 56.5

ss_hot misses even the specification's -8 dB, against -8.07 dB before the floor (rx_mid at
0.9 GHz on the earlier netlist). The duty loop leaves the phases short of 25 % there (21.9 to
24.9 % in the model bench's phase_short), but that is not the main cause. The model with the
ss_hot parameters from the model bench (``ron`` 69.7 ohm, Rf 2134 ohm) reads -7.06 dB at
0.9 GHz with the drawn edges, close to the chain's -7.09 dB, and still -7.59 dB with ideal
25 % edges. At 0.96 GHz, doubling the TIA's amplifier gain in the model moved it by 0.1 dB, and
taking the 0.3 pF bottom-plate load off the port by 0.5 dB. What matters is the series resistance. With
ideal edges and the same TIAs the model gives -9.17 dB at 0.96 GHz for ``ron`` = 53.5 ohm and
-10.28 dB for 45 ohm.

So no floor outside lo_core holds -9 dB at both ends, because the switches alone spread 2.9
times over the range and the port's window at ss_hot is narrower than the model's tt map
shows. The floor is kept, because ss_hot misses -8 dB at 0.96 GHz without it too (-7.81 dB,
model, drawn edges, ``ron`` 9.4 ohm lower) and ff_cold now meets -9 dB. The fix that
closes both ends is wider switches with a larger floor, since the poly floor spreads only
about 1.35 times. Switches twice as wide (10.1 to 29.5 ohm) with a floor of about 21 ohm at tt
(18 ohm at ff_cold, 24 ohm at ss_hot) would give 28 ohm at ff_cold and 53.5 ohm at ss_hot,
where the model reads -9.17 dB. The phase drivers would then see twice the gate load. That
change is inside the drawn lo_core and has not been made.

With Rf at l = 23.9 um the TIA rows hold at every corner and crossed pair (tia_ac and tia_start,
schematic). tia_ac still drives the loop from its 780 ohm mixer source, which the floor raises by
about 45 ohm by the 4(Rs + Rsw) estimate. With 825 ohm (``--at rsource=825``) pm_deg reads
66.6 at ff_cold and 74.7 at ss_hot, and cm_pm_deg does not move.

.. list-table::
   :header-rows: 1

   * - Point
     - pm_deg
     - cm_pm_deg
     - lg5_db
     - recover_ns
   * - tt
     - 71.7
     - 68.1
     - 21.6
     - 96.7
   * - ss_cold
     - 73.2
     - 69.7
     - 21.7
     - 89.1
   * - ss_hot
     - 75.7
     - 70.0
     - 18.6
     - 79.7
   * - ff_cold
     - 67.4
     - 66.1
     - 25.2
     - 72.8
   * - ff_hot
     - 69.5
     - 66.9
     - 21.9
     - 63.8
   * - ss_cold_1v98
     - 72.6
     - 69.0
     - 22.2
     - 83.2
   * - ff_hot_1v62
     - 73.2
     - 68.5
     - 19.8
     - 65.0

The offset bench at tt with three mismatch samples (``--samples 3``, lo_core extracted, other
blocks schematic) gave 3.4 to 22.3 mV for I and Q against the specification's 50 mV. The 20
samples at every corner have not run.

The trim range does not reach slow and hot
------------------------------------------

At ss_hot (ss, 1.62 V, 85 C) and 0.96 GHz the extracted core stays too narrow with every vc at
the bottom rail. Held open loop (lo_core extracted, each vc forced through 1 kohm for 70 ns,
mixer loads to VDD/4), the widest it gets at vc = 0 is 19.3 to 24.1 %, and lo0 is the narrowest
phase by 3 to 5 %. Two causes were found. The quadrature lines already give lo0 the shortest
NAND output there (nd0 low for 27.4 % against 29.3 % for the other paths, with i, ib, q and qb
at 52.9 to 54.3 % duty), and the trim stage and driver then take 8.4 % off each pulse at ss_hot
against 4.4 % at ss_cold. Note also that the narrowing leg is never fully off when hot, because
its low-Vt device sits on a standard diode whose gate decays only slowly to about 0.5 V once
the leg current is steered away.

The width depends on temperature far more than the trim can follow. At a mid-range vc the
same held run gives about 30 % at ss_cold and 17 to 21 % at ss_hot, and lo0 at ss_hot and lo2
at ss_cold add about 3 % of phase spread on each side. The OTA can hold vc only between about
0.15 and 1.25 V at 1.62 V, so the whole span must fit there. Every change tried below moved
ss_cold at least as far as ss_hot.

These were tried on the drawn core (phase, extracted lo_core, LO 0.96 GHz, 1.62 V unless
said). Each one was drawn by layout/lo_core.py and passed DRC and LVS before its runs:

- a 1.9/1 pull-up diode of two fingers instead of three, a low-Vt pull-down diode of one finger,
  a fixed pull-up of four fingers and a narrowing leg of twelve: ss_hot 22.90 to 25.74 %, not
  settled, lo0's vc at 0.076 V; ss_cold 25.33 to 26.12 %, not settled, lo2's vc at 1.18 V
  (build/runs/g4_ss_hot, g4_ss_cold);
- with that, an enable switch of four fingers instead of two: ss_hot 25.60 to 25.69 %, settled
  in 137 ns with vc at 0.49 to 0.63 V, and 25.37 to 25.43 % at 1.98 V, but ss_cold 29.71 to
  31.60 % and ff_cold 27.60 to 28.16 %, every vc near 1.3 V (fe4_ss_hot, fe4_ss_cold, fe4_ff_cold);
- with that, a standard-Vt reference side of the steering pair, a low-Vt switch under the
  narrowing leg and a narrowing leg of sixteen: ss_hot 25.02 to 25.61 %, settled in 188 ns but
  with lo0 at vc 0.15 V and 12.4 mV below the tap, 1.98 V at 25.35 to 25.39 %; ss_cold 26.02 to
  28.00 %, not settled, vc 1.17 to 1.24 V, while ss_cold at 1.98 V gives 25.15 to 25.27 %
  (s2_ss_hot, s2_ss_cold).

Held open loop on the extraction with single devices changed, narrowing switches of four and
six fingers (with the four-finger enable switch) gave 26.48 to 28.54 % and 24.26 to 26.79 % at
ss_cold with vc at 1.4 V. With a pull-up switch of six fingers, the six-finger narrowing switch
took lo0 at ss_hot with vc at 0 from 26.39 to 13.30 %, through its gate load on nd. Wider NAND
pull-ups narrowed ss_hot slightly more than ss_cold (about 7 and 6.5 % for each
added um). A shorter degeneration resistor (4 or 6 um against 12 um) moved the pull-up cut-off
by only about 0.15 V. The drawn phasegen is therefore unchanged. On the unchanged core the same bench gives 19.69 to
24.21 % at ss_hot (vc 0.04 to 0.11 V, not settled), 22.82 to 24.42 % at ss and 1.98 V and 85 C,
23.97 to 25.27 % at tt and 1.62 V and 85 C (not settled) and 25.27 to 25.76 % at ss_cold
(settled in 207 ns, vc 0.81 to 1.105 V, avg_err up to 9.7 mV), all at 8e319b9
(build/runs/base_ss_hot, base_tt_hot, base_ss_cold). The slow-hot corner needs
either the quadrature lines' duty and phase spread taken out ahead of phasegen, or a trim
stage whose range does not follow the temperature this steeply.

A trim range that follows the temperature
-----------------------------------------

The fourth attempt at the slow-hot corner started from where each edge's delay goes. An
open-loop deck (every vc forced through 1 kohm, schematic lo_core, 0.96 GHz, vc = 0) timed each
stage's leading and trailing edge at ss_cold and ss_hot. The chain's edges take about 400 ps,
40 % of the LO period, and they move with temperature in opposite senses. At ss and 1.62 V the
NMOS pull-downs are slower hot and the PMOS pull-ups slower cold. The NAND and the driver's
first stage start the pulse with an NMOS edge and end it with a PMOS edge, so both make the
pulse narrower hot. The NAND alone moved the width by 42 ps (4 %) between the two corners, out
of 80 ps in all, and the driver's first stage by 20 ps. The quadrature lines add 0.8 %, because
qb falls 33 to 35 ps after q rises. The extraction adds about 1 % at ss_cold and takes 1 to
2.4 % off at ss_hot on top of that (the same deck on the extraction, 150 ns after en).

The changes, each measured on the extracted core with the loop closed (phase, 0.96 GHz):

- A 2.8 um NAND stack, 4 um NAND pull-ups and a 2.8 um pull-down in the driver's first stage
  take those edges faster, and the schematic's width at vc = 0 then spreads 3.6 % between
  ss_cold and ss_hot against 6.4 %. A three-finger enable switch and a 6 um degeneration
  resistor come with them. With these alone (build/scratch/c1) ss_hot settled at 25.30 to 25.44 % in 100 ns,
  but ss_cold sat at the top of vc (1.19 to 1.25 V) at 26.37 to 28.05 %.
- A standard-Vt reference side in the steering pair and a low-Vt reference diode lower every
  settled vc by about 0.3 V, so ss_cold settled in 69 ns at 25.20 to 25.32 % (vc 0.77 to
  1.01 V) and ss_hot at 24.46 to 25.19 %, lo0 at the bottom of vc (build/scratch/k8).
- Three fingers on the widening switch gave lo0 more range at ss_hot (24.85 %, build/scratch/k9).
- The probe of the legs showed the pull-up gate gp0 falling from 1.47 to 1.02 V between 50 and
  200 ns at ss_cold, where the loop holds that leg near cut-off, and every phase widening with
  it. Leg gate caps of 4 x 4 um instead of 10 x 10 um cut ss_hot's start-up from 223 to 75 ns
  (build/scratch/k11, committed as 7995aaa), and the enable retimer that was merged next moved ss_cold's lo2 to 25.91 %.
- A floor of about 2.5 uA under the pull-up diode with a ten-finger narrowing leg brings
  ss_cold back inside (build/scratch/m6, the kept design). A 5 uA floor, or 2.5 uA with eight or nine
  narrowing fingers, left ss_cold at 25.9 to 29.3 %, and a bleed of 2.5 uA on the narrowing
  gate made ss_hot ring for 100 ns. A standard-Vt OTA pair in the dcc (43 dB at vc = 1.05 V in
  dcc_ota against 31 dB) slowed the loop's start to 166 to 197 ns at ss_cold and was not kept.

The design kept at 0918fb5 (phase on the extraction, build/scratch/m6 runs of the same netlist,
which was extracted again at 0918fb5 to the same file) is below. The trim was retuned once more
for the wider switches (the entry on the tapered gate driver further down).

.. list-table::
   :header-rows: 1

   * - Point
     - LO (GHz)
     - High time (%)
     - Settled (ns)
     - vc (V)
   * - tt
     - 0.96
     - 24.94 to 24.98
     - 57
     - 0.45 to 0.50
   * - ss_cold
     - 0.96
     - 24.98 to 25.46
     - 136
     - 0.76 to 1.04
   * - ss_cold
     - 0.7
     - 24.79 to 25.05
     - 74
     - 0.55 to 0.71
   * - ss_hot
     - 0.96
     - 24.29 to 25.11
     - 145
     - 0.13 to 0.42
   * - ss_hot
     - 0.7
     - 24.85 to 24.99
     - 89
     - 0.32 to 0.41
   * - ff_cold
     - 0.96
     - 25.03 to 25.07
     - 43
     - 0.63 to 0.68
   * - ff_hot
     - 0.96
     - 24.93 to 25.11
     - 45
     - 0.46 to 0.55
   * - ss, 1.98 V, -40 C
     - 0.96
     - 24.75 to 24.82
     - 63
     - 0.45 to 0.56
   * - ff, 1.62 V, 85 C
     - 0.96
     - 24.90 to 25.05
     - 60
     - 0.40 to 0.49

Every point meets the 24 to 26 % row and settles within 150 ns. Two points miss the design's
24.5 to 25.5 %. At ss_hot and 0.96 GHz lo0 ends at the bottom of vc at 24.29 %, because the
quadrature lines make lo0's NAND output 1.4 to 2.4 % shorter there than the other three
(27.56 % against 28.73 to 29.36 %, open loop). At ss_cold lo2 is the widest phase by about
1.9 % for the same reason, and it is still approaching its final value at 300 ns (vc 1.04 V,
8 mV above the tap). Taking that spread out of div2 would give both ends about 0.3 V of vc.
The release still kicks ss_hot to the narrow side (the averaged error reaches -290 mV 55 ns
after en), because the preset of 0.83 V lies far above the 0.13 to 0.42 V where ss_hot
settles.

The wider switches were tried on top of the previous phasegen (branch wip5-match, 2171b34 and
1d9965d): 2.5 times the width with a 24 ohm floor and the gate driver scaled with them. The
model with ideal phases read -8.91 dB at ss_hot and 0.96 GHz, and ff_cold met -9 dB on the
extracted chain (-9.01 to -9.24 dB), but the driver's first stage loaded the trim stage 2.5
times as heavily. phase_short at ss_hot and 0.9 GHz gave 14.8 to 20.4 % and at 0.96 GHz lo0 never
crossed half supply, so rx at ss_hot read 5.82 dB gain on I and -2.77 dB S11. Driver splits
of 1 and 1.6 times in the first stage did no better. It was not kept. The next section makes
the change with a first stage that grows less than the switch.

The pulses before release
-------------------------

With the redesigned trim at ss_cold and 0.96 GHz the pulses come out 28 to 30 % wide from about
10 to 25 ns after en, then the narrowing leg takes hold and they fall to 19 to 22 %, and adjacent
gates overlap for about 49 ps in that first stretch (phase at 0918fb5, extracted, the gate
crossings read from its waveforms). phasegen's enable complement
starts its leg bias and its pulses together, and the tail bias (20 uA into about 1 pF of tail
gates) and the reference (5 uA into about 250 fF) take 15 to 20 ns to come up, so the first
pulses are those of the fixed path alone, which is wide when cold. Two trials changed nothing
there:

- three times the current in the tail bias and the reference, at the same current density
  (xrbias l=18.3 with twelve diode fingers, xrref l=83.3 with six), build/scratch/m9 on
  0918fb5: the same 28 to 30 % before 25 ns and 49 ps of overlap, start-up 131 ns at
  ss_cold and 151 ns at ss_hot against 136 and 145 ns;
- the dcc preset raised by 0.1 and 0.15 V (xrofs l=140 and 220, build/runs/pre140 and
  pre220, tools/variant.py): 49 ps at ss_cold as before, start-up 118 and 109 ns.

Neither was kept. The pulses need to wait for the bias, for example a retimer that counts
enough clock edges for it, or a bias started from en ahead of enpg.

rx opened its window at 450 ns below 1.7 V while the loop took up to 233 ns there. With the
redesigned trim, rx_mid at ss_cold with the window at 300 and 450 ns (build/runs/win_ss_cold at
0918fb5) reads 23.31 and 23.28 dB on I, -10.44 and -10.36 dB S11, and at ss_hot (win300_ss_hot
and rxmid_ss_hot) 22.05 and 22.03 dB, -7.90 and -7.85 dB, so rx now opens at 300 ns below
1.7 V (ccf408b). Those ss_hot figures are from before the switches were widened.

Twice the switch width behind a tapered gate driver
---------------------------------------------------

The switches are now twice as wide (20 fingers of 3.15 um, 63 um) and rfin's floor is about
21 ohm at tt (high_po w=35.6 l=1), as the model map of 'The input match missed -9 dB at ff_cold'
put it for this width. A 22.5 ohm floor was tried on the chain (below) and is not in the
sign-off run at bee5a35, which was made with 21 ohm. The quad row takes
the switches' own finger height, as on the earlier trial. The model's c_rf is 0.29 pF, because
the quad alone with one switch on gives about 200 fF at ss_hot for this width against 112 fF
before (build/runs/quad_crf at 2171b34, an AC deck, schematic). swquad_ron at ad8142f (22.5 ohm floor)
(build/runs/ron_m2f_CORNER, and ron_m2f_CORNER_VDD at the crossed supplies) gives, in ohm:

.. list-table::
   :header-rows: 1

   * - Point
     - Switch
     - Floor
     - Series
   * - ff_cold
     - 9.99
     - 19.11
     - 29.10
   * - ff_hot
     - 14.66
     - 19.76
     - 34.42
   * - ss, 1.98 V, -40 C
     - 12.40
     - 25.06
     - 37.46
   * - tt
     - 16.43
     - 22.49
     - 38.92
   * - ff, 1.62 V, 85 C
     - 21.33
     - 19.76
     - 41.09
   * - ss_cold
     - 19.71
     - 25.06
     - 44.77
   * - ss_hot
     - 28.80
     - 25.92
     - 54.72

The output stage of the gate driver doubles with the switch (twelve and four fingers of
2.8 um). The earlier trial scaled the first stage as well, and x then carried 2.5 times its
gate load. Here the first stage's pull-down doubles to two fingers of 2.8 um, because its edge
starts the pulse and must keep pace with y's doubled load, while the pull-up grows only from
4.2 to 5.2 um. x carries 10.8 um of gate against 7.0 um. The pull-up decides where the trim
range falls between hot and cold, and it does so steeply. Each trial below was drawn, passed
DRC and LVS, and ran phase on its extraction with the loop closed (LO 0.96 GHz, 1.62 V,
build/runs/NAME_ph_CORNER_9.6e8). The high times are the four phases, with the settled vc in
parentheses.

.. list-table::
   :header-rows: 1

   * - Trial
     - First stage P / N (um)
     - xsu / xcd fingers
     - ss_hot (%)
     - ss_cold (%)
   * - A
     - 4.2 / 5.6
     - 3 / 10
     - 25.07 to 25.21 (0.47 to 0.58 V)
     - 28.01 to 31.66 (1.26 to 1.33 V), not settled
   * - B
     - 6.3 / 5.6
     - 3 / 10
     - 22.75 to 25.44, lo0 at 0.08 V, not settled
     - 24.79 to 25.10 (0.73 to 1.03 V)
   * - C
     - 8.4 / 5.6
     - 3 / 10
     - 16.60 to 21.74 (0.02 to 0.07 V)
     - 24.96 to 25.10 (0.56 to 0.66 V)
   * - D
     - 6.3 / 8.4
     - 3 / 10
     - 23.81 to 25.11, lo0 at 0.11 V, not settled
     - not run
   * - F
     - 5.2 / 5.6
     - 3 / 12
     - 24.48 to 25.26, lo0 at 0.14 V
     - 24.78 to 25.11 (0.76 to 1.09 V)
   * - G
     - 5.2 / 8.4
     - 3 / 12
     - 24.97 to 25.64, lo0 at 0.29 V and still rising
     - 24.72 to 25.24 (0.77 to 1.12 V)
   * - H, kept
     - 5.2 / 5.6
     - 4 / 12
     - 24.98 to 25.25 (0.18 to 0.45 V)
     - 24.77 to 25.55 (0.80 to 1.16 V)
   * - J
     - 5.2 / 5.6
     - 4 / 14
     - 22.63 to 25.50, lo0 at 0.08 V, not settled
     - 24.72 to 24.93 (0.70 to 0.87 V)

The larger pull-down of G widened ss_hot but also ff_cold, which then ran out of narrowing
range (25.08 to 25.99 % with vc at 1.06 to 1.20 V and 5 to 22 mV left on the averagers,
G_ph_ff_cold_9.6e8). A fourth widening switch finger (H) gave lo0 at ss_hot the range it
lacked and moved ss_cold's lo2 up by 0.44 %. Fourteen narrowing fingers (J) brought ss_cold well
inside but took lo0 at ss_hot back to the bottom of vc, because the narrowing leg is never fully
off when hot. H is committed as b52dc84 with a 21 ohm floor (w=35.6). On the chain that floor
left ff_cold at 0.7 GHz at -8.78 dB (rx, m2a_rx_ff_cold_7e8), against -9.20 dB at 0.96 GHz
(m2a_rx_ff_cold_9.6e8) and -11.10 dB at ss_hot and 0.7 GHz (m2a_rx_ss_hot_7e8), so ad8142f
tried a floor of 22.5 ohm. ad8142f's lo_core extraction is the same file as b52dc84's, on
which the H runs were made. The sign-off run at bee5a35 keeps b52dc84's 21 ohm, because there
was no time left for a second sign-off run with the other floor, and both meet the
specification's -8 dB at every corner.

The kept trim at b52dc84 (phase on the extraction, build/runs/H_ph_CORNER_9.6e8 and
H_ph_CORNER_7e8):

.. list-table::
   :header-rows: 1

   * - Point
     - LO (GHz)
     - High time (%)
     - Settled (ns)
     - vc (V)
   * - ss_hot
     - 0.96
     - 24.98 to 25.25
     - 207
     - 0.18 to 0.45
   * - ss_hot
     - 0.7
     - 24.96 to 25.00
     - 65
     - 0.51 to 0.55
   * - ss_cold
     - 0.96
     - 24.77 to 25.55
     - 165
     - 0.80 to 1.16
   * - ss_cold
     - 0.7
     - 24.76 to 25.24
     - 93
     - 0.70 to 1.02
   * - ff_cold
     - 0.96
     - 25.08 to 25.27
     - 36
     - 0.86 to 1.08
   * - ff_cold
     - 0.7
     - 25.05 to 25.33
     - 32
     - 0.86 to 1.11

Every point meets the 24 to 26 % row and settles within 210 ns, and every point but ss_hot at
0.96 GHz within the design's 200 ns. Only ss_cold at 0.96 GHz misses the design's 24.5 to
25.5 %, with lo2 at 25.55 %.

At ss_hot and 0.96 GHz lo0 still creeps towards its final value at 300 ns (vc0 from 0.14 to
0.18 V between 200 and 300 ns, 6 mV below the tap), and the other three ring by about 10 mV on
their averagers until 250 ns. At ss_cold lo2 sits at the top of the narrowing range, 15 mV above
the tap. ff_cold now settles at 0.86 to 1.11 V against 0.63 to 0.68 V before, and G showed its
ceiling near 1.2 V, so the fast, cold corner has only about 0.1 V of narrowing left.

The gate overlap from en on, which the gate_overlap row holds to 15 ps, is worse than on the
earlier core (33.1 ps at ss_cold at e50e72e). It reads 85 ps at ss_cold, from the
overshoot 50 to 100 ns after en, 31 ps at ss_hot, where the ringing holds it at 27 to 31 ps
until 200 ns, and 38 ps at ff_cold within 50 ns of en. From 200 ns on the same measure, applied
to the runs' gate waveforms, gives 6.0, 13.6 and 2.9 ps.

On the chain with ad8142f's 22.5 ohm floor (lo_core extracted, other blocks schematic), which
is not kept, ff_cold and ss_hot meet the design's -9 dB at 0.7, 0.9 and 0.96 GHz, and the gain at ss_hot and 0.96 GHz, 20.27 dB in the
sign-off run at b2e8d33, is now 23.13 to 23.19 dB:

.. list-table::
   :header-rows: 1

   * - Run
     - Gain I and Q (dB)
     - S11 (dB)
     - Rin (ohm)
     - Power (mW)
   * - rx, tt, 0.96 GHz (m3_rx_tt_9.6e8)
     - 23.66 to 23.67
     - -11.27
     - 39.3
     - 13.73
   * - rx, ff_cold, 0.7 GHz (m3_rx_ff_cold_7e8)
     - 23.51 to 23.58
     - -9.05
     - 28.3
     - 15.61
   * - rx_mid, ff_cold (m3_rx_mid_ff_cold)
     - 23.35 to 23.41
     - -9.51
     - 29.1
     - 17.35
   * - rx, ff_cold, 0.96 GHz (m3_rx_ff_cold_9.6e8)
     - 23.35 to 23.44
     - -9.43
     - 28.6
     - 17.91
   * - rx, ss_hot, 0.7 GHz (m3_rx_ss_hot_7e8)
     - 23.53
     - -10.90
     - 54.8
     - 9.35
   * - rx_mid, ss_hot (m3_rx_mid_ss_hot)
     - 23.19 to 23.27
     - -9.68
     - 51.6
     - 10.33
   * - rx, ss_hot, 0.96 GHz (m3_rx_ss_hot_9.6e8)
     - 23.13 to 23.19
     - -9.36
     - 50.1
     - 10.57

ff_cold at 0.7 GHz keeps the least margin (0.05 dB). The power at tt rises by 1.5 mW, against
12.23 mW in the floor's table above, and ff_cold at 0.96 GHz draws 17.91 mW, although the power
row is judged at tt alone.

The core now measures 176.89 x 94.08 um (16,642 um2) against 169.72 x 92.31 um (15,666 um2) at
9912afd (make gds). Its rf net carries 69.8 fF (extracted, every capacitor at its full value)
against 41.4 fF, the gate lines 13.5 fF against 8.4 fF (design load 15 fF), y 6.0 fF against
4.1 fF and x 9.7 fF against 8.9 fF (design loads 4 fF).

The dcc OTA is short of gain
----------------------------

dcc_ota runs channel 0's OTA with a servo on its slicer input that holds vc0 at a set value,
and reads the gain from the averaged input to vc0. It gives 36.4 to 39.2 dB at vc = 0.7 V at
the five corners, with the balance point at 0.65 to 0.74 V. At vc = 1.105 V, where lo2 settles at ss_cold and 0.96 GHz (phase, extracted lo_core at
8e319b9), the gain falls to 24.9 dB at ss_cold and 3.3 dB at ss_hot, where the input pair leaves
saturation (schematic, build/runs/dcc_ota and dcc_ota_1v105). Loads of 8/4 instead of 4/2 raise the gain by about 1.5 dB,
which still leaves ss_hot and ff_hot under 40 dB, so they were not kept.

The loop is released before phasegen's legs are biased
------------------------------------------------------

A probe run of the phase bench at ss_cold and 0.96 GHz (extracted lo_core at 8e319b9, run to
81 ns with vref, vbias, the leg gates, ibias_dcc, the tap, vpre and channel 0's OTA saved)
shows the start-up order below. The table gives each node averaged over one LO period.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - vref (V)
     - vbias (V)
     - gp0 (V)
     - gn0 (V)
     - tap (V)
     - vc0 (V)
   * - 20
     - 0.448
     - 0.543
     - 1.417
     - 0.294
     - 0.405
     - 0.831
   * - 30
     - 0.564
     - 0.687
     - 1.417
     - 0.295
     - 0.427
     - 0.852
   * - 39 (release)
     - 0.667
     - 0.738
     - 1.289
     - 0.911
     - 0.416
     - 0.861
   * - 60
     - 0.717
     - 0.744
     - 0.638
     - 0.758
     - 0.408
     - 0.613
   * - 80
     - 0.720
     - 0.745
     - 0.638
     - 0.890
     - 0.407
     - 0.734

The release comes 34 ns after en, while the pull-up leg gate gp0 is still at 1.29 V on its way
to 0.64 V and vref is 53 mV short of its final value. The pulses are therefore narrow at
release, the first averager section already holds that narrow average (mb falls from 0.418 to
0.298 V within 3 ns of release), and the loop drives vc0 down to 0.61 V. Once gp0 settles about
20 ns later the phases come out wide, which is the overshoot. ibias_dcc comes up only about
25 ns after en and lifts the tap by 22 mV, which has decayed to 11 mV at release. The release
kick therefore has its cause in the order of start-up, not in the release switches. The fix
must bring vref and the leg gates to their final values before release (smaller leg and
reference capacitors, or a later release), and it has not been tried yet.

A release delay resistor of 300 um instead of 140 um (phase, extracted lo_core at 8e319b9, LO
0.96 GHz) settled ss_cold in 193 ns against 207 ns, but ss_cold at 1.98 V in 102 ns against
50 ns, with tt at 85 to 88 ns and ff_hot at 67 to 74 ns (build/runs/rel300_ss_cold, rel300_tt,
rel300_ff_hot). It was not kept, because the narrow start still comes from the legs and not
from the release time alone.

The first enable released phasegen before the clock ran
-------------------------------------------------------

en released phasegen together with div2 and clkbuf. At ss_cold div2 then sits in its reset
state, with lo3's inputs qb and ib both high, until clkbuf's first edge, and that first ck high
lasts about 1.8 ns. lo0's first pulse therefore came out at 131 % of the LO period at 0.96 GHz,
and two gates stayed above half supply together for 129.6 ps (90.7 ps at 0.7 GHz). These are
phase runs on the extracted core with the circuits of de4e149 (build/runs/base_phase_ss_cold).
The 20 ps that the design review gave for the second rise of en at tt was one simulator step,
because overlap_ps counted samples and the phase benches step by up to 20 ps. It now places
each crossing by interpolation (91b5b40), and the same run reads 3.3 ps, which is the settled
overlap of lo1 and lo2 (build/runs/base_toggle_tt).

enretime (ip/enretime.spice) now holds phasegen until div2 is dividing. It is two static
set/reset stages clocked by the divider's own outputs, a = en and (i or a), then
b = en and a and (q or b), and its output enpg goes to phasegen's enable complement, which is
now a NAND of en and enpg. i rises on the first ck rise after en and q on the first ck fall
after that, so phasegen starts a whole divider cycle after en. en keeps its own pull-up in the
NAND (the former 0.84 um device), so a falling en stops phasegen through the one gate it passed
before. The retimer takes its en from div2's reset through an inverter of its own, for the
reason given below, and ib and qb carry one dummy gate pair each to match the clock gates on i
and q. The circuits are those of e50e72e, extracted.

A 16 ns probe of the phase bench at ss_cold and 0.96 GHz (build/runs/probe3_ss_cold) shows the
order. The first ck high runs from 0.60 to 2.42 ns after en, i rises at 0.77 ns and q at
2.59 ns, a sets at 1.22 ns and enpg rises at 3.36 ns. phasegen's enb then falls through the
NAND's two 0.42 um nfets in series and crosses half supply at 5.23 ns, which only delays the
start. The first pulses come out from 7.27 ns, lo3 at 15.9 % and then lo0 to lo2 at 18.9 to
23.9 %, all narrower than settled ones, so no two gates overlap on the first rise. At 0.7 GHz
they are 17.0 to 22.7 %, and at tt 16.4 to 19.5 % from 3.6 ns after en.

When en falls, the core stops as the unchanged one does. At tt and ss_cold (phase_toggle, en low
at 400 ns) lo3 stays high alone for 2.1 and 3.2 periods, its inputs ib and qb both high in
div2's reset state (2.4 and 3.6 periods before), and no other gate rises. At tt phasegen's enb
crosses half supply 0.99 ns after en does, against 0.95 ns before (build/runs/probe3_fall_tt and
probe_fall_tt_base, 17.5 ns probes of phase_toggle's bench with the clock nodes saved). On the
second rise at tt the first lo1 pulse is cut short to 2.2 % (23 ps above half supply), because
enpg rises while i and q are both high. That is not an overlap.

The extra lo0 pulse of the first cut did not come from its slower stop path. A drawing of this
cut that still took en to the retimer, about 24 fF more on en, passed the same pulse with the
NAND in place (206 ps with lo3, build/runs/retime2_toggle_tt). The probes show why. When en
falls, clkbuf's footers open at once but its enb rises about 320 ps later, and in between the
second stage pulls n2 up from the input that is now held near half supply. In the unchanged
core n2 peaks at 0.99 V and ck does not move (build/runs/probe_fall_tt_base). With en falling
about 3 ps later n2 peaks at 1.12 V, ck gives one more full pulse, div2 steps once and lo0
fires while phasegen's enb is still rising (build/runs/probe_fall_tt_retime2). clkbuf's stop is
therefore marginal at tt, and en is kept off the retimer.

The retimer adds no clock load. Magic gives ck and ckb 0.10 and 0.09 fF more, from crossings.
The quadrature lines carry its gates and 5.4 to 6.5 fF more each (27.5, 26.4, 27.5 and 27.0 fF
before). The first drawings took the four nets from the quadrature lines across the divider,
which added 6.6 to 9.5 fF to each, up to 3.5 fF of it between i and ib, and gave 25.01 to
25.10 % at tt (build/runs/retime2_phase_tt). The runs now start at the ends of the divider's own
tracks. Their load lowers the settled high time at tt by about 0.1 %, and the
same 6 fF added to each line of the unchanged extraction gives 25.00 to 25.05 % against
25.13 to 25.20 % (build/runs/exp_quad6_tt), so the load accounts for the whole shift. The
retimer rows widen the core to 163.0 x 101.2 um, and lo_core passes DRC and LVS at e50e72e.

.. list-table:: First enable, extracted core, de4e149 against e50e72e (enretime from i and q)
   :header-rows: 1

   * - Run
     - High time (%)
     - Settled (ns)
     - overlap_ps
   * - phase, ss_cold, 0.7 GHz
     - 25.06 to 25.54, then 24.98 to 25.39
     - 112.5, then 96.8
     - 90.7, then 14.5
   * - phase, ss_cold, 0.96 GHz
     - 25.27 to 25.76, then 25.24 to 25.61
     - 207.0, then 188.3
     - 129.6, then 33.1
   * - phase, tt, 0.96 GHz
     - 25.13 to 25.20, then 25.03 to 25.11
     - 44.7, then 45.7
     - 3.5, then 1.7
   * - phase_toggle, tt, after the second rise
     - 25.06 to 25.19, then 24.95 to 25.14
     - 38.8, then 38.8
     - 3.3, then 1.6
   * - phase_toggle, ss_cold, after the second rise
     - 25.30 to 25.78, then 25.30 to 25.66
     - 83.3, then 81.3
     - 11.0, then 14.0

The runs are build/runs/base_* (circuits of de4e149, phase_toggle with the stand-in of
91b5b40) and build/runs/retime3_* (e50e72e). The base overlaps are read from the runs' data with
the interpolating overlap_ps of 91b5b40. ss_hot, ff_cold and ff_hot were not run.

The first cut (94d6a2b) clocked the same stages from ck and ckb, and en cleared them and
drove phasegen's enable through the retimer's driver. It was not kept, for two reasons.

* ck and ckb carried 6.9 and 7.3 fF more wire (20.7 and 22.4 fF before) and one 0.42 um gate
  pair each. That widened every phase at ss_cold and 0.96 GHz, where lo2 is already near the
  end of its narrowing trim, so lo2 reached 26.19 % and did not settle in 300 ns
  (build/runs/retime_phase_ss_cold). The same 7 fF added to ck and ckb of the unchanged
  extraction gives 26.05 % (build/runs/exp_ck), while 0.5 fF on each quadrature line leaves
  25.76 % (build/runs/exp_quad).
* At tt one more lo0 pulse got through after en fell (400.93 to 401.12 ns), above half supply
  together with lo3 for 185 ps (build/runs/retime_toggle_tt), from the clkbuf race above.

Two things are still open. The loop's overshoot 55 to 62 ns after en leaves 33.1 ps at ss_cold
and 0.96 GHz (the release kick above), so the gate_overlap row is met at tt and at 0.7 GHz but
not there. The high time at tt moves by about 0.1 % rather than a few hundredths, and that
needs the retimer's load on the quadrature lines down to about 2 fF, for example with its clock
gates placed against the divider's last devices in the centre rows.

Narrowing range when cold at 1.62 V
-----------------------------------

The sign-off run at bee5a35 misses the IRR at ss_cold because one mismatch set in 20 runs out
of narrowing range (27.19 %), and the PVT scan finds ff at 1.62 V and -40 C unsettled at 26.31 %
at 0.7 GHz (recorded runs). Even without mismatch the widest phase there sits near the top of vc
(lo2 at ss_cold and 0.96 GHz, 25.55 % at vc 1.16 V). A thirteenth narrowing finger (xcd m=13 on the design of
bee5a35, not committed, drawn, DRC and LVS passed, phase on the extraction, runs
build/runs/x13_*) gave:

.. list-table::
   :header-rows: 1

   * - Point
     - LO (GHz)
     - High time (%)
     - Settled (ns)
   * - ss, 1.62 V, -40 C
     - 0.96
     - 24.73 to 24.99
     - 117
   * - ff, 1.62 V, -40 C
     - 0.7
     - 24.97 to 25.97
     - 120
   * - tt, 1.62 V, -40 C
     - 0.7
     - 24.73 to 25.40
     - 63
   * - ss, 1.62 V, 85 C
     - 0.96
     - 23.37 to 25.62
     - not in 316

so the cold end came inside while lo0 at ss_hot fell to the bottom of vc (0.09 V) and missed the
specification, as fourteen fingers did in the trials above. It was not kept. The trim's span is
spent on the quadrature lines' per-phase spread (lo0 narrowest when hot, lo2 widest when cold),
so the next step is to take that spread out of div2 rather than to move the range again.


Settled vc outside the OTA's range when hot and cold
----------------------------------------------------

On the design of bee5a35 the loop settled at vc 0.18 to 0.45 V at ss_hot and 0.80 to 1.16 V at
ss_cold (0.96 GHz), so lo0 sat near the bottom of its widening range when hot, lo2 at the top of
its narrowing range when cold, and the OTA held neither end with 40 dB. Every trial that moved
one end moved the other with it. Three causes were found, each with its own runs (phase and an
open-loop deck with every vc forced, on variant extractions under build/scratch; drawn, not
checked by DRC or LVS unless said).

* The quadrature lines' windows differ on the drawn core. At ss_cold and vc = 0.8 V the four
  phases are 25.82, 25.01, 28.91 and 26.95 % open loop on the extraction and 25.54 to 25.79 % on
  the schematic (build/scratch/olp_ss_cold, s0/olp_ss_cold). ib rises about 10 ps early against
  i, which widens lo2's window by 8 to 10 ps, and phasegen stretches that about three times by
  the switch gate, because nd rises in about 300 ps and its pulse never settles. Turning the
  clock-to-latch couplings of the extraction (sm to ck 1.06 fF, ss to ckb 1.11 fF) into ground
  capacitance halves the spread (build/scratch/cpl4), and turning every coupling of the lines
  into ground capacitance does not remove it (cpl3).
* The steering reference was a low-Vt diode and the reference side standard-Vt, so the point
  where the narrowing leg takes over followed the threshold down when hot, on top of the width's
  own shift with temperature.
* The NAND's stack widens the pulse most when hot and its pull-ups narrow it most when cold.

.. list-table::
   :header-rows: 1

   * - Trial (build/scratch)
     - ss_cold, 0.96 GHz
     - ss_hot, 0.96 GHz
   * - t1 to t3: 13 narrowing fingers, 5 or 6 widening switch fingers, 6 to 8 widening fingers
     - settled, vc 0.73 to 1.08 V
     - lo0 22.4 to 23.3 %, vc 0.07 to 0.09 V, not settled
   * - t4 to t6: a 2.5 or 5 uA sink beside the narrowing leg's diode, to cut that leg off when hot
     - not run
     - not settled, 23.0 to 28.1 %
   * - t14, t15: the pull-up floor halved or quartered
     - lo2 at vc 1.14 V, or settled at 0.75 to 1.00 V
     - settled, or lo0 23.8 % at 0.11 V
   * - t7, t8, t10: NAND stack 3.5 or 4 um, pull-ups 4 to 6 um, div2 unchanged
     - div2 skips cycles (t7, t8), or 27.6 to 30.8 % at vc 1.24 to 1.31 V (t10)
     - settled, vc 0.34 to 0.61 V
   * - t11 to t13: stack 2.8 or 3.2 um, pull-ups 5 or 6 um, div2 outputs 1.5 times
     - settled, vc 0.62 to 0.88 V, spread 0.08 to 0.17 V
     - lo0 at the bottom of vc
   * - t16 to t18: stack 3.6 or 4 um, pull-ups 6 or 7 um, div2 outputs 1.5 times
     - t17: settled, vc 0.74 to 0.93 V
     - t17: settled, vc 0.21 to 0.43 V
   * - t19 to t22: t17 or bee5a35 with a divider reference at 0.36 to 0.48 of the supply and a
       low-Vt reference side (netlist edit of the extraction)
     - t22: settled, vc 0.75 to 0.95 V
     - t22: settled, vc 0.44 to 0.53 V

t22 was drawn as f8b3335 (4 um stack, 7 um pull-ups, div2 outputs 1.5 times, a divider at 0.36
of the supply, both steering sides low-Vt), and lo_core passed DRC and LVS. With the old OTA it
held 1.62 V, but at 1.98 V the divider moves vc up with the supply, and ff_cold and ff_hot did
not regulate (25.37 to 25.98 %, the averaged error up to 19 mV, build/runs/n1_*). The dcc OTA was
therefore moved up with it. Its tap went from VDD/4 to 0.45 of the supply, with a 110 kohm
pull-up on each averager's first section so that a 25 % pulse still averages to the tap, and
its pair and loads got L = 4 um. dcc_ota then gives 40.2 dB or more from vc 0.45 to 0.95 V at
every corner and 40.8 dB at 1.105 V at ss_cold, where the VDD/4 tap gave 24.9 dB
(build/runs/ls4, ls7). A tap at 0.4 of the supply (ls1) left 37.8 dB at 1.1 V, and wider loads
(ls5, ls6) did not bring ss_hot at 0.2 V above 30 dB.

On the drawn core of f8b3335 with that OTA (build/runs/n2_*, extracted lo_core) every phase
settles within 24.67 to 25.27 % at the five corners, both LO ends and the crossed supply points:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled vc (V)
     - Start-up (ns)
   * - tt
     - 0.77 to 0.94
     - 75 to 78
   * - ss_cold
     - 0.70 to 1.03
     - 130 to 214
   * - ss_hot
     - 0.54 to 0.65
     - 147
   * - ff_cold
     - 1.12 to 1.27
     - 35 to 106
   * - ff_hot
     - 0.94 to 1.09
     - 58 to 63

Two things are left. ff_cold and ff_hot settle above 1.05 V, where dcc_ota gives 36.2 to 38.0 dB,
because the reference follows the supply. And at ss_cold and 0.96 GHz the loop undershoots
to vc 0.49 V after release and then creeps up with a time constant of about 60 ns, so start-up
is 214 ns against the design's 200 ns target. The bee5a35 OTA shows the same creep on this
core (build/runs/n1_ss_cold_1.62_9.6e8, 144 ns to its band but still 6 mV off at 300 ns).

Halving the integrator capacitor (build/runs/ci_half, phase at 0.96 GHz) took ss_cold's start-up
from 214 to 176 ns, but ss_hot went from 147 to 239 ns and ff at 1.62 V and 85 C from 83 to
118 ns, so it was not kept. The loop's bandwidth follows phasegen's control slope, which is
steepest at ff_hot_1v62 and shallowest at ss_cold, and the integrator is sized at the steep end.

A tap at half the supply, with the pull-up cut to 8 units (build/runs/tap50, dcc_ota at each
corner's settled vc), gave 40.1 dB at ff_cold and 1.27 V but still 39.2 dB at ff_hot and
1.09 V, and the OTA's input error at the top of the range grew to 4 to 5 mV, 0.3 to 0.4 % of
duty at 1.98 V, because those corners settle 0.4 to 0.6 V above the OTA's balance point near
0.7 V. It was not kept. The fast corners need a steering reference that rises less with the
supply than the 0.36 divider does, so that they settle nearer the balance point.

The start-up order on the trim of f8b3335
-----------------------------------------

The start-up order of branch wip8-start (phasegen's bias from en, its pulses held until the duty
loop's enlo, then the release, a preset at 0.75 VDD through transmission gates, a slow-start
integrator capacitor, and enb above every other track of the path rows) was built on the trim
of bee5a35, where it took gate_overlap down to 11.0 ps or less at the four points it was run at.
It was merged onto f8b3335 as branch wip9-merge (aa564fc), drawn, and passed lo_core DRC and
LVS. Phase on that extraction at 0.96 GHz (build/runs/m1_* in that worktree) gives 0 ps of
overlap at ss_cold and 2 ps at ss_hot. But at ss_cold the pulses now start about 95 ns after en,
and from there the loop's slow tail (the 60 ns creep of the entry above) leaves every phase at
24.34 to 24.50 % at the end of the 300 ns run, still approaching from below, with start-up at
245 ns. The mismatch sets of the irr bench run in the same 300 ns, so the change was not taken
into the sign-off. It needs the loop's bandwidth at ss_cold raised first, where the control
slope is shallowest.
