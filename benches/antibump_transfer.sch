v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/antibump.sym} 740 -300 0 0 {name=xdut}
N 740 -380 740 -420 {lab=vdd}
C {lab_pin.sym} 740 -420 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 740 -220 740 -180 {lab=vss}
C {lab_pin.sym} 740 -180 1 0 {name=l2 sig_type=std_logic lab=vss}
N 640 -330 600 -330 {lab=inp}
C {lab_pin.sym} 600 -330 0 0 {name=l3 sig_type=std_logic lab=inp}
N 640 -300 600 -300 {lab=inn}
C {lab_pin.sym} 600 -300 0 0 {name=l4 sig_type=std_logic lab=inn}
N 640 -270 600 -270 {lab=ibias}
C {lab_pin.sym} 600 -270 0 0 {name=l5 sig_type=std_logic lab=ibias}
N 840 -300 880 -300 {lab=iout}
C {lab_pin.sym} 880 -300 0 1 {name=l6 sig_type=std_logic lab=iout}
C {vsource.sym} 80 -120 0 0 {name=vss value="0" savecurrent=false}
C {lab_pin.sym} 80 -150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -90 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 200 -120 0 0 {name=vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 200 -150 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -90 0 0 {name=l10 sig_type=std_logic lab=0}
C {isource.sym} 320 -120 0 0 {name=iref value="\{ibias\}"}
C {lab_pin.sym} 320 -150 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -90 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {vsource.sym} 80 -400 0 0 {name=vcm value="\{vcm\}" savecurrent=false}
C {lab_pin.sym} 80 -430 0 0 {name=l13 sig_type=std_logic lab=cm}
C {lab_pin.sym} 80 -370 0 0 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} 80 -560 0 0 {name=vdiff value="dc -0.12 pwl(0 -0.12 \{ramp\} 0.12 \{2 * ramp\} -0.12)" savecurrent=false}
C {lab_pin.sym} 80 -590 0 0 {name=l15 sig_type=std_logic lab=diff}
C {lab_pin.sym} 80 -530 0 0 {name=l16 sig_type=std_logic lab=0}
C {vcvs.sym} 280 -400 0 0 {name=einp value=0.5}
C {lab_pin.sym} 280 -430 0 1 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -370 0 1 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} 240 -420 0 0 {name=l19 sig_type=std_logic lab=diff}
C {lab_pin.sym} 240 -380 0 0 {name=l20 sig_type=std_logic lab=0}
C {vcvs.sym} 440 -400 0 0 {name=einn value=-0.5}
C {lab_pin.sym} 440 -430 0 1 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 -370 0 1 {name=l22 sig_type=std_logic lab=cm}
C {lab_pin.sym} 400 -420 0 0 {name=l23 sig_type=std_logic lab=diff}
C {lab_pin.sym} 400 -380 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} 1000 -120 0 0 {name=vout value="\{vout\}" savecurrent=false}
C {lab_pin.sym} 1000 -150 0 0 {name=l25 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1000 -90 0 0 {name=l26 sig_type=std_logic lab=0}
C {vsource.sym} 1000 -300 0 0 {name=vsense value="0" savecurrent=false}
C {lab_pin.sym} 1000 -330 0 0 {name=l27 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1000 -270 0 0 {name=l28 sig_type=std_logic lab=iout}
C {code_shown.sym} 80 40 0 0 {name=deck only_toplevel=true value=".option abstol=1e-16 reltol=1e-6
.param ramp = 48m
.param ramp_step = 0.1m
.csparam ramp = \{ramp\}
.csparam ramp_step = \{ramp_step\}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A DC sweep of the extracted cell restarts gmin stepping at nearly every point under the kit's
* start-up file. The ramp runs past the judged points at +-100 mV, and linearize puts both ramps
* on the same 0.5 mV input grid.
let ramp_stop = 2 * ramp
tran $&ramp_step $&ramp_stop 0 $&ramp_step
linearize
let vin = v(diff)
let iout = i(vsense)
let isupply = i(vss)
wrdata transfer.dat vin iout isupply
.endc"}
C {code_shown.sym} 80 -760 0 0 {name=tt_defaults only_toplevel=true value="* Defaults at the tt corner of signoff/antibump.limits.toml, other corners need their own
.param vdd = 3.3 vcm = 1.5 vout = 1.65 ibias = 1e-8"}
T {antibump transfer testbench} 80 -880 0 0 0.5 0.5 {}
