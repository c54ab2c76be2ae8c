Leaky integrate-and-fire neuron
===============================

``neuron`` turns the current drawn out of ``IIN`` into a train of spikes on ``SPIKE`` whose rate is proportional to that current, after a fixed leak has been taken off it. It is the last block of the speech detector's chain, behind the class-B mirror. The cell is built from the primitives alone (``remna/blocks/neuron.py``, sizes in ``remna/cells.py``), and the same parameter set gives its netlist (``netlist/neuron.spice``) and its layout (``remna/layout/neuron.py``).

Design
------

The input current is copied onto a MIM membrane of about 0.9 pF by a pFET mirror of 400 um2 a side. Both sides of the mirror have a cascode whose gate is ``IIN``, so the mirror's two devices sit at the same drain voltage, about 0.23 V below ``VDD``, and the copy keeps its ratio from picoamperes to several nanoamperes. An nFET mirror copies ``ILEAK`` out of the membrane, so that an input below the leak never fires.

A source follower on the membrane, biased at 1 nA from ``IBIAS``, drives the gate of a long pull-down on the node ``trip``, against a 12 nA pFET current. The threshold is the sum of the two gate voltages, about 1.65 V on the membrane at tt. When the pull-down wins, ``trip`` falls, and a feedback pFET pulls the follower's output to ``VDD``, so the first stage latches. The feedback drives the follower's output and not the membrane, so no charge is spent pulling the membrane to the rail.

The spike then runs as a chain of steps, each of which waits for the one before it:

#. ``trip`` low raises the refractory node, which resets the membrane and pulls the output stage's node low.
#. The output stage's node low raises ``SPIKE``.
#. ``SPIKE`` high resets the follower's output and cuts the feedback, and only then is ``trip`` restored.
#. ``trip`` high lets the refractory node fall through a copy of ``IREFR`` (12 nA at 1 nA into ``IREFR``).
#. When the output stage's pull-up overcomes its 4 nA current limit, its node rises, which bypasses the starved pull-down and snaps the refractory node to ``VSS``. ``SPIKE`` falls and the membrane is released.

No step can start before the previous one has finished. At the configuration's tolerances (reltol 1e-4, chgtol 1e-16) a long time step of the simulator therefore does not cut a spike short. At ngspice's default tolerances spikes of the extracted cell can end early and be counted twice. The output stage is current-limited and flips on its own feedback, so the slow fall of the refractory node costs only its 4 nA limit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``VDD``
     - supply
     - 3.0 V to 3.6 V
   * - ``VSS``
     - supply
     - Ground and the only substrate tie
   * - ``IIN``
     - input
     - Input current drawn out of the pin, 10 pA to 10 nA. The pin sits about 0.8 V below ``VDD`` at 1 nA.
   * - ``IBIAS``
     - input
     - 1 nA into the cell, for the follower and the pull-up of the first stage
   * - ``ILEAK``
     - input
     - 10 pA to 3 nA into the cell, the current taken off the membrane
   * - ``IREFR``
     - input
     - 1 nA into the cell, for the refractory time and the output stage's limit
   * - ``SPIKE``
     - output
     - Spike output, ``VSS`` to ``VDD``, specified into 200 fF

Biasing
-------

You feed the three references from sources of your own. Every current inside the cell is a ratio of gate counts in its bias rows, with the values below at 1 nA into ``IBIAS`` and ``IREFR``.

.. list-table::
   :header-rows: 1

   * - Current
     - From
     - Value
   * - Follower bias
     - ``IBIAS``, 4 gates over 4
     - 1 nA, drawn only while the membrane is above about 0.8 V
   * - First stage's pull-up
     - ``IBIAS``, 4 gates over 4 into a pFET diode of 1 gate, copied by 12
     - 1 nA in the diode, 12 nA into ``trip``
   * - Refractory discharge
     - ``IREFR``, 12 gates over 1
     - 12 nA
   * - Output stage's limit
     - ``IREFR``, 4 gates over 1
     - 4 nA

The pull-up into ``trip`` flows only while the pull-down conducts, so its size costs no current at rest. At 12 nA it discharges the wiring on ``trip`` at a small excess of the pull-down, which keeps the threshold on a steep ramp close to the threshold on a slow one (see the ratio below).

Layout
------

.. figure:: figures/neuron_layout.png
   :width: 100%

   The neuron as drawn by ``make layouts`` (``build/gds/neuron.gds``), rendered by ``scripts/cell_pictures.py --cell neuron``.

Each stage is one primitive in its own guard rings. The IBIAS row (the diode, the copies into the pull-up's diode and the follower's sink, and the follower itself) runs along the bottom of the cell. Above it stand three columns. On the left are the leak mirror, the membrane's eight MIM units and the two input cascodes. In the middle is the input mirror, a row 209 um long. On the right are the digital stages, each row in its own rings: the IREFR row, the long nFETs (the membrane's reset, the threshold's pull-down and the output driver's nFET), the nFET and pFET switches, and the pull-up row. The input mirror keeps the digital stages' rings more than 200 um from the membrane's. Each column's nets leave its blocks on met2 to a met3 spine at its right, and a channel of met2 lines above the IBIAS row joins the spines. The last spine also reaches the IBIAS row, and each port is labelled on its line there, in the netlist's order. On every spine and in the channel the membrane's line lies between the lines of ``VSS`` and ``IIN``, which never switch. The inner nets ``membrane``, ``follower``, ``trip``, ``refractory`` and ``output`` carry a label on the last spine, which names them in the extracted netlist without making them ports. An outer p ring on ``VSS`` encloses the cell.

Each row keeps the devices of its fastest net at its right end, where the row's pins are, because every track runs from its first device to the pins. The follower's sink lies next to the follower, and the refractory copies lie at the right end of the IREFR row. In a first layout with the IREFR copies in the IBIAS row the extracted netlist put 78 fF of wiring on the refractory node and 89 fF on the follower's output, and the ratio of the rates at 10 nA and 1 nA fell to 7.9 at fs, -40 C (``doc/design_review.rst``, Found while building).

The cell is 398.9 um by 65.8 um, 26,251 um2, so the 3,000 um2 stretch row is missed by far. The input mirror alone takes about 2,300 um2, and the rows of long devices that set the threshold's spread take most of the rest.

The cell's views are the netlist, the layout, the LEF abstract ``lef/neuron.lef`` (written by Magic and cut back around the pins as the other cells' are) and the xschem symbol ``symbols/neuron.sym``. ``tests/test_symbol.py`` holds the symbol's pins to the netlist's ports in order and direction.

Sign-off results
----------------

.. generated by scripts/neuron_datasheet.py: begin run

The tables below are written by ``scripts/neuron_datasheet.py`` from ``signoff run signoff/neuron.toml at commit e3ce8f0 on 2026-12-24`` (signoff 1.6c), which ended in ``SIGNOFF PASS`` with every figure simulated on the netlist extracted from the layout, and its values and report are kept as ``doc/runs/neuron/values.csv`` and ``doc/runs/neuron/report.json``.

.. generated by scripts/neuron_datasheet.py: end run

Every row is judged on the netlist that signoff extracts from the layout, with the wiring capacitance of every net.

.. generated by scripts/neuron_datasheet.py: begin checks

=======  ======  ====================  ======  ==============================================================================================
Check    Status  Item                  Result  What signoff printed
=======  ======  ====================  ======  ==============================================================================================
lock     pass    files                 pass    0 of 6 locked files are missing or changed
lock             pending               pass    0 pending rows are not on the locked list
lock             limits                pass    0 locked limits files of this name are not included
drc      pass    neuron                pass    no violation
lvs      pass    neuron                pass    116 devices and 7 ports match
lvs              neuron/port_order     pass    as the configuration's ports
pex      pass    neuron                pass    1035 fF and 0 resistors of wiring in build/signoff/neuron/netlists/neuron.spice
lef      pass    neuron/cover          pass    0 pieces of metal under no PIN or OBS
lef              neuron/pins           pass    7 pins
lef              neuron/size           pass    398.885 by 65.81 um
rebuilt  pass    netlist/neuron.spice  pass    equals build/netlist/neuron.spice
rebuilt          lef/neuron.lef        pass    equals build/lef/neuron.lef
spec     pass    corners               pass    tt, ss_cold_low, fs_cold_low, ff_hot_low, ff_hot_high and 1 more
faults   pass    neuron_ring_gap       pass    the command exited with 1 and printed 'gap at'
faults           leak_copy_left_out    pass    caught by spec:spikes_below_leak: 2 (at most 0) at ff_hot_low; 6 values from 1 to 2, 6 outside
goals    n/a     --                    --      no [[goal]] has a bound
=======  ======  ====================  ======  ==============================================================================================

.. generated by scripts/neuron_datasheet.py: end checks

The rows and limits are those of ``signoff/neuron.limits.toml``. The margin is the least distance of a row's values to its limits, in the row's unit, and is negative where a value lies outside. A stretch row does not fail sign-off.

.. generated by scripts/neuron_datasheet.py: begin spec

========================  ===========  ====  ==========  ===========  ===========  ==========  ===========  ===========  ======  ======
Row                       Limit        Unit  tt          ss_cold_low  fs_cold_low  ff_hot_low  ff_hot_high  sf_hot_high  Margin  Status
========================  ===========  ====  ==========  ===========  ===========  ==========  ===========  ===========  ======  ======
``rate_1na``              450 to 1100  Hz    672.1       493.3        530.2        928.4       929.3        871          43.3    met
``rate_ratio_10na_1na``   9 to 11            9.315       9.29         9.307        9.291       9.33         9.286        0.2857  met
``rate_ratio_1na_100pa``  9 to 12.5          10.83       10.75        10.78        10.87       10.87        10.91        1.594   met
``spikes_below_leak``     at most 0          0           0            0            0           0            0            0       met
``rate_40pa``             at least 5   Hz    20.75       15.32        16.44        28.33       28.37        26.11        10.32   met
``spike_width``           1 to 20      us    3.295       7.503        6.189        2.132       1.808        2.137        0.8077  met
``spike_high``            at most 0.1  V     -0.0009131  -0.0006538   -0.0008002   -0.001744   -0.001639    -0.001889    0.1007  met
``spike_low``             at most 0.1  V     3.9e-07     2.386e-07    1.752e-07    8.178e-07   4.265e-07    4.957e-07    0.1     met
``charge_per_spike``      at most 15   pC    8.665       10.2         9.68         7.476       7.983        9.544        4.804   met
``quiescent_current``     at most 5    nA    3.055       3.039        3.04         3.445       3.53         4.279        0.7207  met
========================  ===========  ====  ==========  ===========  ===========  ==========  ===========  ===========  ======  ======

.. generated by scripts/neuron_datasheet.py: end spec

The peak of ``SPIKE`` passes ``VDD`` by a millivolt or two, because the output driver's gate-drain capacitance kicks the output up as it turns off, so ``spike_high`` is negative and the configuration lists that figure in ``as_printed``.

The rate's spread is the sigma over the mean of the rate at 1 nA, taken over 100 mismatch samples at tt, at 27 C for ``rate_1na_spread`` and at -40 C for ``rate_1na_spread_cold``.

.. generated by scripts/neuron_datasheet.py: begin sigma

========================  ============  ====  =======  ======================================  ========  ======
Row                       Limit         Unit  Value    Where                                   Margin    Status
========================  ============  ====  =======  ======================================  ========  ======
``rate_1na_spread``       at most 0.03        0.02211  tt, sigma/mean of 100 samples           0.00789   met
``rate_1na_spread_cold``  at most 0.03        0.0236   tt temp=-40, sigma/mean of 100 samples  0.006403  met
========================  ============  ====  =======  ======================================  ========  ======

.. generated by scripts/neuron_datasheet.py: end sigma

The area is a stretch row, which signoff measures on the drawn cell.

.. generated by scripts/neuron_datasheet.py: begin other

========  ============  ====  =====  ==========================  ======  ================
Row       Limit         Unit  Value  Where                       Margin  Status
========  ============  ====  =====  ==========================  ======  ================
``area``  at most 3000  um2   26251  the bounding box of neuron  -23251  missed (stretch)
========  ============  ====  =====  ==========================  ======  ================

.. generated by scripts/neuron_datasheet.py: end other

Driven by the class-B mirror
----------------------------

In the detector the class-B mirror's ``IOUT`` drives ``IIN``, so the mirror's idle output and the neuron's leak meet only in the pair. ``signoff/chain.toml`` (limits in ``signoff/chain.limits.toml``) places both laid-out cells in ``benches/chain.sp``, with the class-B mirror's ``IIN`` fed by a current source beside 200 fF and its ``VREF`` at 1.65 V. ``python -m remna.figures.chain`` counts the spikes over the last 0.5 s of two idle runs of 510 ms, and reads the rate of the sine-driven neuron over eight whole periods from the sine's first peak, each end of the window counted as its share of the period between the spikes around it. A second neuron of the same deck then runs alone at 1 nA / pi for 40 ms. ``signoff run signoff/chain.toml`` at commit ``ddcc750`` ended in ``SIGNOFF PASS`` with these figures on the extracted cells:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss, -40 C, 3.0 V
     - fs, -40 C, 3.0 V
     - ff, 85 C, 3.0 V
     - ff, 85 C, 3.6 V
     - sf, 85 C, 3.6 V
   * - Spikes in 0.5 s, no input
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Spikes in 0.5 s, 10 nA drawn out of the class-B mirror's ``IIN``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Rate on the 1 nA, 16 Hz sine over the rate at 1 nA / pi
     - 0.9 to 1.1
     - 0.9993
     - 0.9920
     - 0.9933
     - 0.9980
     - 0.9997
     - 0.9989

The sine and steady runs hold their largest step at 50 us. A step that lands on a spike can park the neuron on the midpoint of its loop with ``SPIKE`` between the rails, where the trapezoidal rule holds it (``doc/design_review.rst``, Found while building), so a run whose ``SPIKE`` spends more than 100 us between 10 % and 90 % of the supply runs again with a 10 us step, and both readers fail a ``SPIKE`` held there for more than 10 us. No run of ``ddcc750`` needed the second try. ``tests/test_chain_benches.py`` holds the count over one period of the sine at tt on the schematic netlists to the class-B mirror's output charge less the leak, in spikes of the steady neuron's charge, within 1 % (15.70 counted against 15.76 by hand).

Hand calculations
-----------------

The figures below are checked against the run named in the sign-off results, made on the extracted netlist, except where a test on the schematic netlist is named.

**Rate at 1 nA.** Eight MIM units of 6.5 um a side give 338 um2 at 2 fF/um2 and 208 um of edge at 0.19 fF/um, 0.72 pF. The extracted netlist adds 148 fF of wiring on the membrane (106 fF of it to ``VSS`` and 28 fF to ``IIN``, whose lines run beside it), and the drains and gates on it about 40 fF. The threshold is the follower's gate voltage at 1 nA plus the pull-down's at 12 nA. At tt the membrane's slope in the middle of a ramp gives 0.918 pF and its peaks 1.655 V, so the rate is 0.99 nA / (0.918 pF x 1.655 V) = 652 Hz, against 672 Hz read. The whole ramp is a little faster than its middle (0.889 pF from the peak over the period), because the cascoded copy delivers slightly more current while the membrane is low. ``tests/test_neuron_benches.py`` holds the same reading to the rate within 3 % on the schematic netlist. The thresholds of two nFETs in series fall with temperature, so the rate at 85 C is about twice that at -40 C, and the membrane was sized to put both ends inside 450 Hz to 1100 Hz, 493 Hz at ss, -40 C and 929 Hz at ff, 85 C.

**Rate at 10 nA over 1 nA.** Each period is the membrane's ramp up to the threshold at which ``trip`` falls, plus a dead time of about 3.6 us at tt (the spike of 3.3 us and the release of the membrane). On the steep ramp at 10 nA the pull-down must discharge ``trip`` faster, so ``trip`` falls later, at 1.729 V on the membrane against 1.654 V at 1 nA. With 0.889 pF, 0.99 nA and 9.99 nA, the periods are 1485 us + 3.6 us and 153.9 us + 3.6 us, a ratio of 9.45, against 9.31 read at tt. The threshold's shift, 75 mV, costs as much as 12 us of dead time, and it is the part that the layout's wiring on ``trip`` and on the follower's output set. A 4 nA pull-up on ``trip`` shifted it by 85 mV in the first layout, and the 12 nA pull-up brings the ratio to 9.29 to 9.33 at every corner.

**Spike width.** The refractory node falls from ``VDD`` at the 12 nA copy until the output stage flips. On the schematic netlist its capacitance is 10.6 fF of inverted nFET gates (the reset's two 0.42/4 gates and the output stage's pull-down), 3.3 fF of the output stage's depleted pFET gates and 3.3 fF of drain junctions, which takes it to the output stage's trip at 2.18 V in 1.61 us by hand, against 1.46 us read (``tests/test_neuron_benches.py``). The extracted netlist adds 47.5 fF of wiring on the node, and the spike grows from 1.5 us to 3.3 us at tt. It is 1.81 us at ff, 85 C, 3.6 V, the fastest corner, against the 1 us limit.

**Charge per spike.** At tt over one period of 1.49 ms, the input's diode and copy carry 2 nA (2.98 pC), the pull-up's diode 1 nA (1.49 pC), the follower 1 nA while the membrane is above about 0.8 V (0.77 pC), and ``SPIKE`` charges 200 fF to 3.3 V (0.66 pC). That is 5.9 pC, against 8.67 pC read. The rest, about 2.8 pC, is the first stage's pull-up current through the pull-down as the membrane nears the threshold, the output driver's crossing current and the charge of the wired inner nodes, about 0.2 pF swung over the supply at each spike, which the hand calculation leaves out. The slowest corner (ss, -40 C) has the longest period and reads 10.2 pC against the 15 pC limit.

**Rate spread.** The copy error of the input mirror dominates. A pFET of 400 um2 a side has a threshold difference of about 0.85 mV sigma, which is 1.7 % of the current at 27 C and 2.1 % at -40 C (1.95 %/mV and 2.51 %/mV). The threshold adds about 3.5 mV sigma from the follower (32 um2) and the pull-down (6.7 um2), 0.2 % of 1.65 V. The run reads 2.21 % and 2.36 %.

**Supply current at rest.** The references carry 2.01 nA from their own source and the pull-up's diode 1 nA from ``VDD``, 3.01 nA by hand against 3.05 nA read at tt. The follower draws nothing while the membrane sits at ``VSS``. At 85 C junction and off-state leakage add up to 1.2 nA at sf.

**Leak from 10 pA to 3 nA.** The leak copy is 2 fingers of 1/16 a side. At 3 nA it carries 97.6 % of its reference with 0.2 V on the membrane and 101.1 % with 1.5 V. With ``ILEAK`` + 1 nA drawn out of ``IIN``, the rate at tt on the schematic netlist is 1.2 % above the rate at 1 nA and 10 pA for ``ILEAK`` at 170 pA, and 4.7 % above it at 3 nA (``tests/test_neuron_benches.py``). The base run loses 1 % to its own 10 pA leak, and at 3 nA the leak copy is in triode for the first few UT of each ramp, which gains C UT ln 4 (about 30 fC) against 1.5 pC a period, about 2 %.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``benches/neuron_rate.sp``
     - 1 nA for 8 ms from a membrane at 2.5 V, or 6.5 ms for a mismatch sample
     - rate, longest spike, least peak, highest level between spikes and charge per spike, the rate alone for a sample
   * - ``benches/neuron_ratio.sp``
     - 10 nA for 1 ms, 1 nA for 8 ms and 100 pA for 90 ms, each from a membrane at 2.5 V
     - the two rate ratios
   * - ``benches/neuron_leak.sp``
     - no input for 20 ms, then 5 pA and 40 pA for 0.5 s each
     - the supply current at rest over the second half of its run, the spikes at 5 pA and the rate at 40 pA

The operating point of the cell converges only through ngspice's transient fallback, which leaves the bias nodes settling for up to about 150 us. The rate and ratio benches therefore start with the membrane above every threshold, so that the first spike fires at once and resets it. ``python -m remna.figures.neuron`` leaves that first spike out of every figure and reads each rate from the rising edges of ``SPIKE`` through ``VDD``/2 after it, over whole periods. It prints no rate where a run holds fewer than two whole periods after the first spike. A run that starts with ``SPIKE`` high starts inside its first spike. The charge is read over whole periods from the middle of the gap after the second spike to the middle of the last, from the running sum of the supply current. A spike in the second half of the rest run fails the leak bench, because the mean is read there. The configuration sets ``gmin=1e-15 abstol=1e-15 reltol=1e-4 chgtol=1e-16`` and keeps the trapezoidal rule (see ``doc/design_review.rst``, Found while building).

Planted faults
--------------

Each fault is a patch that signoff applies to a copy of the project, which then rebuilds the netlist and the layout, or the layout alone.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fault
     - Patch
     - Result in the run
   * - Leak copy left out
     - ``tests/faults/neuron_leak_left_out.patch`` ties the leak copy's drain to ``VSS`` in the netlist and the layout alike
     - caught by ``spikes_below_leak``, with 1 or 2 spikes in 0.5 s at 5 pA at every corner
   * - Gap in the outer ring
     - ``tests/faults/neuron_ring_gap.patch`` cuts 1 um out of the tap, contacts and metal of the outer ring's left side
     - caught by ``remna.checks.guard_ring``, which names the gap's place; extraction and LVS cannot see it
