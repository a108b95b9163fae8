v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_eota.sym - symbol of the tunable grounded resistor
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=X dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=XR dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VC dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PD dir=in}
T {@symname} -55 -90 0 0 0.25 0.25 {}
T {@name} 65 -90 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.2 0.2 {}
T {VSS} 5 42 0 0 0.2 0.2 {}
T {X} 55 -26 0 1 0.2 0.2 {}
T {XR} 55 14 0 1 0.2 0.2 {}
T {VC} -55 -26 0 0 0.2 0.2 {}
T {PD} -55 14 0 0 0.2 0.2 {}
