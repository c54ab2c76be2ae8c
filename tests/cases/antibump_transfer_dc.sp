* antibump transfer curve, DC sweep
* The transfer bench as it was before the ramp: the differential input swept by a DC analysis in
* 0.5 mV steps. tests/test_antibump.py holds the ramp bench to it.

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
let vin = v(diff)
let iout = i(vsense)
let isupply = i(vss)
wrdata transfer.dat vin iout isupply
.endc
.end
