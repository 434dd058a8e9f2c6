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
     - 124.1
     - 14.9
   * - phasegen_bias
     - 80.3
     - 16.7
   * - div2
     - 82.3
     - 12.4
   * - clkbuf
     - 82.3
     - 20.2
   * - swquad (upright)
     - 9.4
     - 77.7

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
     - 42.9, 45.0
   * - i, ib, q, qb
     - 10
     - 44.1, 44.6, 44.9, 44.0
   * - lo0 to lo3
     - 15
     - 8.0 to 8.4
   * - x (each path)
     - 1
     - 10.6
   * - y (each path)
     - 2
     - 5.8
   * - sm, tm, ss, ts (div2)
     - 1
     - 6.2, 6.8, 6.1, 7.0
   * - rf
     - 12
     - 30.4

The clock and quadrature lines come out four to seven times their estimates, because each runs
the length of the divider row and the quadrature lines also the height of the four paths. The
four quadrature lines agree within 0.9 fF and the four gate lines within 0.4 fF.

These loads are too heavy for the present div2 at ss_cold. In an open-loop run of the extracted
core (vc at 0.7 V, 0.7 GHz, ss at 1.62 V and -40 C) the divider toggles only 18 times in 28 LO
periods. The same run on the schematic with lumped loads in their place (37 fF on each clock and 9 fF
between them, 6.5 fF on each storage node, 5 fF between the lines of a pair) divides correctly
with 20 fF on each quadrature line and fails with 33 fF. The divider's
output stage must therefore be sized for the extracted lines before the core can be signed off.

Verification
------------

.. list-table:: Checks on the drawn core (``signoff run signoff/lo_core.toml --only lock,drc,lvs,pex,faults``)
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
     - 1210 fF of wiring in total
   * - faults
     - tests/faults/layout_open_gate.patch, rebuilt with ``make gds``
     - LVS fails on the open gate, the clean layout passes
   * - area
     - bounding box
     - 140.2 x 116.7 um, 16364 um2 (budget 20000 um2)

The planted fault leaves out the via that lands the lo2 gate line on the switch quad, so the
gate of xsw2 is open while its driver still reaches the lo2 port.

The high_time row of signoff/lo_core.toml has not been run at its five corners. Single runs of
the phase bench (``signoff sim signoff/lo_core.toml phase``, 0.96 GHz) on the extracted core of
this layout give the figures below, beside the schematic without wire loads.

.. list-table:: Phase bench at 0.96 GHz, extracted core against schematic
   :header-rows: 1

   * - Netlist
     - Corner
     - high_pct (%)
     - settle_ns
     - iq_centre_err_deg
   * - schematic
     - tt
     - 24.92 to 25.07
     - 100
     - +0.22
   * - extracted
     - tt
     - 24.13 to 24.93
     - not settled by 415
     - -1.77
   * - extracted
     - ff_hot
     - 24.60 to 24.72
     - 110
     - -1.26

At tt the duty loop does not settle on the extracted core. Every vc_k keeps swinging by about
70 mV peak to peak with a period near 42 ns up to the end of the run, where the schematic holds
within 3 mV, so the extracted figures at tt are bounds. The I/Q centre error grows from +0.22 to
-1.8 degrees, and the open-loop clocks show where it starts: the falling ck and rising ckb cross
3.7 ps apart (0.7 ps on the schematic), and the spacing from ib to qb shrinks to 253.6 ps
against 257.7 ps (open loop, vc at 0.7 V, tt).
