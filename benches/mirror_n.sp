* mirror_n copy error
* The reference feeds ibias from the supply into the diode and the output is held at vout.

.option abstol=1e-15 reltol=1e-6
.csparam iref = {ibias}

xdut vss ibias iout mirror_n
vss vss 0 0
vdd vdd 0 {vdd}
iref vdd ibias {ibias}
vout hold 0 {vout}
vsense hold iout 0

.control
op
let copy_error_pct = 100 * (i(vsense) / iref - 1)
echo "copy_error_pct = $&copy_error_pct"
.endc
.end
