v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path sesvat.sym]]/../netlist/sesvat.spice])"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 120 -100 120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 60 140 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=en dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vc dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ibias dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=rf_in dir=inout}
B 5 137.5 57.5 142.5 62.5 {name=rf_out dir=inout}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {en} -115 -68 0 0 0.2 0.2 {}
T {vc} -115 -28 0 0 0.2 0.2 {}
T {ibias} -115 12 0 0 0.2 0.2 {}
T {rf_in} -115 52 0 0 0.2 0.2 {}
T {rf_out} 115 52 0 1 0.2 0.2 {}
