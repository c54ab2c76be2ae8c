Crossing study
==============

The specification's six locked corners pair each process with one temperature and one supply. This study runs the shortest bench of every block on its extracted netlist at the reference corner and at 20 crossings, each process at both ends of the temperature and supply ranges. At ss the resistors and capacitors are low and at ff they are high, which is the opposite of the locked corners. The antibump's ``transfer`` bench also runs at the four ends of its ranges at every crossing, with ``vcm`` at 1.2 V and 1.7 V and ``IOUT`` at 1.2 V and at VDD. Its ``speechband`` bench runs at the 4 crossings where ``transfer`` has the least margin. For that choice each margin is taken as a share of the row's half window, or of its limit where it has only one. Mismatch is not sampled.

Every block meets every row of its bench at every crossing and range point.

The study gates nothing, but a crossing close to a limit or once missed is held in CI as a corner of the block's sign-off configuration. Held now: ``fs_m40c_3v6``, ``fs_85c_3v6`` in ``signoff/primitives.toml``.

Runs
----

The tables below come from ``make crossings`` at commit ``da3cff1`` on 2026-12-23. It runs ``signoff sim signoff/crossings.toml BENCH --corner ... --samples 0`` for each bench, and then ``scripts/crossings.py``, which writes this page. The values files of the runs are kept in ``doc/runs/crossings/``. ``tests/test_crossings.py`` fails when this page differs from them, and compares ``mirror_p``'s copy error at ``fs_85c_3v0`` with a plain ngspice run of the same deck and extracted cell. To repeat the study after a change, run ``make crossings`` on a committed tree and commit the page and the values.

===========  =======  ===============  ==========  ========
Crossing     Process  Temperature (C)  Supply (V)  Passives
===========  =======  ===============  ==========  ========
tt           tt       27               3.3         typical
tt_m40c_3v0  tt       -40              3.0         typical
tt_m40c_3v6  tt       -40              3.6         typical
tt_85c_3v0   tt       85               3.0         typical
tt_85c_3v6   tt       85               3.6         typical
ss_m40c_3v0  ss       -40              3.0         low
ss_m40c_3v6  ss       -40              3.6         low
ss_85c_3v0   ss       85               3.0         low
ss_85c_3v6   ss       85               3.6         low
ff_m40c_3v0  ff       -40              3.0         high
ff_m40c_3v6  ff       -40              3.6         high
ff_85c_3v0   ff       85               3.0         high
ff_85c_3v6   ff       85               3.6         high
sf_m40c_3v0  sf       -40              3.0         typical
sf_m40c_3v6  sf       -40              3.6         typical
sf_85c_3v0   sf       85               3.0         typical
sf_85c_3v6   sf       85               3.6         typical
fs_m40c_3v0  fs       -40              3.0         typical
fs_m40c_3v6  fs       -40              3.6         typical
fs_85c_3v0   fs       85               3.0         typical
fs_85c_3v6   fs       85               3.6         typical
===========  =======  ===============  ==========  ========

Worst crossings
---------------

Each line gives the crossing at which a figure has the least margin, in the figure's unit.

========  ==================  ========================  ==========  =============  ======
Block     Figure              Worst crossing            Value       Limit          Margin
========  ==================  ========================  ==========  =============  ======
mirror_n  copy_error_pct      sf_85c_3v0                0.7908      -3 to 3        2.209
mirror_p  copy_error_pct      fs_m40c_3v6               2.87        -3 to 3        0.1302
pair      offset_mv           ss_m40c_3v0               5.554e-08   -0.5 to 0.5    0.5
caparray  ratio_error_pct     tt                        0           -0.5 to 0.5    0.5
antibump  min_position_mv     sf_85c_3v6 at 1.2 / VDD   -8.293e-05  -0.3 to 0.3    0.2999
antibump  ratio_pos_100mv     ss_85c_3v6 at 1.2 / VDD   8.486       >= 5           3.486
antibump  ratio_neg_100mv     ss_85c_3v6 at 1.2 / VDD   8.486       >= 5           3.486
antibump  ratio_pos_neg_50mv  tt                        1           0.9091 to 1.1  0.0909
antibump  exponent_pos        ff_m40c_3v0 at 1.7 / 1.2  2.079       1.7 to 2.3     0.2211
antibump  exponent_neg        ff_m40c_3v0 at 1.7 / 1.2  2.079       1.7 to 2.3     0.2211
antibump  supply_current_na   fs_85c_3v6 at 1.2 / VDD   41.36       <= 50          8.638
antibump  square_ratio_2khz   tt_85c_3v6                0.9074      >= 0.8         0.1074
========  ==================  ========================  ==========  =============  ======

mirror_n
--------

Bench ``mirror_n``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.

===========  ==================  ======
Crossing     copy_error_pct (%)  Status
===========  ==================  ======
limit        -3 to 3
tt           0.6624 (2.338)      met
tt_m40c_3v0  0.634 (2.366)       met
tt_m40c_3v6  0.634 (2.366)       met
tt_85c_3v0   0.7244 (2.276)      met
tt_85c_3v6   0.7244 (2.276)      met
ss_m40c_3v0  0.6129 (2.387)      met
ss_m40c_3v6  0.6129 (2.387)      met
ss_85c_3v0   0.6943 (2.306)      met
ss_85c_3v6   0.6943 (2.306)      met
ff_m40c_3v0  0.6555 (2.344)      met
ff_m40c_3v6  0.6555 (2.344)      met
ff_85c_3v0   0.7569 (2.243)      met
ff_85c_3v6   0.7569 (2.243)      met
sf_m40c_3v0  0.676 (2.324)       met
sf_m40c_3v6  0.676 (2.324)       met
sf_85c_3v0   0.7908 (2.209) *    met
sf_85c_3v6   0.7908 (2.209)      met
fs_m40c_3v0  0.5939 (2.406)      met
fs_m40c_3v6  0.5939 (2.406)      met
fs_85c_3v0   0.6684 (2.332)      met
fs_85c_3v6   0.6684 (2.332)      met
===========  ==================  ======

mirror_p
--------

Bench ``mirror_p``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.

===========  ==================  ======
Crossing     copy_error_pct (%)  Status
===========  ==================  ======
limit        -3 to 3
tt           1.892 (1.108)       met
tt_m40c_3v0  0.8715 (2.129)      met
tt_m40c_3v6  2.599 (0.4008)      met
tt_85c_3v0   1.294 (1.706)       met
tt_85c_3v6   2.654 (0.3464)      met
ss_m40c_3v0  0.7403 (2.26)       met
ss_m40c_3v6  2.465 (0.5351)      met
ss_85c_3v0   1.189 (1.811)       met
ss_85c_3v6   2.546 (0.4543)      met
ff_m40c_3v0  1.004 (1.996)       met
ff_m40c_3v6  2.735 (0.2649)      met
ff_85c_3v0   1.401 (1.599)       met
ff_85c_3v6   2.763 (0.2374)      met
sf_m40c_3v0  0.6124 (2.388)      met
sf_m40c_3v6  2.335 (0.6653)      met
sf_85c_3v0   1.087 (1.913)       met
sf_85c_3v6   2.442 (0.5578)      met
fs_m40c_3v0  1.136 (1.864)       met
fs_m40c_3v6  2.87 (0.1302) *     met
fs_85c_3v0   1.506 (1.494)       met
fs_85c_3v6   2.869 (0.1308)      met
===========  ==================  ======

pair
----

Bench ``pair``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.

===========  =================  ======
Crossing     offset_mv (mV)     Status
===========  =================  ======
limit        -0.5 to 0.5
tt           3.491e-08 (0.5)    met
tt_m40c_3v0  -2.774e-08 (0.5)   met
tt_m40c_3v6  -2.774e-08 (0.5)   met
tt_85c_3v0   -6.616e-14 (0.5)   met
tt_85c_3v6   -6.616e-14 (0.5)   met
ss_m40c_3v0  5.554e-08 (0.5) *  met
ss_m40c_3v6  5.554e-08 (0.5)    met
ss_85c_3v0   4.132e-08 (0.5)    met
ss_85c_3v6   4.132e-08 (0.5)    met
ff_m40c_3v0  -6.616e-14 (0.5)   met
ff_m40c_3v6  -6.616e-14 (0.5)   met
ff_85c_3v0   4.127e-08 (0.5)    met
ff_85c_3v6   4.127e-08 (0.5)    met
sf_m40c_3v0  -6.616e-14 (0.5)   met
sf_m40c_3v6  -6.616e-14 (0.5)   met
sf_85c_3v0   -4.132e-08 (0.5)   met
sf_85c_3v6   -4.132e-08 (0.5)   met
fs_m40c_3v0  -6.616e-14 (0.5)   met
fs_m40c_3v6  -6.616e-14 (0.5)   met
fs_85c_3v0   4.126e-08 (0.5)    met
fs_85c_3v6   4.126e-08 (0.5)    met
===========  =================  ======

caparray
--------

Bench ``caparray``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.

===========  ===================  ======
Crossing     ratio_error_pct (%)  Status
===========  ===================  ======
limit        -0.5 to 0.5
tt           0 (0.5) *            met
tt_m40c_3v0  0 (0.5)              met
tt_m40c_3v6  0 (0.5)              met
tt_85c_3v0   0 (0.5)              met
tt_85c_3v6   0 (0.5)              met
ss_m40c_3v0  0 (0.5)              met
ss_m40c_3v6  0 (0.5)              met
ss_85c_3v0   0 (0.5)              met
ss_85c_3v6   0 (0.5)              met
ff_m40c_3v0  0 (0.5)              met
ff_m40c_3v6  0 (0.5)              met
ff_85c_3v0   0 (0.5)              met
ff_85c_3v6   0 (0.5)              met
sf_m40c_3v0  0 (0.5)              met
sf_m40c_3v6  0 (0.5)              met
sf_85c_3v0   0 (0.5)              met
sf_85c_3v6   0 (0.5)              met
fs_m40c_3v0  0 (0.5)              met
fs_m40c_3v6  0 (0.5)              met
fs_85c_3v0   0 (0.5)              met
fs_85c_3v6   0 (0.5)              met
===========  ===================  ======

antibump
--------

Bench ``transfer``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.

===========  ==============  =====================  ===============  ===============  ==================  ================  ================  ======================  ======
Crossing     vcm / IOUT (V)  min_position_mv (mV)   ratio_pos_100mv  ratio_neg_100mv  ratio_pos_neg_50mv  exponent_pos      exponent_neg      supply_current_na (nA)  Status
===========  ==============  =====================  ===============  ===============  ==================  ================  ================  ======================  ======
limit                        -0.3 to 0.3            >= 5             >= 5             0.9091 to 1.1       1.7 to 2.3        1.7 to 2.3        <= 50
tt           1.5 / 1.65      -2.62e-05 (0.3)        11.9 (6.899)     11.9 (6.899)     1 (0.0909) *        2.051 (0.2491)    2.051 (0.2491)    40.69 (9.305)           met
tt           1.2 / 1.2       -4.107e-05 (0.3)       12.07 (7.068)    12.07 (7.068)    1 (0.0909)          2.051 (0.2489)    2.051 (0.2489)    40.89 (9.109)           met
tt           1.2 / VDD       2.854e-05 (0.3)        11.53 (6.53)     11.53 (6.53)     1 (0.0909)          2.05 (0.2498)     2.05 (0.2497)     40.9 (9.102)            met
tt           1.7 / 1.2       -2.715e-05 (0.3)       12.09 (7.089)    12.09 (7.089)    1 (0.0909)          2.051 (0.2487)    2.051 (0.2487)    40.56 (9.439)           met
tt           1.7 / VDD       -7.682e-05 (0.2999)    11.55 (6.551)    11.55 (6.551)    1 (0.0909)          2.05 (0.2496)     2.05 (0.2496)     40.57 (9.432)           met
tt_m40c_3v0  1.5 / 1.65      -8.359e-07 (0.3)       15.34 (10.34)    15.34 (10.34)    1 (0.09091)         2.078 (0.2221)    2.078 (0.2221)    40.19 (9.809)           met
tt_m40c_3v0  1.2 / 1.2       -8.387e-06 (0.3)       15.73 (10.73)    15.73 (10.73)    1 (0.09091)         2.078 (0.2216)    2.078 (0.2216)    40.43 (9.572)           met
tt_m40c_3v0  1.2 / VDD       -2.624e-05 (0.3)       14.74 (9.742)    14.74 (9.742)    1 (0.09091)         2.077 (0.2234)    2.077 (0.2234)    40.43 (9.567)           met
tt_m40c_3v0  1.7 / 1.2       -2.064e-05 (0.3)       15.75 (10.75)    15.75 (10.75)    1 (0.09091)         2.079 (0.2212)    2.079 (0.2212)    40.02 (9.975)           met
tt_m40c_3v0  1.7 / VDD       -2.093e-05 (0.3)       14.77 (9.77)     14.77 (9.769)    1 (0.09091)         2.077 (0.223)     2.077 (0.223)     40.03 (9.971)           met
tt_m40c_3v6  1.5 / 1.65      -5.006e-05 (0.2999)    15.39 (10.39)    15.39 (10.39)    1 (0.09091)         2.077 (0.2226)    2.077 (0.2226)    40.83 (9.169)           met
tt_m40c_3v6  1.2 / 1.2       -4.923e-05 (0.3)       15.78 (10.78)    15.78 (10.78)    1 (0.09091)         2.078 (0.2221)    2.078 (0.2221)    41.07 (8.932)           met
tt_m40c_3v6  1.2 / VDD       -5.223e-05 (0.2999)    14.6 (9.599)     14.6 (9.599)     1 (0.09091)         2.076 (0.2242)    2.076 (0.2241)    41.08 (8.922)           met
tt_m40c_3v6  1.7 / 1.2       -3.209e-05 (0.3)       15.8 (10.8)      15.8 (10.8)      1 (0.09091)         2.078 (0.2217)    2.078 (0.2217)    40.67 (9.328)           met
tt_m40c_3v6  1.7 / VDD       -2.115e-05 (0.3)       14.62 (9.625)    14.62 (9.625)    1 (0.09091)         2.076 (0.2238)    2.076 (0.2238)    40.68 (9.318)           met
tt_85c_3v0   1.5 / 1.65      -3.494e-05 (0.3)       8.725 (3.725)    8.725 (3.725)    1 (0.0909)          2.037 (0.2632)    2.037 (0.2632)    40.6 (9.403)            met
tt_85c_3v0   1.2 / 1.2       -1.006e-05 (0.3)       8.804 (3.804)    8.804 (3.804)    1 (0.0909)          2.037 (0.263)     2.037 (0.263)     40.77 (9.229)           met
tt_85c_3v0   1.2 / VDD       -3.677e-05 (0.3)       8.572 (3.572)    8.572 (3.572)    1 (0.0909)          2.037 (0.2635)    2.037 (0.2635)    40.77 (9.226)           met
tt_85c_3v0   1.7 / 1.2       -1.597e-05 (0.3)       8.809 (3.809)    8.809 (3.809)    1 (0.0909)          2.037 (0.263)     2.037 (0.263)     40.48 (9.521)           met
tt_85c_3v0   1.7 / VDD       -2.975e-05 (0.3)       8.578 (3.578)    8.578 (3.578)    1 (0.0909)          2.037 (0.2635)    2.037 (0.2634)    40.48 (9.517)           met
tt_85c_3v6   1.5 / 1.65      -3.053e-05 (0.3)       8.729 (3.729)    8.729 (3.729)    1 (0.0909)          2.037 (0.2634)    2.037 (0.2634)    41.08 (8.916)           met
tt_85c_3v6   1.2 / 1.2       2.637e-07 (0.3)        8.808 (3.808)    8.808 (3.808)    1 (0.0909)          2.037 (0.2632)    2.037 (0.2632)    41.26 (8.743)           met
tt_85c_3v6   1.2 / VDD       -2.178e-05 (0.3)       8.525 (3.525)    8.525 (3.525)    1 (0.0909)          2.036 (0.2638)    2.036 (0.2637)    41.26 (8.737)           met
tt_85c_3v6   1.7 / 1.2       -5.685e-05 (0.2999)    8.813 (3.813)    8.813 (3.813)    1 (0.0909)          2.037 (0.2632)    2.037 (0.2632)    40.97 (9.032)           met
tt_85c_3v6   1.7 / VDD       -2.464e-07 (0.3)       8.53 (3.53)      8.53 (3.53)      1 (0.0909)          2.036 (0.2637)    2.036 (0.2637)    40.97 (9.027)           met
ss_m40c_3v0  1.5 / 1.65      -4.412e-05 (0.3)       15.34 (10.34)    15.34 (10.34)    1 (0.09091)         2.078 (0.2223)    2.078 (0.2223)    40.12 (9.881)           met
ss_m40c_3v0  1.2 / 1.2       -1.934e-05 (0.3)       15.74 (10.74)    15.74 (10.74)    1 (0.09091)         2.078 (0.2218)    2.078 (0.2218)    40.35 (9.645)           met
ss_m40c_3v0  1.2 / VDD       -3.439e-05 (0.3)       14.73 (9.733)    14.73 (9.733)    1 (0.09091)         2.076 (0.2236)    2.076 (0.2236)    40.36 (9.641)           met
ss_m40c_3v0  1.7 / 1.2       -1.815e-05 (0.3)       15.76 (10.76)    15.76 (10.76)    1 (0.09091)         2.079 (0.2214)    2.079 (0.2214)    39.95 (10.05)           met
ss_m40c_3v0  1.7 / VDD       -3.216e-05 (0.3)       14.76 (9.761)    14.76 (9.761)    1 (0.09091)         2.077 (0.2232)    2.077 (0.2232)    39.96 (10.04)           met
ss_m40c_3v6  1.5 / 1.65      -1.811e-05 (0.3)       15.39 (10.39)    15.39 (10.39)    1 (0.09091)         2.077 (0.2228)    2.077 (0.2228)    40.76 (9.245)           met
ss_m40c_3v6  1.2 / 1.2       1.166e-05 (0.3)        15.79 (10.79)    15.79 (10.79)    1 (0.09091)         2.078 (0.2223)    2.078 (0.2223)    40.99 (9.011)           met
ss_m40c_3v6  1.2 / VDD       -8.803e-06 (0.3)       14.59 (9.589)    14.59 (9.589)    1 (0.09091)         2.076 (0.2244)    2.076 (0.2244)    41 (9.001)              met
ss_m40c_3v6  1.7 / 1.2       -5.066e-05 (0.2999)    15.82 (10.82)    15.82 (10.82)    1 (0.09091)         2.078 (0.2219)    2.078 (0.2219)    40.6 (9.403)            met
ss_m40c_3v6  1.7 / VDD       -3.591e-05 (0.3)       14.62 (9.616)    14.62 (9.616)    1 (0.09091)         2.076 (0.224)     2.076 (0.224)     40.61 (9.393)           met
ss_85c_3v0   1.5 / 1.65      -6.422e-06 (0.3)       8.687 (3.687)    8.687 (3.687)    1 (0.0909)          2.037 (0.2632)    2.037 (0.2632)    40.54 (9.461)           met
ss_85c_3v0   1.2 / 1.2       -2.704e-05 (0.3)       8.767 (3.767)    8.767 (3.767)    1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    40.71 (9.289)           met
ss_85c_3v0   1.2 / VDD       -7.327e-05 (0.2999)    8.533 (3.533)    8.533 (3.533)    1 (0.0909)          2.036 (0.2635)    2.036 (0.2635)    40.71 (9.285)           met
ss_85c_3v0   1.7 / 1.2       -2.781e-05 (0.3)       8.772 (3.772)    8.772 (3.772)    1 (0.0909)          2.037 (0.2631)    2.037 (0.263)     40.42 (9.579)           met
ss_85c_3v0   1.7 / VDD       -3.15e-05 (0.3)        8.539 (3.539)    8.539 (3.539)    1 (0.0909)          2.036 (0.2635)    2.036 (0.2635)    40.42 (9.575)           met
ss_85c_3v6   1.5 / 1.65      -5.155e-05 (0.2999)    8.69 (3.69)      8.69 (3.69)      1 (0.0909)          2.037 (0.2634)    2.037 (0.2634)    41.02 (8.978)           met
ss_85c_3v6   1.2 / 1.2       -2.659e-05 (0.3)       8.771 (3.771)    8.771 (3.771)    1 (0.0909)          2.037 (0.2633)    2.037 (0.2633)    41.19 (8.807)           met
ss_85c_3v6   1.2 / VDD       -3.646e-06 (0.3)       8.486 (3.486) *  8.486 (3.486) *  1 (0.0909)          2.036 (0.2638)    2.036 (0.2638)    41.2 (8.801)            met
ss_85c_3v6   1.7 / 1.2       8.102e-07 (0.3)        8.776 (3.776)    8.776 (3.776)    1 (0.0909)          2.037 (0.2633)    2.037 (0.2632)    40.91 (9.094)           met
ss_85c_3v6   1.7 / VDD       -5.24e-06 (0.3)        8.491 (3.491)    8.491 (3.491)    1 (0.0909)          2.036 (0.2638)    2.036 (0.2638)    40.91 (9.089)           met
ff_m40c_3v0  1.5 / 1.65      -2.472e-05 (0.3)       15.35 (10.35)    15.35 (10.35)    1 (0.09091)         2.078 (0.2219)    2.078 (0.2219)    40.26 (9.736)           met
ff_m40c_3v0  1.2 / 1.2       5.115e-08 (0.3)        15.71 (10.71)    15.71 (10.71)    1 (0.09091)         2.079 (0.2215)    2.079 (0.2215)    40.5 (9.497)            met
ff_m40c_3v0  1.2 / VDD       -1.917e-05 (0.3)       14.75 (9.751)    14.75 (9.751)    1 (0.09091)         2.077 (0.2232)    2.077 (0.2232)    40.51 (9.492)           met
ff_m40c_3v0  1.7 / 1.2       -3.694e-05 (0.3)       15.74 (10.74)    15.74 (10.74)    1 (0.09091)         2.079 (0.2211) *  2.079 (0.2211) *  40.1 (9.902)            met
ff_m40c_3v0  1.7 / VDD       -3.043e-05 (0.3)       14.78 (9.778)    14.78 (9.778)    1 (0.09091)         2.077 (0.2228)    2.077 (0.2228)    40.1 (9.898)            met
ff_m40c_3v6  1.5 / 1.65      -3.626e-05 (0.3)       15.39 (10.39)    15.39 (10.39)    1 (0.09091)         2.078 (0.2224)    2.078 (0.2224)    40.91 (9.091)           met
ff_m40c_3v6  1.2 / 1.2       -5.051e-05 (0.2999)    15.77 (10.77)    15.77 (10.77)    1 (0.09091)         2.078 (0.2219)    2.078 (0.2219)    41.15 (8.852)           met
ff_m40c_3v6  1.2 / VDD       -6.349e-07 (0.3)       14.61 (9.609)    14.61 (9.609)    1 (0.09091)         2.076 (0.2239)    2.076 (0.2239)    41.16 (8.841)           met
ff_m40c_3v6  1.7 / 1.2       -2.45e-05 (0.3)        15.79 (10.79)    15.79 (10.79)    1 (0.09091)         2.078 (0.2216)    2.078 (0.2216)    40.75 (9.252)           met
ff_m40c_3v6  1.7 / VDD       -1.654e-05 (0.3)       14.63 (9.634)    14.63 (9.634)    1 (0.09091)         2.076 (0.2236)    2.076 (0.2236)    40.76 (9.241)           met
ff_85c_3v0   1.5 / 1.65      -2.091e-05 (0.3)       8.763 (3.763)    8.763 (3.763)    1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    40.66 (9.343)           met
ff_85c_3v0   1.2 / 1.2       -2.65e-05 (0.3)        8.841 (3.841)    8.841 (3.841)    1 (0.0909)          2.037 (0.2629)    2.037 (0.2629)    40.83 (9.168)           met
ff_85c_3v0   1.2 / VDD       -3.642e-05 (0.3)       8.61 (3.61)      8.61 (3.61)      1 (0.0909)          2.037 (0.2634)    2.037 (0.2634)    40.84 (9.164)           met
ff_85c_3v0   1.7 / 1.2       -2.318e-05 (0.3)       8.846 (3.846)    8.846 (3.846)    1 (0.0909)          2.037 (0.2629)    2.037 (0.2629)    40.54 (9.462)           met
ff_85c_3v0   1.7 / VDD       -8.503e-06 (0.3)       8.616 (3.616)    8.616 (3.616)    1 (0.0909)          2.037 (0.2634)    2.037 (0.2634)    40.54 (9.458)           met
ff_85c_3v6   1.5 / 1.65      -1.397e-05 (0.3)       8.767 (3.767)    8.767 (3.767)    1 (0.0909)          2.037 (0.2633)    2.037 (0.2633)    41.15 (8.851)           met
ff_85c_3v6   1.2 / 1.2       -4.022e-05 (0.3)       8.845 (3.845)    8.845 (3.845)    1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    41.32 (8.677)           met
ff_85c_3v6   1.2 / VDD       -3.117e-05 (0.3)       8.564 (3.564)    8.563 (3.563)    1 (0.0909)          2.036 (0.2637)    2.036 (0.2637)    41.33 (8.672)           met
ff_85c_3v6   1.7 / 1.2       -4.63e-06 (0.3)        8.85 (3.85)      8.85 (3.85)      1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    41.03 (8.969)           met
ff_85c_3v6   1.7 / VDD       -3.245e-05 (0.3)       8.569 (3.569)    8.569 (3.569)    1 (0.0909)          2.036 (0.2637)    2.036 (0.2636)    41.04 (8.964)           met
sf_m40c_3v0  1.5 / 1.65      -3.718e-05 (0.3)       15.34 (10.34)    15.34 (10.34)    1 (0.09091)         2.078 (0.2222)    2.078 (0.2221)    40.06 (9.938)           met
sf_m40c_3v0  1.2 / 1.2       -3.012e-05 (0.3)       15.69 (10.69)    15.69 (10.69)    1 (0.09091)         2.078 (0.2217)    2.078 (0.2217)    40.3 (9.702)            met
sf_m40c_3v0  1.2 / VDD       -1.481e-05 (0.3)       14.76 (9.755)    14.76 (9.755)    1 (0.09091)         2.077 (0.2233)    2.077 (0.2233)    40.3 (9.697)            met
sf_m40c_3v0  1.7 / 1.2       -2.998e-05 (0.3)       15.71 (10.71)    15.71 (10.71)    1 (0.09091)         2.079 (0.2213)    2.079 (0.2213)    39.89 (10.11)           met
sf_m40c_3v0  1.7 / VDD       -4.485e-05 (0.3)       14.78 (9.777)    14.78 (9.777)    1 (0.09091)         2.077 (0.223)     2.077 (0.223)     39.89 (10.11)           met
sf_m40c_3v6  1.5 / 1.65      -1.674e-05 (0.3)       15.38 (10.38)    15.38 (10.38)    1 (0.09091)         2.077 (0.2226)    2.077 (0.2226)    40.7 (9.301)            met
sf_m40c_3v6  1.2 / 1.2       -4.7e-05 (0.3)         15.74 (10.74)    15.74 (10.74)    1 (0.09091)         2.078 (0.2221)    2.078 (0.2221)    40.93 (9.067)           met
sf_m40c_3v6  1.2 / VDD       1.123e-06 (0.3)        14.61 (9.614)    14.61 (9.613)    1 (0.09091)         2.076 (0.2241)    2.076 (0.2241)    40.94 (9.056)           met
sf_m40c_3v6  1.7 / 1.2       -4.41e-05 (0.3)        15.76 (10.76)    15.76 (10.76)    1 (0.09091)         2.078 (0.2219)    2.078 (0.2218)    40.54 (9.459)           met
sf_m40c_3v6  1.7 / VDD       -1.145e-05 (0.3)       14.63 (9.633)    14.63 (9.633)    1 (0.09091)         2.076 (0.2238)    2.076 (0.2238)    40.55 (9.447)           met
sf_85c_3v0   1.5 / 1.65      -9.025e-06 (0.3)       8.745 (3.745)    8.745 (3.745)    1 (0.0909)          2.037 (0.2633)    2.037 (0.2632)    40.51 (9.492)           met
sf_85c_3v0   1.2 / 1.2       -4.643e-05 (0.3)       8.822 (3.822)    8.822 (3.822)    1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    40.68 (9.32)            met
sf_85c_3v0   1.2 / VDD       -2.264e-05 (0.3)       8.595 (3.595)    8.595 (3.595)    1 (0.0909)          2.036 (0.2635)    2.036 (0.2635)    40.68 (9.316)           met
sf_85c_3v0   1.7 / 1.2       -5.036e-05 (0.2999)    8.825 (3.825)    8.825 (3.825)    1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    40.39 (9.611)           met
sf_85c_3v0   1.7 / VDD       -4.504e-05 (0.3)       8.599 (3.599)    8.599 (3.599)    1 (0.0909)          2.036 (0.2635)    2.036 (0.2635)    40.39 (9.607)           met
sf_85c_3v6   1.5 / 1.65      -2.391e-05 (0.3)       8.748 (3.748)    8.748 (3.748)    1 (0.0909)          2.037 (0.2634)    2.037 (0.2634)    40.99 (9.007)           met
sf_85c_3v6   1.2 / 1.2       -5.633e-05 (0.2999)    8.826 (3.826)    8.826 (3.826)    1 (0.0909)          2.037 (0.2633)    2.037 (0.2633)    41.16 (8.836)           met
sf_85c_3v6   1.2 / VDD       -8.293e-05 (0.2999) *  8.549 (3.549)    8.549 (3.549)    1 (0.0909)          2.036 (0.2638)    2.036 (0.2638)    41.17 (8.83)            met
sf_85c_3v6   1.7 / 1.2       -2.688e-05 (0.3)       8.828 (3.828)    8.828 (3.828)    1 (0.0909)          2.037 (0.2633)    2.037 (0.2633)    40.88 (9.123)           met
sf_85c_3v6   1.7 / VDD       -1.931e-05 (0.3)       8.552 (3.552)    8.552 (3.552)    1 (0.0909)          2.036 (0.2638)    2.036 (0.2638)    40.88 (9.117)           met
fs_m40c_3v0  1.5 / 1.65      -4.373e-05 (0.3)       15.35 (10.35)    15.35 (10.35)    1 (0.09091)         2.078 (0.2221)    2.078 (0.2221)    40.32 (9.678)           met
fs_m40c_3v0  1.2 / 1.2       -3.338e-05 (0.3)       14.85 (9.854)    14.85 (9.854)    1 (0.09091)         2.073 (0.2269)    2.073 (0.2268)    40.55 (9.449)           met
fs_m40c_3v0  1.2 / VDD       -3.798e-05 (0.3)       13.92 (8.918)    13.92 (8.918)    1 (0.09091)         2.071 (0.2286)    2.071 (0.2286)    40.56 (9.444)           met
fs_m40c_3v0  1.7 / 1.2       -3.091e-05 (0.3)       15.8 (10.8)      15.8 (10.8)      1 (0.09091)         2.079 (0.2211)    2.079 (0.2211)    40.16 (9.843)           met
fs_m40c_3v0  1.7 / VDD       -5.152e-05 (0.2999)    14.76 (9.763)    14.76 (9.763)    1 (0.09091)         2.077 (0.223)     2.077 (0.2229)    40.16 (9.838)           met
fs_m40c_3v6  1.5 / 1.65      -3.662e-05 (0.3)       15.4 (10.4)      15.4 (10.4)      1 (0.09091)         2.077 (0.2226)    2.077 (0.2226)    40.97 (9.033)           met
fs_m40c_3v6  1.2 / 1.2       -3.922e-05 (0.3)       14.75 (9.749)    14.75 (9.749)    1 (0.09091)         2.072 (0.228)     2.072 (0.228)     41.2 (8.805)            met
fs_m40c_3v6  1.2 / VDD       -2.135e-05 (0.3)       13.65 (8.653)    13.65 (8.653)    1 (0.09091)         2.07 (0.2301)     2.07 (0.2301)     41.2 (8.795)            met
fs_m40c_3v6  1.7 / 1.2       -5.529e-05 (0.2999)    15.86 (10.86)    15.86 (10.86)    1 (0.09091)         2.078 (0.2216)    2.078 (0.2216)    40.81 (9.194)           met
fs_m40c_3v6  1.7 / VDD       -2.323e-05 (0.3)       14.62 (9.618)    14.62 (9.618)    1 (0.09091)         2.076 (0.2238)    2.076 (0.2238)    40.82 (9.184)           met
fs_85c_3v0   1.5 / 1.65      -5.54e-06 (0.3)        8.707 (3.707)    8.707 (3.707)    1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    40.69 (9.308)           met
fs_85c_3v0   1.2 / 1.2       -5.716e-05 (0.2999)    8.773 (3.773)    8.773 (3.773)    1 (0.0909)          2.037 (0.263)     2.037 (0.263)     40.87 (9.133)           met
fs_85c_3v0   1.2 / VDD       -7.949e-05 (0.2999)    8.535 (3.535)    8.535 (3.535)    1 (0.0909)          2.037 (0.2635)    2.037 (0.2635)    40.87 (9.129)           met
fs_85c_3v0   1.7 / 1.2       -4.435e-05 (0.3)       8.797 (3.797)    8.797 (3.797)    1 (0.0909)          2.037 (0.2629)    2.037 (0.2629)    40.57 (9.426)           met
fs_85c_3v0   1.7 / VDD       -1.887e-05 (0.3)       8.558 (3.558)    8.558 (3.558)    1 (0.0909)          2.037 (0.2634)    2.037 (0.2634)    40.58 (9.423)           met
fs_85c_3v6   1.5 / 1.65      -5.515e-05 (0.2999)    8.71 (3.71)      8.71 (3.71)      1 (0.0909)          2.037 (0.2633)    2.037 (0.2633)    41.18 (8.818)           met
fs_85c_3v6   1.2 / 1.2       -4.269e-06 (0.3)       8.777 (3.777)    8.777 (3.777)    1 (0.0909)          2.037 (0.2632)    2.037 (0.2632)    41.36 (8.644)           met
fs_85c_3v6   1.2 / VDD       -2.792e-05 (0.3)       8.487 (3.487)    8.487 (3.487)    1 (0.0909)          2.036 (0.2638)    2.036 (0.2638)    41.36 (8.638) *         met
fs_85c_3v6   1.7 / 1.2       -4.416e-05 (0.3)       8.801 (3.801)    8.8 (3.8)        1 (0.0909)          2.037 (0.2631)    2.037 (0.2631)    41.06 (8.936)           met
fs_85c_3v6   1.7 / VDD       -7.05e-05 (0.2999)     8.51 (3.51)      8.51 (3.51)      1 (0.0909)          2.036 (0.2637)    2.036 (0.2637)    41.07 (8.931)           met
===========  ==============  =====================  ===============  ===============  ==================  ================  ================  ======================  ======

antibump speechband
-------------------

Bench ``speechband``. Each value is followed by its margin in parentheses, and an asterisk marks the worst line of each figure.

===========  =================  ======
Crossing     square_ratio_2khz  Status
===========  =================  ======
limit        >= 0.8
tt_85c_3v6   0.9074 (0.1074) *  met
ff_85c_3v6   0.908 (0.108)      met
fs_m40c_3v6  0.9479 (0.1479)    met
fs_85c_3v6   0.9098 (0.1098)    met
===========  =================  ======
