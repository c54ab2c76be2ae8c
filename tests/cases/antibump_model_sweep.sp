* antibump model sweep in the model bench's format
* The compiled model stands in the cell's place, so that scripts/fit_model.py can be held to the
* parameters below. The test compiles antibump.osdi into the run folder.

.temp 27
.model antibump_model antibump a=2.3 s=48 kappa=0.55 offset=1.5m tail=1.1 supply=2.2 vbias=0.65

nmodel vddcell 0 inp inn ibias iout antibump_model
vdd vdd 0 3.3
vddcell vddcell 0 3.3
iref vdd bprobe 10n
vbprobe bprobe ibias 0

vcm cm 0 1.5
vdiff diff 0 dc -0.152 pwl(0 -0.152 60.8m 0.152 121.6m -0.152)
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

vout hold 0 1.65
vsense hold iout 0

.control
pre_osdi antibump.osdi
set wr_singlescale
set wr_vecnames
save all @nmodel[x]
tran 0.2m 121.6m 0 0.1m
linearize
let vin = v(diff)
let icell = i(vsense)
let cell_supply = -i(vddcell)
let stage = @nmodel[x]
let vbias = v(ibias)
let ibias_in = i(vbprobe)
wrdata model.dat vin icell cell_supply stage vbias ibias_in
.endc
.end
