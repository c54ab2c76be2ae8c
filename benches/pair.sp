* pair offset
* The tail is fed with ibias from the supply and both drains are held at vout.

.option abstol=1e-16 reltol=1e-6

xdut tail inp inn dp dn vss pair
vss vss 0 0
vdd vdd 0 {vdd}
itail vdd tail {ibias}

* Differential input about the common mode
vcm cm 0 {vcm}
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5

* Drains held at vout through current probes
vout hold 0 {vout}
vprobe_p hold dp 0
vprobe_n hold dn 0

.control
* Sweep well past the largest offset that mismatch gives, in 0.1 mV steps
dc vdiff -0.02 0.02 0.0001
let unbalance = i(vprobe_p) - i(vprobe_n)
meas dc offset when unbalance=0 cross=1
let offset_mv = 1000 * offset
echo "offset_mv = $&offset_mv"
.endc
.end
