v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_ddcc.sch - differential difference amplifier with unity feedback
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -630 220 -650 {lab=VDD}
N 220 -570 220 -550 {lab=PDB}
N 180 -600 160 -600 {lab=PD}
N 220 -600 250 -600 {lab=VDD}
N 440 -630 440 -650 {lab=PDB}
N 440 -570 440 -550 {lab=VSS}
N 400 -600 380 -600 {lab=PD}
N 440 -600 470 -600 {lab=VSS}
N 660 -630 660 -650 {lab=IB}
N 660 -570 660 -550 {lab=NC}
N 620 -600 600 -600 {lab=PDB}
N 660 -600 690 -600 {lab=VSS}
N 880 -630 880 -650 {lab=NB}
N 880 -570 880 -550 {lab=VSS}
N 840 -600 820 -600 {lab=PD}
N 880 -600 910 -600 {lab=VSS}
N 1100 -630 1100 -650 {lab=NB}
N 1100 -570 1100 -550 {lab=NK}
N 1060 -600 1040 -600 {lab=NC}
N 1100 -600 1130 -600 {lab=VSS}
N 1320 -630 1320 -650 {lab=NK}
N 1320 -570 1320 -550 {lab=VSS}
N 1280 -600 1260 -600 {lab=NB}
N 1320 -600 1350 -600 {lab=VSS}
N 1540 -630 1540 -650 {lab=SA}
N 1540 -570 1540 -550 {lab=TA}
N 1500 -600 1480 -600 {lab=NC}
N 1540 -600 1570 -600 {lab=VSS}
N 220 -430 220 -450 {lab=TA}
N 220 -370 220 -350 {lab=VSS}
N 180 -400 160 -400 {lab=NB}
N 220 -400 250 -400 {lab=VSS}
N 440 -430 440 -450 {lab=SB}
N 440 -370 440 -350 {lab=TB}
N 400 -400 380 -400 {lab=NC}
N 440 -400 470 -400 {lab=VSS}
N 660 -430 660 -450 {lab=TB}
N 660 -370 660 -350 {lab=VSS}
N 620 -400 600 -400 {lab=NB}
N 660 -400 690 -400 {lab=VSS}
N 880 -430 880 -450 {lab=D2}
N 880 -370 880 -350 {lab=SA}
N 840 -400 820 -400 {lab=V1}
N 880 -400 910 -400 {lab=SA}
N 1100 -430 1100 -450 {lab=D1}
N 1100 -370 1100 -350 {lab=SA}
N 1060 -400 1040 -400 {lab=FB}
N 1100 -400 1130 -400 {lab=SA}
N 1320 -430 1320 -450 {lab=D2}
N 1320 -370 1320 -350 {lab=SB}
N 1280 -400 1260 -400 {lab=V3}
N 1320 -400 1350 -400 {lab=SB}
N 1540 -430 1540 -450 {lab=D1}
N 1540 -370 1540 -350 {lab=SB}
N 1500 -400 1480 -400 {lab=V2}
N 1540 -400 1570 -400 {lab=SB}
N 220 -230 220 -250 {lab=PS}
N 220 -170 220 -150 {lab=D1}
N 180 -200 160 -200 {lab=D1}
N 220 -200 250 -200 {lab=VDD}
N 440 -230 440 -250 {lab=PS}
N 440 -170 440 -150 {lab=D2}
N 400 -200 380 -200 {lab=D1}
N 440 -200 470 -200 {lab=VDD}
N 660 -230 660 -250 {lab=VDD}
N 660 -170 660 -150 {lab=PS}
N 620 -200 600 -200 {lab=PD}
N 660 -200 690 -200 {lab=VDD}
N 880 -230 880 -250 {lab=PS2}
N 880 -170 880 -150 {lab=OUT}
N 840 -200 820 -200 {lab=D2}
N 880 -200 910 -200 {lab=VDD}
N 1100 -230 1100 -250 {lab=VDD}
N 1100 -170 1100 -150 {lab=PS2}
N 1060 -200 1040 -200 {lab=PD}
N 1100 -200 1130 -200 {lab=VDD}
N 1320 -230 1320 -250 {lab=OUT}
N 1320 -170 1320 -150 {lab=T6}
N 1280 -200 1260 -200 {lab=NC}
N 1320 -200 1350 -200 {lab=VSS}
N 1540 -230 1540 -250 {lab=T6}
N 1540 -170 1540 -150 {lab=VSS}
N 1500 -200 1480 -200 {lab=NB}
N 1540 -200 1570 -200 {lab=VSS}
N 200 -30 200 -50 {lab=D2}
N 200 30 200 50 {lab=CZ}
N 420 -30 420 -50 {lab=CZ}
N 420 30 420 50 {lab=OUT}
N 400 0 380 0 {lab=VSS}
N 880 170 880 150 {lab=NC}
N 880 230 880 250 {lab=VSS}
N 840 200 820 200 {lab=PD}
N 880 200 910 200 {lab=VSS}
N 420 170 420 150 {lab=NB}
N 420 230 420 250 {lab=NC}
N 400 200 380 200 {lab=VSS}
N 200 170 200 150 {lab=V3}
N 200 230 200 250 {lab=D1}
C {lab_pin.sym} 220 -650 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -550 0 1 {name=l2 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 160 -600 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 250 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MI1
W=1
L=0.35
nf=1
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
C {lab_pin.sym} 440 -650 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 440 -550 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -600 0 0 {name=l7 sig_type=std_logic lab=PD}
C {lab_pin.sym} 470 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -600 0 0 {name=MI2
W=1
L=0.15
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
C {lab_pin.sym} 660 -650 0 1 {name=l9 sig_type=std_logic lab=IB}
C {lab_pin.sym} 660 -550 0 1 {name=l10 sig_type=std_logic lab=NC}
C {lab_pin.sym} 600 -600 0 0 {name=l11 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 690 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -600 0 0 {name=MSB
W=10
L=0.15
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
C {lab_pin.sym} 880 -650 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 -550 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 910 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -600 0 0 {name=MNC
W=1
L=0.5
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
C {lab_pin.sym} 1100 -650 0 1 {name=l17 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 -550 0 1 {name=l18 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1040 -600 0 0 {name=l19 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1130 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -600 0 0 {name=MNC2
W=16
L=2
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
C {lab_pin.sym} 1320 -650 0 1 {name=l21 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1320 -550 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -600 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1350 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -600 0 0 {name=MNB
W=16
L=2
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
C {lab_pin.sym} 1540 -650 0 1 {name=l25 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1540 -550 0 1 {name=l26 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1480 -600 0 0 {name=l27 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1570 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -600 0 0 {name=MCA
W=96
L=2
nf=24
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
C {lab_pin.sym} 220 -450 0 1 {name=l29 sig_type=std_logic lab=TA}
C {lab_pin.sym} 220 -350 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -400 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 250 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=MTA
W=96
L=2
nf=24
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
C {lab_pin.sym} 440 -450 0 1 {name=l33 sig_type=std_logic lab=SB}
C {lab_pin.sym} 440 -350 0 1 {name=l34 sig_type=std_logic lab=TB}
C {lab_pin.sym} 380 -400 0 0 {name=l35 sig_type=std_logic lab=NC}
C {lab_pin.sym} 470 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -400 0 0 {name=MCB
W=96
L=2
nf=24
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
C {lab_pin.sym} 660 -450 0 1 {name=l37 sig_type=std_logic lab=TB}
C {lab_pin.sym} 660 -350 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -400 0 0 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 690 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -400 0 0 {name=MTB
W=96
L=2
nf=24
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
C {lab_pin.sym} 880 -450 0 1 {name=l41 sig_type=std_logic lab=D2}
C {lab_pin.sym} 880 -350 0 1 {name=l42 sig_type=std_logic lab=SA}
C {lab_pin.sym} 820 -400 0 0 {name=l43 sig_type=std_logic lab=V1}
C {lab_pin.sym} 910 -400 0 1 {name=l44 sig_type=std_logic lab=SA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -400 0 0 {name=M1
W=40
L=0.5
nf=10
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
C {lab_pin.sym} 1100 -450 0 1 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1100 -350 0 1 {name=l46 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1040 -400 0 0 {name=l47 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1130 -400 0 1 {name=l48 sig_type=std_logic lab=SA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -400 0 0 {name=M2
W=40
L=0.5
nf=10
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
C {lab_pin.sym} 1320 -450 0 1 {name=l49 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1320 -350 0 1 {name=l50 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1260 -400 0 0 {name=l51 sig_type=std_logic lab=V3}
C {lab_pin.sym} 1350 -400 0 1 {name=l52 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -400 0 0 {name=M3
W=40
L=0.5
nf=10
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
C {lab_pin.sym} 1540 -450 0 1 {name=l53 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1540 -350 0 1 {name=l54 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1480 -400 0 0 {name=l55 sig_type=std_logic lab=V2}
C {lab_pin.sym} 1570 -400 0 1 {name=l56 sig_type=std_logic lab=SB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -400 0 0 {name=M4
W=40
L=0.5
nf=10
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
C {lab_pin.sym} 220 -250 0 1 {name=l57 sig_type=std_logic lab=PS}
C {lab_pin.sym} 220 -150 0 1 {name=l58 sig_type=std_logic lab=D1}
C {lab_pin.sym} 160 -200 0 0 {name=l59 sig_type=std_logic lab=D1}
C {lab_pin.sym} 250 -200 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP1
W=8
L=0.35
nf=2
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
C {lab_pin.sym} 440 -250 0 1 {name=l61 sig_type=std_logic lab=PS}
C {lab_pin.sym} 440 -150 0 1 {name=l62 sig_type=std_logic lab=D2}
C {lab_pin.sym} 380 -200 0 0 {name=l63 sig_type=std_logic lab=D1}
C {lab_pin.sym} 470 -200 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 0 {name=MP2
W=8
L=0.35
nf=2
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
C {lab_pin.sym} 660 -250 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -150 0 1 {name=l66 sig_type=std_logic lab=PS}
C {lab_pin.sym} 600 -200 0 0 {name=l67 sig_type=std_logic lab=PD}
C {lab_pin.sym} 690 -200 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -200 0 0 {name=MS1
W=20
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
C {lab_pin.sym} 880 -250 0 1 {name=l69 sig_type=std_logic lab=PS2}
C {lab_pin.sym} 880 -150 0 1 {name=l70 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 -200 0 0 {name=l71 sig_type=std_logic lab=D2}
C {lab_pin.sym} 910 -200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 0 0 {name=MP5
W=26.4
L=0.35
nf=6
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
C {lab_pin.sym} 1100 -250 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -150 0 1 {name=l74 sig_type=std_logic lab=PS2}
C {lab_pin.sym} 1040 -200 0 0 {name=l75 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1130 -200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=MS2
W=60
L=0.35
nf=12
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
C {lab_pin.sym} 1320 -250 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1320 -150 0 1 {name=l78 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1260 -200 0 0 {name=l79 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1350 -200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=MN7
W=320
L=2
nf=80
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
C {lab_pin.sym} 1540 -250 0 1 {name=l81 sig_type=std_logic lab=T6}
C {lab_pin.sym} 1540 -150 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 -200 0 0 {name=l83 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1570 -200 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -200 0 0 {name=MN6
W=320
L=2
nf=80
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
C {lab_pin.sym} 200 -50 0 1 {name=l85 sig_type=std_logic lab=D2}
C {lab_pin.sym} 200 50 0 1 {name=l86 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l87 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 420 50 0 1 {name=l88 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 0 0 0 {name=RC
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 150 0 1 {name=l101 sig_type=std_logic lab=NC}
C {lab_pin.sym} 880 250 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l103 sig_type=std_logic lab=PD}
C {lab_pin.sym} 910 200 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 200 0 0 {name=MNC3
W=1
L=0.5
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
C {lab_pin.sym} 420 150 0 1 {name=l105 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 250 0 1 {name=l106 sig_type=std_logic lab=NC}
C {lab_pin.sym} 380 200 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 200 0 0 {name=RB
L=36
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 150 0 1 {name=l108 sig_type=std_logic lab=V3}
C {lab_pin.sym} 200 250 0 1 {name=l109 sig_type=std_logic lab=D1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CF model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
C {iopin.sym} -100 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -560 0 0 {name=p3 lab=V1}
C {ipin.sym} -100 -520 0 0 {name=p4 lab=V2}
C {ipin.sym} -100 -480 0 0 {name=p5 lab=V3}
C {opin.sym} -100 -440 0 0 {name=p6 lab=OUT}
C {ipin.sym} -100 -400 0 0 {name=p7 lab=FB}
C {ipin.sym} -100 -360 0 0 {name=p8 lab=IB}
C {ipin.sym} -100 -320 0 0 {name=p9 lab=PD}
