* antibump transfer curve
* The differential input ramps slowly from -120 mV to +120 mV and back about vcm, with IOUT held
* at vout and IBIAS fed from the supply. remna.figures averages the two ramps at each input and
* reads the figures from that curve.

.option abstol=1e-16 reltol=1e-6
.param ramp = 48m
.param ramp_step = 0.1m
.csparam ramp = {ramp}
.csparam ramp_step = {ramp_step}

xdut vdd vss inp inn ibias iout antibump
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}

* Differential input about the common mode, up and back down
vcm cm 0 {vcm}
vdiff diff 0 dc -0.12 pwl(0 -0.12 {ramp} 0.12 {2 * ramp} -0.12)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Output held at vout through a current probe
vout hold 0 {vout}
vsense hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A DC sweep of the extracted cell restarts gmin stepping at nearly every point under the kit's
* start-up file. The ramp runs past the judged points at +-100 mV, and linearize puts both ramps
* on the same 0.5 mV input grid.
let ramp_stop = 2 * ramp
tran $&ramp_step $&ramp_stop 0 $&ramp_step
linearize
let vin = v(diff)
let iout = i(vsense)
let isupply = i(vss)
wrdata transfer.dat vin iout isupply
.endc
.end
