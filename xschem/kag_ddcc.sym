v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_ddcc.sym - symbol of the differential difference amplifier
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
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 60 0 80 0 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=V1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=V2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=V3 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=FB dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=IB dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PD dir=in}
T {@symname} -55 -110 0 0 0.25 0.25 {}
T {@name} 65 -110 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
T {V1} -55 -66 0 0 0.2 0.2 {}
T {V2} -55 -46 0 0 0.2 0.2 {}
T {V3} -55 -26 0 0 0.2 0.2 {}
T {FB} -55 -6 0 0 0.2 0.2 {}
T {IB} -55 14 0 0 0.2 0.2 {}
T {PD} -55 34 0 0 0.2 0.2 {}
