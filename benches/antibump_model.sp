* antibump cell against its Verilog-A model
* The extracted cell and the compiled model share the differential input, which ramps slowly from
* -152 mV to +152 mV and back about vcm. Each holds its own IOUT at vout and draws its own IBIAS
* and VDD, and remna.figures compares the two averaged curves.

.option abstol=1e-16 reltol=1e-6
.param ramp = 60.8m
.param ramp_step = 0.2m
.csparam ramp = {ramp}
.csparam ramp_step = {ramp_step}

* Cell and model
xdut vddcell vss inp inn ibias iout antibump
nmodel vddmodel vss inp inn mbias mout antibump_model
vss vss 0 0
vdd vdd 0 {vdd}
vddcell vddcell 0 {vdd}
vddmodel vddmodel 0 {vdd}

* Bias references through current probes
iref vdd bprobe {ibias}
vbprobe bprobe ibias 0
imref vdd mbprobe {ibias}
vmbprobe mbprobe mbias 0

* Differential input about the common mode, up and back down
vcm cm 0 {vcm}
vdiff diff 0 dc -0.152 pwl(0 -0.152 {ramp} 0.152 {2 * ramp} -0.152)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Both outputs held at vout through current probes
vout hold 0 {vout}
vsense hold iout 0
vmsense hold mout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramp on a 1 mV input grid, with steps of half of it. The ramp turns 2 mV beyond the judged
* range, so that every judged point is the mean of a rising and a falling point.
let ramp_stop = 2 * ramp
let max_step = ramp_step / 2
tran $&ramp_step $&ramp_stop 0 $&max_step
linearize
let vin = v(diff)
let icell = i(vsense)
let imodel = i(vmsense)
let cell_supply = -i(vddcell)
let model_supply = -i(vddmodel)
let stage = v(xdut.outn) - v(xdut.outp)
let vbias = v(ibias)
let ibias_in = i(vbprobe)
wrdata model.dat vin icell imodel cell_supply model_supply stage vbias ibias_in
.endc
.end
