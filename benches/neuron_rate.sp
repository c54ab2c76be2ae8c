* neuron spike rate at 1 nA
* 1 nA is drawn out of IIN from the start, and the membrane starts at 2.5 V, above every threshold, so the
* first spike comes at once and resets it. remna.figures.neuron leaves that spike out, because the bias
* nodes are still settling from the operating point, and reads the rate over whole periods between the
* rising edges after it, the spike width and levels, and the charge through the cell's VDD source. A
* mismatch sample runs only as long as three periods need at -40 C.

.csparam mismatch = {MC_MM_SWITCH}

xdut vdd vss iin ibias ileak irefr spike neuron
vss vss 0 0
vdd vdd 0 {vdd}

* References from a supply of their own
vref vref 0 {vdd}
iref_bias vref ibias {ibias}
iref_leak vref ileak {ileak}
iref_refr vref irefr {irefr}

* Input and load
iin iin 0 1n
cspike spike 0 200f

* Membrane above the threshold and every stage at rest
.ic v(xdut.membrane)=2.5 v(xdut.follower)=0 v(xdut.trip)={vdd} v(xdut.refractory)=0 v(xdut.output)={vdd}
+ v(spike)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

let stop = 8m
if mismatch > 0
  let stop = 6.5m
end
tran 1u $&stop 0 10u
let icell = -i(vdd)
let supply = v(vdd)
let stop_s = 0 * time + stop
wrdata rate.dat spike icell supply stop_s
.endc
.end
