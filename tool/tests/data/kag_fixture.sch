v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fixture for the attribute writer: braces \{ \} stay escaped} 40 -420 0 0 0.3 0.3 {}
N 200 -170 200 -130 {lab=OUT}
N 200 -290 200 -230 {lab=OUT}
N 200 -60 200 -20 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -100 0 0 {name=M1
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -260 0 0 {name=M2
L=0.35
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 -200 0 0 {name=R1
L=12.5
model=res_high_po_0p69
spiceprefix=X
mult=1
note="rconv, \\"half\\" tap"}
C {devices/lab_pin.sym} 160 -100 0 0 {name=p1 lab=IN}
C {devices/lab_pin.sym} 160 -260 0 0 {name=p2 lab=VB}
C {devices/lab_pin.sym} 200 -150 0 1 {name=p3 lab=OUT}
C {devices/lab_pin.sym} 200 -20 0 1 {name=p4 lab=VSS}
C {devices/lab_pin.sym} 200 -100 0 1 {name=p5 lab=VSS}
C {devices/lab_pin.sym} 200 -260 0 1 {name=p6 lab=VDD}
C {devices/lab_pin.sym} 200 -290 0 1 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 380 -230 0 1 {name=p8 lab=OUT}
C {devices/lab_pin.sym} 380 -170 0 1 {name=p9 lab=VSS}
C {devices/lab_pin.sym} 360 -200 0 0 {name=p10 lab=VSS}
