v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_bias.sym - symbol of the constant-gm bias and VREF buffer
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
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PD dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREF dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=XR dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=VR dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=IB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IBT1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=IBT2 dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=CB1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CB2 dir=in}
T {@symname} -55 -110 0 0 0.25 0.25 {}
T {@name} 65 -110 0 0 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}
T {PD} -55 -46 0 0 0.2 0.2 {}
T {VREF} -55 -26 0 0 0.2 0.2 {}
T {CB1} -55 14 0 0 0.2 0.2 {}
T {CB2} -55 34 0 0 0.2 0.2 {}
T {XR} 55 -66 0 1 0.2 0.2 {}
T {VR} 55 -46 0 1 0.2 0.2 {}
T {IB} 55 -6 0 1 0.2 0.2 {}
T {IBT1} 55 14 0 1 0.2 0.2 {}
T {IBT2} 55 34 0 1 0.2 0.2 {}
