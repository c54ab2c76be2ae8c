* neuron at rest, below its leak and just above it
* The supply current at rest is read with no input, both supply sources counted. Then 5 pA and 40 pA
* are drawn out of IIN for 0.5 s each from a membrane at rest.

xdut vdd vss iin ibias ileak irefr spike neuron
vss vss 0 0
vdd vdd 0 {vdd}

* References from a supply of their own
vref vref 0 {vdd}
iref_bias vref ibias {ibias}
iref_leak vref ileak {ileak}
iref_refr vref irefr {irefr}

* Input and load
iin iin 0 0
cspike spike 0 200f

* Every stage at rest
.ic v(xdut.membrane)=0 v(xdut.follower)=0 v(xdut.trip)={vdd} v(xdut.refractory)=0 v(xdut.output)={vdd}
+ v(spike)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* At rest, settled from the start for 20 ms, because the operating point alone can land between states
tran 10u 20m 0 100u
let supply = v(vdd)
let icell = -i(vdd)
let ireference = -i(vref)
let stop_s = 0 * time + 20m
wrdata leak_rest.dat spike supply icell ireference stop_s

* 5 pA
alter iin dc = 5p
tran 100u 500m 0 200u
let supply = v(vdd)
let stop_s = 0 * time + 500m
wrdata leak_5pa.dat spike supply stop_s

* 40 pA
alter iin dc = 40p
tran 100u 500m 0 100u
let supply = v(vdd)
let stop_s = 0 * time + 500m
wrdata leak_40pa.dat spike supply stop_s
.endc
.end
