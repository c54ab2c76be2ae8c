* class-B mirror rectification
* A sine drives IIN about zero, and remna.figures.classb averages IOUT over two whole periods after
* two periods of settling. Each sine runs as a transient of its own, which starts from 1 nA drawn
* out of IIN, steps to zero and holds for 99 ms (V(IIN) settles in 53 ms, IOUT in 8 ms).

.param amplitude = 100p
.param frequency = 16
.param delay = 100m

xdut vdd vss iin vref ibias iout classb
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vref vref 0 {vref}

* Start current and sine into IIN through a probe, with the source's 200 fF
istart 0 drive dc -1n pwl(0 -1n 1m -1n 1.01m 0)
isine 0 drive dc 0 sin(0 {amplitude} {frequency} {delay})
vdrive drive iin 0
cin iin 0 200f

* Output held at vout through a current probe
vout hold 0 {vout}
vsense hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each sine starts its own transient and runs four periods, the step held at a four-hundredth of a period

* 100 pA at 16 Hz
alter @isine[sin] = [ 0 100p 16 100m ]
let amplitude = 100p
let frequency = 16
let stop = 100m + 4 / frequency
let step = 0.25 / frequency / 100
tran $&step $&stop 0 $&step
let vin = v(iin)
let vreference = v(vref)
let iin = i(vdrive)
let iout = i(vsense)
let amplitude_a = 0 * time + amplitude
let frequency_hz = 0 * time + frequency
let delay_s = 0 * time + 100m
let stop_s = 0 * time + stop
wrdata rectify_100pa_16hz.dat vin vreference iin iout amplitude_a frequency_hz delay_s stop_s

* 10 nA at 16 Hz
alter @isine[sin] = [ 0 10n 16 100m ]
let amplitude = 10n
let frequency = 16
let stop = 100m + 4 / frequency
let step = 0.25 / frequency / 100
tran $&step $&stop 0 $&step
let vin = v(iin)
let vreference = v(vref)
let iin = i(vdrive)
let iout = i(vsense)
let amplitude_a = 0 * time + amplitude
let frequency_hz = 0 * time + frequency
let delay_s = 0 * time + 100m
let stop_s = 0 * time + stop
wrdata rectify_10na_16hz.dat vin vreference iin iout amplitude_a frequency_hz delay_s stop_s

* 100 pA at 160 Hz
alter @isine[sin] = [ 0 100p 160 100m ]
let amplitude = 100p
let frequency = 160
let stop = 100m + 4 / frequency
let step = 0.25 / frequency / 100
tran $&step $&stop 0 $&step
let vin = v(iin)
let vreference = v(vref)
let iin = i(vdrive)
let iout = i(vsense)
let amplitude_a = 0 * time + amplitude
let frequency_hz = 0 * time + frequency
let delay_s = 0 * time + 100m
let stop_s = 0 * time + stop
wrdata rectify_100pa_160hz.dat vin vreference iin iout amplitude_a frequency_hz delay_s stop_s
.endc
.end
