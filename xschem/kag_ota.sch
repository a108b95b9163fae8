v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_ota.sch - telescopic cascode OTA used as a transconductor
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 160 -400 180 -400 {lab=PG}
N 520 -400 540 -400 {lab=PG}
N 220 -400 250 -400 {lab=VDD}
N 450 -400 480 -400 {lab=VDD}
N 160 -300 180 -300 {lab=VCP}
N 520 -300 540 -300 {lab=VCP}
N 220 -300 250 -300 {lab=VDD}
N 450 -300 480 -300 {lab=VDD}
N 160 -200 180 -200 {lab=VCN}
N 520 -200 540 -200 {lab=VCN}
N 220 -200 250 -200 {lab=VSS}
N 450 -200 480 -200 {lab=VSS}
N 160 -100 180 -100 {lab=INP}
N 520 -100 540 -100 {lab=INN}
N 220 -100 250 -100 {lab=VSS}
N 450 -100 480 -100 {lab=VSS}
N 160 0 180 0 {lab=NB}
N 520 0 540 0 {lab=NB}
N 220 0 250 0 {lab=VSS}
N 450 0 480 0 {lab=VSS}
N 220 -370 220 -350 {lab=P1}
N 220 -350 220 -330 {lab=P1}
N 480 -370 480 -350 {lab=P2}
N 480 -350 480 -330 {lab=P2}
N 220 -270 220 -250 {lab=PG}
N 220 -250 220 -230 {lab=PG}
N 480 -270 480 -250 {lab=OUT}
N 480 -250 480 -230 {lab=OUT}
N 220 -170 220 -150 {lab=N1}
N 220 -150 220 -130 {lab=N1}
N 480 -170 480 -150 {lab=N2}
N 480 -150 480 -130 {lab=N2}
N 220 -70 220 -50 {lab=S1}
N 220 -50 220 -30 {lab=S1}
N 480 -70 480 -50 {lab=S2}
N 480 -50 480 -30 {lab=S2}
N 220 -460 220 -430 {lab=VDD}
N 220 -460 480 -460 {lab=VDD}
N 480 -460 480 -430 {lab=VDD}
N 220 -50 320 -50 {lab=S1}
N 380 -50 480 -50 {lab=S2}
N 350 -80 350 -70 {lab=VSS}
N 220 30 220 60 {lab=SW}
N 220 60 350 60 {lab=SW}
N 350 60 480 60 {lab=SW}
N 480 30 480 60 {lab=SW}
N 350 60 350 80 {lab=SW}
N 290 110 310 110 {lab=EN}
N 350 140 350 170 {lab=VSS}
N 350 110 380 110 {lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M1
W=8
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 1 {name=M2
W=8
L=0.5
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=M3
W=8
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -200 0 1 {name=M4
W=8
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M5
W=16
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 1 {name=M6
W=16
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M7
W=16
L=0.35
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 1 {name=M8
W=16
L=0.35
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M9
W=4
L=1
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 1 {name=M10
W=4
L=1
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 330 110 0 0 {name=M11
W=16
L=0.15
nf=4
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
C {sky130_fd_pr/res_high_po_0p69.sym} 350 -50 1 0 {name=RD
L=3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 160 -400 0 0 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 540 -400 0 1 {name=l2 sig_type=std_logic lab=PG}
C {lab_pin.sym} 250 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 -400 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -300 0 0 {name=l5 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 540 -300 0 1 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 250 -300 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 -300 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -200 0 0 {name=l9 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 540 -200 0 1 {name=l10 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 250 -200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -100 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} 540 -100 0 1 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 250 -100 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 0 0 1 {name=l18 sig_type=std_logic lab=NB}
C {lab_pin.sym} 250 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -350 0 0 {name=l21 sig_type=std_logic lab=P1}
C {lab_pin.sym} 480 -350 0 1 {name=l22 sig_type=std_logic lab=P2}
C {lab_pin.sym} 220 -250 0 0 {name=l23 sig_type=std_logic lab=PG}
C {lab_pin.sym} 480 -250 0 1 {name=l24 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 -150 0 0 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 -150 0 1 {name=l26 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 -460 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 350 -80 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -50 0 0 {name=l29 sig_type=std_logic lab=S1}
C {lab_pin.sym} 480 -50 0 1 {name=l30 sig_type=std_logic lab=S2}
C {lab_pin.sym} 220 60 0 0 {name=l31 sig_type=std_logic lab=SW}
C {lab_pin.sym} 290 110 0 0 {name=l32 sig_type=std_logic lab=EN}
C {lab_pin.sym} 350 170 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 110 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {iopin.sym} -100 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -400 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -360 0 0 {name=p3 lab=INP}
C {ipin.sym} -100 -320 0 0 {name=p4 lab=INN}
C {opin.sym} -100 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -100 -240 0 0 {name=p6 lab=VCN}
C {ipin.sym} -100 -200 0 0 {name=p7 lab=VCP}
C {ipin.sym} -100 -160 0 0 {name=p8 lab=NB}
C {ipin.sym} -100 -120 0 0 {name=p9 lab=EN}
