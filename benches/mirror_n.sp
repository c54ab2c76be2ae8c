* mirror_n copy error
* The reference feeds ibias from the supply into the diode and the output is held at vout.

.option abstol=1e-15 reltol=1e-6
.csparam ref_current = {ibias}

xdut vss ibias iout mirror_n
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vout hold 0 {vout}
vsense hold iout 0

.control
op
let copy_error_pct = 100 * (i(vsense) / ref_current - 1)
echo "copy_error_pct = $&copy_error_pct"

* Step the reference down a decade to read the diode's slope
let gate_full = v(ibias)
set gate_full = $&gate_full
let low_current = ref_current / 10
alter iref dc = $&low_current
op
let decade_mv = 1000 * abs($gate_full - v(ibias))
echo "decade_mv = $&decade_mv"
.endc
.end
