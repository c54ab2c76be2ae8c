* mirror_p copy error
* The reference draws ibias out of the diode and the output is held at vout.

.option abstol=1e-15 reltol=1e-6
.csparam iref = {ibias}

xdut vdd ibias iout vss mirror_p
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 {ibias}
vout hold 0 {vout}
vsense iout hold 0

.control
op
let copy_error_pct = 100 * (i(vsense) / iref - 1)
echo "copy_error_pct = $&copy_error_pct"
.endc
.end
