* neuron spike rates at 10 nA, 1 nA and 100 pA
* Each current runs from the same start as the rate bench, and remna.figures.neuron divides the rates
* over whole periods between the rising edges after the first spike. The 100 pA run holds four spikes
* at the slowest corner.

xdut vdd vss iin ibias ileak irefr spike neuron
vss vss 0 0
vdd vdd 0 {vdd}

* References from a supply of their own
vref vref 0 {vdd}
iref_bias vref ibias {ibias}
iref_leak vref ileak {ileak}
iref_refr vref irefr {irefr}

* Input and load
iin iin 0 10n
cspike spike 0 200f

* Membrane above the threshold and every stage at rest
.ic v(xdut.membrane)=2.5 v(xdut.follower)=0 v(xdut.trip)={vdd} v(xdut.refractory)=0 v(xdut.output)={vdd}
+ v(spike)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* 10 nA
tran 1u 1m 0 2u
let supply = v(vdd)
let stop_s = 0 * time + 1m
wrdata ratio_10na.dat spike supply stop_s

* 1 nA
alter iin dc = 1n
tran 1u 8m 0 10u
let supply = v(vdd)
let stop_s = 0 * time + 8m
wrdata ratio_1na.dat spike supply stop_s

* 100 pA
alter iin dc = 100p
tran 10u 90m 0 20u
let supply = v(vdd)
let stop_s = 0 * time + 90m
wrdata ratio_100pa.dat spike supply stop_s
.endc
.end
