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
