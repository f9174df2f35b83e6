..
   ==========================================================================
   primitives.rst  datasheet of the npn13G2 and ring primitives
   ==========================================================================

=====================================
Brila primitives: npn13G2 cells, ring
=====================================

1. Design
=========

Each npn cell is a set of npn13G2 units of the kit's modelled emitter
(0.07 um by 0.9 um, Nx emitters a unit), every unit its own instance. The
kit's mismatch model draws one area deviation of 10 % per instance, so
matching improves only with the number of instances. Every row of units
ends in a dummy unit whose collector, base, emitter and substrate are
shorted to the ring, and a ptap guard ring of Activ, pSD, Cont and Metal1
closes the cell.

Collector plates run up on Metal1 to Metal3 trunks above each row, base
plates run down to trunks below it, and the emitters join a Metal3 trunk
laid over the row. All units keep one orientation. Two rows are joined by
Metal4 columns, at the sides for the collector and base nets and at the
centre for the emitter.

The cells signed off in this release are listed below, with their size
from the GDS that ``make gds`` writes.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Pattern, bottom row first
     - Size (um)
   * - npn_pair_n1
     - 1 a side, Nx 1
     - DABD
     - 30.8 x 17.5
   * - npn_pair_n8
     - 8 a side, Nx 1
     - DABBAABBAD / DBAABBAABD
     - 77.4 x 31.6
   * - npn_array_m4_nx10
     - 4, Nx 10
     - DAAAAD
     - 144.1 x 16.3
   * - npn_array_m2_nx10
     - 2, Nx 10
     - DAAD
     - 97.4 x 16.3
   * - guard_ring_20x10
     - none
     - ring of 0.8 um around a 20 um by 10 um box
     - 22.0 x 12.0

2. Ports
========

The ports of each cell are given below in the order of the netlist line.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Meaning
   * - npn_pair
     - CA CB BA BB E SUB
     - collector and base of each side, common emitter, substrate ring
   * - npn_array
     - C B E SUB
     - strapped collector, base and emitter, substrate ring
   * - guard_ring
     - SUB
     - the ring

Collector and base pins of side A sit at the left end of their trunks and
those of side B at the right end. The emitter pin sits at the middle of the
emitter trunk, so that both sides see the same emitter wiring.

3. Parameters and limits
========================

Each generator checks its parameters before it draws and raises a
ValueError that names the parameter and its range.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Source of the limit
   * - nx
     - 1 to 10
     - the kit's npn13G2 model
   * - units
     - an integer of 1 or more
     - pattern
   * - rows (npn_array)
     - 1 or 2, dividing units
     - router
   * - ring inner width and height
     - 0.70 um or more
     - one contact and its spacing on each side (Cnt_a, Cnt_c, Cnt_b1)
   * - ring width
     - 0.30 um or more
     - one contact inside Activ (Cnt_a, Cnt_c)

A pair of four units a side or more is drawn in two rows, in which every
column holds one unit of each side.

4. Sign-off results
===================

The figures below come from ``signoff run signoff/primitives.toml`` on this
machine. The run took 16.5 s of wall time on two cores and ended
``SIGNOFF OPEN``, with every open item on ``signoff/pending``. DRC, pex
and the structure rows passed on all five cells, and LVS passed on the four
npn cells.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Cell
   * - pair_offset
     - 0.5 mV at most
     - 8.6e-5 mV, worst of tt, slow_cold and fast_hot
     - npn_pair_n8
   * - pair_mismatch
     - within +-6 mV, mean +- 3 sigma
     - -4.53 mV to 4.50 mV over 30 samples
     - npn_pair_n8
   * - guard_rings, dummies
     - 0
     - 0 on every cell
     - all five

The wiring capacitance of the own extraction, against Magic's on the same
GDS, is given below. Signoff requires at least half of Magic's figure.

.. list-table::
   :header-rows: 1

   * - Cell
     - Own (fF)
     - Magic (fF)
     - Resistors
   * - npn_pair_n1
     - 9.61
     - 9.17
     - 167
   * - npn_pair_n8
     - 95.29
     - 85.41
     - 1183
   * - npn_array_m4_nx10
     - 82.52
     - 80.08
     - 2879
   * - npn_array_m2_nx10
     - 43.19
     - 42.35
     - 1587

5. Checks against a second method
=================================

The pair's offset reads wiring resistance only through the own extraction.
``tests/test_pair_offset.py`` moves the emitter pin of npn_pair_n1 from
the middle of its trunk to one end, so that one side's 100 uA crosses one
unit pitch of Metal3. The hand value from the ITF's sheet resistance is
-0.0235 mV, and the extracted and simulated pair gives -0.0230 mV, against
-0.00002 mV before the move.

The mismatch spread follows from the kit's 10 % area deviation per
instance. With 8 units a side the hand value of sigma is
V_T x 0.1 x sqrt(2/8), or 1.29 mV at 27 degC. The run
``signoff sim signoff/primitives.toml pair --samples 300`` gave a sigma of
1.39 mV, and the 30 samples of the signed-off run gave 1.51 mV.

6. Open items
=============

The lone ring is not judged by signoff's LVS, which stops at a schematic
without a device. ``brila/netcheck.py`` traces it instead, and
``tests/test_guard_ring.py`` holds it to a single net named SUB. The
emitter bar of an Nx 10 unit is one node in the own extraction, so its
resistance inside the unit is left out. The LU.b and wide-line spacing
measurements are not written yet.
