# REMNA

REMNA is a Python library of subthreshold layout primitives on the SkyWater 130 nm process (sky130A), drawn with the thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` for a 3.3 V supply. Each primitive is one parameter set that drives both its schematic (an Hdl21 generator) and its layout (klayout.db), so a change of size reaches both views.

| Primitive | What it draws |
|---|---|
| `UnitMos` | One thick-oxide device of W (per finger), L (per series gate), fingers and series count. |
| `GuardRing` | A closed ring of tap with licon, li1, mcon and met1 all the way round: p tap on VSS, or n tap in its own n-well. |
| `CurrentMirror` | Interdigitated legs in one row, pairs of legs in ABBA order, a dummy at each end, gates on a shared poly strap, optional series units and a whole-number ratio. |
| `CapArray` | Two equal groups of MIM units (`sky130_fd_pr__cap_mim_m3_1`) in ABBA BAAB column blocks on one met3 bottom plate, a ring of dummy units, top plates joined on met4 by wiring that turning the array by 180 degrees maps from one group onto the other. |
| `DiffPair` | Two matched sides of whole units on a common source, in ABBA order in one row or as a cross-coupled quad in two rows, a dummy at each row end, drains routed alike above and below the row, a pFET pair's n-well on its common source. |
| `LegRow` | Gates of one W and L on one diffusion, each gate and each column on a net of its own, every gate contacted above the row, a met2 track for each gate net above the row and for each column net below it, and one pin a net beyond the rings on the right. |

The generators accept the sizes in the table below. A size outside it raises a `ValueError` that names the limit and the size that works, before anything is drawn.

| Parameter | Least | Greatest | Set by |
|---|---|---|---|
| W of one finger | 0.42 um | 25 um | least by the model bins, greatest by the latch-up rules LU.2 and LU.3, which want every diffusion within 15 um of a tap contact of the ring (26 um fails) |
| L of one series gate | 0.5 um | 20 um | the model bins |
| W and L | | | the 5 nm manufacturing grid, with every contact centred on it |
| Fingers | 1 (2 in a mirror, always even) | 64 | the size grid |
| Series gates | 1 | 4 | the size grid |
| Legs in one mirror row, fingers times (1 + ratio) | | 128 | the size grid |
| W of one finger in a pair | 0.42 um | 23 um in one row, 12 um in a quad | the latch-up rules, because the pair's buses lie between its rows and the ring (24 um and 12.5 um fail) |
| Units a side in a pair | 2 | legs in one row up to 128 | always even, so that both sides share one centroid |
| Side of a MIM unit | 2 um | 30 um | the kit's MIM device range |
| Units of a MIM group | 4 | 32 | a multiple of 4, because the columns come in ABBA BAAB blocks; greatest by the size grid |
| MIM groups | 2 | 2 | the matched met4 wiring |
| W of a leg row | 0.42 um | 25 um, less with many nets | the latch-up rules, because each net's track moves the ring about 0.4 um further from the diffusion (9 gate nets and 10 column nets allow 21.7 um, and 21.8 um fails) |
| Gates in a leg row | 1 | 128 | the size grid |

The size grid is a fixed set of cells in `signoff/primitives.toml`, so `signoff` judges the ends of the range in DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and LEF on every run, and not only the test instances. For both kinds it holds a unit and a mirror at each of these sizes, named by size (for example `mirror_n_w0p42_l0p5_f2_s1`):

| W (um) | L (um) | Fingers | Series | Also |
|---|---|---|---|---|
| 0.42 | 0.5 | 2 | 1 | a unit of 1 finger |
| 0.42 | 20 | 2 | 4 | |
| 25 | 0.5 | 64 | 1 | |
| 25 | 20 | 2 | 1 | |
| 4 | 4 | 2 | 4 | a 1:3 mirror of 2 fingers and 1 gate |
| 4.005 | 8.005 | 2 | 2 | contacts centred between 10 nm points |
| 2 | 20 | 2 | 1 | mirrors only, a size whose column contacts once broke m1.5 |

For both kinds it also holds a pair at each of these sizes, named by size, units a side and `_quad` for two rows (for example `pair_p_w4_l4_f2_s4_u2_quad`):

| W (um) | L (um) | Fingers | Series | Units a side | Rows |
|---|---|---|---|---|---|
| 0.42 | 0.5 | 2 | 1 | 2 | 1 |
| 0.42 | 20 | 2 | 4 | 2 | 1 |
| 23 | 0.5 | 32 | 1 | 2 | 1 |
| 23 | 20 | 2 | 1 | 2 | 1 |
| 0.42 | 0.5 | 2 | 1 | 32 | 1 |
| 4.005 | 8.005 | 2 | 2 | 2 | 1 |
| 4 | 4 | 2 | 4 | 2 | 2 |
| 12 | 0.5 | 64 | 1 | 2 | 2 |
| 12 | 20 | 2 | 1 | 2 | 2 |

It also holds six capacitor arrays: units of 2 x 2, 2 x 30, 30 x 2 and 30 x 30 um at the least and greatest unit counts, a 10 x 10 um array without dummies, and units of 2.005 x 29.995 um (for example `caparray_w2_l2_u4_g2`).

The twelve leg rows are named by kind, size and gate count (for example `legrow_n_w1_l4_g34`):

| Kind | W (um) | L (um) | Gates | Row |
|---|---|---|---|---|
| both | 0.42 and 25 | 0.5 and 20 | 6 | a dummy tied to the rail, a diode, two gates in series, one gate alone and an off dummy at the end, at all four pairs of W and L |
| n | 1 | 4 | 34 | the antibump's middle legs, with gates on `outp` and `outn` in turn and columns on `common`, `middle_a`, `VDD` and `middle_b` in turn |
| p | 1.005 | 4.005 | 128 | both sides of a pair in one row, off the 10 nm grid |
| both | 21.7 | 0.5 | 64 | 9 gate nets and 10 column nets, the widest row that this count of tracks allows |

The test instances are `unit_n` and `unit_p` (one device of each kind in its guard ring), the 1:1 mirrors `mirror_n` and `mirror_p`, the pFET pair `pair` (two units of 2 fingers of 4/8 a side, 128 um2 of gate a side) and the array `caparray` (two halves of 16 MIM units of 12.5 x 12.5 um). The antibump squaring cell below is the first block built from them.

## Leg rows

A `LegRow` is the building block of a larger cell that routes its own nets. You list the row's columns and gates from left to right, each with its net, and gates next to each other are placed in series. The row's ports are `nets()`: the nets of its columns and gates in order of first use, then its body and VSS.

Every gate has a poly contact of its own 0.36 um above the diffusion, and a met1 riser from it to the met2 track of its net. Gate tracks lie above the row and column tracks below it, at 0.4 um pitch. A net that is on a gate and a column (a diode, or a dummy tied to its rail) has a track on each side. Its two tracks are joined by a met3 line and via2 at the row's right end, so the cell passes LVS alone. Such tracks are placed nearest the row, and 0.01 um further from their neighbours, because the via2 pad is 0.28 um high.

An nFET row sits in a p ring on VSS. A pFET row sits in an n ring on its `well` net (VDD unless given), inside a p ring on VSS. A track of a ring's net is tied to that ring by a via1 where it crosses the ring.

| Pin | Layer | Where |
|---|---|---|
| Each net of a gate or a column | met2 | On its track, beyond the outermost ring on the right, all at one x. A net with two tracks has its pin on the upper one. |
| VSS, and the well net of a pFET row | met1 | On the left side of its ring |

No other label is drawn, so a cell that places rows must connect to these pins. Every track reaches the right-hand pin column, so a net with two tracks can be reached at either height.

## Antibump squaring cell

`antibump` is Delbruck's n-type antibump behind a pFET gain stage, built from the primitives alone (`remna/blocks/antibump.py`, with its sizes in `remna/cells.py`). The gain stage amplifies the differential input by about 2.4, because the kit's slope factor of about 0.5 leaves a plain antibump far short of a ratio of 5 at 100 mV. The antibump's outer legs sum into `IOUT`, and its middle current returns to `VDD`. The same parameter set gives the netlist (`netlist/antibump.spice`) and the layout (`build/gds/antibump.gds`, from `remna/layout/antibump.py`).

| Stage | Devices | Size | Block |
|---|---|---|---|
| Bias | An nFET diode on `IBIAS`, nFET copies into the antibump tail and into a pFET diode, and one pFET copy into the gain-stage tail | 2 fingers of 2/20 a device, one gate each | `antibump_bias_n` and `antibump_bias_p` |
| Gain stage | pFET `DiffPair`, its n-well on the tail node | 2 units a side of 2 fingers of 4/8, 128 um2 a side | `antibump_pair` |
| Loads | Two stacked diode-connected nFETs a side | 2/8 | `antibump_loads` |
| Outer legs | One unit nFET a side, drains on `IOUT` | 1/4 | `antibump_legs1` |
| Middle leg | Two parallel halves with interchanged gates, each of two series devices | 32 parallel copies of the 1/4 unit a device | `antibump_legs0` to `antibump_legs3` |

Every middle device is a whole number of copies of the outer unit with the same W and L, because the kit shifts a device's threshold at a corner by terms in 1/W and 1/L. The bias devices are single long gates and not series units: with series stacks at 10 nA, ngspice fell back to gmin stepping at nearly every point of the DC sweep that the transfer bench used then, and one run took 43 s instead of 5 s.

| Port | Direction | Description |
|---|---|---|
| `VDD` | supply | 3.0 V to 3.6 V |
| `VSS` | supply | Ground, the only substrate tie |
| `INP`, `INN` | input | Differential input, common mode 1.2 V to 1.7 V |
| `IBIAS` | input | 10 nA reference current flowing into the cell |
| `IOUT` | output | Antibump current sunk by the cell, from 1.2 V to VDD |

### Layout

Each block is a `LegRow` or the `DiffPair` in its own guard rings, and the blocks are stacked with their left edges aligned: the nFET bias row at the bottom, then the four rows of antibump legs, the loads, the gain pair and the pFET bias row. Every middle copy is its lower and upper unit with their inner column between a `common` column and a `VDD` column. The copies alternate between the halves as a, b, b, a and turn at every other place, so both halves share one centroid in every row. The outer legs sit side by side at the middle of the second row, and every row ends in an off dummy (gate and source on VSS). Each block's nets leave it on met2 to a met3 spine at the right, one line a net, and each port is labelled on its spine line in the top cell. An outer p ring on VSS encloses it all.

The cell misses the 5000 um2 stretch row on area, which the datasheet gives with the other figures. The legs take four rows as long as the 32 copies of the middle devices, and the bias rows of 2/20 devices are as long. Nothing of the layout was shrunk yet.

### Benches and results

`signoff/antibump.toml` names three benches. `benches/antibump_transfer.sp` ramps the differential input slowly from -120 mV to +120 mV and back at `{vcm}`, 48 ms each way, with `IOUT` held at `{vout}`. `benches/antibump_speechband.sp` ramps it over +-20 mV, 16 ms each way, for its quasi-static curve, and then drives a 15 mV, 2 kHz sine. Each deck writes the input (`vin`) beside the currents, every 0.5 mV of input in `transfer` and every 0.25 mV in `speechband`. `python -m remna.figures.antibump` averages the two ramps at each input, which cancels the ramp's lag, and prints the figures: the minimum's position from a least-squares parabola through five points, the ratios at +-100 mV and +-50 mV, the exponent on each side, the largest supply current, the speech-band ratio, and a 0/1 flag for each of the symmetry and exponent rows, whose mean over 100 samples is the mismatch yield. A side whose rise from I(0) is not positive everywhere from 2 mV to 30 mV gets an exponent of 0, which fails its row at a corner and still lets a sample run yield its minimum. A judged point that does not lie inside the sweep stops the run, and so does an input column that is missing or does not rise and fall back through the same points.

The third bench, `benches/antibump_model.sp`, runs the extracted cell beside its compiled Verilog-A model over +-150 mV and holds the model to the cell at tt. It is described with the model in `doc/antibump.rst`.

The curves are slow transients and not DC sweeps, because `signoff` runs ngspice with the kit's start-up file (`set ngbehavior=hsa`), under which a DC sweep of the extracted cell restarts gmin stepping at nearly every point. Either ramp alone lags the DC curve by 0.10 mV to 0.15 mV at the minimum and by up to 0.86 % on a ratio at 100 mV. Their mean agrees with the DC sweep within 0.0001 mV and 0.005 % at every corner and range point and on 100 mismatch samples (`doc/design_review.rst`, finding 6). `tests/test_antibump.py` runs the ramp bench and the DC sweep that it replaced (`tests/cases/antibump_transfer_dc.sp`) on the schematic at tt, and fails unless the ratios and the symmetry agree within 0.2 %, the minimum within 0.03 mV, the exponents within 0.01 and the supply current within 0.5 %.

The datasheet `doc/antibump.rst` holds every row of the specification at each corner, at each point of the input common-mode and output range and over the 100 mismatch samples, with its limit and margin, the DRC, LVS, extraction, LEF and planted-fault results, and plots of the transfer curve, the offset spread and the speech-band waveform. Its tables and plots are written by `scripts/datasheet.py` from one whole `signoff run signoff/antibump.toml`, which it names, and `tests/test_antibump_datasheet.py` holds every figure in them to that run's values file, kept in `doc/runs/antibump/`. The planted faults are caught on the laid-out cell: the whole middle leg built of one unit fails `ratio_pos_100mv`, one half of it built of one unit fails `min_position_systematic`, a 1 um gap cut in the outer ring fails the guard-ring check, and a model without kappa fails `model_worst_error`.

On one idle core, a transfer run of the extracted cell takes 1.2 s of CPU at tt and 1.1 s on a mismatch sample, against 34 s and 36 s for the DC sweep, and a speech-band run 2.4 s against 7.8 s. The antibump configuration alone took 4.0 CPU minutes and 134 s on 2 cores (`taskset -c 0,1`), where it took 66 CPU minutes with the DC sweeps. In the run at `93537d2` the antibump's spec check took 26 s on 8 cores, against 31 s for the primitives'.

```sh
signoff sim signoff/antibump.toml transfer --corner sf_hot_high --samples 0
```

## Class-B current mirror

`classb` is the half-wave rectifier of the speech detector, a class-B current mirror with active feedback (`remna/blocks/classb.py`, sizes in `remna/cells.py`). A wide-range amplifier on an nFET `DiffPair` holds `IIN` at `VREF` and drives one gate node, which turns on a sourcing nFET for a current drawn out of `IIN` and a sinking pFET, its n-well on `IIN`, for a current flowing in. The sunk current reaches `IOUT` through a 1:1 nFET `CurrentMirror` of narrow series units (2 fingers of 4 series gates of 2/20 a device), sized for a gain sigma of 1.5 % at -40 C by hand. The amplifier's tail runs at `IBIAS` / 4, and a `CapArray` of about 2 pF on the gate node holds the ringing at 40 pA. The ports are `VDD VSS IIN VREF IBIAS IOUT`, and you bias the cell with 1 nA into `IBIAS`.

The same parameter set gives the netlist (`netlist/classb.spice`) and the layout (`build/gds/classb.gds`, from `remna/layout/classb.py`). Each stage is one primitive in its own guard rings, and the sinking pFET sits in an n ring of its own on `IIN`. The output mirror's 160 um of series gate a device make it a row 368 um long along the bottom, and the other blocks stand above it in five columns, each column's nets on a met3 spine at its right and the spines joined by a channel of met2 lines over the output mirror. The ports are labelled on the last spine in the netlist's order, inside an outer p ring on `VSS`. The cell is 379.3 um by 38.0 um (14,421 um2) and misses the 3,000 um2 stretch row. `signoff/classb.toml` also judges `classb_small`, the same generator at other sizes, in DRC, LVS and LEF.

The three benches start from 1 nA drawn out of `IIN`, step to zero and hold for 99 ms before the stimulus, and `python -m remna.figures.classb` prints a failing value for every figure of a run whose start is off:

| Bench | Stimulus | Figures |
|---|---|---|
| `benches/classb_static.sp` | a staircase from -10 nA to +10 nA that only climbs, each level held past its measured settling | gains at 10 nA and 100 pA, the output at zero and at -10 nA, the largest distance of V(IIN) from `VREF`, the supply current; a mismatch sample runs the 10 nA step alone |
| `benches/classb_rectify.sp` | 100 pA and 10 nA sines at 16 Hz and a 100 pA sine at 160 Hz | mean `IOUT` over two whole periods after two, over the amplitude / pi |
| `benches/classb_ring.sp` | steps from 20 pA to 40 pA and from 50 pA to 100 pA | the reverse excursion of V(IIN) over its first excursion |

In `signoff run signoff/classb.toml` at `e3ce8f0` every row holds after extraction at all six corners, at the 24 range points and over 100 samples at 27 C and -40 C, and the 160 Hz stretch row is missed because the gate node slews across the dead zone more slowly than the sine reverses. The run ends in `SIGNOFF OPEN`, because the planted fault with the sinking pFET's well on `VDD` fails no row and stands in `signoff/pending` as a listed miss. The output mirror at 1:1.1 and a gap in the outer ring are caught. The figures, the hand calculations and the faults are in the datasheet `doc/classb.rst`, whose tables `scripts/classb_datasheet.py` writes from one whole run and `tests/test_classb_datasheet.py` holds to the kept values. `signoff/classb.toml` sets `gmin=1e-15 abstol=1e-15 method=gear`, because ngspice's default gmin alone puts about 1 pA a volt on every node, and the trapezoidal rule made the output probe ring from step to step.

```sh
signoff sim signoff/classb.toml static --corner ff_hot_high --samples 0
```

## Leaky integrate-and-fire neuron

`neuron` turns the current drawn out of `IIN` into spikes on `SPIKE` whose rate is proportional to it, after a fixed leak set by `ILEAK` has been taken off (`remna/blocks/neuron.py`, sizes in `remna/cells.py`, layout in `remna/layout/neuron.py`). A pFET mirror of 400 um2 a side, with a cascode on each side, copies the input onto a MIM membrane of about 0.9 pF, and an nFET mirror copies `ILEAK` out of it. A follower on the membrane drives a pull-down against a 12 nA pFET current, and the stage latches on a feedback pFET into the follower's output once the membrane reaches about 1.65 V. The spike then runs as a chain of steps that each wait for the one before: the refractory node rises and resets the membrane, `SPIKE` rises, the follower is reset, and the refractory node falls through a 12 nA copy of `IREFR` until a current-limited output stage flips and pulls it down on its own feedback. Simulate the cell at reltol 1e-4 and chgtol 1e-16, the options of its sign-off configuration, because at ngspice's default tolerances a spike of the extracted cell can end early or be counted twice at any time step. The ports are `VDD VSS IIN IBIAS ILEAK IREFR SPIKE`, and you bias the cell with 1 nA into `IBIAS` and `IREFR` and 10 pA to 3 nA into `ILEAK`.

The cell is laid out whole, 398.9 um by 65.8 um, with the IBIAS row along the bottom and three columns above it: the membrane with its leak mirror and cascodes, the input mirror, and the digital stages, which the input mirror keeps more than 200 um from the membrane's rings. Its views are `netlist/neuron.spice`, `lef/neuron.lef` and the xschem symbol `symbols/neuron.sym`. Three benches judge it, and `python -m remna.figures.neuron` reads their runs:

| Bench | Stimulus | Figures |
|---|---|---|
| `benches/neuron_rate.sp` | 1 nA from a membrane above the threshold | rate over whole periods after the first spike, longest spike, least peak, highest level between spikes, charge per spike; the rate alone for a mismatch sample |
| `benches/neuron_ratio.sp` | 10 nA, 1 nA and 100 pA | rate at 10 nA over 1 nA, and at 1 nA over 100 pA |
| `benches/neuron_leak.sp` | no input, then 5 pA and 40 pA for 0.5 s each | supply current at rest, spikes at 5 pA, rate at 40 pA |

In `signoff run signoff/neuron.toml` at `e3ce8f0` every row holds after extraction at all six corners and over 100 samples at 27 C and -40 C, and the run ends in `SIGNOFF PASS`. The rate at 1 nA spans 493 Hz to 929 Hz over the corners, the rate at 10 nA over the rate at 1 nA 9.29 to 9.33, the spread 2.21 % at 27 C and 2.36 % at -40 C, and the charge per spike is at most 10.2 pC. The 3,000 um2 stretch row on area is missed (26,251 um2). The planted faults that leave out the leak copy and cut a gap in the outer ring are caught. The figures, the hand calculations and the faults are in the datasheet `doc/neuron.rst`, whose tables `scripts/neuron_datasheet.py` writes from one whole run and `tests/test_neuron_datasheet.py` holds to the kept values. `signoff/neuron.toml` sets `gmin=1e-15 abstol=1e-15 reltol=1e-4 chgtol=1e-16` and keeps the trapezoidal rule, because Gear integration with a long step once settled a run on the unstable midpoint of the spike loop.

### Class-B mirror driving the neuron

`signoff/chain.toml` places the laid-out class-B mirror and neuron in `benches/chain.sp`, the mirror's `IOUT` on the neuron's `IIN`, and holds the pair to no spike in 0.5 s with no input and with 10 nA drawn out of the mirror's `IIN`, and to the rate on a 1 nA, 16 Hz sine within 10 % of a second neuron's rate at a steady 1 nA / pi. In `signoff run signoff/chain.toml` at `ddcc750` no spike fires in either idle run at any corner, the rate ratio reads 0.992 to 1.000, and the run ends in `SIGNOFF PASS`. The figures are in `doc/neuron.rst`. The bench is the most expensive run of the project, about 23 CPU minutes over its six corners, because each spike on the extracted cells costs about 1.5 s of CPU and the sine run holds 100 to 190 of them.

## Setting up on a fresh machine

You need these tools on your PATH: Python 3.11, ngspice, Magic, Netgen, KLayout, xschem, OpenVAF and `signoff`, with the sky130A kit in `$PDK_ROOT` (default `/opt/pdk`). Two commands do all the rest:

```sh
make        # builds the virtual environments, every netlist, layout, LEF and model, and signs them off
make test   # runs the tests, then the sign-off of the primitives, the antibump, the class-B mirror, the neuron and the chain, then prints the pending list
```

`make setup` alone builds the two virtual environments:

| Environment | Packages |
|---|---|
| `.venv` | remna, klayout 0.30.12, numpy, matplotlib, schemdraw 0.23, pytest |
| `.venv-hdl21` | remna, hdl21 7.0.0, sky130-hdl21 7.0.0 |

Every package was served at these versions, so none is replaced by a neighbour. Hdl21 builds every netlist of this release, and no cell falls back to a plain SPICE template.

## Sign-off

`signoff` is a tool that the project needs. It judges what the project built (DRC in Magic and KLayout, LVS, extraction, LEF, and the specification over corners and mismatch after extraction) and builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which holds every figure not yet met and every part not built yet.

```sh
make signoff                                  # guard-ring check, then every configuration whole
signoff sim signoff/primitives.toml mirror_p --corner ff_hot_high --samples 0
```

The specification lives in `signoff/*.limits.toml`. These files are copies of the locked specification and are never edited here. `bandpass.limits.toml` belongs to a later part, which no configuration includes yet, so its rows stand in `signoff/pending`. `signoff/primitives.toml`, `signoff/antibump.toml`, `signoff/classb.toml`, `signoff/neuron.toml` and `signoff/chain.toml` add the cells, benches, committed views, planted faults and, for the antibump, its stretch rows of mismatch yield. `signoff/chain.toml` signs off the laid-out class-B mirror driving the laid-out neuron (below). `signoff/primitives.toml` also adds two corners beyond the locked six, fs at 3.6 V at -40 C and at 85 C, the crossings where the pFET mirror has the least margin (below).

### Crossing study

The locked corners pair each process with one temperature and one supply. `signoff/crossings.toml` names the test instances and the antibump with the other crossings as its corners: tt, ss, ff, sf and fs, each at -40 C and 85 C and at 3.0 V and 3.6 V, with low passives at ss and high ones at ff. It gates nothing. `make crossings` runs each block's shortest bench there on the extracted cells with `signoff sim`, one run a core. The antibump's `transfer` bench runs at the four ends of its ranges too, and `speechband` runs at the four crossings where `transfer` has the least margin. `scripts/crossings.py` then writes `doc/crossings.rst` and keeps the values files in `doc/runs/crossings/`. Run it on a committed tree, because the script refuses runs made on a changed one, and commit the page and the values. On 8 cores the study took 34 s of wall time and 3 CPU minutes.

```sh
make crossings
signoff sim signoff/crossings.toml mirror_p --corner fs_85c_3v6 --samples 0
```

Every block meets every row at every crossing in the run that the page names. A crossing close to a limit, or one that a block once missed, is held in CI as a corner of the block's sign-off configuration.

`remna.checks.guard_ring` is the project's own layout check. Extraction cannot see a missing guard ring, so this check reads each GDS and fails unless every device is enclosed by a closed loop on tap, li1 and met1, contacted all the way round:

```sh
.venv/bin/python -m remna.checks.guard_ring build/gds/*.gds
```

## Views

| View | Built by | Committed as |
|---|---|---|
| Netlist | `make netlists` (Hdl21), with a port table of directions and uses beside it | `netlist/CELL.spice` for the placed cells |
| Layout | `make layouts` (klayout.db) | never, GDS stays in `build/gds` |
| LEF | `make lefs` (Magic `lef write`, then `scripts/lef_clearance.py`) | `lef/CELL.lef` for the placed cells that are drawn |
| Symbol | drawn for xschem | `symbols/antibump.sym`, `symbols/classb.sym` and `symbols/neuron.sym`, with the testbenches `benches/antibump_transfer.sch` and `benches/classb_static.sch` |
| Verilog-A model | `make models` (OpenVAF, into `build/osdi/antibump.osdi`) | the source `models/antibump.va` and its fitted parameters `models/antibump.mod` |
| Datasheet | `scripts/datasheet.py` and `scripts/cell_pictures.py`, from one `signoff run signoff/antibump.toml` | `doc/antibump.rst`, its plots in `doc/figures/` and the run's values and report in `doc/runs/antibump/` |
| Datasheet | `scripts/classb_datasheet.py` and `scripts/cell_pictures.py --cell classb`, from one `signoff run signoff/classb.toml` | `doc/classb.rst`, its layout picture in `doc/figures/` and the run's values and report in `doc/runs/classb/` |
| Datasheet | `scripts/neuron_datasheet.py` and `scripts/cell_pictures.py --cell neuron`, from one `signoff run signoff/neuron.toml` | `doc/neuron.rst`, its layout picture in `doc/figures/` and the run's values and report in `doc/runs/neuron/` |

The committed netlists and LEFs are generated files, kept for the cells that you place: the test instances, the antibump, the class-B mirror and the neuron (`PLACED` in `remna/cells.py`). Every cell with a netlist also has a layout (`DRAWN`). The size grid's views are built into `build/` and judged there on every run. Sign-off fails when a committed view differs from the file just built, so run `make committed` after a change of size or drawing, which builds the views and copies those of the placed cells over the committed ones. The cells that the Makefile builds are those of `remna/cells.py`, and a test holds the cell list of `signoff/primitives.toml` to them. `tests/test_symbol.py` netlists each testbench with xschem in batch mode and holds each symbol's pins to the ports of its cell's netlist, in order and direction.

## LEF abstracts

Each LEF comes from the cell's GDS. Magic's `lef write -hide` writes every port as a `PIN` with the direction and use of the netlist's port table, and covers the rest of each metal layer with one obstruction. The port table is written by `make netlists` from the Hdl21 port directions, and `VDD` is `USE POWER`, `VSS` is `USE GROUND` and every other net, a pFET's well net included, is `USE SIGNAL`. Both supplies are `DIRECTION INOUT`.

The outline is the cell's boundary (235/4), which the layout generator draws over every drawn layer, the thick-oxide and well markers included. You can therefore abut a neighbour at the outline and keep the kit's spacings.

Magic cuts the obstruction back by the wide-metal spacing (0.28 um on met1 and met2) around each pin. A router that drops a via onto a pin's edge lets the via's pad overhang the pin, and then the pad sits closer than that spacing to an obstruction over 3 um wide. OpenROAD's detailed router left such faults on most of the units, mirrors and pairs, and found no access point at all on four of the two-row pairs. `scripts/lef_clearance.py` therefore rewrites the obstructions near every pin, on the pin's layer and on each layer above it:

| Distance from the pin | Obstruction | met1, met2 | met3 | met4 |
|---|---|---|---|---|
| up to the spacing plus the pad's reach | none, so that a via from above lands anywhere on the pin | 0.30 um, 0.325 um | 0.49 um | 0.89 um |
| up to the wide-metal spacing plus the pad's reach | a narrow band, which a router keeps at the plain spacing | 0.44 um, 0.465 um | 0.59 um | 0.99 um |
| beyond | the wide obstruction, parted from the band by a 5 nm slit | | | |

The spacings and pad reaches are those of the kit's technology LEF (`sky130_fd_sc_hd__nom.tlef`), and they are kept in `remna/kit.py`. Drawn metal of other nets inside these distances stays obstructed as drawn, and metal of the pin's own net becomes part of the pin. The band was chosen over a plain wider cut because a wider cut leaves free lanes between neighbouring pins, where the router dropped vias of its own and left spacing faults. The pins stay on the layers that the cell is drawn on, since moving them up a layer would change every layout and its extraction. For the same reason a pair's input bus sits 0.3 um over its tail bus, too close for a via pad between them.

`tests/test_lef_route.py` places every cell alone in a die with OpenROAD, with the kit's technology LEF and one pin on the die's edge for each of its pins, and routes it in at most 16 detailed-route iterations. It fails on any violation, on a net left without a wire and on a missing `openroad`, and a planted fault (`tests/faults/lef_clearance_lost.patch`) that widens `mirror_n`'s obstruction back to Magic's cut must fail it. The supply pins are read as signals there, because the detailed router routes no supply net. `tests/test_lef.py` holds every pin's direction and use to the port table and every cell's GDS inside its outline.

## Using a primitive

```python
from remna import CapArray, CurrentMirror, DiffPair, LegRow, UnitMos
from remna.layout import draw

unit = UnitMos("n", w=5.0, l=8.0, fingers=4, series=2)
draw("my_device", unit).write("my_device.gds")
draw("my_mirror", CurrentMirror("my_mirror", unit)).write("my_mirror.gds")
draw("my_pair", DiffPair("my_pair", UnitMos("p", w=4.0, l=8.0, fingers=2), units=2)).write("my_pair.gds")
draw("my_array", CapArray("my_array", w=10.0, l=10.0, units=8)).write("my_array.gds")
row = LegRow("my_row", "n", w=1.0, l=4.0, items=(("col", "VSS"), ("gate", "G"), ("col", "D"), ("gate", "G"), ("col", "VSS")))
draw("my_row", row).write("my_row.gds")
```

The netlist comes from `remna.netlist.write("my_mirror", mirror)` inside `.venv-hdl21`. The datasheet of the primitives and their test instances is `doc/primitives.rst`, the antibump's datasheet, with its behavioural model, is `doc/antibump.rst`, and `doc/design_review.rst` tracks every finding of the design review.

## Code layout

Netlists are written in `.venv-hdl21` and layouts are drawn in `.venv`, so the modules that hold a cell's parameters (`remna/kit.py`, `remna/primitives.py`, `remna/blocks/` and `remna/cells.py`) import neither Hdl21 nor klayout. Each view has a package of its own, with one module for the primitives and one for each block.

| Package | Contents |
|---|---|
| `remna/kit.py`, `remna/primitives.py` | Device limits and the primitives' parameter sets |
| `remna/blocks/` | Each block's parameter set and its rows of primitives (`antibump.py`, `classb.py`, `neuron.py`) |
| `remna/netlist/` | Hdl21 generators (`primitives.py`, `antibump.py`, `classb.py`, `neuron.py`), with `write`, `port_table` and `module_of` in the package |
| `remna/layout/` | klayout.db drawing (`primitives.py`, `antibump.py`, `classb.py`, `neuron.py`), with `draw` in the package; the blocks share the primitives' spine and escape helpers, and the class-B mirror and the neuron share its drawer of blocks in columns over a channel |
| `remna/figures/` | The benches' post scripts, one module a block (`python -m remna.figures.antibump transfer`, `python -m remna.figures.classb static`, `python -m remna.figures.neuron rate`), with the shared readers in the package |
| `remna/checks/` | The project's own layout checks |
| `remna/cells.py`, `remna/build.py` | Test instances, the size grid and the build entry point |

`module_of` and `draw` look a parameter set up in the tables `GENERATORS` and `DRAWERS`, which each package's `__init__.py` merges from its modules. To add a block, you write one module in each package and add its table to the merge in `__init__.py`. A drawing or generator module never imports the package that dispatches to it.
