* antibump speech band
* A 15 mV sine at 2 kHz drives the differential input about vcm, with IOUT held at vout. The
* quasi-static curve over +-20 mV is written first, so that remna.figures can compare the mean rise
* of IOUT over four whole periods, after four periods of settling, with the rise that it gives.

.option abstol=1e-16 reltol=1e-6
.param amplitude = 0.015
.param frequency = 2k
.param ramp = 16m
.param ramp_step = 0.1m
.csparam amplitude = {amplitude}
.csparam frequency = {frequency}
.csparam ramp = {ramp}
.csparam ramp_step = {ramp_step}

xdut vdd vss inp inn ibias iout antibump
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}

* Differential input about the common mode, a slow ramp up and back down for the quasi-static curve
vcm cm 0 {vcm}
vdiff diff 0 dc -0.02 pwl(0 -0.02 {ramp} 0.02 {2 * ramp} -0.02)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Output held at vout through a current probe
vout hold 0 {vout}
vsense hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Quasi-static curve, on a 0.25 mV input grid for both ramps
let ramp_stop = 2 * ramp
tran $&ramp_step $&ramp_stop 0 $&ramp_step
linearize
let vin = v(diff)
let iout = i(vsense)
wrdata speechband_dc.dat vin iout

* Switch the input to the sine about 0 V
alter vdiff dc = 0
alter @vdiff[sin] = [ 0 $&amplitude $&frequency ]

* Eight periods, the step held at 25 us or less so that the average sees the whole waveform
let period = 1 / frequency
let stop = 8 * period
let step = period / 200
if step > 25e-6
  let step = 25e-6
end
tran $&step $&stop 0 $&step
let iout = i(vsense)
let amplitude_v = 0 * time + amplitude
let frequency_hz = 0 * time + frequency
wrdata speechband_tran.dat iout amplitude_v frequency_hz
.endc
.end
