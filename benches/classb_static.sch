v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {symbols/classb.sym} 740 -300 0 0 {name=xdut}
N 740 -380 740 -420 {lab=vdd}
C {lab_pin.sym} 740 -420 3 0 {name=l1 sig_type=std_logic lab=vdd}
N 740 -220 740 -180 {lab=vss}
C {lab_pin.sym} 740 -180 1 0 {name=l2 sig_type=std_logic lab=vss}
N 640 -330 600 -330 {lab=iin}
C {lab_pin.sym} 600 -330 0 0 {name=l3 sig_type=std_logic lab=iin}
N 640 -300 600 -300 {lab=vref}
C {lab_pin.sym} 600 -300 0 0 {name=l4 sig_type=std_logic lab=vref}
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
C {vsource.sym} 440 -120 0 0 {name=vref value="\{vref\}" savecurrent=false}
C {lab_pin.sym} 440 -150 0 0 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 440 -90 0 0 {name=l14 sig_type=std_logic lab=0}
C {isource.sym} 80 -400 0 0 {name=iin value="dc -1n pwl(0 -1n 1m -1n 1.01m 0 100m 0 100.01m -10n 130m -10n 130.01m -1n 140m -1n 140.01m -100p 150m -100p 150.01m 100p 190m 100p 190.01m 1n 200m 1n 200.01m 10n 210m 10n)"}
C {lab_pin.sym} 80 -430 0 0 {name=l15 sig_type=std_logic lab=0}
C {lab_pin.sym} 80 -370 0 0 {name=l16 sig_type=std_logic lab=drive}
C {vsource.sym} 200 -400 0 0 {name=vdrive value="0" savecurrent=false}
C {lab_pin.sym} 200 -430 0 0 {name=l17 sig_type=std_logic lab=drive}
C {lab_pin.sym} 200 -370 0 0 {name=l18 sig_type=std_logic lab=iin}
C {capa.sym} 320 -400 0 0 {name=cin value=200f format="@name @pinlist @value"}
C {lab_pin.sym} 320 -430 0 0 {name=l19 sig_type=std_logic lab=iin}
C {lab_pin.sym} 320 -370 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 1000 -120 0 0 {name=vout value="\{vout\}" savecurrent=false}
C {lab_pin.sym} 1000 -150 0 0 {name=l21 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1000 -90 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} 1000 -300 0 0 {name=vsense value="0" savecurrent=false}
C {lab_pin.sym} 1000 -330 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1000 -270 0 0 {name=l24 sig_type=std_logic lab=iout}
C {code_shown.sym} 80 40 0 0 {name=deck only_toplevel=true value=".csparam mismatch = \{MC_MM_SWITCH\}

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
.endc"}
C {code_shown.sym} 80 -760 0 0 {name=tt_defaults only_toplevel=true value="* Defaults at the tt corner of signoff/classb.limits.toml, other corners need their own
.param vdd = 3.3 vref = 1.65 vout = 1.65 ibias = 1e-9"}
T {class-B mirror static testbench} 80 -880 0 0 0.5 0.5 {}
