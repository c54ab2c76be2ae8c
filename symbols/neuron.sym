v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* neuron is defined in netlist/neuron.spice"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout sim_pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout sim_pinnumber=2}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IIN dir=in sim_pinnumber=3}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IBIAS dir=in sim_pinnumber=4}
B 5 -102.5 17.5 -97.5 22.5 {name=ILEAK dir=in sim_pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=IREFR dir=in sim_pinnumber=6}
B 5 97.5 -2.5 102.5 2.5 {name=SPIKE dir=out sim_pinnumber=7}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {VDD} -15 -75 0 0 0.2 0.2 {}
T {VSS} -15 62 0 0 0.2 0.2 {}
T {IIN} -75 -67 0 0 0.2 0.2 {}
T {IBIAS} -75 -27 0 0 0.2 0.2 {}
T {ILEAK} -75 13 0 0 0.2 0.2 {}
T {IREFR} -75 53 0 0 0.2 0.2 {}
T {SPIKE} 75 -7 0 1 0.2 0.2 {}
