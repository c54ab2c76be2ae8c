Leaky integrate-and-fire neuron
===============================

``neuron`` turns the current drawn out of ``IIN`` into a train of spikes on ``SPIKE`` whose rate is proportional to that current, after a fixed leak has been taken off it. It is the last block of the speech detector's chain, behind the class-B mirror, and it is built from the primitives only (``remna/blocks/neuron.py``, sizes in ``remna/cells.py``). This page is the draft datasheet at schematic level. The layout, the symbol, the LEF and the figures after extraction come with the laid-out cell.

Design
------

The input current is copied onto a MIM membrane of about 0.89 pF by a pFET mirror of 400 um2 a side. Both sides of the mirror have a cascode whose gate is ``IIN``, so the mirror's two devices sit at the same drain voltage, about 0.23 V below ``VDD``, and the copy keeps its ratio from picoamperes to several nanoamperes. An nFET mirror copies ``ILEAK`` out of the membrane, so that an input below the leak never fires.

A source follower on the membrane, biased at 1 nA from ``IBIAS``, drives the gate of a long pull-down on the node ``trip``, against a 4 nA pFET current. The threshold is the sum of the two gate voltages, about 1.56 V on the membrane at tt. When the pull-down wins, ``trip`` falls, and a feedback pFET pulls the follower's output to ``VDD``, so the first stage latches. The feedback drives the follower's output and not the membrane, so no charge is spent pulling the membrane to the rail.

The spike then runs as a chain of steps, each of which waits for the one before it:

#. ``trip`` low raises the refractory node, which resets the membrane and pulls the output stage's node low.
#. The output stage's node low raises ``SPIKE``.
#. ``SPIKE`` high resets the follower's output and cuts the feedback, and only then is ``trip`` restored.
#. ``trip`` high lets the refractory node fall through a copy of ``IREFR`` (12 nA at 1 nA into ``IREFR``).
#. When the output stage's pull-up overcomes its 4 nA current limit, its node rises, which bypasses the starved pull-down and snaps the refractory node to ``VSS``. ``SPIKE`` falls and the membrane is released.

Because no step can start before the previous one has finished, a long time step of the simulator cannot cut a spike short. The output stage is current-limited and flips on its own feedback, so the slow fall of the refractory node costs only its 4 nA limit.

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
     - ``IBIAS``, 4 gates over 4 into a pFET diode of 2 gates, copied by 8
     - 1 nA in the diode, 4 nA into ``trip``
   * - Refractory discharge
     - ``IREFR``, 12 gates over 1
     - 12 nA
   * - Output stage's limit
     - ``IREFR``, 4 gates over 1
     - 4 nA

Results at schematic level
--------------------------

The figures below come from ``signoff run signoff/neuron.toml`` at commit ``9f41c25`` on the schematic netlist, at the six corners of the specification and over 100 mismatch samples at 27 C and at -40 C. Every row is met on the schematic. The rows stand in ``signoff/pending`` until the extracted netlist meets them too.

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
   * - Rate at 1 nA (Hz)
     - 450 to 1100
     - 718
     - 512
     - 559
     - 1039
     - 1040
     - 962
   * - Rate at 10 nA over rate at 1 nA
     - 9 to 11
     - 9.72
     - 9.78
     - 9.80
     - 9.59
     - 9.59
     - 9.56
   * - Rate at 1 nA over rate at 100 pA
     - 9 to 12.5
     - 10.87
     - 10.91
     - 10.92
     - 10.90
     - 10.90
     - 10.94
   * - Spikes in 0.5 s at 5 pA
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Rate at 40 pA (Hz)
     - at least 5
     - 22.1
     - 15.7
     - 17.1
     - 31.6
     - 31.7
     - 28.8
   * - Spike width (us)
     - 1 to 20
     - 1.49
     - 1.86
     - 1.56
     - 1.34
     - 1.20
     - 1.38
   * - ``VDD`` less the least peak (mV)
     - at most 100
     - -4.4
     - -5.9
     - -5.7
     - -4.5
     - -0.5
     - -0.3
   * - Highest level between spikes (uV)
     - at most 100,000
     - 7.4
     - 0.2
     - 0.2
     - 4.6
     - 9.1
     - 0.3
   * - Charge per spike at 1 nA (pC)
     - at most 15
     - 6.69
     - 8.61
     - 7.90
     - 5.44
     - 5.61
     - 7.03
   * - Supply current at rest (nA)
     - at most 5
     - 3.06
     - 3.04
     - 3.04
     - 3.45
     - 3.53
     - 4.28

The rate's sigma over mean is 2.17 % at 27 C and 2.33 % at -40 C over 100 samples each, against 3 %. The peak of ``SPIKE`` passes ``VDD`` by a few millivolts, because the output driver's gate-drain capacitance kicks the output up as it turns off, so the configuration lists that figure in ``as_printed``.

Hand calculations
-----------------

**Rate at 1 nA.** Eight MIM units of 7.1 um a side give 403 um2 at 2 fF/um2 and 227 um of edge at 0.19 fF/um, 0.85 pF, and the drains and gate on the membrane add about 40 fF. The threshold is the follower's gate voltage at 1 nA plus the pull-down's at 4 nA. At tt the membrane's slope in the run gives 0.890 pF and its peaks 1.556 V, so the rate is 0.99 nA / (0.890 pF x 1.556 V) = 715 Hz, against 718 Hz read (``tests/test_neuron_benches.py``). The thresholds of two nFETs in series fall with temperature, so the rate at 85 C is about twice that at -40 C, and the membrane was sized to put both ends inside 450 Hz to 1100 Hz with about the same margin.

**Rate at 10 nA over 1 nA.** Each period is the membrane's ramp plus a dead time of about 5 us: the spike itself (1.2 us to 1.9 us), the release of the membrane, and the later trip of the first stage on a steep ramp, whose node must discharge about 0.8 V at the excess of the pull-down over 4 nA. With 0.99 nA and 9.99 nA on the membrane, a 1392 us period at 1 nA and 5 us of dead time give 1392 / (137.9 + 5) = 9.74, against 9.72 read at tt. The refractory node carries about 10.6 fF of nFET gates that are inverted while it falls (the reset's two 0.42/4 gates and the output stage's pull-down), so the 12 nA copy takes it from ``VDD`` to the output stage's trip at 1.96 V in 1.19 us by hand. In the run the spike lasts 1.49 us, of which 1.10 us pass after the node is back below ``VDD`` (``tests/test_neuron_benches.py``). The rest is a kick of the node to about 4.1 V at the spike's start (``doc/design_review.rst``, Found while building). A dead time above 15 us would break the 9 limit at the hot corners, so the refractory copy was sized at 12 nA.

**Charge per spike.** At tt over one period of 1.39 ms, the input's diode and copy carry 2 nA (2.8 pC), the pull-up's diode 1 nA (1.4 pC), the follower 1 nA while the membrane is above about 0.8 V (0.7 pC), and ``SPIKE`` charges 200 fF to 3.3 V (0.66 pC). That is 5.5 pC, against 6.69 pC read. The rest, about 1.2 pC, is the first stage's pull-up while ``trip`` falls, the output driver's crossing current and the small nodes' charge. The slowest corner (ss, -40 C) has the longest period and reads 8.61 pC.

**Rate spread.** The copy error of the input mirror dominates. A pFET of 400 um2 a side has a threshold difference of about 0.85 mV sigma, which is 1.7 % of the current at 27 C and 2.1 % at -40 C (1.95 %/mV and 2.51 %/mV). The threshold adds about 3.5 mV sigma from the follower (32 um2) and the pull-down (6.7 um2), 0.2 % of 1.56 V. The runs read 2.17 % and 2.33 %.

**Supply current at rest.** The references carry 2.01 nA from their own source and the pull-up's diode 1 nA from ``VDD``, 3.01 nA by hand against 3.06 nA read at tt. The follower draws nothing while the membrane sits at ``VSS``. At 85 C junction and off-state leakage add up to 1.2 nA at sf.

**Leak from 10 pA to 3 nA.** The leak copy is 2 fingers of 1/16 a side. At 3 nA it carries 97.6 % of its reference with 0.2 V on the membrane and 101.1 % with 1.5 V. With ``ILEAK`` + 1 nA drawn out of ``IIN``, the rate at tt is 1.2 % above the rate at 1 nA and 10 pA for ``ILEAK`` at 170 pA, and 5.0 % above it at 3 nA. The base run loses 1 % to its own 10 pA leak, and at 3 nA the leak copy is in triode for the first few UT of each ramp, which gains C UT ln 4 (36 fC) against 1.4 pC a period, about 2.6 %. The 3 nA case is a listed miss of ``tests/test_neuron_benches.py`` by 0.01 %.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``benches/neuron_rate.sp``
     - 1 nA for 8 ms from a membrane at 0.9 V, or 5 ms for a mismatch sample
     - rate, longest spike, least peak, highest level between spikes and charge per spike, the rate alone for a sample
   * - ``benches/neuron_ratio.sp``
     - 10 nA for 1 ms, 1 nA for 8 ms and 100 pA for 75 ms
     - the two rate ratios
   * - ``benches/neuron_leak.sp``
     - no input for 20 ms, then 5 pA and 40 pA for 0.5 s each
     - the supply current at rest over the second half of its run, the spikes at 5 pA and the rate at 40 pA

``python -m remna.figures.neuron`` reads every rate from the rising edges of ``SPIKE`` through ``VDD``/2 over whole periods after the first spike, and prints no rate where a run holds fewer than two whole periods. The charge is read over whole periods from the middle of the first gap to the middle of the last, from the running sum of the supply current. The configuration sets ``gmin=1e-15 abstol=1e-15 reltol=1e-4 chgtol=1e-16`` and keeps the trapezoidal rule (see ``doc/design_review.rst``, Found while building).

Faults
------

The leak copy left out (``tests/faults/neuron_leak_left_out.patch``, its drain on ``VSS``) is caught by ``spikes_below_leak`` in the run at ``9f41c25``.
