Layout primitives
=================

The primitives are drawn on the sky130A thick-oxide devices ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5`` and are meant for subthreshold currents of a few nanoamperes at a 3.0 V to 3.6 V supply. You give each one a single parameter set, and the same set drives the Hdl21 netlist and the klayout.db layout.

Unit device
-----------

``UnitMos(kind, w, l, fingers, series)`` is one device made of ``fingers`` parallel legs, each a chain of ``series`` gates of width ``w`` and length ``l`` (um). A long channel is built from series gates because the kit's models stop at L = 20 um per device. The gates of a chain share one diffusion with a 0.29 um uncontacted gap between them, and the legs meet at contacted columns of licon, li1, mcon and met1. The sizes that the generator accepts are given under Size range below. Any other size raises a ``ValueError`` that names the limit.

``draw_unit`` draws one unit alone inside its guard ring, with source and drain columns alternating along the row. All gates join a poly strap above the row, and a poly tab carries the strap up to a contact that sits inside the ``G`` bus. No met1 riser passes the drain vias, so the shortest gates are drawn clean.

====================  =============  ====================================
Port                  Layer          Place
====================  =============  ====================================
``D``                 met2           bus above the gate strap
``G``                 met1           bus above ``D``, over the gates
``S``                 met1           bus below the row
``B``                 met1           left side of the guard ring
``VSS`` (pFET only)   met1           left side of the outer p ring
====================  =============  ====================================

Guard ring
----------

``GuardRing(kind, net)`` is a closed ring of tap, 0.41 um wide, with li1 and met1 over its whole length and licon and mcon every 0.5 um. A p ring sits on VSS. An n ring sits in its own n-well, which covers the ring and everything inside it, and is tied to VDD. Each group of devices is drawn inside its ring at 0.6 um from its diffusion, and every n-well ring is drawn inside an outer p ring on VSS. The project's own check ``remna.checks.guard_ring`` fails a layout in which any device is not enclosed on tap, li1 and met1, because extraction cannot see a missing ring.

Current mirror
--------------

``CurrentMirror(name, unit)`` draws the input (diode) and output devices as legs on one diffusion row. Legs come in pairs that share a drain column, and the pairs are placed in ABBA order, so that both devices have the same centroid. A dummy gate of the unit's length, tied to the source rail, closes each end of the row. Every active gate joins one poly strap above the row, and a poly tab carries the strap up to one contact inside the input bus. A ratio other than 1:1 spreads the input pairs evenly among the output pairs.

====================  =============  ====================================
Net                   Layer          Place
====================  =============  ====================================
``IBIAS`` (input)     met1           bus above the gate strap
``IOUT`` (output)     met2           bus between the strap and ``IBIAS``
``VSS`` or ``VDD``    met1           left side of the guard ring
``VSS`` (pFET only)   met1           left side of the outer p ring
====================  =============  ====================================

Differential pair
-----------------

``DiffPair(name, unit, units, rows)`` draws two matched devices, side A and side B, each made of ``units`` copies of ``unit``. Each copy is ``unit.fingers`` legs in pairs that share a drain column, and every source column is on the common source ``TAIL``. In one row (``rows=1``) the copies are placed in ABBA order, so that both sides have the same centroid. Two rows (``rows=2``) form a cross-coupled quad: the second row holds the complement of the first (BAAB over ABBA, or BA over AB for two units a side), and it is mirrored onto the first row's ``INP`` bus, which both rows share. A dummy gate of the unit's length closes each end of every row, with its gate, source and drain on ``TAIL``.

The routing is the same for both sides, mirrored about the row. Side A's gates join a poly strap above the row and side B's a strap below it, and each strap runs a poly tab to one contact inside its input bus. Side A's drains rise to the ``DP`` bus and side B's fall to the ``DN`` bus, at the same distance from the row. The straps keep 0.22 um from the other side's gate ends (poly.2). In a quad, met2 risers beyond the right end of the rows join the buses of the second row to those of the first.

A pFET pair sits in its own n-well inside an n ring on ``TAIL``, so that the well follows the common source, and that ring sits inside a p ring on ``VSS``. The tail bus runs into the n ring at both ends. An nFET pair sits inside a p ring on ``VSS``.

====================  =============  ====================================
Port                  Layer          Place
====================  =============  ====================================
``INP``               met1           top bus, side A's gates
``INN``               met1           bottom bus, side B's gates
``DP``                met2           bus above the row, side A's drains
``DN``                met2           bus below the row, side B's drains
``TAIL``              met1           bus between ``DP`` and ``INP``
``VSS``               met1           left side of the outer p ring
====================  =============  ====================================

Test instances
--------------

``unit_n`` and ``unit_p`` are one device of each kind, 2 fingers of 4 um, each of 2 series gates of 8 um (64 um2 of gate), each inside its ring. They are judged by DRC, LVS, extraction and LEF only.

Both test mirrors are 1:1, fed with ``ibias`` = 10 nA, with the output held at ``vout`` = 1.65 V. They are sized at -40 C, where the copy error per mV of threshold difference is largest, for 0.8 of the 2 % sigma limit.

============  ====  ==================  ======================  ==================  =========
Instance      Kind  Legs per device     Leg                     Gate area / device  Cell area
============  ====  ==================  ======================  ==================  =========
``mirror_n``  n     4                   5 um, 2 gates of 8 um   320 um2             1533 um2
``mirror_p``  p     4                   6.5 um, 4 gates of 8 um 832 um2             4038 um2
============  ====  ==================  ======================  ==================  =========

``mirror_n`` sits inside a p ring on VSS. ``mirror_p`` sits inside an n ring on VDD in its own n-well, and that ring inside a p ring on VSS.

Measured figures
----------------

The figures below come from ``signoff run signoff/primitives.toml`` on 2026-12-22 at commit ``e41f774`` (``build/signoff/primitives/spec/values.csv``), on the netlists extracted from the layouts. That run ended in ``SIGNOFF OPEN``, with only the pair and capacitor-array rows open. The cell areas above are ``CELL.area_um2`` of the same run.

============================  ======  ======  ======  ======  ======  ======  ======
Copy error (%)                tt      ss      fs      ff      ff      sf      Limit
                                      cold    cold    hot     hot     hot
                                      3.0 V   3.0 V   3.0 V   3.6 V   3.6 V
============================  ======  ======  ======  ======  ======  ======  ======
``mirror_n``                  0.66    0.61    0.59    0.76    0.76    0.79    +-3
``mirror_p``                  1.89    0.74    1.14    1.40    2.76    2.44    +-3
============================  ======  ======  ======  ======  ======  ======  ======

The pFET mirror copies high when hot at 3.6 V, because its output device sees about 1.95 V more drain voltage than the diode. With four series gates the error stays at +2.76 % at ff, 85 C, 3.6 V.

Mismatch
--------

The copy-error sigma is measured over 100 mismatch samples with fixed seeds at the typical corner, at 27 C and at -40 C. A hand calculation predicts it from the kit's threshold mismatch coefficient ``A`` (8.2 mV um for the nFET, 12 mV um for the pFET, from ``models_global.spice``) and the diode's gate-voltage step for one decade of current, ``D``, which the mirror bench prints as ``decade_mv``. In subthreshold the copy error per mV of threshold difference is ``ln(10) / D``, and the threshold difference of two devices of gate area ``WL`` has a sigma of ``A sqrt(2) / sqrt(WL)``. The decade steps below come from ``signoff sim signoff/primitives.toml CELL --corner tt --samples 0``, with ``--at temp=-40`` for the cold rows.

.. table:: Copy-error sigma, hand calculation against 100 samples

   ============  =====  =========  ========  ===========  =========  ==========  =====
   Instance      Temp   D (mV)     Slope     Sigma dVT    Hand (%)   Simulated   Limit
                 (C)               (%/mV)    (mV)                    (%)         (%)
   ============  =====  =========  ========  ===========  =========  ==========  =====
   mirror_n      27     128.11     1.797     0.648        1.165      1.101       2
   mirror_n      -40    106.29     2.166     0.648        1.404      1.384       2
   mirror_p      27     116.65     1.974     0.588        1.161      1.181       2
   mirror_p      -40    92.88      2.479     0.588        1.459      1.452       2
   ============  =====  =========  ========  ===========  =========  ==========  =====

The hand calculation and the samples agree within 6 %. The decade steps give slope factors of 0.465 (nFET) and 0.511 (pFET) at 27 C, and 0.435 and 0.498 at -40 C. A unit test (``tests/test_datasheet.py``) recomputes the hand column from the kit's coefficient and the instance sizes and holds the simulated column within 30 % of it. It also holds each decade step to the slope factor of a 4/8 device at 27 C (0.46 for the nFET and 0.50 for the pFET) within 15 %.

The pair's offset is the threshold difference of its two sides, so its hand sigma is ``A sqrt(2) / sqrt(WL)`` with the gate area of one side. Both sides carry the same current at the same drain voltage, so no slope enters.

.. table:: Offset sigma, hand calculation against 100 samples

   ========  ======  ===========  =========  ==========  =====
   Instance  A       Gate area    Hand       Simulated   Limit
             (mV um) (um2)        (mV)       (mV)        (mV)
   ========  ======  ===========  =========  ==========  =====
   pair      12      128          1.500      1.520       2
   ========  ======  ===========  =========  ==========  =====

Size range
----------

Every size in the table below is accepted. A size outside it raises a ``ValueError`` that names the limit and the size that works, before anything is drawn.

========================  ============  ==========  =====================================================
Parameter                 Least         Greatest    Set by
========================  ============  ==========  =====================================================
W of one finger           0.42 um       25 um       model bins; latch-up rules LU.2 and LU.3
L of one series gate      0.5 um        20 um       model bins
Fingers                   1, mirror 2   64          size grid; a mirror needs an even count
Series gates              1             4           size grid
Legs in one mirror row                  128         size grid; fingers times (1 + ratio)
========================  ============  ==========  =====================================================

W and L must lie on the 5 nm grid. The widest finger is set by latch-up. Magic's rules LU.2 and LU.3 want every diffusion within 15 um of a tap contact. The ring's contacts lie 1.56 um below the row and 2.76 um above it, so a finger of up to 25.7 um reaches. On a row of 64 fingers of 0.5 um, where the side rings are too far to help, 25.5 um passed Magic's full rules and 26 um failed LU.2 and LU.3. The library keeps 0.5 um below that. For a wider device, you use more fingers. ``tests/test_sizes.py`` measures both distances on drawn units and mirrors of both kinds and holds the 25 um limit, and the 26 um that fails, to the 15 um reach.

The counts have no rule of their own. Each greatest count is the largest that the size grid holds, so that every accepted count lies inside a judged one.

The size grid below is listed in ``signoff/primitives.toml``, so ``signoff`` judges its cells in DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and LEF on every run. Each cell is named by its size, ``unit`` or ``mirror``, kind, W, L, fingers, series and a ratio other than 1. The areas are ``CELL.area_um2`` of the run named under Measured figures, where every cell passed all four checks.

=====  =====  =======  ======  =========  ==================  ==================  ====================  ====================
W      L      Fingers  Series  Ratio      ``unit_n`` (um2)    ``unit_p`` (um2)    ``mirror_n`` (um2)    ``mirror_p`` (um2)
=====  =====  =======  ======  =========  ==================  ==================  ====================  ====================
0.42   0.5    1        1                  19.1                47.5
0.42   0.5    2        1       1          23.5                53.9                40.9                  79.1
0.42   20     2        4       1          909.2               1338.2              2027.1                2959.3
25     0.5    64       1       1          1602.0              1814.8              3170.9                3513.0
25     20     2        1       1          1301.7              1489.8              3743.8                4133.1
4      4      2        4       1          336.3               456.8               726.3                 953.1
4      4      2        1       3                                                  414.3                 556.1
2      20     2        1       1                                                  882.1                 1214.4
=====  =====  =======  ======  =========  ==================  ==================  ====================  ====================

The W = 2 um mirrors are the size at which the column contacts once left m1.5 short. Two planted faults in ``signoff/primitives.toml`` show that the grid catches what the test instances miss. ``column_mcon_margin`` halves the end enclosure of the column contacts and fails only the W = 2 um mirrors. ``square_contact_pad`` draws square contact pads and fails only the mirrors at L = 0.5 um. Both are caught in the run named above.

Not built yet
-------------

Cascoded mirrors are refused in this release, and ratios other than 1:1 are judged in DRC, LVS and LEF but have no bench. The common-centroid pair, the capacitor array and the antibump cell are on ``signoff/pending``.
