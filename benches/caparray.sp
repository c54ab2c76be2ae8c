* caparray ratio of the two halves
* BOT sits at the corner's supply and is driven with 1 V AC, while A and B are held at ground
* through 0 V sources, so each half's capacitance is the current through its source over 2 pi f.
* At 1 kHz the series resistance of the MIM units and their wiring is negligible.

xdut bot a b vss caparray
vbot bot 0 dc {vdd} ac 1
va a 0 0
vb b 0 0
vss vss 0 0

.control
set num_threads=1
ac lin 1 1k 1k
let hertz = real(frequency)
let ca_pf = 1e12 * mag(i(va)) / (2 * pi * hertz)
let cb_pf = 1e12 * mag(i(vb)) / (2 * pi * hertz)
echo "ca_pf = $&ca_pf"
echo "cb_pf = $&cb_pf"

* Print no ratio when a half is open, so that the row fails for want of a figure
if ca_pf > 0 and cb_pf > 0
  let ratio_error_pct = 100 * (ca_pf / cb_pf - 1)
  echo "ratio_error_pct = $&ratio_error_pct"
else
  echo "caparray: a half draws no current, so no ratio is printed"
end
.endc
.end
