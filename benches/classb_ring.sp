* class-B mirror ringing at small currents
* IIN steps from 20 pA to 40 pA and from 50 pA to 100 pA, and remna.figures.classb judges the ringing
* of V(IIN), which the output diode's pole hides from IOUT. The transient starts from 1 nA drawn out
* of IIN, steps to zero and holds for 99 ms (V(IIN) settles in 53 ms, IOUT in 8 ms). Each level is
* held for 50 ms, and V(IIN) settled within 0.5 mV in 12 ms or less at the six corners.

xdut vdd vss iin vref ibias iout classb
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vref vref 0 {vref}

* Input current into IIN through a probe, with the source's 200 fF
iin 0 drive dc -1n pwl(0 -1n 1m -1n 1.01m 0 100m 0 100.01m 20p 150m 20p 150.01m 40p 200m 40p 200.01m 50p
+ 250m 50p 250.01m 100p 300m 100p)
vdrive drive iin 0
cin iin 0 200f

* Output held at vout through a current probe
vout hold 0 {vout}
vsense hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50u 300m 0 50u
let vin = v(iin)
let vreference = v(vref)
let iin = i(vdrive)
let iout = i(vsense)
let stop_s = 0 * time + 300m
wrdata ring.dat vin vreference iin iout stop_s
.endc
.end
