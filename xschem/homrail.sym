v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1 netlist=homrail.spice"
spice_sym_def=".include @netlist"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 140 120 140 {}
L 4 -120 -120 -120 140 {}
L 4 120 -120 120 140 {}
L 7 -40 -140 -40 -120 {}
L 7 40 -140 40 -120 {}
L 7 0 140 0 160 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 -80 140 -80 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
L 4 120 80 140 80 {}
L 4 120 100 140 100 {}
L 4 120 120 140 120 {}
B 5 -42.5 -142.5 -37.5 -137.5 {name=VDD dir=inout}
B 5 37.5 -142.5 42.5 -137.5 {name=VDDL dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=INP dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=INN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IBIAS dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TM dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=OUT dir=out}
B 5 -142.5 77.5 -137.5 82.5 {name=CLK dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=RST_N dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=MEAS dir=in}
B 5 137.5 77.5 142.5 82.5 {name=COUNT[0:11] dir=out}
B 5 137.5 97.5 142.5 102.5 {name=OVF dir=out}
B 5 137.5 117.5 142.5 122.5 {name=DONE dir=out}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 125 -142 0 0 0.2 0.2 {}
T {VDD} -40 -116 0 0 0.2 0.2 {hcenter=true}
T {VDDL} 40 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 122 0 0 0.2 0.2 {hcenter=true}
T {INP} -115 -86 0 0 0.2 0.2 {}
T {INN} -115 -66 0 0 0.2 0.2 {}
T {IBIAS} -115 -26 0 0 0.2 0.2 {}
T {EN} -115 14 0 0 0.2 0.2 {}
T {TM} -115 34 0 0 0.2 0.2 {}
T {OUT} 115 -86 0 1 0.2 0.2 {}
T {CLK} -115 74 0 0 0.2 0.2 {}
T {RST_N} -115 94 0 0 0.2 0.2 {}
T {MEAS} -115 114 0 0 0.2 0.2 {}
T {COUNT[0:11]} 115 74 0 1 0.2 0.2 {}
T {OVF} 115 94 0 1 0.2 0.2 {}
T {DONE} 115 114 0 1 0.2 0.2 {}
