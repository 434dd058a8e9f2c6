lo_core layout
==============

lo_core (clkbuf, div2, phasegen and swquad) is drawn by one gdstk script, layout/lo_core.py,
which reads every device size from the five schematic files in ip/ and writes
build/gds/lo_core.gds (``make gds``). Nothing in the script holds a size, so a resized device
drops in at the next build, and a device that the script does not place by name is appended to
the end of its row.

.. image:: plots/lo_core_layout.png
   :width: 60 %

The picture is made by ``make layout-plot`` (doc/plots/layout_plot.py).

Rows
----

Every block is one row of devices in the order the script gives, over two rails: vss on met1
with a continuous substrate tap beneath it, and vdd on met2 just above. Each transistor has its
gate contact at its left end and its source and drain stripes on li, each stripe with its own
met1 riser. Above the devices runs a channel with one met2 track a net. Every riser climbs to
its net's track and lands there with a via, while supply terminals drop straight to their rail.
Every diffusion is drawn against the channel, so that a narrow device has short risers and its
poly runs down to the gate contact instead. A PMOS carries its own n-tap beside it, neighbouring
PMOS share one nwell, and every low-Vt device has its own lvtn box. A wide device is split into fingers of at most 2.5 um (2 um in
div2) unless the schematic already asks for more fingers. The res_high_po resistors are drawn
as equal straight pieces in series, joined on li. The MIM capacitors sit where nothing lies
beneath them, because the kit's deck flags any nwell, diffusion, poly, li or met1 edge inside
capm.

The phase path (phasegen_path) is one cell placed four times, like the subcircuit in the
schematic. Its two 10 um capacitors stand side by side at the start of the row, above the
rails, and each plate is strapped over the capacitors to its own drop column. The steering
pair and its legs come next, then the band for the vertical lines, then the NAND, the starved
stage and the gate driver, so that the fast nodes nd, x, y and lo stay short and only the
static gp, gn and bias lines cross the row.

.. list-table:: Row sizes (current schematics)
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Channel tracks
   * - phasegen_path
     - 124.1
     - 15.1
     - 18
   * - phasegen_bias
     - 71.1
     - 16.9
     - 6
   * - div2
     - 71.7
     - 14.1
     - 12
   * - clkbuf
     - 63.2
     - 20.3
     - 12

Floorplan
---------

The rows are stacked from the bottom as clkbuf, path 2, path 0, div2, path 1, path 3 and the
phasegen bias row. Paths 1 and 3 are mirror images of paths 0 and 2 about the centre line of
div2, so the I half (lo0, lo2) lies below the divider and the Q half (lo1, lo3) above it. The
switch quad is one row of four switches with a dummy against each outer switch, turned upright
at the right of the stack. Each switch is placed level with the output track of its own path,
so every gate line runs straight from its driver to its switch over the same length
(8.0 to 8.4 fF each).

The four quadrature lines i, ib, q and qb leave div2 on tracks that all span the same length
of the row, and climb on met3 through a band that every path row leaves free. In the band each
line runs between two quiet lines (vss, vref, vbias, enb, vss) at a 1 um pitch, and all four
lines have the same length, so each line carries the same wire and the same two taps, one on a
NAND's leading-edge pin and one on a trailing-edge pin. en, ck, ckb and the supplies run on
met3 spines at the left edge, where every row's rails and port tracks meet them.

.. list-table:: Ports of lo_core, all labelled in the top cell
   :header-rows: 1

   * - Port
     - Where the label sits
   * - lo2x
     - met2, clkbuf's input track at the left edge
   * - en, vdd, vss
     - met3, the spines at the left edge
   * - vc0 to vc3
     - met2, each path's vc track
   * - lo0 to lo3
     - met3, each gate line between its driver and its switch
   * - rf, bb0 to bb3
     - met2, the switch quad's tracks

Extracted wire loads
--------------------

The schematics carried estimated wire loads (cw_* capacitors) until the layout existed. They
are removed now, and the table compares them with the capacitance that Magic extracts on each
net (every coupling capacitor counted at its full value).

.. list-table:: Wire loads, estimate against extraction
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - Extracted (fF)
   * - ck, ckb
     - 6
     - 52.1, 53.4
   * - i, ib, q, qb
     - 10
     - 43.6, 44.5, 45.0, 44.1
   * - lo0 to lo3
     - 15
     - 8.0 to 8.4
   * - x (each path)
     - 1
     - 10.6
   * - y (each path)
     - 2
     - 5.8
   * - rf
     - 12
     - 30.5

The clock and quadrature lines come out four to five times their estimates, because each runs
the length of the divider row and, for the quadrature lines, the height of the four paths.
The phase and duty figures must therefore be rerun on the extracted core. The four quadrature lines agree within 1.4 fF and the four gate lines within
0.4 fF.

Verification
------------

.. list-table:: Checks on the drawn core (``signoff run signoff/lo_core.toml --only drc,lvs,pex``)
   :header-rows: 1

   * - Check
     - Tool
     - Result
   * - drc
     - the kit's KLayout deck and Magic's full rules
     - no violation
   * - lvs
     - Magic extraction, netgen against the five schematic files
     - match (451 extracted devices, parallel fingers and series resistor pieces merged)
   * - pex
     - Magic, capacitance only
     - 1199 fF of wiring in total
   * - area
     - bounding box
     - 143.2 x 117.7 um, 16857 um2 (budget 20000 um2)

The planted fault tests/faults/layout_open_gate.patch leaves out the via that lands the lo2 gate
line on the switch quad, so xsw2's gate is open. With the patch the layout stays DRC clean and
LVS fails on that gate, and the clean layout passes. The high_time row of signoff/lo_core.toml
has not yet been run at its five corners on the extracted core.
