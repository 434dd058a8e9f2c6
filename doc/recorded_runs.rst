Recorded runs
=============

These are design runs that no sign-off row judges. Each is a make target, and its log is kept in
build/runs/TARGET.log (not committed). All figures here are schematic, from the netlists of the
commit that holds this file, unless an entry says otherwise. Failures stay in the list.

Switch on-resistance (``make ron``)
-----------------------------------

One swquad switch with its gate at VDD and both ends at 0.45 V (benches/swquad_ron.sp).

.. list-table::
   :header-rows: 1

   * - Corner
     - ron_ohm
   * - tt
     - 45.2
   * - ss_cold
     - 50.6
   * - ff_hot
     - 42.4

The spread is +12 % and -6 % about tt, inside the 15 % the plan allowed for.
