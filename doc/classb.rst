Class-B current mirror
======================

The class-B current mirror is the half-wave rectifier between the band-pass filter and the neuron of the speech detector (*Design of Micropower Microphone and Speech Detection Circuits*, section 3.4). A current that flows into ``IIN`` leaves the cell again through ``IOUT``, and a current drawn out of ``IIN`` is supplied by the cell and not passed on. An amplifier holds ``IIN`` at ``VREF``, so the source that drives the cell sees a virtual ground, and the amplifier's output, not the input node, crosses the dead zone between the two output devices.

Design
------

The cell is built from the primitives alone (``remna/blocks/classb.py``, sizes in ``remna/cells.py``). The same parameter set gives its netlist (``netlist/classb.spice``) and its layout (``remna/layout/classb.py``).

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Stage
     - Devices
     - Size
   * - Bias
     - nFET diode on ``IBIAS`` and its copy into the amplifier's tail, in one leg row (``classb_bias``)
     - 8 diode gates and 2 tail gates of 2/8, so the tail carries ``IBIAS`` / 4
   * - Amplifier
     - nFET ``DiffPair`` with ``VREF`` on side A and ``IIN`` on side B, two pFET mirrors from its drains, the side-A copy straight onto the gate node and the side-B copy through an nFET mirror
     - pair of 2 units a side of 2 fingers of 2/8 (64 um2 a side), mirrors of 2 fingers of 2/8
   * - Compensation
     - ``CapArray`` with both groups on the gate node and the bottom plate on ``VSS``
     - 8 MIM units of 11 um by 11 um, about 2 pF, no dummies
   * - Sourcing device
     - nFET, drain on ``VDD``, gate on the gate node, source on ``IIN``
     - 2 fingers of 4/0.5
   * - Sinking device
     - pFET, gate on the gate node, source and n-well on ``IIN``, drain on the output diode
     - 4/4
   * - Output
     - nFET ``CurrentMirror`` 1:1 from the diode into ``IOUT``
     - 2 fingers of 4 series gates of 2/20 a device (320 um2), one drain column of 2 um on ``IOUT``

The sinking pFET's well sits on its source, so it has no body effect. The sourcing nFET's body is on ``VSS`` and its threshold rises by about 0.4 V at ``VREF``, which the amplifier's output reaches because it swings from near ``VSS`` to near ``VDD``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Description
   * - ``VDD``
     - supply
     - 3.0 V to 3.6 V
   * - ``VSS``
     - supply
     - Ground, the only substrate tie
   * - ``IIN``
     - input
     - Bidirectional current, held near ``VREF``. A current into the pin is positive.
   * - ``VREF``
     - input
     - Voltage at which ``IIN`` is held, 1.5 V to 1.8 V, no DC current
   * - ``IBIAS``
     - input
     - 1 nA reference current flowing into the cell
   * - ``IOUT``
     - output
     - Current sunk by the cell, equal to the current into ``IIN`` and zero when current is drawn out of ``IIN``, 0.5 V to ``VDD``

You bias the cell with 1 nA into ``IBIAS`` and a quiet ``VREF``. The amplifier's tail then carries 0.25 nA. ``VREF`` draws no current, so a divider or a follower of any impedance serves, but noise on it reaches ``IIN`` directly.

Layout
------

.. figure:: figures/classb_layout.png
   :width: 100%

   The class-B mirror as drawn by ``make layouts`` (``build/gds/classb.gds``), rendered by ``scripts/cell_pictures.py --cell classb``.

Each stage is one primitive in its own guard rings: the bias leg row, the pair, the two pFET load mirrors, the nFET turn mirror, the sourcing and sinking devices, the output mirror and the capacitor array. The sinking pFET sits in an n ring of its own on ``IIN``, inside a p ring on ``VSS``. The output mirror's two devices take 160 um of series gate each, so the mirror is a row 368 um long along the bottom of the cell. The other blocks stand above it in five columns, from the left the capacitor array, the bias row under the pair, the two load mirrors, the turn mirror under the sinking device, and the sourcing device. Each column's nets leave its blocks on met2 to a met3 spine at its right, and the spines are joined by a channel of met2 lines above the output mirror. The last spine also reaches the output mirror, and each port is labelled on its line there, in the netlist's order. An outer p ring on ``VSS`` encloses the cell.

The cell is 379.3 um by 38.0 um. The capacitor array's 8 MIM units and the output mirror take about 4,600 um2 of it, and the blocks together about 7,500 um2, so the 3,000 um2 stretch row is missed by far. A shorter output mirror would need wider fingers, whose drain on ``IOUT`` leaks more at 85 C, or shorter gates, which conduct more at a gate voltage near 0.

The cell's views are the netlist, the layout, the LEF abstract ``lef/classb.lef`` (written by Magic and cut back around the pins as the other cells' are) and the xschem symbol ``symbols/classb.sym``. The symbol's testbench ``benches/classb_static.sch`` netlists to the static bench's circuit, and ``tests/test_symbol.py`` holds the symbol's pins to the netlist's ports in order and direction.

Hand calculations
-----------------

The figures below are checked against the run named in the sign-off results, made on the netlist that signoff extracts from the layout.

**Gain sigma.** The gain is the output mirror's copy error, because the loop forces the sinking pFET's current to equal the input. The kit's nFET mismatch coefficient of 8.2 mV um gives a threshold difference of 8.2 x sqrt(2) / sqrt(320) = 0.65 mV for two devices of 320 um2. The copy error per mV of threshold difference is kappa / UT, 1.80 %/mV at 27 C and 2.32 %/mV at -40 C, so the gain sigma is 1.17 % at 27 C and 1.50 % at -40 C, within 0.8 of the 2 % limit at the colder temperature, which sets the size. The run measured 0.84 % and 1.06 % over its 100 samples. ``signoff sim signoff/classb.toml static --corner tt --samples 300`` at ``6ab2166``, whose layout and benches are those of the run named here, measured 0.96 % and 1.21 % over 300 samples (``doc/runs/classb/mismatch_300.csv``), so the hand figure is about 1.2 times the simulated one at both temperatures. A 100-sample figure scatters by about 7 % by itself, and an earlier floorplan of the same cell, whose extracted netlist differs only in wiring and in the order of its devices, read 1.18 % and 1.49 % (``doc/design_review.rst``, Found while building).

**Output devices of series units.** Each output device is 2 fingers of 4 series gates of 2/20 um. The area gives the sigma above, while the finger width keeps the drain on ``IOUT`` to one diffusion column 2 um wide, and the length of 80 um a finger keeps the device's own conduction at a gate voltage near 0 about 16 times below that of a single 16/20 device (about 4 pA at ff, 85 C by hand). What remains at 85 C is the junction leakage of the drain on ``IOUT``. The extracted netlist gives that drain 0.58 um2 and 4.58 um of perimeter (0.29 um2 and 2.29 um on each of the two devices that share the column), half of the 1.16 um2 and 9.2 um that the schematic netlist estimates from W. With the kit's leakage of about 0.3 pA/um2 and 0.05 pA/um at 85 C, the drawn drain leaks 0.40 pA and the estimated one 0.81 pA. The run measured 0.238 pA to 0.260 pA for ``zero_output`` at the three hot corners, against 0.603 pA to 0.618 pA in the schematic run at ``9cef4e6``, a ratio of 2.4 to 2.5 against 2.0 by hand, and far inside the 2 pA limit.

**Supply current.** With no input the reference (1 nA), the tail (0.25 nA) and the two copies of the tail's halves into the gate node and the nFET mirror (0.25 nA together) return to ``VSS``, 1.50 nA by hand. The run measured 1.537 nA to 1.572 nA. ``tests/test_classb_benches.py`` holds the figure at tt within 10 % of the hand value.

**Compensation.** The loop is the amplifier's integrator on the gate node times the pole of the sinking pFET at ``IIN``. The amplifier's unity-gain frequency is gm / C, with gm = kappa x 0.125 nA / UT = 2.2 nS and about 2.1 pF on the gate node, or about 1.0e3 rad/s. The pole at ``IIN`` is kappa_p I / UT over about 0.3 pF (the source's 200 fF and the pair's gate), 2.6e3 rad/s at 40 pA, so the crossover lies below the pole. The layout adds about 70 fF of wiring on ``IIN`` (41 fF to ``VSS`` and 15 fF to ``VREF``, whose channel line runs beside it), which lowers the pole by about a fifth. The step from 20 pA to 40 pA rings by 5.7 % to 17.8 % in the run, against 3.5 % to 14.3 % on the schematic, and the step from 50 pA to 100 pA, where the pole is 2.5 times higher, by 4.2 % or less.

**Dead-zone crossing.** The same ratio of tail current to gate capacitance limits how fast the gate node slews across the dead zone, about 0.8 V at 0.25 nA / 2.1 pF, or 7 ms. At 16 Hz this leaves the mean output within 1.2 % of the input's, while a 160 Hz sine reverses within 3.1 ms, before the gate node has crossed, and passes almost nothing. The 160 Hz stretch row is missed (0.0003 to 0.13). Faster slewing at the same crossover needs an amplifier whose output current grows beyond its small-signal gm, which this cell does not have.

Benches
-------

Every deck starts from 1 nA drawn out of ``IIN``, where the sourcing device closes the loop, steps to zero, holds for 99 ms and only then applies its stimulus. After the start, V(IIN) settles within 0.5 mV in at most 53 ms and ``IOUT`` in 8 ms at the six corners. ``remna.figures.classb`` checks V(IIN) and ``IOUT`` at t = 0 and at the end of the hold, and prints a failing value for every figure of the run when V(IIN) is more than 50 mV from ``vref`` or ``IOUT`` exceeds 2 pA there. ``tests/test_classb_benches.py`` starts the static bench from zero input with the output diode charged as at the false operating point that the review's probe found, and must see those failing values. The cell's own operating point at zero input converged at every corner and range point, so the charge is planted with ``.ic``.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Bench
     - What it does
   * - ``static``
     - Holds ``IIN`` at -10 nA, -1 nA, -100 pA, +100 pA, +1 nA and +10 nA after the zero hold, a transient staircase that only climbs, so no step turns a sunk current off. Each level is held for 1.9 times its settling time or longer, as measured at the six corners and listed in the deck's comment. The figures are read at the end of each level. A mismatch sample runs the start and one step from 0 to +10 nA (settled in 9 ms, held for 20 ms).
   * - ``rectify``
     - Drives a 100 pA and a 10 nA sine at 16 Hz and a 100 pA sine at 160 Hz, each in a transient of its own, and averages ``IOUT`` over two whole periods after two periods of settling.
   * - ``ring``
     - Steps ``IIN`` from 20 pA to 40 pA and from 50 pA to 100 pA, each level held for 50 ms, and judges V(IIN): the largest excursion past its settled value opposite to its first excursion, over the first excursion.

Sign-off results
----------------

.. generated by scripts/classb_datasheet.py: begin run

The tables below are written by ``scripts/classb_datasheet.py`` from ``signoff run signoff/classb.toml at commit e3ce8f0 on 2026-12-24`` (signoff 1.6c), which ended in ``SIGNOFF OPEN`` with every figure simulated on the netlist extracted from the layout, and its values and report are kept as ``doc/runs/classb/values.csv`` and ``doc/runs/classb/report.json``.

.. generated by scripts/classb_datasheet.py: end run

Every row is judged on the netlist that signoff extracts from the layout, with the wiring capacitance of every net. The second cell of the configuration, ``classb_small``, is the same generator at other sizes (a 1:1 bias, series-free output legs of 1/10 under shorter columns, two rows of 6 um MIM units). It is judged in DRC, LVS, extraction and the LEF only, and no bench simulates it. The verdict is ``SIGNOFF OPEN`` because one planted fault is a listed miss (below).

.. generated by scripts/classb_datasheet.py: begin checks

=======  ======  =======================  =============  =========================================================================================================================
Check    Status  Item                     Result         What signoff printed
=======  ======  =======================  =============  =========================================================================================================================
lock     pass    files                    pass           0 of 6 locked files are missing or changed
lock             pending                  pass           0 pending rows are not on the locked list
lock             limits                   pass           0 locked limits files of this name are not included
drc      pass    classb                   pass           no violation
drc              classb_small             pass           no violation
lvs      pass    classb                   pass           69 devices and 6 ports match
lvs              classb/port_order        pass           as the configuration's ports
lvs              classb_small             pass           83 devices and 6 ports match
lvs              classb_small/port_order  pass           as the configuration's ports
pex      pass    classb                   pass           678.3 fF and 0 resistors of wiring in build/signoff/classb/netlists/classb.spice
pex              classb_small             pass           510 fF and 0 resistors of wiring in build/signoff/classb/netlists/classb_small.spice
lef      pass    classb/cover             pass           0 pieces of metal under no PIN or OBS
lef              classb/pins              pass           6 pins
lef              classb/size              pass           379.29 by 38.02 um
lef              classb_small/cover       pass           0 pieces of metal under no PIN or OBS
lef              classb_small/pins        pass           6 pins
lef              classb_small/size        pass           275.07 by 41.02 um
rebuilt  pass    netlist/classb.spice     pass           equals build/netlist/classb.spice
rebuilt          lef/classb.lef           pass           equals build/lef/classb.lef
spec     pass    corners                  pass           tt, ss_cold_low, fs_cold_low, ff_hot_low, ff_hot_high and 1 more
faults   open    classb_ring_gap          pass           the command exited with 1 and printed 'gap at'
faults           output_mirror_1_to_1p1   pass           caught by spec:gain_10na: 1.10784 (at least 0.97, at most 1.03) at sf_hot_high; 6 values from 1.0987 to 1.1078, 6 outside
faults           sink_well_on_vdd         fail, pending  no item of spec:input_swing_range went from pass to fail; see build/signoff/classb/faults/sink_well_on_vdd
goals    n/a     --                       --             no [[goal]] has a bound
=======  ======  =======================  =============  =========================================================================================================================

.. generated by scripts/classb_datasheet.py: end checks

The rows and limits are those of ``signoff/classb.limits.toml``. The margin is the least distance of a row's values to its limits, in the row's unit, and is negative where a value lies outside. A stretch row does not fail sign-off.

.. generated by scripts/classb_datasheet.py: begin spec

=========================  ============  ====  =========  ===========  ===========  ==========  ===========  ===========  =======  ================
Row                        Limit         Unit  tt         ss_cold_low  fs_cold_low  ff_hot_low  ff_hot_high  sf_hot_high  Margin   Status
=========================  ============  ====  =========  ===========  ===========  ==========  ===========  ===========  =======  ================
``gain_10na``              0.97 to 1.03        1.002      1.002        1.002        1.003       1.003        1.003        0.02738  met
``gain_100pa``             0.95 to 1.05        1.004      1.004        1.004        0.9936      0.9936       0.9939       0.04357  met
``blocked_10na``           at most 2     pA    0.004678   0.003898     0.003886     0.2358      0.2366       0.2571       1.743    met
``zero_output``            at most 2     pA    0.004656   0.00389      0.003784     0.2375      0.2383       0.2602       1.74     met
``input_swing``            at most 50    mV    10.35      12.37        12.54        9.111       8.64         8.675        37.46    met
``supply_current``         at most 5     nA    1.548      1.537        1.54         1.557       1.572        1.571        3.428    met
``rectified_100pa``        0.9 to 1.1          1.003      0.9887       0.9897       0.9954      0.9954       0.9956       0.08869  met
``rectified_10na``         0.95 to 1.05        1.003      1.002        1.002        1.003       1.003        1.003        0.04688  met
``ring_100pa``             at most 25    %     0.493      0            0.0308       3.498       4.203        2.299        20.8     met
``ring_40pa``              at most 25    %     10.56      5.672        7.856        16.77       17.81        14.9         7.194    met
``rectified_100pa_160hz``  0.9 to 1.1          0.0003073  0.0002528    0.0005044    0.07423     0.13         0.03678      -0.8997  missed (stretch)
=========================  ============  ====  =========  ===========  ===========  ==========  ===========  ===========  =======  ================

.. generated by scripts/classb_datasheet.py: end spec

The range rows hold the static figures again with ``vref`` at 1.5 V and 1.8 V and ``IOUT`` at 0.5 V and at ``VDD``, in every combination, at every corner. ``vout=vdd`` holds ``IOUT`` at the corner's supply. The margin on each line is that of its point, and the status is the row's.

.. generated by scripts/classb_datasheet.py: begin range

======================  =================  ============  ====  ========  ===========  ===========  ==========  ===========  ===========  =======  ======
Row                     Point              Limit         Unit  tt        ss_cold_low  fs_cold_low  ff_hot_low  ff_hot_high  sf_hot_high  Margin   Status
======================  =================  ============  ====  ========  ===========  ===========  ==========  ===========  ===========  =======  ======
``gain_10na_range``     vout=0.5 vref=1.5  0.97 to 1.03        0.9984    0.9979       0.9978       0.9986      0.9986       0.9988       0.0278   met
``gain_10na_range``     vout=0.5 vref=1.8  0.97 to 1.03        0.9984    0.9979       0.9978       0.9986      0.9986       0.9988       0.0278   met
``gain_10na_range``     vout=vdd vref=1.5  0.97 to 1.03        1.007     1.006        1.006        1.006       1.009        1.009        0.02104  met
``gain_10na_range``     vout=vdd vref=1.8  0.97 to 1.03        1.007     1.006        1.006        1.006       1.009        1.009        0.02104  met
``gain_100pa_range``    vout=0.5 vref=1.5  0.95 to 1.05        0.9996    0.9986       0.9984       0.9896      0.9896       0.9899       0.03961  met
``gain_100pa_range``    vout=0.5 vref=1.8  0.95 to 1.05        0.9996    0.9985       0.9984       0.9896      0.9896       0.9899       0.0396   met
``gain_100pa_range``    vout=vdd vref=1.5  0.95 to 1.05        1.01      1.009        1.009        0.9971      1.001        1.001        0.04041  met
``gain_100pa_range``    vout=vdd vref=1.8  0.95 to 1.05        1.01      1.009        1.009        0.9971      1.001        1.001        0.04041  met
``blocked_10na_range``  vout=0.5 vref=1.5  at most 2     pA    0.002214  0.001492     0.001423     0.2344      0.2352       0.2558       1.744    met
``blocked_10na_range``  vout=0.5 vref=1.8  at most 2     pA    0.002469  0.001735     0.001665     0.2319      0.2327       0.2526       1.747    met
``blocked_10na_range``  vout=vdd vref=1.5  at most 2     pA    0.007746  0.006526     0.006487     0.2402      0.2427       0.264        1.736    met
``blocked_10na_range``  vout=vdd vref=1.8  at most 2     pA    0.008108  0.006768     0.006624     0.2378      0.2402       0.2606       1.739    met
``input_swing_range``   vout=0.5 vref=1.5  at most 50    mV    9.373     11.27        11.42        8.274       7.854        7.884        38.58    met
``input_swing_range``   vout=0.5 vref=1.8  at most 50    mV    11.35     13.56        13.83        9.964       9.436        9.475        36.17    met
``input_swing_range``   vout=vdd vref=1.5  at most 50    mV    9.373     11.27        11.42        8.274       7.854        7.884        38.58    met
``input_swing_range``   vout=vdd vref=1.8  at most 50    mV    11.35     13.56        13.83        9.964       9.436        9.475        36.17    met
======================  =================  ============  ====  ========  ===========  ===========  ==========  ===========  ===========  =======  ======

.. generated by scripts/classb_datasheet.py: end range

The gain sigma is taken over 100 mismatch samples at tt, at 27 C for ``gain_10na_sigma`` and at -40 C for ``gain_10na_sigma_cold``.

.. generated by scripts/classb_datasheet.py: begin sigma

========================  ============  ====  ========  =================================  ========  ======
Row                       Limit         Unit  Value     Where                              Margin    Status
========================  ============  ====  ========  =================================  ========  ======
``gain_10na_sigma``       at most 0.02        0.008408  tt, sigma of 100 samples           0.01159   met
``gain_10na_sigma_cold``  at most 0.02        0.01058   tt temp=-40, sigma of 100 samples  0.009421  met
========================  ============  ====  ========  =================================  ========  ======

.. generated by scripts/classb_datasheet.py: end sigma

The area is a stretch row, which signoff measures on the drawn cell.

.. generated by scripts/classb_datasheet.py: begin other

========  ============  ====  =====  ==========================  ======  ================
Row       Limit         Unit  Value  Where                       Margin  Status
========  ============  ====  =====  ==========================  ======  ================
``area``  at most 3000  um2   14421  the bounding box of classb  -11421  missed (stretch)
========  ============  ====  =====  ==========================  ======  ================

.. generated by scripts/classb_datasheet.py: end other

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, which then rebuilds the netlists and the layouts.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fault
     - Patch
     - Result in the run
   * - Output mirror at 1:1.1
     - ``tests/faults/classb_output_ratio.patch`` draws the output legs' gates 18.18 um long against the diode's 20 um, in the netlist and the layout alike
     - ``gain_10na`` fails at every corner, 1.099 to 1.108
   * - Sinking pFET's well on ``VDD``
     - ``tests/faults/classb_sink_well_on_vdd.patch`` ties the sink's n-well and n ring to ``VDD`` instead of ``IIN``
     - Listed miss. ``input_swing_range`` reads at most 19.1 mV (ss_cold_low, ``VREF`` at 1.5 V, ``IOUT`` at 0.5 V) against 13.8 mV without the fault, inside the 50 mV limit.
   * - Gap in the outer ring
     - ``tests/faults/classb_ring_gap.patch`` cuts 1 um out of the outer ring's left side
     - The guard-ring check fails and prints the gap's place

The well fault raises the sink's threshold with body effect, so the gate node must swing about 0.4 V lower, but the amplifier's output still reaches it at every corner and range point. A run of all three benches at every corner on the patched copy failed no row, and the ringing was lower than without the fault (``ring_40pa`` at most 6.7 %), because the well's capacitance moved from ``IIN`` to ``VDD``. The fault stands as ``classb:faults:sink_well_on_vdd`` in ``signoff/pending``, and the design was not changed to catch it.

Not covered
-----------

The crossings of corner, temperature and supply beyond the six locked corners were not run on this cell. The input swing has no Monte Carlo row, and a probe of 40 samples on the schematic gave an amplifier offset sigma of about 5 mV, which only moves the voltage at which ``IIN`` is held. The 160 Hz stretch row and the area stretch row are missed as described above. The pair with the neuron is judged by the chain bench, which comes with the neuron.
