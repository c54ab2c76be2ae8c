v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* classb is defined in netlist/classb.spice"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IIN dir=in sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=in sim_pinnumber=4}
B 5 -102.5 27.5 -97.5 32.5 {name=IBIAS dir=in sim_pinnumber=5}
B 5 97.5 -2.5 102.5 2.5 {name=IOUT dir=out sim_pinnumber=6}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 85 -80 0 0 0.2 0.2 {}
T {VDD} -15 -55 0 0 0.2 0.2 {}
T {VSS} -15 42 0 0 0.2 0.2 {}
T {IIN} -75 -37 0 0 0.2 0.2 {}
T {VREF} -75 -7 0 0 0.2 0.2 {}
T {IBIAS} -75 23 0 0 0.2 0.2 {}
T {IOUT} 75 -7 0 1 0.2 0.2 {}
