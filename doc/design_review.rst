Design review findings
======================

Every finding of the design review of the plan is kept here with the case that showed it, its severity, what was done about it, and the test or run that covers it now. A finding whose part is not built yet says so and names the issue that builds that part. Until then, its rows are open under ``antibump:*`` in ``signoff/pending``.

The runs named below are ``signoff run signoff/primitives.toml`` of 2026-12-22 at commit ``7e06468`` (``SIGNOFF PASS``) and ``make test``.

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
     - Not built yet. The transfer bench and its unit case with the minimum at +3 mV come with the antibump at schematic level (issue 6).
   * - 2
     - A measure at the end of the sweep fails.
     - medium
     - A sweep to exactly 0.1 V ends a few fV short, so a measure at 0.1 V is out of interval and voids every corner. The sweep's zero is not exactly 0.
     - Sweep to +-120 mV, fail outright when a judged point lies outside the sweep, and find the minimum by a parabola through five points.
     - Not built yet (issue 6), with a bench test of a sweep that ends exactly at a judged point.
   * - 3
     - The symmetry and exponent rows cannot fail at the corners, while most real parts miss them.
     - medium
     - The cell is exactly symmetric at the corners, but over 12 mismatch samples the 50 mV ratio ranged from 0.56 to 1.68.
     - Limits unchanged. Stretch rows measure the mismatch yield of both rows, and the systematic offset after extraction is held within 0.3 mV.
     - Not built yet (stretch rows in issue 6, after extraction in issue 7).
   * - 4
     - The pFET mirror misses the 3 % copy error when hot at 3.6 V.
     - high
     - A 1:1 mirror of one 4/8 unit copies +8.0 % at ff, 85 C, 3.6 V, because its output sees about 1.95 V more than the diode.
     - ``mirror_p`` is built of 4 series gates of 8 um (L = 32 um). It copies +2.76 % at ff_hot_high and +2.44 % at sf_hot_high after extraction. The fs, 85 C, 3.6 V crossing was not run, because the specification has no such corner for the primitives.
     - Row ``mirror_p_copy_error`` at all six corners.
   * - 5
     - The primitive matching rows cannot be met at the first sizes.
     - high
     - Over 100 samples a 4/8 pFET mirror gave 6.27 %, a 4/8 nFET mirror 4.08 % and a 48 um2 pFET pair 2.78 mV.
     - The mirrors are sized for 0.8 of the limit at -40 C (finding 12). The test pair has 128 um2 of gate a side, for a hand sigma of 1.50 mV, 0.75 of the limit.
     - Rows ``mirror_n_copy_sigma`` (1.10 %), ``mirror_p_copy_sigma`` (1.18 %) and ``pair_offset_sigma`` (1.52 mV), and the hand calculations in ``doc/primitives.rst`` checked by ``tests/test_datasheet.py``.
   * - 6
     - CI time depends on parallel simulation.
     - medium
     - About 530 runs of the antibump at 0.05 mV steps come near the 60-minute limit on 2 cores.
     - The antibump sweep will use 0.5 mV steps with a parabola at the minimum. ``.ci/run`` prints its wall time.
     - A ``.ci/run`` timed on 2 cores for the primitives in this release. The antibump's runs are not built yet (issues 6 and 7).
   * - 7
     - Half a middle leg mis-sized passes the ratio row.
     - low
     - One of the two middle halves at one unit keeps the ratio at 6.46 or more, and only ``exponent_neg`` fails, by a little.
     - No design change. Two planted faults, the whole middle leg and one half of it.
     - Not built yet (issue 6).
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
     - Not built yet (speech-band bench in issue 6).
   * - 10
     - Shorter units lose the ratio rows at the hot corners.
     - high
     - Middle devices drawn wider than the outer unit drift at the corners, because the kit's threshold shift has 1/W and 1/L terms. Outer 0.5/2 with middle 16/2 gave a ratio of 5.3 at sf, 85 C, 3.6 V.
     - Every middle device is built of parallel copies of the outer unit, with the same W and L.
     - Not built yet (generator test and transfer runs in issue 6).
   * - 11
     - The half-leg fault is no longer caught with 4 um units.
     - low
     - One middle half at one unit leaves ``exponent_neg`` at 2.20 to 2.25 and every other row met, while the minimum moves by 0.5 mV when hot.
     - Binding row ``min_position_systematic``, which this fault fails. The speech-band bench limits its time step to 25 us.
     - Not built yet (the half-leg fault in issue 6).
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
     - Not built yet. The seven ``*_range`` rows are locked in ``signoff/antibump.limits.toml`` and open under ``antibump:*``, first at schematic level (issue 6), then after extraction (issue 7).

Found while building
--------------------

The plan sizes the capacitor array with a MIM mismatch of 0.47 % um, which is the coefficient of the kit's combined models (``sw_mm_cmim``), the models that sign-off simulates. The older MIM model in ``libs.ref`` has 2.8 % um. The test array was sized so that its ratio sigma stays within 0.8 of the 0.1 % limit by the older model too (0.079 %). Sign-off measured 0.013 % over 100 samples, against 0.013 % by hand from the combined model (``doc/primitives.rst``, Mismatch).
