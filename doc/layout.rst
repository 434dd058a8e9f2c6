lo_core layout
==============

lo_core (clkbuf, div2, phasegen and swquad) is drawn by one gdstk script, layout/lo_core.py,
which reads every device size and every connection from the five schematic files in ip/ and
writes build/gds/lo_core.gds (``make gds``). Nothing in the script holds a size, so a resized
device drops in at the next build, and a device that the script does not place by name is
appended to the end of its row.

.. image:: plots/lo_core_layout.png
   :width: 80 %

The picture is made by ``make layout-plot`` (doc/plots/layout_plot.py).

Rows
----

Every block is one row of devices in the order the script gives, over two rails: vss on met1
with a continuous substrate tap beneath it, and vdd on met2 just above. Each transistor has its
gate contact at its left end and its source and drain stripes on li, each stripe with its own
met1 riser. Above the devices runs a channel with one met2 track a net, and a few nets whose
spans do not overlap share a track end to end. Every riser climbs to its net's track and lands
there with a via, while supply terminals drop straight to their rail. Every diffusion is drawn
against the channel, so that a narrow device has short risers and its poly runs down to the
gate contact instead. A PMOS carries its own n-tap beside it, neighbouring PMOS share one
nwell, and every low-Vt device has its own lvtn box. A wide device is split into fingers of at
most 2.5 um (2 um in div2) unless the schematic already asks for more fingers. The res_high_po
resistors are drawn as equal straight pieces in series, joined on li. The MIM capacitors sit
where nothing lies beneath them, because the kit's deck flags any nwell, diffusion, poly, li or
met1 edge inside capm.

The phase path (phasegen_path) is one cell placed four times, like the subcircuit in the
schematic. Its two 10 um capacitors stand side by side at the start of the row, above the
rails, and each plate is strapped over the capacitors to its own drop column. The steering
pair and its legs come next, then a band left free for vertical lines, then the NAND, the
starved stage and the gate driver, so that the fast nodes nd, x, y and lo stay short and only
the static gp, gn and bias lines cross the row.

.. list-table:: Cells (current schematics, bounding boxes with their track ends)
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
   * - phasegen_path
     - 140.8
     - 15.4
   * - phasegen_bias
     - 92.6
     - 16.7
   * - div2
     - 94.6
     - 12.4
   * - clkbuf
     - 94.6
     - 20.2
   * - swquad (upright)
     - 9.4
     - 79.7

Floorplan
---------

The rows are stacked from the bottom as clkbuf, path 2, path 0, div2, path 1, path 3 and the
phasegen bias row. Paths 1 and 3 are mirror images of paths 0 and 2 about the centre line of
div2, so the I half (lo0, lo2) lies below the divider and the Q half (lo1, lo3) above it. The
switch quad is one row of four switches with a dummy against each outer switch, turned upright
at the right of the stack. Each switch is placed level with the output track of its own path,
so every gate line runs straight from its driver to its switch over the same length.

The four quadrature lines i, ib, q and qb leave div2 on tracks of one length and climb on met3
through the band of the path rows. In the band each line runs between two quiet lines (vss,
vref, vbias, enb, vss) at a 1 um pitch, and all four lines have the same length, so each line
carries the same wire and the same two taps, one on a NAND's leading-edge pin and one on a
trailing-edge pin. Just past the band a second column carries ck and ckb from clkbuf to div2,
with en between them and a grounded shield on either side, and both clock tracks run to the far
end of that column in both blocks. The supplies run on two met3 spines at the left edge, where
every row's rails meet them.

.. list-table:: Ports of lo_core, all labelled in the top cell
   :header-rows: 1

   * - Port
     - Where the label sits
   * - lo2x
     - met2, clkbuf's input track at the left edge
   * - vdd, vss
     - met3, the spines at the left edge
   * - en
     - met3, the clock column
   * - vc0 to vc3
     - met2, each path's vc track
   * - lo0 to lo3
     - met3, each gate line between its driver and its switch
   * - rf, bb0 to bb3
     - met2, the switch quad's tracks

Extracted wire loads
--------------------

The schematics keep the floorplan's wire budget (the cw_* capacitors), and LVS compares the
layout with build/lvs/, which ``make gds`` writes as the five lo_core files less those lines.
The table compares the budget with the capacitance that Magic extracts on each net at a3b0ede
(every coupling capacitor counted at its full value).

.. list-table:: Wire loads, budget against extraction
   :header-rows: 1

   * - Net
     - Budget (fF)
     - Extracted (fF)
   * - ck, ckb
     - 6
     - 47.2, 49.1
   * - i, ib, q, qb
     - 10
     - 45.7, 46.3, 46.8, 45.7
   * - lo0 to lo3
     - 15
     - 12.2 to 12.6
   * - x (each path)
     - 1
     - 11.0
   * - y (each path)
     - 2
     - 6.9
   * - sm, tm, ss, ts (div2)
     - 1
     - 6.2, 6.8, 6.1, 6.6
   * - n2 (clkbuf), no budget line
     - none
     - 28.2
   * - rf
     - 12
     - 39.6

The clock and quadrature lines come out four to eight times their budget, because every block
is one row under a channel with one track a net, so each of these nets runs the length of its
row and the quadrature lines also the height of the four paths. The four quadrature lines agree
within 1.1 fF and the four gate lines within 0.4 fF, so the mirroring holds, but the core has to
be redrawn to its budget (each latch and the clock buffer drawn compactly) before the
extraction can stand in for the schematic. The design notes give what the extracted core does.

Verification
------------

The checks were run with ``signoff run signoff/lo_core.toml --only lock,drc,lvs,pex,faults``.

.. list-table:: Checks on the drawn core
   :header-rows: 1

   * - Check
     - Tool
     - Result
   * - drc
     - the kit's KLayout deck and Magic's full rules
     - no violation
   * - lvs
     - Magic extraction, netgen against the five schematic files
     - match (529 extracted devices at a3b0ede, parallel fingers and series resistor pieces merged)
   * - pex
     - Magic, capacitance only
     - 873 fF of wiring in total at a3b0ede
   * - faults
     - tests/faults/layout_open_gate.patch, rebuilt with ``make gds``
     - LVS fails on the open gate, the clean layout passes
   * - area
     - bounding box
     - 158.4 x 121.2 um, 19199 um2 at a3b0ede (budget 20000 um2)

The planted fault leaves out the via that lands the lo2 gate line on the switch quad, so the
gate of xsw2 is open while its driver still reaches the lo2 port.

The high_time row of signoff/lo_core.toml runs on benches/phase_short.sp, taken from the
phase-generator work together with its phasegen, and it has not been run at its five corners.
The short bench expects that work's dcc (delayed release, faster integrators), which is not on
this branch. Single runs with that dcc in a scratch copy, on the extracted core of this layout
and on the schematic without wire loads, give the figures below (0.96 GHz at tt, 0.7 GHz at
ss_cold).

.. list-table:: phase_short on the extracted core against the schematic
   :header-rows: 1

   * - Netlist
     - Corner
     - high_pct (%)
     - settle_ns
     - iq_centre_err_deg
     - vc (V)
   * - schematic
     - tt
     - 25.07 to 25.08
     - 38
     - 0.00
     - 0.57 to 0.63
   * - extracted
     - tt
     - 23.81 to 25.46
     - not settled by 146
     - -1.50
     - 0.12 to 0.46
   * - extracted
     - ss_cold
     - no value (12 pulses in the last 20 periods)
     -
     -
     -

On the extracted core at tt every vc_k runs towards the wide end of its range and the loop has
not settled when the window closes, so those figures are bounds. At ss_cold the divider fails
as described above. An earlier phase path (before the fixed inverter was added) on the same
floorplan settled at ff_hot (24.60 to 24.72 %, 110 ns) but rang at tt with about 70 mV on every
vc_k and a 42 ns period, and the open-loop clocks of that layout show where the I/Q error
starts: the falling ck and the rising ckb cross 3.7 ps apart (0.7 ps on the schematic), and the
spacing from ib to qb shrinks to 253.6 ps against 257.7 ps (vc at 0.7 V, tt).
