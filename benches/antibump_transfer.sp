* antibump transfer curve
* The differential input is swept about vcm, IOUT is held at vout, and IBIAS is fed from the
* supply. remna.figures reads the sweep back and prints the figures.

.option abstol=1e-16 reltol=1e-6

xdut vdd vss inp inn ibias iout antibump
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}

* Differential input about the common mode
vcm cm 0 {vcm}
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Output held at vout through a current probe
vout hold 0 {vout}
vsense hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep past the judged points at +-100 mV, which the last step would otherwise miss by rounding
dc vdiff -0.12 0.12 0.0005
let iout = i(vsense)
let isupply = i(vss)
wrdata transfer.dat iout isupply
.endc
.end
