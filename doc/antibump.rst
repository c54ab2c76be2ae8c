Antibump squaring cell
======================

``antibump`` squares a small differential voltage into a current. A pFET gain stage amplifies ``V(INP) - V(INN)`` by about 2.5 and drives Delbruck's n-type antibump, whose outer legs sum into ``IOUT``. The output is least at zero input and rises about as the square of the input up to some 50 mV, then levels off at the antibump's tail current. The cell runs from a 10 nA reference into ``IBIAS`` at a 3.0 V to 3.6 V supply. It is built from the REMNA primitives alone, on the thick-oxide devices ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``.

Circuit
-------

.. figure:: figures/antibump_schematic.png

   Schematic of the cell, drawn by ``scripts/cell_pictures.py`` from ``netlist/antibump.spice``. Dummies are left out of the drawing.

The nFET diode on ``IBIAS`` sets the bias. One nFET copy of it sinks the antibump's tail current at ``common``, and another feeds a pFET diode whose copy sources the gain stage's tail. The gain stage is a pFET ``DiffPair`` with its n-well on the tail node, loaded on each side by two stacked diode-connected nFETs, so its differential output ``V(OUTN) - V(OUTP)`` follows the input with a gain of about 2.5. The gain is needed because the kit's slope factor of about 0.5 leaves a plain antibump far short of a ratio of 5 at 100 mV.

The antibump shares its tail between two outer legs, whose drains sum into ``IOUT``, and a middle leg, whose current returns to ``VDD``. The middle leg is two parallel halves of two series devices with interchanged gates, so it conducts most at zero input and the outer current is least there. Each middle device is 32 parallel copies of the outer unit, with the same W and L, because the kit shifts a device's threshold at a corner by terms in 1/W and 1/L, and the strength ratio must hold at every corner.

=========== ======================================================= ================================ ==========================
Stage       Devices                                                 Size (W/L in um)                 Block
=========== ======================================================= ================================ ==========================
Bias        nFET diode on ``IBIAS``, copies into the antibump tail   2 fingers of 2/20 a device       ``antibump_bias_n``,
            and into the pFET diode, one pFET copy into the gain                                      ``antibump_bias_p``
            stage's tail
Gain stage  pFET pair, common-centroid, n-well on the tail          2 units a side of 2 fingers      ``antibump_pair``
                                                                    of 4/8, 128 um2 a side
Loads       Two stacked diode-connected nFETs a side                2/8                              ``antibump_loads``
Outer legs  One nFET a side, drains on ``IOUT``                     1/4                              ``antibump_legs1``
Middle leg  Two parallel halves of two series devices               32 parallel copies of the 1/4    ``antibump_legs0`` to
                                                                    unit a device                    ``antibump_legs3``
=========== ======================================================= ================================ ==========================

The sizes are set in ``remna/cells.py`` and drive both the netlist (``netlist/antibump.spice``) and the layout, so a change of size reaches both views.

Ports
-----

=========  =========  ===================================================
Port       Direction  Description
=========  =========  ===================================================
``VDD``    supply     3.0 V to 3.6 V
``VSS``    supply     Ground, the only substrate tie
``INP``    input      Differential input, common mode 1.2 V to 1.7 V
``INN``    input      Differential input, common mode 1.2 V to 1.7 V
``IBIAS``  input      10 nA reference current flowing into the cell
``IOUT``   output     Antibump current sunk by the cell, from 1.2 V to VDD
=========  =========  ===================================================

Operating conditions
--------------------

=====================================  ======================  ==========================================
Condition                              Range                   Judged at
=====================================  ======================  ==========================================
Supply ``VDD``                         3.0 V to 3.6 V          3.0 V and 3.6 V corners, 3.3 V at tt
Temperature                            -40 C to 85 C           -40 C and 85 C corners, 27 C at tt
Input common mode                      1.2 V to 1.7 V          1.5 V, and 1.2 V and 1.7 V in the range rows
``IOUT`` voltage                       1.2 V to VDD            1.65 V, and 1.2 V and VDD in the range rows
Reference current into ``IBIAS``       10 nA                   10 nA
=====================================  ======================  ==========================================

The cell is signed off at six corners, each with its own process, supply and temperature, and on 100 mismatch samples at tt:

===============  =======  ======  ===========  ======================
Corner           Process  VDD     Temperature  Resistors, capacitors
===============  =======  ======  ===========  ======================
``tt``           tt       3.3 V   27 C         typical
``ss_cold_low``  ss       3.0 V   -40 C        high
``fs_cold_low``  fs       3.0 V   -40 C        typical
``ff_hot_low``   ff       3.0 V   85 C         low
``ff_hot_high``  ff       3.6 V   85 C         low
``sf_hot_high``  sf       3.6 V   85 C         typical
===============  =======  ======  ===========  ======================

Outside these conditions the cell is not specified, and it was not simulated there.

Layout
------

.. figure:: figures/antibump_layout.png

   Layout of the cell, drawn by ``scripts/cell_pictures.py`` from ``build/gds/antibump.gds``.

Each block is a ``LegRow`` or the ``DiffPair`` in its own guard rings, and the blocks are stacked with their left edges aligned: the nFET bias row at the bottom, then the four rows of antibump legs, the loads, the gain pair and the pFET bias row. The middle copies alternate between the two halves in every row, so both halves share one centroid. Each block's nets leave it on met2 to a met3 spine at the right, one line a net, and an outer p ring on ``VSS`` encloses it all.

Every port is a met3 line of the spine, labelled in the top cell and given as a ``PIN`` in ``lef/antibump.lef``. The LEF covers the rest of met1 to met3 with obstructions, so a router reaches a pin from met4 through a via3 onto the line. Met4 and above are free over the whole cell. ``VSS`` is the only substrate tie, and ``VDD`` the only n-well tie besides the pair's own well on its tail. The LEF outline is the cell's boundary, which covers every drawn layer, the thick-oxide marker (``hvi``) included, so a neighbour can abut it. Each pin has its direction, and ``VDD`` and ``VSS`` are ``USE POWER`` and ``USE GROUND``.

Sign-off
--------

.. generated by scripts/datasheet.py: begin run

The tables in this datasheet are written by ``scripts/datasheet.py`` from ``signoff run signoff/antibump.toml at commit da3cff1 on 2026-12-23`` (signoff 1.6c), which ended in ``SIGNOFF PASS``. Its values file is kept as ``doc/runs/antibump/values.csv`` and its report beside it.

.. generated by scripts/datasheet.py: end run

.. generated by scripts/datasheet.py: begin checks

=======  ======================  ======  =============================================================================================================================================
Check    Item                    Result  What signoff printed
=======  ======================  ======  =============================================================================================================================================
drc      antibump                pass    no violation
lvs      antibump                pass    168 devices and 6 ports match
lvs      antibump/port_order     pass    as the configuration's ports
pex      antibump                pass    1344 fF and 0 resistors of wiring in build/signoff/antibump/netlists/antibump.spice
lef      antibump/cover          pass    0 pieces of metal under no PIN or OBS
lef      antibump/pins           pass    6 pins
lef      antibump/size           pass    182.32 by 69.72 um
rebuilt  netlist/antibump.spice  pass    equals build/netlist/antibump.spice
rebuilt  lef/antibump.lef        pass    equals build/lef/antibump.lef
lock     files                   pass    0 of 6 locked files are missing or changed
lock     pending                 pass    0 pending rows are not on the locked list
lock     limits                  pass    0 locked limits files of this name are not included
faults   model_kappa_lost        pass    caught by spec:model_worst_error: 307.328 % (at most 10) at tt
faults   antibump_ring_gap       pass    the command exited with 1 and printed 'gap at'
faults   middle_leg_undersized   pass    caught by spec:ratio_pos_100mv: 1.49171 (at least 5) at ff_hot_low; 6 values from 1.4917 to 1.5074, 6 outside
faults   middle_half_undersized  pass    caught by spec:min_position_systematic: 0.533759 mV (at least -0.3, at most 0.3) at fs_cold_low; 6 values from -0.44655 to 0.53376, 5 outside
=======  ======================  ======  =============================================================================================================================================

.. generated by scripts/datasheet.py: end checks

Specification after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure below is simulated on the netlist that Magic extracted from the layout, with the wiring's capacitance. The rows and limits are those of ``signoff/antibump.limits.toml``. The margin is the least distance of a row's values to its limits, in the row's unit, and is negative where a value lies outside. A stretch row does not fail sign-off.

.. generated by scripts/datasheet.py: begin spec

===========================  =============  ====  =========  ===========  ===========  ==========  ===========  ===========  ===========  ======  ======
Row                          Limit          Unit  tt         ss_cold_low  fs_cold_low  ff_hot_low  ff_hot_high  sf_hot_high  100 samples  Margin  Status
===========================  =============  ====  =========  ===========  ===========  ==========  ===========  ===========  ===========  ======  ======
``min_position_sigma``       at most 5      mV    --         --           --           --          --           --           2.364        2.636   met
``min_position_systematic``  -0.3 to 0.3    mV    -2.62e-05  -4.412e-05   -4.373e-05   -2.091e-05  -1.397e-05   -2.391e-05   --           0.3     met
``ratio_pos_100mv``          at least 5           11.9       15.34        15.35        8.763       8.767        8.748        --           3.748   met
``ratio_neg_100mv``          at least 5           11.9       15.34        15.35        8.763       8.767        8.748        --           3.748   met
``symmetry_50mv``            0.9091 to 1.1        1          1            1            1           1            1            --           0.0909  met
``exponent_pos``             1.7 to 2.3           2.051      2.078        2.078        2.037       2.037        2.037        --           0.2221  met
``exponent_neg``             1.7 to 2.3           2.051      2.078        2.078        2.037       2.037        2.037        --           0.2221  met
``supply_current``           at most 50     nA    40.69      40.12        40.32        40.66       41.15        40.99        --           8.851   met
``square_2khz``              at least 0.8         0.9209     0.9397       0.9421       0.9011      0.908        0.9051       --           0.1011  met
===========================  =============  ====  =========  ===========  ===========  ==========  ===========  ===========  ===========  ======  ======

.. generated by scripts/datasheet.py: end spec

The range rows hold the same figures at both ends of the input common-mode range and of the output range, in every combination, at every corner. ``vout=vdd`` holds ``IOUT`` at the corner's supply.

.. generated by scripts/datasheet.py: begin range

=================================  ================  =============  ====  ==========  ===========  ===========  ==========  ===========  ===========  ======  ======
Row                                Point             Limit          Unit  tt          ss_cold_low  fs_cold_low  ff_hot_low  ff_hot_high  sf_hot_high  Margin  Status
=================================  ================  =============  ====  ==========  ===========  ===========  ==========  ===========  ===========  ======  ======
``min_position_systematic_range``  vcm=1.2 vout=1.2  -0.3 to 0.3    mV    -4.107e-05  -1.934e-05   -3.338e-05   -2.65e-05   -4.022e-05   -5.633e-05   0.2999  met
``min_position_systematic_range``  vcm=1.2 vout=vdd  -0.3 to 0.3    mV    2.854e-05   -3.439e-05   -3.798e-05   -3.642e-05  -3.117e-05   -8.293e-05   0.2999  met
``min_position_systematic_range``  vcm=1.7 vout=1.2  -0.3 to 0.3    mV    -2.715e-05  -1.815e-05   -3.091e-05   -2.318e-05  -4.63e-06    -2.688e-05   0.3     met
``min_position_systematic_range``  vcm=1.7 vout=vdd  -0.3 to 0.3    mV    -7.682e-05  -3.216e-05   -5.152e-05   -8.503e-06  -3.245e-05   -1.931e-05   0.2999  met
``ratio_pos_100mv_range``          vcm=1.2 vout=1.2  at least 5           12.07       15.74        14.85        8.841       8.845        8.826        3.826   met
``ratio_pos_100mv_range``          vcm=1.2 vout=vdd  at least 5           11.53       14.73        13.92        8.61        8.564        8.549        3.549   met
``ratio_pos_100mv_range``          vcm=1.7 vout=1.2  at least 5           12.09       15.76        15.8         8.846       8.85         8.828        3.828   met
``ratio_pos_100mv_range``          vcm=1.7 vout=vdd  at least 5           11.55       14.76        14.76        8.616       8.569        8.552        3.552   met
``ratio_neg_100mv_range``          vcm=1.2 vout=1.2  at least 5           12.07       15.74        14.85        8.841       8.845        8.826        3.826   met
``ratio_neg_100mv_range``          vcm=1.2 vout=vdd  at least 5           11.53       14.73        13.92        8.61        8.563        8.549        3.549   met
``ratio_neg_100mv_range``          vcm=1.7 vout=1.2  at least 5           12.09       15.76        15.8         8.846       8.85         8.828        3.828   met
``ratio_neg_100mv_range``          vcm=1.7 vout=vdd  at least 5           11.55       14.76        14.76        8.616       8.569        8.552        3.552   met
``symmetry_50mv_range``            vcm=1.2 vout=1.2  0.9091 to 1.1        1           1            1            1           1            1            0.0909  met
``symmetry_50mv_range``            vcm=1.2 vout=vdd  0.9091 to 1.1        1           1            1            1           1            1            0.0909  met
``symmetry_50mv_range``            vcm=1.7 vout=1.2  0.9091 to 1.1        1           1            1            1           1            1            0.0909  met
``symmetry_50mv_range``            vcm=1.7 vout=vdd  0.9091 to 1.1        1           1            1            1           1            1            0.0909  met
``exponent_pos_range``             vcm=1.2 vout=1.2  1.7 to 2.3           2.051       2.078        2.073        2.037       2.037        2.037        0.2218  met
``exponent_pos_range``             vcm=1.2 vout=vdd  1.7 to 2.3           2.05        2.076        2.071        2.037       2.036        2.036        0.2236  met
``exponent_pos_range``             vcm=1.7 vout=1.2  1.7 to 2.3           2.051       2.079        2.079        2.037       2.037        2.037        0.2211  met
``exponent_pos_range``             vcm=1.7 vout=vdd  1.7 to 2.3           2.05        2.077        2.077        2.037       2.036        2.036        0.223   met
``exponent_neg_range``             vcm=1.2 vout=1.2  1.7 to 2.3           2.051       2.078        2.073        2.037       2.037        2.037        0.2218  met
``exponent_neg_range``             vcm=1.2 vout=vdd  1.7 to 2.3           2.05        2.076        2.071        2.037       2.036        2.036        0.2236  met
``exponent_neg_range``             vcm=1.7 vout=1.2  1.7 to 2.3           2.051       2.079        2.079        2.037       2.037        2.037        0.2211  met
``exponent_neg_range``             vcm=1.7 vout=vdd  1.7 to 2.3           2.05        2.077        2.077        2.037       2.036        2.036        0.2229  met
``supply_current_range``           vcm=1.2 vout=1.2  at most 50     nA    40.89       40.35        40.55        40.83       41.32        41.16        8.677   met
``supply_current_range``           vcm=1.2 vout=vdd  at most 50     nA    40.9        40.36        40.56        40.84       41.33        41.17        8.672   met
``supply_current_range``           vcm=1.7 vout=1.2  at most 50     nA    40.56       39.95        40.16        40.54       41.03        40.88        8.969   met
``supply_current_range``           vcm=1.7 vout=vdd  at most 50     nA    40.57       39.96        40.16        40.54       41.04        40.88        8.964   met
=================================  ================  =============  ====  ==========  ===========  ===========  ==========  ===========  ===========  ======  ======

.. generated by scripts/datasheet.py: end range

The mismatch yield rows give the share of the 100 samples at tt that meet ``symmetry_50mv``, ``exponent_pos`` and ``exponent_neg``. They are stretch rows without a limit. A sample whose minimum lies 1 mV or more to one side has an output that falls from 0 mV to 2 mV on that side, so its exponent on that side is 0 and fails, and with the offset's sigma of a few mV about half the samples pass. Trim or calibrate the offset where the square law must hold on every part.

.. generated by scripts/datasheet.py: begin other

=======================  ============  ====  =====  ============================  ======  ==================
Row                      Limit         Unit  Value  Where                         Margin  Status
=======================  ============  ====  =====  ============================  ======  ==================
``area``                 at most 5000  um2   12711  the bounding box of antibump  -7711   missed (stretch)
``symmetry_50mv_yield``  no limit            0.44   tt, mean of 100 samples       --      measured (stretch)
``exponent_pos_yield``   no limit            0.56   tt, mean of 100 samples       --      measured (stretch)
``exponent_neg_yield``   no limit            0.45   tt, mean of 100 samples       --      measured (stretch)
=======================  ============  ====  =====  ============================  ======  ==================

.. generated by scripts/datasheet.py: end other

The area row is a stretch row that the cell misses. The legs take four rows as long as the 32 copies of the middle devices, and the bias rows of 2/20 devices are as long, and nothing of the layout has been shrunk yet.

Plots
~~~~~

.. figure:: figures/antibump_transfer.png

   Output current against the differential input at every corner, after extraction, as the mean of the slow ramp up and back down.

.. figure:: figures/antibump_min_position.png

   Input at which the output is least, over the 100 mismatch samples at tt.

.. figure:: figures/antibump_speechband.png

   Output current for a 15 mV, 2 kHz sine at the input at every corner (solid), against the current that the quasi-static curve gives for the same input (dashed). The ratio of their mean rises over I(0) is the ``square_2khz`` row.

Each plot is drawn by ``scripts/datasheet.py`` from the run named above.

Not run or judged
~~~~~~~~~~~~~~~~~

- Antenna rules are not run, and voltages across devices are not checked by any deck. With the inputs inside their ranges every node lies between ``VSS`` and ``VDD``, inside the rating of the 5 V devices, but nothing judges it.
- Density rules are not run on the cell alone, because they apply to a finished tile.
- The wiring's resistance is not extracted, only its capacitance.
- Noise, the power-supply rejection and the response to a step of the input are not simulated.
- Mismatch is simulated at tt only, and the cell's figures between the corners are not.
- The behavioural model below holds only at tt by a binding row.

Behavioural model
-----------------

``models/antibump.va`` is a Verilog-A model of the cell for system simulations, with the ports in the netlist's order. The gain stage gives ``x = a (V(INP) - V(INN) - offset)``, and the antibump turns it into

.. math::

   I_{OUT} = \frac{I_b}{1 + \frac{s}{4} \operatorname{sech}^2\left(\frac{\kappa x}{2 U_T}\right)}

(Design of Micropower Microphone and Speech Detection Circuits, section 3.2.2, eq. 3.43), with the tail ``I_b = tail * I(IBIAS)``. ``VDD`` draws ``supply * I(IBIAS)`` for the bias and the gain stage, and the antibump's middle current ``I_b - I_OUT``, so the currents into ``VDD`` and out of ``VSS`` are both those of the cell. ``IBIAS`` is held at ``vbias`` above ``VSS``, and a current drawn out of it turns the model off. Temperature enters only through the thermal voltage ``U_T`` (``$vt``), and no parameter depends on it.

The model does not follow the cell's limits. Outside a supply of 3.0 V to 3.6 V, a common mode of 1.2 V to 1.7 V or an ``IOUT`` voltage from 1.2 V to VDD, the cell is not specified, and the model goes on as inside. It has no output conductance, noise, mismatch or dynamics, and the ``IBIAS`` pin voltage does not change with the current.

``make models`` compiles the source with OpenVAF into ``build/osdi/antibump.osdi``, and a compile error fails ``make views``. To use the model in ngspice, load the compiled file in ``.spiceinit`` or at the start of the control block, include the parameter file and place the model as an ``N`` device:

.. code-block:: spice

   .include models/antibump.mod
   nsquare vdd vss inp inn ibias iout antibump_model
   .control
   pre_osdi build/osdi/antibump.osdi
   .endc

Fitted parameters
~~~~~~~~~~~~~~~~~

``models/antibump.mod`` is generated by ``scripts/fit_model.py`` and names the run that it was fitted to, the model bench at tt on the extracted cell.

.. generated by scripts/datasheet.py: begin parameters

==========  =============  ========================================================
Parameter   Value          Meaning
==========  =============  ========================================================
``a``       2.502          gain of the stage, V(OUTN) - V(OUTP) over the input
``s``       69.83          strength ratio of the antibump
``kappa``   0.4979         slope factor of the antibump's devices
``offset``  -9.894e-05 mV  input at which the output is least
``tail``    1.024          antibump tail current over I(IBIAS)
``supply``  2.045          VDD current of the bias and the gain stage over I(IBIAS)
``vbias``   0.7331 V       IBIAS pin voltage at 10 nA
==========  =============  ========================================================

.. generated by scripts/datasheet.py: end parameters

The fit takes the mean of both ramps at each input, as the bench's figures do, and fits ``I_b``, ``s``, ``offset`` and the product ``kappa a / (2 U_T)`` to the logarithm of ``I_OUT`` from -150 mV to +150 mV by least squares. ``a`` is the slope of the gain stage's differential output within 10 mV of the minimum, and ``kappa`` follows from the product at the run's temperature. ``tail``, ``supply`` and ``vbias`` are means over the sweep. Because the output depends on ``kappa`` and ``a`` only through their product, an error in the measured gain moves ``kappa`` and leaves the curve unchanged.

To refit after a change of the cell, run the bench at tt and the script on its run folder, and commit the new parameter file:

.. code-block:: sh

   signoff sim signoff/antibump.toml model --corner tt
   .venv/bin/python scripts/fit_model.py build/signoff/antibump.sim.model/spec/model/tt \
       --source "signoff sim signoff/antibump.toml model --corner tt at commit $(git rev-parse --short HEAD)"

Accuracy
~~~~~~~~

``benches/antibump_model.sp`` runs the extracted cell and the compiled model side by side, each with its own ``IBIAS`` source and its ``IOUT`` held at ``vout``. The differential input ramps slowly from -152 mV to +152 mV and back at ``vcm``, on a 1 mV grid, and ``python -m remna.figures.antibump model`` takes the mean of both ramps at each input within +-150 mV. It prints the largest relative error of the model's output current over that range, the error of the model's ratio at +100 mV in percent of the cell's, and the model's minimum position less the cell's. The rows at tt bind. The same figures at the other five corners and at tt, -40 C and 85 C are stretch rows, which show how far the model holds without a new fit.

.. generated by scripts/datasheet.py: begin model

=============================  ===========  ====  ==========  ===========  ==========  ===========  ===========  ==========  ===========  ===========  =======  ================
Row                            Limit        Unit  tt          tt temp=-40  tt temp=85  ss_cold_low  fs_cold_low  ff_hot_low  ff_hot_high  sf_hot_high  Margin   Status
=============================  ===========  ====  ==========  ===========  ==========  ===========  ===========  ==========  ===========  ===========  =======  ================
``model_worst_error``          at most 10   %     0.3699      --           --          --           --           --          --           --           9.63     met
``model_ratio_error``          -5 to 5      %     -0.3298     --           --          --           --           --          --           --           4.67     met
``model_min_offset``           -0.3 to 0.3  mV    -7.248e-05  --           --          --           --           --          --           --           0.2999   met
``model_worst_error_corners``  at most 10   %     --          --           --          4.273        3.89         3.063       2.652        2.403        5.727    met (stretch)
``model_ratio_error_corners``  -5 to 5      %     --          --           --          5.436        5.382        -3.861      -3.901       -3.694       -0.4356  missed (stretch)
``model_min_offset_corners``   -0.3 to 0.3  mV    --          --           --          -7.936e-05   -7.53e-05    -7.649e-05  -7.311e-05   -8.168e-05   0.2999   met (stretch)
``model_worst_error_temp``     at most 10   %     --          4.386        2.287       --           --           --          --           --           5.614    met (stretch)
``model_ratio_error_temp``     -5 to 5      %     --          5.243        -3.465      --           --           --          --           --           -0.2432  missed (stretch)
``model_min_offset_temp``      -0.3 to 0.3  mV    --          -5.722e-05   -9.128e-05  --           --           --          --           --           0.2999   met (stretch)
=============================  ===========  ====  ==========  ===========  ==========  ===========  ===========  ==========  ===========  ===========  =======  ================

.. generated by scripts/datasheet.py: end model

In the cold the model's ratio at 100 mV is too high, and in the heat too low, because the gain stage and the antibump's strength ratio change with temperature while the model holds ``a`` and ``s`` fixed. Refits of the model bench's runs at -40 C and 85 C with ``scripts/fit_model.py`` move ``a`` and ``s`` by a few percent and leave ``kappa`` within 1 %. Mismatch is not modelled, so the minimum offset above is only the systematic one, and the cell's own offset spread (``min_position_sigma`` in the specification table) must be added in a system simulation where it matters.

.. figure:: figures/antibump_model.png

   Model against the extracted cell at tt, 27 C, -40 C and 85 C, with the parameters fitted at 27 C. Generated by ``scripts/plot_model.py`` from the model bench's runs of ``signoff run signoff/antibump.toml`` at commit ``7983050``.

Views
-----

=================  ==========================  ======================================================
View               File                        Made by
=================  ==========================  ======================================================
Netlist            ``netlist/antibump.spice``  ``make netlists`` (Hdl21), ports in the order above
Layout             ``build/gds/antibump.gds``  ``make layouts`` (klayout.db), never committed
LEF abstract       ``lef/antibump.lef``        ``make lefs`` (Magic ``lef write``), judged by ``signoff`` lef
Symbol             ``symbols/antibump.sym``    drawn for xschem, pins in the netlist's order
Verilog-A model    ``models/antibump.va``      compiled by ``make models`` (OpenVAF)
=================  ==========================  ======================================================

To place the cell in an xschem schematic, insert ``symbols/antibump.sym`` with the repository root on xschem's library path, or run xschem from the root. Its ``format`` line writes an ``x`` instance of the subcircuit ``antibump`` with the pins in the netlist's order, and the symbol defines no subcircuit of its own, so include ``netlist/antibump.spice`` (or the extracted netlist) in the testbench. ``benches/antibump_transfer.sch`` places the symbol with the sources and the control block of ``benches/antibump_transfer.sp``, and a code block with the parameters of the tt corner.

Tests
-----

``tests/test_symbol.py`` netlists ``benches/antibump_transfer.sch`` with xschem in batch mode and holds the instance line that it writes to the ports of ``netlist/antibump.spice``, in order, and fails on a symbol with a missing or misnamed pin. ``tests/test_antibump_datasheet.py`` holds every figure of the tables above to the values file that they name, and fails on a missing or garbled one.

``tests/test_model.py`` compiles the model and holds an ngspice run of it at 0, +50 and +100 mV, at 27 C and 85 C, to the equation worked out by hand within 1 %, with its supply current and ``IBIAS`` voltage. It fits a sweep that the model itself wrote (``tests/cases/antibump_model_sweep.sp``) and recovers every parameter within 2 %, and the fit fails with a message on a missing file, an empty sweep, a negative output, a missing column, a falling stage output, no bias current, a kappa past 1, fewer than three points within 10 mV of the minimum, or a deck without exactly one readable temperature. A current drawn out of ``IBIAS`` gives no output and no supply current. A source with a syntax error fails ``make models``. The planted fault ``model_kappa_lost`` drops ``kappa`` from the source, and sign-off catches it on ``model_worst_error``.

To write this datasheet again after a change, commit the change, sign the cell off whole and run the script on the run's folder, then commit ``doc/``:

.. code-block:: sh

   signoff run signoff/antibump.toml
   .venv/bin/python scripts/datasheet.py build/signoff/antibump

The script refuses a partial run, a working tree that differs from its commit outside ``doc/``, and a run whose committed inputs (benches, netlist, model parameters, planted faults) differ from those of its commit or of ``HEAD``. Where commits came between the run and the script, name the run's commit with ``--commit``. The datasheet test holds the kept report's inputs to ``HEAD`` as well, so a change of a bench or of the netlist fails the tests until the datasheet is written again.
