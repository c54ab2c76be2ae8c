Design review findings
======================

Every finding of the design review of the plan is kept here with the case that showed it, its severity, what was done about it, and the test or run that covers it now. A finding whose part is not built yet says so and names the issue that builds that part. The antibump, the class-B mirror and the neuron are laid out and signed off after extraction.

The runs named below are ``signoff run signoff/primitives.toml`` of 2026-12-22 at commit ``7e06468`` (``SIGNOFF PASS``), ``signoff run signoff/antibump.toml`` of 2026-12-22 at commit ``331780a`` (every row met on the schematic, before the layout), the same run of 2026-12-23 at commit ``c7110af`` on the laid-out cell after extraction (``SIGNOFF PASS``), the same run of 2026-12-23 at commit ``93537d2`` with the ramp benches (``SIGNOFF PASS``), both runs of 2026-12-23 at commit ``7688e72`` with the rewritten LEFs (``SIGNOFF PASS`` each), ``signoff run signoff/classb.toml`` of 2026-12-23 at commit ``9cef4e6`` on the class-B schematic (``SIGNOFF OPEN``, every row met on the schematic and the rows after extraction pending), the same run of 2026-12-24 at commit ``6ab2166`` on the laid-out class-B mirror after extraction (``SIGNOFF OPEN``: every row met, and the well fault a listed miss), the same run of 2026-12-24 at commit ``e3ce8f0``, after the class-B mirror's drawer moved into the shared column drawer with an unchanged layout, whose 165 values equal those at ``6ab2166``, ``signoff run signoff/neuron.toml`` of 2026-12-24 at commit ``9f41c25`` on the neuron's schematic (``SIGNOFF OPEN``, every row met on the schematic and the rows after extraction pending), the same run of 2026-12-24 at commit ``e3ce8f0`` on the laid-out neuron after extraction (``SIGNOFF PASS``), ``signoff run signoff/chain.toml`` of 2026-12-24 at commit ``ddcc750`` on both laid-out cells (``SIGNOFF PASS``), and ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 7 25 22 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - The antibump's exponent fit voids Monte Carlo runs.
     - high
     - Under mismatch the rise I(v) - I(0) is negative at 2 mV on one side for most samples, and ngspice stops on the logarithm, so the offset sigma cannot be judged.
     - The transfer bench computes an exponent only when every rise on that side is positive, and prints a clearly failing value otherwise.
     - ``signoff sim signoff/antibump.toml transfer --schematic --samples 100`` printed exponents of 0 in the sample runs where a side had no positive rise, voided no run, and judged only ``min_position_sigma`` from the samples (2.38 mV in the run at ``331780a``). ``tests/test_figures.py`` holds the fit to 2.00 on a square law and 3.00 on a cube, and a minimum at +3 mV gives no passing exponent on either side.
   * - 2
     - A measure at the end of the sweep fails.
     - medium
     - A sweep to exactly 0.1 V ends a few fV short, so a measure at 0.1 V is out of interval and voids every corner. The sweep's zero is not exactly 0.
     - Sweep to +-120 mV, fail outright when a judged point lies outside the sweep, and find the minimum by a parabola through five points.
     - Every corner and range point of ``transfer`` in the run at ``331780a``, none voided. ``tests/test_figures.py`` fails a sweep that ends exactly at 100 mV, finds a vertex at +-0.2 mV and +-0.3 mV within 0.05 mV with the least sample on either side of it, and fails a missing or garbled sweep.
   * - 3
     - The symmetry and exponent rows cannot fail at the corners, while most real parts miss them.
     - medium
     - The cell is exactly symmetric at the corners, but over 12 mismatch samples the 50 mV ratio ranged from 0.56 to 1.68.
     - Limits unchanged. Stretch rows measure the mismatch yield of both rows, and the systematic offset after extraction is held within 0.3 mV.
     - Stretch rows ``symmetry_50mv_yield``, ``exponent_pos_yield`` and ``exponent_neg_yield`` in the run at ``331780a``: 0.53, 0.50 and 0.48 of 100 samples on the schematic, 0.49, 0.51 and 0.52 after extraction at ``c7110af``. ``min_position_systematic`` after extraction stays within 0.00005 mV at every corner and range point. The datasheet ``doc/antibump.rst`` quotes the three yields in a table that ``scripts/datasheet.py`` writes from the values file of the run it names, and ``tests/test_antibump_datasheet.py`` holds every figure of its tables to that file.
   * - 4
     - The pFET mirror misses the 3 % copy error when hot at 3.6 V.
     - high
     - A 1:1 mirror of one 4/8 unit copies +8.0 % at ff, 85 C, 3.6 V, because its output sees about 1.95 V more than the diode.
     - ``mirror_p`` is built of 4 series gates of 8 um (L = 32 um). It copies +2.76 % at ff_hot_high and +2.44 % at sf_hot_high after extraction. The crossing study (``doc/crossings.rst``, ``make crossings`` at ``bd9ea8c``) ran it at all 20 crossings of process, temperature and supply. It copies +2.869 % at fs, 85 C, 3.6 V and +2.870 % at fs, -40 C, 3.6 V, the least margin of any crossing, so the supply and not the temperature sets the error. No crossing misses the row, and no size was changed.
     - Row ``mirror_p_copy_error`` at all six corners and at the crossings ``fs_85c_3v6`` and ``fs_m40c_3v6``, which ``signoff/primitives.toml`` adds as corners. ``tests/test_crossings.py`` holds the study's page to its kept values and compares the copy error at ``fs_85c_3v0`` with a plain ngspice run of the extracted cell.
   * - 5
     - The primitive matching rows cannot be met at the first sizes.
     - high
     - Over 100 samples a 4/8 pFET mirror gave 6.27 %, a 4/8 nFET mirror 4.08 % and a 48 um2 pFET pair 2.78 mV.
     - The mirrors are sized for 0.8 of the limit at -40 C (finding 12). The test pair has 128 um2 of gate a side, for a hand sigma of 1.50 mV, 0.75 of the limit.
     - Rows ``mirror_n_copy_sigma`` (1.10 %), ``mirror_p_copy_sigma`` (1.18 %) and ``pair_offset_sigma`` (1.52 mV), and the hand calculations in ``doc/primitives.rst`` checked by ``tests/test_datasheet.py``.
   * - 6
     - CI time depends on parallel simulation.
     - medium
     - About 530 runs of the antibump at 0.05 mV steps come near the 60-minute limit on 2 cores. After extraction, under the kit's start-up file, a DC sweep restarts gmin stepping at nearly every point. One transfer run took 34 s to 42 s of CPU, the antibump configuration 66 CPU minutes, and ``.ci/run`` 41 to 44 minutes on 2 cores.
     - The minimum is found by a parabola on a 0.5 mV grid. Every quasi-static curve is a slow ramp up and back down, and the figures are read from the mean of the two ramps at each input, which cancels their lag. ``transfer`` ramps over +-120 mV in 48 ms each way (0.1 ms a point, 0.5 mV of input). ``speechband`` ramps over +-20 mV in 16 ms each way (0.25 mV a point), because 8 ms each way moved its figure by 0.08 % at tt in a probe on the extracted cell of ``95342c0``. ``.ci/run`` prints its wall time.
     - The DC sweep of ``tests/cases/antibump_transfer_dc.sp`` was run in place of the bench on the 30 corner and range decks and the 100 sample decks of the run at ``93537d2``. The rising ramp alone lags by +0.103 mV to +0.147 mV on the minimum, -0.85 % to -0.40 % on ``ratio_pos_100mv`` and +0.36 % to +0.75 % on ``ratio_neg_100mv``, and the falling ramp by as much the other way. The mean of the two agrees with the DC sweep within 0.0001 mV on the minimum, 0.005 % on either ratio, 0.001 % on the symmetry, 0.0002 on an exponent and 0.017 % on the supply current, and gives the same sigma (2.304 mV) and yields (49, 51 and 52 of 100). The previous speech-band deck on the run's six decks agrees within 0.012 %. ``tests/test_antibump.py`` holds the ramp to the DC sweep on the schematic at tt. On one idle core a transfer run at tt now takes 1.2 s of CPU against 34 s for the DC sweep, and the antibump configuration alone took 4.0 CPU minutes and 134 s on 2 cores.
   * - 7
     - Half a middle leg mis-sized passes the ratio row.
     - low
     - One of the two middle halves at one unit keeps the ratio at 6.46 or more, and only ``exponent_neg`` fails, by a little.
     - No design change. Two planted faults, the whole middle leg and one half of it.
     - Fault ``middle_leg_undersized`` fails ``ratio_pos_100mv`` (1.49 to 1.51 at the six corners) and ``middle_half_undersized`` fails ``min_position_systematic`` (up to 0.53 mV), both at schematic level in the run at ``331780a`` and on the laid-out cell after extraction at ``c7110af`` (1.49 to 1.51, and up to 0.53 mV).
   * - 8
     - A lone unit device fails Magic's full DRC.
     - low
     - A pFET drawn alone reports nwell.4 and LU.3, and its well has no body port for LVS.
     - Every test instance is drawn inside its guard ring, and its body is a port in the layout and the netlist.
     - ``drc`` and ``lvs`` of the lone devices ``unit_n`` and ``unit_p``, of the test mirrors, pair and array, and of the size grid's 14 lone units, 16 mirrors, 18 pairs and 6 arrays (``doc/primitives.rst``, Size grid), and ``remna.checks.guard_ring`` on all of them in ``make signoff``.
   * - 9
     - The squaring collapses at the top of the speech band.
     - high
     - With middle devices of 64/8 and a 5 nA gain tail, the mean rise for a 15 mV, 2 kHz sine is 0.35 of its 20 Hz value at tt.
     - Row ``square_2khz`` at 0.8 or more at every corner, with shorter units and a gain tail of up to 10 nA.
     - Row ``square_2khz`` at schematic level in the run at ``331780a``: 0.964 to 0.977 over the six corners with 1/4 units and a 10 nA gain tail. After extraction at ``c7110af``: 0.901 to 0.942, the wiring's capacitance taking about 0.06. ``tests/test_antibump.py`` runs the bench at 20 Hz, where the figure must lie within 0.95 to 1.05 (0.9996).
   * - 10
     - Shorter units lose the ratio rows at the hot corners.
     - high
     - Middle devices drawn wider than the outer unit drift at the corners, because the kit's threshold shift has 1/W and 1/L terms. Outer 0.5/2 with middle 16/2 gave a ratio of 5.3 at sf, 85 C, 3.6 V.
     - Every middle device is built of parallel copies of the outer unit, with the same W and L.
     - ``tests/test_antibump.py`` holds every middle device of the committed netlist to 32 copies of the outer 1/4 unit with equal W and L, in two equal halves with interchanged gates. ``transfer`` in the run at ``331780a`` gives a ratio of 8.74 at ff_hot_low and sf_hot_high (8.54 at the worst range point), and 8.75 (8.55) after extraction at ``c7110af``.
   * - 11
     - The half-leg fault is no longer caught with 4 um units.
     - low
     - One middle half at one unit leaves ``exponent_neg`` at 2.20 to 2.25 and every other row met, while the minimum moves by 0.5 mV when hot.
     - Binding row ``min_position_systematic``, which this fault fails. The speech-band bench limits its time step to 25 us.
     - Fault ``middle_half_undersized`` in the run at ``331780a``: the minimum moves to +0.50 mV at ss_cold_low, +0.53 mV at fs_cold_low and -0.42 mV at ff_hot_low, outside the 0.3 mV of ``min_position_systematic``. On the laid-out cell at ``c7110af`` the fault moves it by up to 0.53 mV at fs_cold_low and fails the row at five corners.
   * - 12
     - Both test mirrors miss the copy-error sigma at -40 C while the row at 27 C passes.
     - high
     - Sized with kappa / UT at 27 C, a 170 um2 nFET mirror gives 1.6 % at 27 C but 2.06 % at -40 C, where UT is 233/300 as large. A 430 um2 pFET mirror does the same.
     - ``mirror_n`` has 320 um2 and ``mirror_p`` 832 um2 per device, sized at -40 C. Rows at -40 C hold both to the same 2 %.
     - Rows ``mirror_n_copy_sigma_cold`` (1.38 %) and ``mirror_p_copy_sigma_cold`` (1.45 %), and the hand calculation at 27 C and -40 C in ``tests/test_datasheet.py``.
   * - 13
     - The promised input and output ranges of the antibump are never simulated.
     - high
     - At fs, -40 C, ``vcm`` = 1.2 V and 100 mV of input the gain pair keeps about 0.13 V, and loads of 2/20 push it out of saturation while every row at 1.5 V still passes.
     - Locked rows ``*_range`` repeat every transfer figure at ``vcm`` of 1.2 V and 1.7 V with ``IOUT`` at 1.2 V and at VDD, at every corner. The transfer bench takes ``{vcm}`` and ``{vout}`` only.
     - The seven ``*_range`` rows at schematic level in the run at ``331780a``, all met at the 24 points: ratio 8.54 or more, exponents 2.036 to 2.079, minimum within 0.00005 mV. After extraction at ``c7110af`` all 24 points are met: ratio 8.55 or more, exponents 2.036 to 2.079, minimum within 0.00005 mV, supply current 41.3 nA at most. The crossing study (``doc/crossings.rst``, ``make crossings`` at ``bd9ea8c``) ran the same four points and the nominal one at all 20 crossings of process, temperature and supply on the extracted cell, and every point is met: ratio 8.49 or more (ss, 85 C, 3.6 V, ``vcm`` 1.2 V, ``IOUT`` at VDD), exponents 2.036 to 2.079, minimum within 0.0001 mV, supply current 41.4 nA at most.
   * - 14
     - The neuron's output stage spends the charge budget.
     - high
     - A minimum thick-oxide inverter on the refractory node, which falls at 0.33 V/us, conducts up to 5.7 uA while it passes between 0.82 V and 2.3 V, about 8.4 pC a spike at 3.3 V and 13 pC at 3.6 V. With the references and the load counted the budget came to about 20 pC against 15 pC.
     - The output stage is current-limited (4 nA) and snaps on its own feedback, and the references are fed from a source of their own, so ``charge_per_spike`` counts the cell's own current. Of the plan's two ways to keep the first stage from fighting the reset, the neuron takes the second: its pull-up is a pFET current (12 nA in the laid-out cell) and the feedback path holds a series pFET that ``SPIKE`` cuts, because a pull-up pFET whose gate is the follower's output conducts microamperes at the 0.5 V it sits at near the threshold. The feedback drives the follower's output and not the membrane, so no charge tops the membrane up to the rail.
     - ``charge_per_spike`` at all six corners in the neuron run at ``e3ce8f0`` after extraction: 7.48 pC to 10.20 pC against 15 pC (5.44 pC to 8.61 pC on the schematic at ``9f41c25``, with a 4 nA pull-up). The hand calculation (5.9 pC at tt by its terms, 8.67 pC read) is in ``doc/neuron.rst``, and ``tests/test_neuron_benches.py`` holds the figure to ngspice's own integral of the supply current over the same whole periods within 1 %.
   * - 15
     - Every class-B transient starts from a zero-input point that does not converge.
     - high
     - With both output devices off and an ideal amplifier, gmin and source stepping failed and ngspice kept a false point with 71 nA at ``IOUT``, still about 10 pA after 5 ms.
     - Each class-B deck draws 1 nA out of ``IIN`` first, steps to zero and settles before its stimulus, and prints a failing value when V(IIN) or ``IOUT`` is off at the start.
     - Every class-B deck starts from 1 nA drawn out of ``IIN`` and ``remna.figures.classb`` checks the start at t = 0 and after the zero hold. ``tests/test_classb_benches.py`` starts the static bench from zero input with the output diode charged as at the false point (planted with ``.ic``, because the cell's own operating point at zero input converged at every corner and range point) and sees the failing value of every figure. ``tests/test_classb_figures.py`` fails V(IIN) 51 mV off and ``IOUT`` at 2.1 pA at either point of the start, in each bench. No run was voided at any corner, range point or sample in the class-B run at ``9cef4e6`` on the schematic, nor in the run at ``6ab2166`` after extraction.
   * - 16
     - The class-B loop rings at small currents, and a row on ``IOUT`` cannot see it.
     - medium
     - A step from 50 pA to 100 pA rang by 78 % of its first excursion on V(IIN), and from 20 pA to 40 pA by 30 %, while ``IOUT`` showed no overshoot behind the output diode's pole.
     - Rows ``ring_100pa`` and ``ring_40pa`` on V(IIN), at most 25 % each, and a compensated amplifier output.
     - The gate node carries about 2 pF of MIM and the tail runs at ``IBIAS`` / 4. In the class-B run at ``6ab2166`` after extraction the step from 20 pA to 40 pA rings by 5.7 % to 17.8 % and the step from 50 pA to 100 pA by 4.2 % or less over the six corners, with about 70 fF of wiring on ``IIN`` (3.5 % to 14.3 % and 2.0 % on the schematic at ``9cef4e6``). ``tests/test_classb_figures.py`` holds the ring figure to 100 exp(-a pi / w) on a damped cosine and fails a swing that grows past its first excursion.
   * - 17
     - The class-B idle output equals the neuron's leak.
     - medium
     - An idle output of 8 pA, a leak copy 5 % low and 2 pA of junction leakage at 85 C leave +0.5 pA on 1 pF, a false spike about every 2.4 s with no input.
     - ``zero_output`` and ``blocked_10na`` allow 2 pA, the output mirror is built of series units, and a chain bench holds the pair to no spike in 0.5 s at zero and at -10 nA input.
     - The output mirror is 2 fingers of 4 series gates of 2/20 a device, with one 2 um drain column on ``IOUT``. In the class-B run at ``9cef4e6`` on the schematic ``zero_output`` reads at most 0.618 pA and ``blocked_10na`` at most 0.614 pA (0.619 pA over the range points), the netlist's drain leakage at 85 C. ``tests/test_classb_benches.py`` holds both to a run at gmin 1e-16 within 0.02 pA and to operating points with the input held by a DC source within 2 %. After extraction, in the run at ``6ab2166``, ``zero_output`` reads at most 0.260 pA and ``blocked_10na`` at most 0.257 pA (0.264 pA over the range points), because the drawn drain on ``IOUT`` has half the area and perimeter that the netlist estimates (``doc/classb.rst``, Hand calculations). In the chain run at ``ddcc750``, the laid-out class-B mirror driving the laid-out neuron with its 10 pA leak, no spike fires in 0.5 s with no input or with 10 nA drawn out of the mirror's ``IIN`` at any corner, and the rate on a 1 nA, 16 Hz sine reads 0.992 to 1.000 of a second neuron's rate at 1 nA / pi (``doc/neuron.rst``, Driven by the class-B mirror).
   * - 18
     - Two planted faults of the plan fail other rows than the ones named.
     - medium
     - Without the feedback pFET the neuron either saves about 1.7 pC, which ``charge_per_spike`` cannot fail, or never switches. The class-B well fault was named at ``VREF`` = 1.8 V, where the amplifier still reaches the gate voltage.
     - The neuron's fault leaves out the leak copy, which only ``spikes_below_leak`` sees. The well fault names ``input_swing_range`` at ``VREF`` = 1.5 V and is a listed miss if no row fails.
     - The class-B well fault (``tests/faults/classb_sink_well_on_vdd.patch``, the sink's well and n ring on ``VDD`` in the netlist and the layout) is a listed miss: in the run at ``6ab2166`` after extraction ``input_swing_range`` read at most 19.1 mV (ss_cold_low, ``VREF`` at 1.5 V, ``IOUT`` at 0.5 V, against 13.8 mV without the fault), inside 50 mV, and the three benches at every corner on a patched copy of that commit failed no row. It stands as ``classb:faults:sink_well_on_vdd`` in ``signoff/pending``. The 1:1.1 output mirror, drawn with output gates of 18.18 um against 20 um in the netlist and the layout, is caught by ``gain_10na`` at every corner (1.099 to 1.108). The neuron's fault (``tests/faults/neuron_leak_left_out.patch``, the leak copy's drain on ``VSS`` in the netlist and the layout) is caught by ``spikes_below_leak`` in the neuron run at ``e3ce8f0`` after extraction, with 1 or 2 spikes in 0.5 s at every corner, as it was on the schematic at ``9f41c25``.
   * - 19
     - The LEF abstracts could not be used by a place-and-route flow (found in use, not in the review of the plan).
     - high
     - OpenROAD, with the kit's ``sky130_fd_sc_hd__nom.tlef`` and each LEF placed alone with its pins on the die's edge, left a met1 spacing fault beside ``mirror_n``'s ``IBIAS`` pin, where a via pad overhung the pin within 0.28 um of an obstruction over 3 um wide. Of the 73 cells, 29 units, mirrors, pairs and one leg row had 1 to 10 such faults in 16 detailed-route iterations, and four two-row pairs (W = 4 um and L = 4 um, W = 12 um and L = 20 um, both kinds) had no access point for ``DP``, under a met2 obstruction over the whole cell. No pin had ``DIRECTION`` or ``USE``, so ``VDD`` and ``VSS`` were read as signals. The thick-oxide marker reached 0.055 um past the outline of every cell.
     - ``scripts/lef.tcl`` gives each pin the direction and use of the netlist's port table. ``scripts/lef_clearance.py`` keeps no obstruction within the spacing plus the via pad's reach of a pin and only a narrow band within the wide-metal spacing plus that reach, on the pin's layer and each layer above it. A pair's input bus sits 0.3 um over its tail bus. Every layout draws its boundary over every drawn layer, and the LEF outline follows it.
     - ``tests/test_lef_route.py`` routes all 73 cells clean and fails on ``tests/faults/lef_clearance_lost.patch``. ``tests/test_lef.py`` holds each pin's direction and use to the port table, ``VDD`` to ``USE POWER`` and ``VSS`` to ``USE GROUND``, and every GDS inside its outline, and fails on a marker 0.1 um past it. ``signoff`` lef, DRC, LVS and extraction pass on every cell in the runs at ``7688e72``.
   * - 27
     - The neuron loses spikes at coarse time steps.
     - high
     - In the tile's probe the reset won the race before ``SPIKE`` switched when a step landed on a spike: 29 spikes with a 200 us step against 39 with 20 us.
     - Every step of a spike waits for the one before it: ``trip`` latches low, the refractory node rises, ``SPIKE`` rises, and only then are the follower and ``trip`` reset (``doc/neuron.rst``, Design). The configuration keeps the trapezoidal rule, because Gear integration with a 10 us step once settled a mismatch sample on the unstable midpoint of the spike loop (Found while building).
     - ``tests/test_neuron_benches.py`` runs the rate bench at tt on the schematic netlist with a largest step of 10 us and of 2.5 us: 7 spikes each, rates 799.26 Hz and 799.30 Hz. All 200 mismatch samples of the run at ``e3ce8f0`` after extraction print a rate. A longer step fails in another way: in the chain bench a step of 25 us to 400 us that lands on a spike can park the neuron on the unstable midpoint of its loop, which the trapezoidal rule holds (Found while building). Both readers fail a ``SPIKE`` held between 10 % and 90 % of the supply for more than 10 us (``tests/test_neuron_figures.py``, ``tests/test_chain_figures.py``), and the chain bench runs such a run again with a 10 us step. No run at ``e3ce8f0`` or ``ddcc750`` stalled. The tile's reset count (finding 31) comes with the tile.
   * - 28
     - A steady tone raises the filter's offset past a fixed leak.
     - high
     - A 60 mV tone raises the filter's DC input from 568 pA to 1369 pA at tt, and about 7 % to 21 % of parts would fire with a fixed 100 pA leak.
     - The leak follows the filter's DC input through its ``IDC`` output, so the neuron's leak copy works from 10 pA to 3 nA: 2 fingers of 1/16 a side, 97.6 % of its reference at 3 nA with 0.2 V on the membrane and 101.1 % with 1.5 V. The input mirror is cascoded on both sides, so that its copy error does not grow with the input and the leak taken off it (Found while building).
     - ``tests/test_neuron_benches.py`` holds the rate at tt on the schematic netlist with ``ILEAK`` + 1 nA drawn out of ``IIN`` to the rate at 1 nA with ``ILEAK`` at 10 pA within 5 %: +1.17 % at 170 pA and +4.66 % at 3 nA (the base run loses 1 % to its own leak, and the leak copy is in triode over the first few UT of each ramp, ``doc/neuron.rst``). The 3 nA case read +5.01 % at ``9f41c25``, a listed miss then, and passes since the threshold's pull-up was raised to 12 nA. The filter's ``IDC`` comes with issue 35 and the tile's tone rows with the tile.

Found while building
--------------------

The plan sizes the capacitor array with a MIM mismatch of 0.47 % um, which is the coefficient of the kit's combined models (``sw_mm_cmim``), the models that sign-off simulates. The older MIM model in ``libs.ref`` has 2.8 % um. The test array was sized so that its ratio sigma stays within 0.8 of the 0.1 % limit by the older model too (0.079 %). Sign-off measured 0.013 % over 100 samples, against 0.013 % by hand from the combined model (``doc/primitives.rst``, Mismatch).

Bias stacks and the DC sweep. The first antibump netlist built its bias copies of series units (2 fingers of two 2/8 gates). At 10 nA ngspice then fell back to gmin stepping at nearly every point of the transfer sweep, whatever the tolerances, and one run took 43 s. Raising ``gmin`` to 5e-12 made the run no faster and moved the ratio by 3 %, so the deck keeps the default. The bias devices are now single 2/20 gates, and a run takes about 5 s.


The extracted netlist and the DC sweep. A transfer run on the extracted antibump takes about 25 s against 5 s on the schematic, with the same devices and nets. Most of the extra Newton steps fall beyond +-70 mV, where one middle half's inner node is held only by off devices. Putting the extracted devices in the schematic's order cut the steps in that range from 11,466 to 2,365 (979 on the schematic), so the cause is the order in which Magic writes the devices. The tolerances, ``itl2``, ``gminsteps``, ``rshunt`` and the KLU solver changed nothing. The benches now take their quasi-static curves from slow ramps instead (finding 6), which avoid the restarts.

The class-B output probe and the trapezoidal rule. With ngspice's default trapezoidal integration the current through the probe on ``IOUT`` alternated from one time step to the next in the class-B probe transients, by 9 % peak to peak at 100 pA and 16 % at 10 nA on a mismatch sample, while V(IIN) stayed still, so a figure read at one point depended on which step it fell on. Gear integration (``method=gear`` in the configuration's ``[spice] options``) removed the alternation, and ``tests/test_classb_benches.py`` holds the settled gains of the static bench to operating points of the same inputs within 0.1 % at 10 nA and 0.2 % at 100 pA.

The class-B gain sigma and the extraction. The 100-sample ``gain_10na_sigma`` read 0.90 % on the schematic, 1.18 % on the extracted netlist of a first floorplan of the cell (every block in one stack) and 0.84 % on that of the floorplan that was kept, with the same devices and sizes. A run of 300 samples on the kept floorplan gave 0.96 % (``doc/classb.rst``, Hand calculations). A 100-sample sigma scatters by about 7 % by itself, less than the gap between the two floorplans. Their extracted netlists differ only in wiring capacitance and in the order of the devices, and which of the two moves the figure was not studied. The row's 2 % limit is met by every one of these figures.

The neuron's input mirror and the leak. The first netlist had one cascode, on the copy only, and the diode side sat at its gate voltage while the copy sat about 0.23 V below ``VDD``. The copy then carried 94.0 % of the input at 1 nA and 93.7 % at 4 nA at tt. With ``ILEAK`` at 3 nA and 4 nA drawn out of ``IIN``, that 6 % of the larger input came off the 1 nA that the membrane should have kept, and the rate fell by 16 %. A second cascode of the same size on the diode side, its gate on ``IIN`` too, puts both devices at the same drain voltage, and the copy carries 100.4 % at both currents.

The neuron and the integration rule. Under Gear integration with reltol 1e-4 and a 10 us step, one of 100 mismatch samples at -40 C stopped after two spikes with every stage of the spike loop at mid-rail, drawing 30 uA. The same deck with reltol 1e-6 and a 0.5 us step fired its third spike on time, so the state is the loop's unstable midpoint, which Gear's damping holds when the step is long. Under the trapezoidal rule every sample fires, but the current through the ``VDD`` source alternates by about 1.9 uA from one step to the next between spikes. ``remna.figures.neuron`` therefore reads charge from the running trapezoidal sum of that current over the simulator's own points, whose ends fall in the quiet middle of a gap, and not from the current at an interpolated point.

The neuron's refractory node. In the schematic at ``9f41c25`` the refractory node was kicked to about 4.1 V, 0.8 V above ``VDD``, at the start of each spike as ``trip`` was restored, and it then fell from there at the 12 nA copy of ``IREFR``. The kick was in the schematic at fine tolerances too (reltol 1e-6, a 50 ns step), and it set part of the spike width. Since the IREFR copies moved to a row of their own with shorter drains (``e3ce8f0``), the node stays above ``VDD`` for 0.06 us of a 1.51 us spike on the schematic at tt, and on the extracted netlist it peaks at 3.297 V. Its coupling path was not traced.

The neuron's wiring. The first layout put the IREFR copies in the IBIAS row, 300 um long, where every track runs from its first device to the row's pins at the right end. The extracted netlist had 78 fF of wiring on the refractory node, 89 fF on the follower's output and 58 fF on ``starve``. The spike grew from 1.5 us to 6.7 us at tt, and the rate at 10 nA over the rate at 1 nA read 9.09 at tt and 7.9 at fs, -40 C, where the first spike after the start was also 160 us long. Two changes brought it back. The IREFR diode and its copies moved to a row of 1/2 units of their own at the right end, with the follower's sink beside the follower, which cut the wiring to 47.5 fF, 46 fF and 20.5 fF. The pull-up on ``trip`` was raised from 4 nA to 12 nA, so that ``trip`` falls at a smaller excess of the pull-down on the steep ramp at 10 nA. The ratio then reads 9.29 to 9.33 at every corner. The larger pull-up costs no current at rest, and about 1 pC a spike.

The neuron's first spike. The cell's operating point converges only through ngspice's transient fallback, and the bias nodes then settle for up to about 150 us with 150 fF of wiring on ``IBIAS``. After extraction a run at fs, -40 C started with ``SPIKE`` high, and the first spike of a run was up to 180 us long. The rate and ratio benches now start with the membrane above every threshold, so that the first spike fires at once, and ``remna.figures.neuron`` leaves the first spike out of every figure. The rest run of the leak bench may spike in its first half, but a spike in its second half, where the mean is read, fails the bench.

The neuron's midpoint. The spike loop of the neuron has a DC solution with every stage part way, ``SPIKE`` at about 1.08 V, ``trip`` at 1.72 V, the refractory node at 0.83 V and the membrane reset (the extracted cell at tt). ngspice's operating point lands on it when asked with a ``.nodeset`` of those values, and a transient with a 0.1 us step leaves it within 5 us and fires a normal spike, so the point is unstable. A run with 1 us steps started there stayed about 5 ms, and a 1 fC kick on ``SPIKE`` took 1 ms to 4 ms to leave, so its growth is slow. In the chain bench a step of 25 us to 400 us that landed on a spike parked the neuron there for good at one or two corners in six, and so did reltol 1e-3 with a 25 us step at tt, while ``chgtol`` 1e-14 moved the sine's rate by up to 8 % at sf. The neuron's own benches, at a 10 us step, never stalled in the corners and 200 samples of ``e3ce8f0``. How strong the loop's positive feedback is near that point was not studied.

The chain's cost. The chain bench takes about 23 CPU minutes over its six corners at ``ddcc750`` (175 s to 273 s a corner), against the plan's 9 minutes on 2 cores for the neuron and the chain together. Each spike on the extracted cells costs about 1.5 s of CPU, with the class-B mirror and both neurons evaluated at every step, and the sine run holds 100 to 190 spikes. The idle second neuron alone costs about 40 % of the sine run, but the specification names a second neuron of the same deck. ``bypass=1`` cut the time by 40 % and ``chgtol`` 1e-14 by 33 %, and both moved or stalled the figures, so neither is used.
