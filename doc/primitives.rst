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

``GuardRing(kind, net)`` is a closed ring of tap, 0.41 um wide, with li1 and met1 over its whole length and licon and mcon every 0.5 um. A p ring sits on VSS. An n ring sits in its own n-well, which covers the ring and everything inside it, and is tied to the well's net: VDD for a pFET mirror, the common source for a pFET pair. Each group of devices is drawn inside its ring at 0.6 um from its diffusion, and every n-well ring is drawn inside an outer p ring on VSS. A capacitor array sits inside a p ring on VSS. The project's own check ``remna.checks.guard_ring`` fails a layout in which any device or MIM unit is not enclosed on tap, li1 and met1, because extraction cannot see a missing ring.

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

Capacitor array
---------------

``CapArray(name, w, l, units, groups, dummies)`` draws two equal capacitors, group A and group B, each of ``units`` MIM units (``sky130_fd_pr__cap_mim_m3_1``) of ``w`` by ``l`` um. The units share one bottom plate, a met3 sheet under the whole array, which is the port ``BOT``. Every active column of units belongs to one group, and the columns come in blocks of four in the order ABBA BAAB. Turned by 180 degrees, the array maps every A column onto a B column, so both groups have their centroid at the centre of the array and see the same wiring. A ring of dummy units surrounds the active ones, with their top plates tied to ``BOT`` through via3 and met4, so that every active unit has the same neighbours.

Each active unit is filled with via3 at a 1 um pitch, and a met4 plate over each column joins its top plates. Group A's columns run a 0.5 um met4 lead up to the ``A`` bus above the array, and group B's run one down to the ``B`` bus below it. The units keep 1.2 um apart, the space that capm.2b asks between bottom plates, rather than the 0.84 um of capm.2a. A p ring on ``VSS`` surrounds the plate and both buses.

====================  =============  ====================================
Port                  Layer          Place
====================  =============  ====================================
``BOT``               met3           the common bottom plate, pin at its left edge
``A``                 met4           bus above the array, group A's top plates
``B``                 met4           bus below the array, group B's top plates
``VSS``               met1           left side of the p ring
====================  =============  ====================================

Only two groups are drawn. A third group's leads would have to nest inside another group's on met4, and its wiring could then no longer match. ``units`` counts the units of one group and must be a multiple of 4, because the columns come in blocks of four. The array is laid out as the number of columns and rows that comes closest to a square.

Test instances
--------------

``unit_n`` and ``unit_p`` are one device of each kind, 2 fingers of 4 um, each of 2 series gates of 8 um (64 um2 of gate), each inside its ring. They are judged by DRC, LVS, extraction and LEF only.

Both test mirrors are 1:1, fed with ``ibias`` = 10 nA, with the output held at ``vout`` = 1.65 V. They are sized at -40 C, where the copy error per mV of threshold difference is largest, for 0.8 of the 2 % sigma limit. ``mirror_n`` sits inside a p ring on VSS. ``mirror_p`` sits inside an n ring on VDD in its own n-well, and that ring inside a p ring on VSS.

The test pair ``pair`` is a pFET pair in one row, with its tail fed with ``ibias`` from the supply and both drains held at ``vout``, and the inputs at ``vcm`` = 1.5 V. Its 128 um2 a side put the hand offset sigma at 0.75 of the 2 mV limit.

The test array ``caparray`` has two halves of 16 units of 12.5 by 12.5 um (2500 um2 a half) in 8 columns of 4 rows, inside a ring of 28 dummy units. The kit's combined models, which sign-off simulates, give a MIM unit a sigma of 0.47 % um over the root of its area, so the ratio sigma is 0.013 % by hand against the 0.1 % limit. The older MIM model in ``libs.ref`` gives 2.8 % um, and the array was sized so that the ratio sigma stays at 0.079 %, 0.8 of the limit, by that model too.

=============  ====  ===================================  ===================  =========
Instance       Kind  Built of                             Device or half       Cell area
=============  ====  ===================================  ===================  =========
``mirror_n``   n     4 legs of 5 um, 2 gates of 8 um      320 um2 of gate      1533 um2
``mirror_p``   p     4 legs of 6.5 um, 4 gates of 8 um    832 um2 of gate      4038 um2
``pair``       p     2 units of 2 legs of 4 um, 8 um      128 um2 of gate      1186 um2
``caparray``   MIM   16 units of 12.5 x 12.5 um           2500 um2 of MIM      12668 um2
=============  ====  ===================================  ===================  =========

Measured figures
----------------

The figures below come from ``signoff run signoff/primitives.toml`` on 2026-12-22 at commit ``7e06468`` (``build/signoff/primitives/spec/values.csv``), on the netlists extracted from the layouts. That run ended in ``SIGNOFF PASS``. The cell areas above are ``CELL.area_um2`` of the same run, but for the pairs, whose input bus now sits closer over the tail bus: their areas come from ``signoff run signoff/primitives.toml`` on 2026-12-23 at commit ``7688e72``, which ended in ``SIGNOFF PASS`` and gave every row of the pairs the same figure to the printed digits. Every row holds at all six corners, and every sigma row over 100 samples.

============================  ======  ======  ======  ======  ======  ======  ======
Figure                        tt      ss      fs      ff      ff      sf      Limit
                                      cold    cold    hot     hot     hot
                              3.3 V   3.0 V   3.0 V   3.0 V   3.6 V   3.6 V
============================  ======  ======  ======  ======  ======  ======  ======
``mirror_n`` copy error (%)   0.66    0.61    0.59    0.76    0.76    0.79    +-3
``mirror_p`` copy error (%)   1.89    0.74    1.14    1.40    2.76    2.44    +-3
``pair`` offset (mV)          0.000   0.000   0.000   0.000   0.000   0.000   +-0.5
``caparray`` ratio error (%)  0.000   0.000   0.000   0.000   0.000   0.000   +-0.5
============================  ======  ======  ======  ======  ======  ======  ======

=================================  ===============  ========  =====
Row                                Samples at       Sigma     Limit
=================================  ===============  ========  =====
``mirror_n_copy_sigma``            tt, 27 C         1.101 %   2 %
``mirror_n_copy_sigma_cold``       tt, -40 C        1.384 %   2 %
``mirror_p_copy_sigma``            tt, 27 C         1.181 %   2 %
``mirror_p_copy_sigma_cold``       tt, -40 C        1.452 %   2 %
``pair_offset_sigma``              tt, 27 C         1.520 mV  2 mV
``caparray_ratio_sigma``           tt, 27 C         0.013 %   0.1 %
=================================  ===============  ========  =====

The pFET mirror copies high when hot at 3.6 V, because its output device sees about 1.95 V more drain voltage than the diode. With four series gates the error stays at +2.76 % at ff, 85 C, 3.6 V. The supply sets this error far more than the temperature does, and fs gives the most. In the crossing study (``doc/crossings.rst``) the mirror copies +2.87 % at fs and 3.6 V, both at -40 C and at 85 C, which is the least margin of any block at any crossing. ``signoff/primitives.toml`` therefore adds both points as corners (``fs_m40c_3v6`` and ``fs_85c_3v6``), so every sign-off run holds every row of the primitives there as well. They were added after the run above.

The pair's offset at the corners is below 1e-7 mV, and the array's ratio error is exactly zero. Both layouts are symmetric, so the extraction gives both sides the same wiring, and a corner moves both sides alike. These rows can only catch an asymmetry in the drawing, such as the unit left out of one half by the planted fault ``caparray_unit_left_out``, which gives a ratio error of 6.3 %. The matching of real parts is in the sigma rows.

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

   ========  =======  ===========  =========  ==========  =====
   Instance  A        Gate area    Hand       Simulated   Limit
             (mV um)  (um2)        (mV)       (mV)        (mV)
   ========  =======  ===========  =========  ==========  =====
   pair      12       128          1.500      1.520       2
   ========  =======  ===========  =========  ==========  =====

The array's ratio sigma comes from the kit's combined MIM model, which gives each unit a relative sigma of ``M / sqrt(wc lc)``, with ``M`` = 0.47 % um (``sw_mm_cmim`` in ``models_global.spice``) and each side drawn ``dw`` = 0.15 um wider (``sw_cap_mim_dw``). A half of ``N`` units has ``1 / sqrt(N)`` of a unit's sigma, and the ratio of two halves ``sqrt(2)`` of a half's.

.. table:: Ratio sigma, hand calculation against 100 samples

   ========  ======  =====  =====  ==========  =========  ==========  =====
   Instance  M       Units  Side   Unit sigma  Hand       Simulated   Limit
             (% um)  (N)    (um)   (%)         (%)        (%)         (%)
   ========  ======  =====  =====  ==========  =========  ==========  =====
   caparray  0.47    16     12.65  0.03715     0.01314    0.01288     0.1
   ========  ======  =====  =====  ==========  =========  ==========  =====

The older MIM model in ``libs.ref`` has 2.8 % um, six times more, and would give 0.079 %. Sign-off simulates the combined model.

Capacitance
-----------

The array bench drives ``BOT`` with 1 V of AC at 1 kHz, holds ``A`` and ``B`` at ground, and prints each half's capacitance as ``ca_pf`` and ``cb_pf``, wiring included. By hand, a half holds ``N Ca (w + dw) (l + dw)``, with the area density ``Ca`` and width bias ``dw`` of the corner's capacitor file (``parameters_cap_nom.spice``, ``_high`` and ``_low`` in the kit's combined models). The combined model has no perimeter term of its own, and ``dw`` plays its part.

.. table:: Capacitance of one half, hand calculation against the bench

   ===========  =========  ======  =======  =========  ==========  =======
   Corner       Ca         dw      Hand     Schematic  Extracted   Wiring
                (fF/um2)   (um)    (pF)     (pF)       (pF)        (pF)
   ===========  =========  ======  =======  =========  ==========  =======
   tt           2.00       0.150   5.1207   5.1207     5.3903      0.270
   ss_cold_low  2.23       0.245   5.7957   5.7957     6.0653      0.270
   ff_hot_low   1.78       0.055   4.4892   4.4893     4.7588      0.270
   ===========  =========  ======  =======  =========  ==========  =======

The schematic column comes from ``signoff sim signoff/primitives.toml caparray --schematic --samples 0`` and the extracted one from ``signoff sim signoff/primitives.toml caparray``, both at commit ``13310b6``, whose layouts and benches equal those of the run named above. The fs and sf corners use the typical capacitors and give the tt figure, and ff_hot_high the ff_hot_low one. Both halves read the same to the last printed digit at every corner.

The wiring adds 0.27 pF, 5.3 % of a half, alike for both halves. Most of it is the met4 over each unit's own top plate, which Magic's extraction counts as capacitance to the met3 plate, although the top plate lies between them. The absolute capacitance after extraction is therefore higher than the silicon is expected to show, and the ratio is not affected. ``tests/test_datasheet.py`` recomputes the hand column from the kit's files and holds the schematic within 1 % of it and the extracted figure between 0 % and 8 % above it, so that a unit left out of a half (6 %) or a factor of 2 shows.

Size range
----------

Every size in the table below is accepted. A size outside it raises a ``ValueError`` that names the limit and the size that works, before anything is drawn.

==========================  ============  ==============  =====================================================
Parameter                   Least         Greatest        Set by
==========================  ============  ==============  =====================================================
W of one finger             0.42 um       25 um           model bins; latch-up rules LU.2 and LU.3
W of one finger in a pair   0.42 um       23 um, quad 12  latch-up rules LU.2 and LU.3
L of one series gate        0.5 um        20 um           model bins
Fingers                     1, mirror 2   64              size grid; a mirror or a pair needs an even count
Series gates                1             4               size grid
Legs in one mirror row                    128             size grid; fingers times (1 + ratio)
Units a side of a pair      2             legs in a row   always even; 2 times units times fingers over rows
Legs in one pair row                      128             size grid
Rows of a pair              1             2               one row, or a cross-coupled quad
MIM unit side               2 um          30 um           the kit's MIM device range
Units of a MIM group        4             32              multiple of 4; greatest by the size grid
MIM groups                  2             2               matched wiring on met4
==========================  ============  ==============  =====================================================

Every length must lie on the 5 nm grid, and every contact and via is centred on it, so a size between the 10 nm points draws clean too. The widest finger is set by latch-up. Magic's rules LU.2 and LU.3 want every diffusion within 15 um of a tap contact. A unit's or a mirror's ring contacts lie 1.56 um below the row and 2.76 um above it, so a finger of up to 25.7 um reaches. On a row of 64 fingers of 0.5 um, where the side rings are too far to help, 25.5 um passed Magic's full rules and 26 um failed LU.2 and LU.3. The library keeps 0.5 um below that. For a wider device, you use more fingers. ``tests/test_sizes.py`` measures both distances on drawn units and mirrors of both kinds and holds the 25 um limit, and the 26 um that fails, to the 15 um reach.

A pair's buses lie between the row and its ring, whose contacts are 2.81 um below the row and 3.41 um above it, so a finger of up to 23.8 um reaches. A quad has no ring between its rows, so each row's inner edge must reach the ring on its own side, and 12.2 um does. On rows of 2 units of 2 fingers of 20 um, 23 um and 12 um passed Magic's full rules and 24 um and 12.5 um failed LU.3, in a drawing whose input bus still lay 0.55 um over the tail bus, 0.25 um further from the row than now. ``tests/test_pair.py`` holds both limits, and both failing widths, to the reach measured on drawn pairs.

The counts have no rule of their own. Each greatest count is the largest that the size grid holds, so that every accepted count lies inside a judged one.

Size grid
---------

The size grid below is listed in ``signoff/primitives.toml``, so ``signoff`` judges its cells in DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and LEF on every run. Each cell is named by its size: ``unit``, ``mirror`` or ``pair``, kind, W, L, fingers, series, a ratio other than 1, the units a side of a pair and ``_quad`` for two rows. The areas are ``CELL.area_um2`` of the runs named under Measured figures, where every cell passed all four checks.

=====  =====  =======  ======  =========  ==================  ==================  ====================  ====================
W      L      Fingers  Series  Ratio      ``unit_n`` (um2)    ``unit_p`` (um2)    ``mirror_n`` (um2)    ``mirror_p`` (um2)
=====  =====  =======  ======  =========  ==================  ==================  ====================  ====================
0.42   0.5    1        1                  19.1                47.5
0.42   0.5    2        1       1          23.5                53.9                40.9                  79.1
0.42   20     2        4       1          909.2               1338.2              2027.1                2959.3
25     0.5    64       1       1          1602.0              1814.8              3170.9                3513.0
25     20     2        1       1          1301.7              1489.8              3743.8                4133.1
4      4      2        4       1          336.3               456.8               726.3                 953.1
4.005  8.005  2        2       1          326.1               443.8               778.8                 1019.9
4      4      2        1       3                                                  414.3                 556.1
2      20     2        1       1                                                  882.1                 1214.4
=====  =====  =======  ======  =========  ==================  ==================  ====================  ====================

=====  =====  =======  ======  =====  ====  ==================  ==================
W      L      Fingers  Series  Units  Rows  ``pair_n`` (um2)    ``pair_p`` (um2)
=====  =====  =======  ======  =====  ====  ==================  ==================
0.42   0.5    2        1       2      1     78.4                129.2
0.42   20     2        4       2      1     5131.7              6873.7
23     0.5    32       1       2      1     3160.3              3502.2
23     20     2        1       2      1     6165.3              6755.7
0.42   0.5    2        1       32     1     780.9               1066.7
4.005  8.005  2        2       2      1     1671.1              2081.5
4      4      2        4       2      2     1589.1              1847.4
12     0.5    64       1       2      2     3806.4              4167.5
12     20     2        1       2      2     4478.3              4886.7
=====  =====  =======  ======  =====  ====  ==================  ==================

The capacitor arrays of the grid are named ``caparray`` with W, L, units of a group, groups and ``_nd`` for an array without dummies.

=======  =======  =====  ======  =======  ==============
W (um)   L (um)   Units  Groups  Dummies  Area (um2)
=======  =======  =====  ======  =======  ==============
2        2        4      2       yes      619.1
2        30       32     2       yes      14955.8
30       2        4      2       yes      5398.7
30       30       32     2       yes      101038.8
10       10       8      2       no       2803.9
2.005    29.995   4      2       yes      3670.5
=======  =======  =====  ======  =======  ==============

The W = 2 um mirrors are the size at which the column contacts once left m1.5 short, and the cells at 4.005 by 8.005 um those whose contacts were once centred between grid points. Three planted faults in ``signoff/primitives.toml`` show that the grid catches what the test instances miss. ``column_mcon_margin`` halves the end enclosure of the column contacts and fails only the W = 2 um mirrors. ``square_contact_pad`` draws square contact pads and fails only the mirrors at L = 0.5 um. ``cut_centre_off_grid`` leaves the centres of a row of cuts off the grid and fails the cells at W = 4.005 um. All three are caught in the run named above, as is ``guard_ring_gap``, whose ring check now reads the pair and the array too.

Not built yet
-------------

Cascoded mirrors are refused in this release, and ratios other than 1:1 are judged in DRC, LVS and LEF but have no bench. The size cells of the pair and of the array are judged in DRC, LVS, extraction and LEF only, and only the test instances have benches. The antibump is signed off in ``doc/antibump.rst``.
