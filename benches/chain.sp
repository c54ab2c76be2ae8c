* class-B mirror driving the neuron
* Every run starts with 1 nA drawn out of the class-B mirror's IIN for 1 ms, as the class-B decks do, and
* then holds its input. The idle runs hold zero and 10 nA drawn out of IIN for 510 ms, and the spikes of
* their last 0.5 s are counted. The 10 ms before let the neuron's bias nodes settle from the operating
* point, which may fire it once at the start.
*
* The sine starts at 100 ms, once V(IIN) has settled from the start (53 ms at the slowest corner). The
* counted window opens at the sine's first peak and lasts eight whole periods. No period is left out to
* settle, because a window opened at the second peak counted within 0.1% of the same spikes. Each end of
* the window is read as the share of the period between the spikes around it that has passed, so the count
* keeps its fraction of a spike at both ends. At a peak the input barely moves over one period between
* spikes, so that share is linear in time. The second neuron then runs alone for 40 ms, and its rate is
* taken over whole periods after its first spike, as in the neuron's benches.
*
* The sine and steady runs hold their step at 50 us. At tt the ratio moved by 0.08% when the step was cut
* to 12.5 us, while 100 us lost most of a spike in one period and moved it by 0.6% against 25 us.
*
* A step that lands on a spike can leave the neuron on the midpoint of its loop, where the trapezoidal rule
* holds it for good with SPIKE between the rails (one or two corners in six at 200 us, 50 us and 25 us).
* A run whose SPIKE spends more than 100 us between 10% and 90% of the supply therefore runs again with a
* 10 us step, and remna.figures.chain fails a run that still stalls.

xmirror vdd vss input vref bias_mirror rectified classb
vrectified rectified iin 0
xdut vdd vss iin bias ileak irefr spike neuron
xsteady vdd vss iin_steady bias_steady ileak_steady irefr_steady spike_steady neuron
vss vss 0 0
vdd vdd 0 {vdd}
vref vref 0 {vref}

* References from a supply of their own
vreferences references 0 {vdd}
iref_mirror references bias_mirror {ibias}
iref_bias references bias {ibias}
iref_leak references ileak {ileak}
iref_refr references irefr {irefr}
iref_bias_steady references bias_steady {ibias}
iref_leak_steady references ileak_steady {ileak}
iref_refr_steady references irefr_steady {irefr}

* Start current, level and sine into the class-B mirror's IIN through a probe, with the source's 200 fF
istart 0 drive dc -1n pwl(0 -1n 1m -1n 1.01m 0)
ilevel 0 drive dc 0
isine 0 drive dc 0 sin(0 0 16 100m)
vdrive drive input 0
cin input 0 200f

* Second neuron's input, drawn only in its own run
isteady iin_steady 0 0

* Loads
cspike spike 0 200f
cspike_steady spike_steady 0 200f

* Both neurons at rest
.ic v(xdut.membrane)=0 v(xdut.follower)=0 v(xdut.trip)={vdd} v(xdut.refractory)=0 v(xdut.output)={vdd}
+ v(spike)=0
.ic v(xsteady.membrane)=0 v(xsteady.follower)=0 v(xsteady.trip)={vdd} v(xsteady.refractory)=0
+ v(xsteady.output)={vdd} v(spike_steady)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* No input
tran 100u 510m 0 200u
let supply = v(vdd)
let input_current = i(vdrive)
let stop_s = 0 * time + 510m
wrdata chain_zero.dat spike supply input_current stop_s

* 10 nA drawn out of IIN
alter ilevel dc = -10n
tran 100u 510m 0 200u
let supply = v(vdd)
let input_current = i(vdrive)
let stop_s = 0 * time + 510m
wrdata chain_blocked.dat spike supply input_current stop_s

* Sine, run 4 ms past the window for the spike after its end
alter ilevel dc = 0
alter @isine[sin] = [ 0 1n 16 100m ]
tran 10u 620m 0 50u

* Run again where SPIKE stalled
let band = (v(spike) gt 0.1 * v(vdd)) * (v(spike) lt 0.9 * v(vdd))
let between = integ(band)
if between[length(between) - 1] > 100u
  tran 10u 620m 0 10u
end
let supply = v(vdd)
let frequency_hz = 0 * time + 16
let delay_s = 0 * time + 100m
let stop_s = 0 * time + 620m
wrdata chain_sine.dat spike spike_steady supply frequency_hz delay_s stop_s

* Second neuron alone at 1 nA / pi
alter @isine[sin] = [ 0 0 16 100m ]
alter isteady dc = 318.3098862p
tran 10u 40m 0 50u

* Run again where SPIKE stalled
let band = (v(spike_steady) gt 0.1 * v(vdd)) * (v(spike_steady) lt 0.9 * v(vdd))
let between = integ(band)
if between[length(between) - 1] > 100u
  tran 10u 40m 0 10u
end
let supply = v(vdd)
let stop_s = 0 * time + 40m
wrdata chain_steady.dat spike spike_steady supply stop_s
.endc
.end
