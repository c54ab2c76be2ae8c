* class-B mirror static transfer
* IIN is held at each current of a staircase, and remna.figures.classb reads the settled values at
* the end of each step. The staircase climbs from 10 nA drawn out of IIN to 10 nA flowing in, so no
* step turns a sunk current off, whose hyperbolic decay would need well over 20 ms.
*
* Settling of the schematic at the six corners (V(IIN) within 0.5 mV, IOUT within 0.1% or 0.05 pA),
* measured on the run of signoff/classb.toml at ae62835, and the hold given to each step:
*   start, 1 nA out of IIN to 0          53 ms   99 ms
*   0 to -10 nA                          13 ms   30 ms
*   -10 nA to -1 nA, -1 nA to -100 pA     4 ms   10 ms
*   -100 pA to +100 pA                   17 ms   40 ms
*   +100 pA to +1 nA, +1 nA to +10 nA     3 ms   10 ms
* Mismatch samples run the start and a step from 0 to +10 nA alone, which settled in 9.3 ms over 200
* samples and is held for 20 ms.

.csparam mismatch = {MC_MM_SWITCH}

xdut vdd vss iin vref ibias iout classb
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vref vref 0 {vref}

* Input current into IIN through a probe, with the source's 200 fF
iin 0 drive dc -1n pwl(0 -1n 1m -1n 1.01m 0 100m 0 100.01m -10n 130m -10n 130.01m -1n 140m -1n 140.01m -100p
+ 150m -100p 150.01m 100p 190m 100p 190.01m 1n 200m 1n 200.01m 10n 210m 10n)
vdrive drive iin 0
cin iin 0 200f

* Output held at vout through a current probe
vout hold 0 {vout}
vsense hold iout 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Staircase, or the start and the 10 nA step alone for a mismatch sample
let stop = 210m
if mismatch > 0
  alter @iin[pwl] = [ 0 -1n 1m -1n 1.01m 0 100m 0 100.01m 10n 120m 10n ]
  let stop = 120m
end
tran 100u $&stop 0 100u
let vin = v(iin)
let vreference = v(vref)
let iin = i(vdrive)
let iout = i(vsense)
let isupply = i(vss)
let stop_s = 0 * time + stop
wrdata static.dat vin vreference iin iout isupply stop_s
.endc
.end
