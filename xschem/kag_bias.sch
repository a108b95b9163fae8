v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_bias.sch - constant-gm and flat references with the VREF buffers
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
N 660 -630 660 -650 {lab=VDD}
N 660 -570 660 -550 {lab=VDP}
N 620 -600 600 -600 {lab=PD}
N 660 -600 690 -600 {lab=VDD}
N 880 -630 880 -650 {lab=NB}
N 880 -570 880 -550 {lab=VSS}
N 840 -600 820 -600 {lab=NB}
N 880 -600 910 -600 {lab=VSS}
N 1100 -630 1100 -650 {lab=NP}
N 1100 -570 1100 -550 {lab=RS}
N 1060 -600 1040 -600 {lab=NB}
N 1100 -600 1130 -600 {lab=VSS}
N 1320 -630 1320 -650 {lab=NP}
N 1320 -570 1320 -550 {lab=RS}
N 1280 -600 1260 -600 {lab=NB}
N 1320 -600 1350 -600 {lab=VSS}
N 1540 -630 1540 -650 {lab=NP}
N 1540 -570 1540 -550 {lab=RS}
N 1500 -600 1480 -600 {lab=NB}
N 1540 -600 1570 -600 {lab=VSS}
N 1760 -630 1760 -650 {lab=NP}
N 1760 -570 1760 -550 {lab=RS}
N 1720 -600 1700 -600 {lab=NB}
N 1760 -600 1790 -600 {lab=VSS}
N 200 -430 200 -450 {lab=RS}
N 200 -370 200 -350 {lab=VSS}
N 180 -400 160 -400 {lab=VSS}
N 440 -430 440 -450 {lab=VDP}
N 440 -370 440 -350 {lab=NB}
N 400 -400 380 -400 {lab=NP}
N 440 -400 470 -400 {lab=VDD}
N 660 -430 660 -450 {lab=VDP}
N 660 -370 660 -350 {lab=NP}
N 620 -400 600 -400 {lab=NP}
N 660 -400 690 -400 {lab=VDD}
N 880 -430 880 -450 {lab=VDD}
N 880 -370 880 -350 {lab=SU}
N 840 -400 820 -400 {lab=PD}
N 880 -400 910 -400 {lab=VDD}
N 1100 -430 1100 -450 {lab=SU}
N 1100 -370 1100 -350 {lab=VSS}
N 1060 -400 1040 -400 {lab=NB}
N 1100 -400 1130 -400 {lab=VSS}
N 1320 -430 1320 -450 {lab=SU}
N 1320 -370 1320 -350 {lab=VSS}
N 1280 -400 1260 -400 {lab=PD}
N 1320 -400 1350 -400 {lab=VSS}
N 1540 -430 1540 -450 {lab=NP}
N 1540 -370 1540 -350 {lab=NB}
N 1500 -400 1480 -400 {lab=SU}
N 1540 -400 1570 -400 {lab=VSS}
N 1760 -430 1760 -450 {lab=VDD}
N 1760 -370 1760 -350 {lab=NP}
N 1720 -400 1700 -400 {lab=PDB}
N 1760 -400 1790 -400 {lab=VDD}
N 220 -230 220 -250 {lab=NB}
N 220 -170 220 -150 {lab=VSS}
N 180 -200 160 -200 {lab=PD}
N 220 -200 250 -200 {lab=VSS}
N 440 -230 440 -250 {lab=VDP}
N 440 -170 440 -150 {lab=IB}
N 400 -200 380 -200 {lab=NP}
N 440 -200 470 -200 {lab=VDD}
N 660 -230 660 -250 {lab=VDP}
N 660 -170 660 -150 {lab=IBT1}
N 620 -200 600 -200 {lab=NP}
N 660 -200 690 -200 {lab=VDD}
N 880 -230 880 -250 {lab=VDP}
N 880 -170 880 -150 {lab=IBT2}
N 840 -200 820 -200 {lab=NP}
N 880 -200 910 -200 {lab=VDD}
N 1100 -230 1100 -250 {lab=VDP}
N 1100 -170 1100 -150 {lab=FA}
N 1060 -200 1040 -200 {lab=NP}
N 1100 -200 1130 -200 {lab=VDD}
N 1320 -230 1320 -250 {lab=FA}
N 1320 -170 1320 -150 {lab=VSS}
N 1280 -200 1260 -200 {lab=FB}
N 1320 -200 1350 -200 {lab=VSS}
N 1540 -230 1540 -250 {lab=NF}
N 1540 -170 1540 -150 {lab=NF2}
N 1500 -200 1480 -200 {lab=PDB}
N 1540 -200 1570 -200 {lab=VSS}
N 1760 -230 1760 -250 {lab=NF2}
N 1760 -170 1760 -150 {lab=FB}
N 1720 -200 1700 -200 {lab=FA}
N 1760 -200 1790 -200 {lab=VSS}
N 200 -30 200 -50 {lab=FB}
N 200 30 200 50 {lab=VSS}
N 180 0 160 0 {lab=VSS}
N 440 -30 440 -50 {lab=VDP}
N 440 30 440 50 {lab=NF}
N 400 0 380 0 {lab=NF}
N 440 0 470 0 {lab=VDD}
N 660 -30 660 -50 {lab=VDP}
N 660 30 660 50 {lab=NFN}
N 620 0 600 0 {lab=NF}
N 660 0 690 0 {lab=VDD}
N 880 -30 880 -50 {lab=NFN}
N 880 30 880 50 {lab=VSS}
N 840 0 820 0 {lab=NFN}
N 880 0 910 0 {lab=VSS}
N 1100 -30 1100 -50 {lab=VDD}
N 1100 30 1100 50 {lab=NF}
N 1060 0 1040 0 {lab=PDB}
N 1100 0 1130 0 {lab=VDD}
N 1320 -30 1320 -50 {lab=FA}
N 1320 30 1320 50 {lab=VSS}
N 1280 0 1260 0 {lab=PD}
N 1320 0 1350 0 {lab=VSS}
N 1540 -30 1540 -50 {lab=NFN}
N 1540 30 1540 50 {lab=VSS}
N 1500 0 1480 0 {lab=PD}
N 1540 0 1570 0 {lab=VSS}
N 1760 -30 1760 -50 {lab=CB1}
N 1760 30 1760 50 {lab=CD1}
N 1720 0 1700 0 {lab=PDB}
N 1760 0 1790 0 {lab=VSS}
N 220 170 220 150 {lab=CD1}
N 220 230 220 250 {lab=VSS}
N 180 200 160 200 {lab=NFN}
N 220 200 250 200 {lab=VSS}
N 440 170 440 150 {lab=CD1}
N 440 230 440 250 {lab=VSS}
N 400 200 380 200 {lab=PD}
N 440 200 470 200 {lab=VSS}
N 660 170 660 150 {lab=CB2}
N 660 230 660 250 {lab=CD2}
N 620 200 600 200 {lab=PDB}
N 660 200 690 200 {lab=VSS}
N 880 170 880 150 {lab=CD2}
N 880 230 880 250 {lab=VSS}
N 840 200 820 200 {lab=NFN}
N 880 200 910 200 {lab=VSS}
N 1100 170 1100 150 {lab=CD2}
N 1100 230 1100 250 {lab=VSS}
N 1060 200 1040 200 {lab=PD}
N 1100 200 1130 200 {lab=VSS}
N 1320 170 1320 150 {lab=VDP}
N 1320 230 1320 250 {lab=NK}
N 1280 200 1260 200 {lab=NF}
N 1320 200 1350 200 {lab=VDD}
N 1540 170 1540 150 {lab=NK}
N 1540 230 1540 250 {lab=VSS}
N 1500 200 1480 200 {lab=NK}
N 1540 200 1570 200 {lab=VSS}
N 1760 170 1760 150 {lab=VSS}
N 1760 230 1760 250 {lab=VSS}
N 1720 200 1700 200 {lab=NK}
N 1760 200 1790 200 {lab=VSS}
N 220 370 220 350 {lab=NK}
N 220 430 220 450 {lab=VSS}
N 180 400 160 400 {lab=PD}
N 220 400 250 400 {lab=VSS}
N 440 370 440 350 {lab=D1X}
N 440 430 440 450 {lab=S1X}
N 400 400 380 400 {lab=XR}
N 440 400 470 400 {lab=VSS}
N 660 370 660 350 {lab=D2X}
N 660 430 660 450 {lab=S2X}
N 620 400 600 400 {lab=VREF}
N 660 400 690 400 {lab=VSS}
N 860 370 860 350 {lab=S1X}
N 860 430 860 450 {lab=S2X}
N 840 400 820 400 {lab=VSS}
N 1100 370 1100 350 {lab=S1X}
N 1100 430 1100 450 {lab=VSS}
N 1060 400 1040 400 {lab=NFN}
N 1100 400 1130 400 {lab=VSS}
N 1320 370 1320 350 {lab=S2X}
N 1320 430 1320 450 {lab=VSS}
N 1280 400 1260 400 {lab=NFN}
N 1320 400 1350 400 {lab=VSS}
N 1540 370 1540 350 {lab=VDP}
N 1540 430 1540 450 {lab=D1X}
N 1500 400 1480 400 {lab=D1X}
N 1540 400 1570 400 {lab=VDD}
N 1760 370 1760 350 {lab=VDP}
N 1760 430 1760 450 {lab=D2X}
N 1720 400 1700 400 {lab=D1X}
N 1760 400 1790 400 {lab=VDD}
N 220 570 220 550 {lab=VDP}
N 220 630 220 650 {lab=XR}
N 180 600 160 600 {lab=D2X}
N 220 600 250 600 {lab=VDD}
N 440 570 440 550 {lab=XR}
N 440 630 440 650 {lab=VSS}
N 400 600 380 600 {lab=NK}
N 440 600 470 600 {lab=VSS}
N 660 570 660 550 {lab=XR}
N 660 630 660 650 {lab=VSS}
N 620 600 600 600 {lab=NK}
N 660 600 690 600 {lab=VSS}
N 860 570 860 550 {lab=D2X}
N 860 630 860 650 {lab=ZX}
N 1080 570 1080 550 {lab=ZX}
N 1080 630 1080 650 {lab=XR}
N 1060 600 1040 600 {lab=VSS}
N 1320 570 1320 550 {lab=VSS}
N 1320 630 1320 650 {lab=VSS}
N 1280 600 1260 600 {lab=XR}
N 1320 600 1350 600 {lab=VSS}
N 1540 570 1540 550 {lab=XR}
N 1540 630 1540 650 {lab=VREF}
N 1500 600 1480 600 {lab=PD}
N 1540 600 1570 600 {lab=VSS}
N 1760 570 1760 550 {lab=VREF}
N 1760 630 1760 650 {lab=XR}
N 1720 600 1700 600 {lab=PDB}
N 1760 600 1790 600 {lab=VDD}
N 220 770 220 750 {lab=VDD}
N 220 830 220 850 {lab=D2X}
N 180 800 160 800 {lab=PDB}
N 220 800 250 800 {lab=VDD}
N 440 770 440 750 {lab=D1V}
N 440 830 440 850 {lab=S1V}
N 400 800 380 800 {lab=VR}
N 440 800 470 800 {lab=VSS}
N 660 770 660 750 {lab=D2V}
N 660 830 660 850 {lab=S2V}
N 620 800 600 800 {lab=VREF}
N 660 800 690 800 {lab=VSS}
N 860 770 860 750 {lab=S1V}
N 860 830 860 850 {lab=S2V}
N 840 800 820 800 {lab=VSS}
N 1100 770 1100 750 {lab=S1V}
N 1100 830 1100 850 {lab=VSS}
N 1060 800 1040 800 {lab=NFN}
N 1100 800 1130 800 {lab=VSS}
N 1320 770 1320 750 {lab=S2V}
N 1320 830 1320 850 {lab=VSS}
N 1280 800 1260 800 {lab=NFN}
N 1320 800 1350 800 {lab=VSS}
N 1540 770 1540 750 {lab=VDP}
N 1540 830 1540 850 {lab=D1V}
N 1500 800 1480 800 {lab=D1V}
N 1540 800 1570 800 {lab=VDD}
N 1760 770 1760 750 {lab=VDP}
N 1760 830 1760 850 {lab=D2V}
N 1720 800 1700 800 {lab=D1V}
N 1760 800 1790 800 {lab=VDD}
N 220 970 220 950 {lab=VDP}
N 220 1030 220 1050 {lab=VR}
N 180 1000 160 1000 {lab=D2V}
N 220 1000 250 1000 {lab=VDD}
N 440 970 440 950 {lab=VR}
N 440 1030 440 1050 {lab=VSS}
N 400 1000 380 1000 {lab=NK}
N 440 1000 470 1000 {lab=VSS}
N 660 970 660 950 {lab=VR}
N 660 1030 660 1050 {lab=VSS}
N 620 1000 600 1000 {lab=NK}
N 660 1000 690 1000 {lab=VSS}
N 860 970 860 950 {lab=D2V}
N 860 1030 860 1050 {lab=ZV}
N 1080 970 1080 950 {lab=ZV}
N 1080 1030 1080 1050 {lab=VR}
N 1060 1000 1040 1000 {lab=VSS}
N 1320 970 1320 950 {lab=VSS}
N 1320 1030 1320 1050 {lab=VSS}
N 1280 1000 1260 1000 {lab=VR}
N 1320 1000 1350 1000 {lab=VSS}
N 1540 970 1540 950 {lab=VR}
N 1540 1030 1540 1050 {lab=VREF}
N 1500 1000 1480 1000 {lab=PD}
N 1540 1000 1570 1000 {lab=VSS}
N 1760 970 1760 950 {lab=VREF}
N 1760 1030 1760 1050 {lab=VR}
N 1720 1000 1700 1000 {lab=PDB}
N 1760 1000 1790 1000 {lab=VDD}
N 220 1170 220 1150 {lab=VDD}
N 220 1230 220 1250 {lab=D2V}
N 180 1200 160 1200 {lab=PDB}
N 220 1200 250 1200 {lab=VDD}
C {lab_pin.sym} 220 -650 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -550 0 1 {name=l2 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 160 -600 0 0 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 250 -600 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=MIP
W=1
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -600 0 0 {name=MIN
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
C {lab_pin.sym} 660 -650 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -550 0 1 {name=l10 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 600 -600 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 690 -600 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -600 0 0 {name=MH
W=12
L=0.5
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
C {lab_pin.sym} 880 -650 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 880 -550 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 910 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -600 0 0 {name=MN1
W=8
L=2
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
C {lab_pin.sym} 1100 -650 0 1 {name=l17 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1100 -550 0 1 {name=l18 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1040 -600 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1130 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -600 0 0 {name=MN2A
W=8
L=2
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
C {lab_pin.sym} 1320 -650 0 1 {name=l21 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1320 -550 0 1 {name=l22 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1260 -600 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1350 -600 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -600 0 0 {name=MN2B
W=8
L=2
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
C {lab_pin.sym} 1540 -650 0 1 {name=l25 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1540 -550 0 1 {name=l26 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1480 -600 0 0 {name=l27 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1570 -600 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -600 0 0 {name=MN2C
W=8
L=2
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
C {lab_pin.sym} 1760 -650 0 1 {name=l29 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1760 -550 0 1 {name=l30 sig_type=std_logic lab=RS}
C {lab_pin.sym} 1700 -600 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1790 -600 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -600 0 0 {name=MN2D
W=8
L=2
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
C {lab_pin.sym} 200 -450 0 1 {name=l33 sig_type=std_logic lab=RS}
C {lab_pin.sym} 200 -350 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -400 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 -400 0 0 {name=RB
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 -450 0 1 {name=l36 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 440 -350 0 1 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 -400 0 0 {name=l38 sig_type=std_logic lab=NP}
C {lab_pin.sym} 470 -400 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -400 0 0 {name=MP1
W=8
L=1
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
C {lab_pin.sym} 660 -450 0 1 {name=l40 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 660 -350 0 1 {name=l41 sig_type=std_logic lab=NP}
C {lab_pin.sym} 600 -400 0 0 {name=l42 sig_type=std_logic lab=NP}
C {lab_pin.sym} 690 -400 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -400 0 0 {name=MP2
W=8
L=1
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
C {lab_pin.sym} 880 -450 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -350 0 1 {name=l45 sig_type=std_logic lab=SU}
C {lab_pin.sym} 820 -400 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 910 -400 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -400 0 0 {name=MSP
W=1
L=4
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
C {lab_pin.sym} 1100 -450 0 1 {name=l48 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1100 -350 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -400 0 0 {name=l50 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1130 -400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -400 0 0 {name=MSN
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
C {lab_pin.sym} 1320 -450 0 1 {name=l52 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1320 -350 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -400 0 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1350 -400 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -400 0 0 {name=MSC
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
C {lab_pin.sym} 1540 -450 0 1 {name=l56 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1540 -350 0 1 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1480 -400 0 0 {name=l58 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1570 -400 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -400 0 0 {name=MSU
W=2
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
C {lab_pin.sym} 1760 -450 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 -350 0 1 {name=l61 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1700 -400 0 0 {name=l62 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1790 -400 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 -400 0 0 {name=MCP
W=1
L=2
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
C {lab_pin.sym} 220 -250 0 1 {name=l64 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 -150 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -200 0 0 {name=l66 sig_type=std_logic lab=PD}
C {lab_pin.sym} 250 -200 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -200 0 0 {name=MCN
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
C {lab_pin.sym} 440 -250 0 1 {name=l68 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 440 -150 0 1 {name=l69 sig_type=std_logic lab=IB}
C {lab_pin.sym} 380 -200 0 0 {name=l70 sig_type=std_logic lab=NP}
C {lab_pin.sym} 470 -200 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 0 {name=MO1
W=8
L=1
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
C {lab_pin.sym} 660 -250 0 1 {name=l72 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 660 -150 0 1 {name=l73 sig_type=std_logic lab=IBT1}
C {lab_pin.sym} 600 -200 0 0 {name=l74 sig_type=std_logic lab=NP}
C {lab_pin.sym} 690 -200 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -200 0 0 {name=MO2
W=8
L=1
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
C {lab_pin.sym} 880 -250 0 1 {name=l76 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 880 -150 0 1 {name=l77 sig_type=std_logic lab=IBT2}
C {lab_pin.sym} 820 -200 0 0 {name=l78 sig_type=std_logic lab=NP}
C {lab_pin.sym} 910 -200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -200 0 0 {name=MO3
W=8
L=1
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
C {lab_pin.sym} 1100 -250 0 1 {name=l80 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 1100 -150 0 1 {name=l81 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1040 -200 0 0 {name=l82 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1130 -200 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -200 0 0 {name=MPF1
W=8
L=1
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
C {lab_pin.sym} 1320 -250 0 1 {name=l84 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1320 -150 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -200 0 0 {name=l86 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1350 -200 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -200 0 0 {name=MF1
W=32
L=1
nf=8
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
C {lab_pin.sym} 1540 -250 0 1 {name=l88 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1540 -150 0 1 {name=l89 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 1480 -200 0 0 {name=l90 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1570 -200 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -200 0 0 {name=MSF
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
C {lab_pin.sym} 1760 -250 0 1 {name=l92 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 1760 -150 0 1 {name=l93 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1700 -200 0 0 {name=l94 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1790 -200 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1740 -200 0 0 {name=MF2
W=16
L=0.9
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 200 -50 0 1 {name=l96 sig_type=std_logic lab=FB}
C {lab_pin.sym} 200 50 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 0 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 0 0 {name=RF
L=15
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 -50 0 1 {name=l99 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 440 50 0 1 {name=l100 sig_type=std_logic lab=NF}
C {lab_pin.sym} 380 0 0 0 {name=l101 sig_type=std_logic lab=NF}
C {lab_pin.sym} 470 0 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPF2
W=32
L=1
nf=8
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
C {lab_pin.sym} 660 -50 0 1 {name=l103 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 660 50 0 1 {name=l104 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 600 0 0 0 {name=l105 sig_type=std_logic lab=NF}
C {lab_pin.sym} 690 0 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=MPF3
W=32
L=1
nf=8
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
C {lab_pin.sym} 880 -50 0 1 {name=l107 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 880 50 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l109 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 910 0 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 0 0 0 {name=MNFD
W=2
L=2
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
C {lab_pin.sym} 1100 -50 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 50 0 1 {name=l112 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1040 0 0 0 {name=l113 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1130 0 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MCF1
W=1
L=2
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
C {lab_pin.sym} 1320 -50 0 1 {name=l115 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1320 50 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l117 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1350 0 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MCF2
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
C {lab_pin.sym} 1540 -50 0 1 {name=l119 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 1540 50 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l121 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1570 0 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 0 0 0 {name=MCF3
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
C {lab_pin.sym} 1760 -50 0 1 {name=l123 sig_type=std_logic lab=CB1}
C {lab_pin.sym} 1760 50 0 1 {name=l124 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 1700 0 0 0 {name=l125 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1790 0 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 0 0 0 {name=MSC1
W=2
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
C {lab_pin.sym} 220 150 0 1 {name=l127 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 220 250 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 200 0 0 {name=l129 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 250 200 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MC1
W=2
L=2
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
C {lab_pin.sym} 440 150 0 1 {name=l131 sig_type=std_logic lab=CD1}
C {lab_pin.sym} 440 250 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l133 sig_type=std_logic lab=PD}
C {lab_pin.sym} 470 200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=MCD1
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
C {lab_pin.sym} 660 150 0 1 {name=l135 sig_type=std_logic lab=CB2}
C {lab_pin.sym} 660 250 0 1 {name=l136 sig_type=std_logic lab=CD2}
C {lab_pin.sym} 600 200 0 0 {name=l137 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 690 200 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 200 0 0 {name=MSC2
W=2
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
C {lab_pin.sym} 880 150 0 1 {name=l139 sig_type=std_logic lab=CD2}
C {lab_pin.sym} 880 250 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l141 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 910 200 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 200 0 0 {name=MC2
W=2
L=2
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
C {lab_pin.sym} 1100 150 0 1 {name=l143 sig_type=std_logic lab=CD2}
C {lab_pin.sym} 1100 250 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 200 0 0 {name=l145 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1130 200 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 200 0 0 {name=MCD2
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
C {lab_pin.sym} 1320 150 0 1 {name=l147 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 1320 250 0 1 {name=l148 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1260 200 0 0 {name=l149 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1350 200 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 200 0 0 {name=MPK
W=32
L=1
nf=8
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
C {lab_pin.sym} 1540 150 0 1 {name=l151 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1540 250 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l153 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1570 200 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 200 0 0 {name=MNK
W=2
L=2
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
C {lab_pin.sym} 1760 150 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 250 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 200 0 0 {name=l157 sig_type=std_logic lab=NK}
C {lab_pin.sym} 1790 200 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 200 0 0 {name=MKC
W=16
L=4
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
C {lab_pin.sym} 220 350 0 1 {name=l159 sig_type=std_logic lab=NK}
C {lab_pin.sym} 220 450 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 400 0 0 {name=l161 sig_type=std_logic lab=PD}
C {lab_pin.sym} 250 400 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MKD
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
C {lab_pin.sym} 440 350 0 1 {name=l163 sig_type=std_logic lab=D1X}
C {lab_pin.sym} 440 450 0 1 {name=l164 sig_type=std_logic lab=S1X}
C {lab_pin.sym} 380 400 0 0 {name=l165 sig_type=std_logic lab=XR}
C {lab_pin.sym} 470 400 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 420 400 0 0 {name=MI1X
W=8
L=0.9
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 660 350 0 1 {name=l167 sig_type=std_logic lab=D2X}
C {lab_pin.sym} 660 450 0 1 {name=l168 sig_type=std_logic lab=S2X}
C {lab_pin.sym} 600 400 0 0 {name=l169 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 690 400 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 400 0 0 {name=MI2X
W=8
L=0.9
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 860 350 0 1 {name=l171 sig_type=std_logic lab=S1X}
C {lab_pin.sym} 860 450 0 1 {name=l172 sig_type=std_logic lab=S2X}
C {lab_pin.sym} 820 400 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 400 0 0 {name=RDX
L=10
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 350 0 1 {name=l174 sig_type=std_logic lab=S1X}
C {lab_pin.sym} 1100 450 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 400 0 0 {name=l176 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 1130 400 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 400 0 0 {name=MT1X
W=2
L=2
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
C {lab_pin.sym} 1320 350 0 1 {name=l178 sig_type=std_logic lab=S2X}
C {lab_pin.sym} 1320 450 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 400 0 0 {name=l180 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 1350 400 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 400 0 0 {name=MT2X
W=2
L=2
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
C {lab_pin.sym} 1540 350 0 1 {name=l182 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 1540 450 0 1 {name=l183 sig_type=std_logic lab=D1X}
C {lab_pin.sym} 1480 400 0 0 {name=l184 sig_type=std_logic lab=D1X}
C {lab_pin.sym} 1570 400 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 400 0 0 {name=ML1X
W=24
L=1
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
C {lab_pin.sym} 1760 350 0 1 {name=l186 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 1760 450 0 1 {name=l187 sig_type=std_logic lab=D2X}
C {lab_pin.sym} 1700 400 0 0 {name=l188 sig_type=std_logic lab=D1X}
C {lab_pin.sym} 1790 400 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 400 0 0 {name=ML2X
W=24
L=1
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
C {lab_pin.sym} 220 550 0 1 {name=l190 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 220 650 0 1 {name=l191 sig_type=std_logic lab=XR}
C {lab_pin.sym} 160 600 0 0 {name=l192 sig_type=std_logic lab=D2X}
C {lab_pin.sym} 250 600 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 600 0 0 {name=MOX
W=60
L=1
nf=10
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
C {lab_pin.sym} 440 550 0 1 {name=l194 sig_type=std_logic lab=XR}
C {lab_pin.sym} 440 650 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l196 sig_type=std_logic lab=NK}
C {lab_pin.sym} 470 600 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 600 0 0 {name=MK1X
W=2
L=2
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
C {lab_pin.sym} 660 550 0 1 {name=l198 sig_type=std_logic lab=XR}
C {lab_pin.sym} 660 650 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 600 0 0 {name=l200 sig_type=std_logic lab=NK}
C {lab_pin.sym} 690 600 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 600 0 0 {name=MK2X
W=2
L=2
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
C {lab_pin.sym} 860 550 0 1 {name=l202 sig_type=std_logic lab=D2X}
C {lab_pin.sym} 860 650 0 1 {name=l203 sig_type=std_logic lab=ZX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 600 0 0 {name=CCX model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 550 0 1 {name=l204 sig_type=std_logic lab=ZX}
C {lab_pin.sym} 1080 650 0 1 {name=l205 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1040 600 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 600 0 0 {name=RZX
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 550 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 650 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 600 0 0 {name=l209 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1350 600 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 600 0 0 {name=MDCX
W=50
L=4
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
C {lab_pin.sym} 1540 550 0 1 {name=l211 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1540 650 0 1 {name=l212 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1480 600 0 0 {name=l213 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1570 600 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 600 0 0 {name=MTNX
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
C {lab_pin.sym} 1760 550 0 1 {name=l215 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1760 650 0 1 {name=l216 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1700 600 0 0 {name=l217 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1790 600 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 600 0 0 {name=MTPX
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
C {lab_pin.sym} 220 750 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 850 0 1 {name=l220 sig_type=std_logic lab=D2X}
C {lab_pin.sym} 160 800 0 0 {name=l221 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 250 800 0 1 {name=l222 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 800 0 0 {name=MD2X
W=1
L=2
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
C {lab_pin.sym} 440 750 0 1 {name=l223 sig_type=std_logic lab=D1V}
C {lab_pin.sym} 440 850 0 1 {name=l224 sig_type=std_logic lab=S1V}
C {lab_pin.sym} 380 800 0 0 {name=l225 sig_type=std_logic lab=VR}
C {lab_pin.sym} 470 800 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 420 800 0 0 {name=MI1V
W=8
L=0.9
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 660 750 0 1 {name=l227 sig_type=std_logic lab=D2V}
C {lab_pin.sym} 660 850 0 1 {name=l228 sig_type=std_logic lab=S2V}
C {lab_pin.sym} 600 800 0 0 {name=l229 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 690 800 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 640 800 0 0 {name=MI2V
W=8
L=0.9
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_03v3_nvt
spiceprefix=X
}
C {lab_pin.sym} 860 750 0 1 {name=l231 sig_type=std_logic lab=S1V}
C {lab_pin.sym} 860 850 0 1 {name=l232 sig_type=std_logic lab=S2V}
C {lab_pin.sym} 820 800 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 860 800 0 0 {name=RDV
L=10
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 750 0 1 {name=l234 sig_type=std_logic lab=S1V}
C {lab_pin.sym} 1100 850 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 800 0 0 {name=l236 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 1130 800 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 800 0 0 {name=MT1V
W=2
L=2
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
C {lab_pin.sym} 1320 750 0 1 {name=l238 sig_type=std_logic lab=S2V}
C {lab_pin.sym} 1320 850 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 800 0 0 {name=l240 sig_type=std_logic lab=NFN}
C {lab_pin.sym} 1350 800 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 800 0 0 {name=MT2V
W=2
L=2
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
C {lab_pin.sym} 1540 750 0 1 {name=l242 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 1540 850 0 1 {name=l243 sig_type=std_logic lab=D1V}
C {lab_pin.sym} 1480 800 0 0 {name=l244 sig_type=std_logic lab=D1V}
C {lab_pin.sym} 1570 800 0 1 {name=l245 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 800 0 0 {name=ML1V
W=24
L=1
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
C {lab_pin.sym} 1760 750 0 1 {name=l246 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 1760 850 0 1 {name=l247 sig_type=std_logic lab=D2V}
C {lab_pin.sym} 1700 800 0 0 {name=l248 sig_type=std_logic lab=D1V}
C {lab_pin.sym} 1790 800 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 800 0 0 {name=ML2V
W=24
L=1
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
C {lab_pin.sym} 220 950 0 1 {name=l250 sig_type=std_logic lab=VDP}
C {lab_pin.sym} 220 1050 0 1 {name=l251 sig_type=std_logic lab=VR}
C {lab_pin.sym} 160 1000 0 0 {name=l252 sig_type=std_logic lab=D2V}
C {lab_pin.sym} 250 1000 0 1 {name=l253 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MOV
W=48
L=1
nf=8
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
C {lab_pin.sym} 440 950 0 1 {name=l254 sig_type=std_logic lab=VR}
C {lab_pin.sym} 440 1050 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1000 0 0 {name=l256 sig_type=std_logic lab=NK}
C {lab_pin.sym} 470 1000 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1000 0 0 {name=MK1V
W=2
L=2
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
C {lab_pin.sym} 660 950 0 1 {name=l258 sig_type=std_logic lab=VR}
C {lab_pin.sym} 660 1050 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1000 0 0 {name=l260 sig_type=std_logic lab=NK}
C {lab_pin.sym} 690 1000 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1000 0 0 {name=MK2V
W=2
L=2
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
C {lab_pin.sym} 860 950 0 1 {name=l262 sig_type=std_logic lab=D2V}
C {lab_pin.sym} 860 1050 0 1 {name=l263 sig_type=std_logic lab=ZV}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 1000 0 0 {name=CCV model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 950 0 1 {name=l264 sig_type=std_logic lab=ZV}
C {lab_pin.sym} 1080 1050 0 1 {name=l265 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1040 1000 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1080 1000 0 0 {name=RZV
L=6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1320 950 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1050 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1000 0 0 {name=l269 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1350 1000 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1000 0 0 {name=MDCV
W=50
L=4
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
C {lab_pin.sym} 1540 950 0 1 {name=l271 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1540 1050 0 1 {name=l272 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1480 1000 0 0 {name=l273 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1570 1000 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 1000 0 0 {name=MTNV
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
C {lab_pin.sym} 1760 950 0 1 {name=l275 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1760 1050 0 1 {name=l276 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1700 1000 0 0 {name=l277 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1790 1000 0 1 {name=l278 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 1000 0 0 {name=MTPV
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
C {lab_pin.sym} 220 1150 0 1 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1250 0 1 {name=l280 sig_type=std_logic lab=D2V}
C {lab_pin.sym} 160 1200 0 0 {name=l281 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 250 1200 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1200 0 0 {name=MD2V
W=1
L=2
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
C {iopin.sym} -100 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -100 -600 0 0 {name=p2 lab=VSS}
C {ipin.sym} -100 -560 0 0 {name=p3 lab=PD}
C {ipin.sym} -100 -520 0 0 {name=p4 lab=VREF}
C {opin.sym} -100 -480 0 0 {name=p5 lab=XR}
C {opin.sym} -100 -440 0 0 {name=p6 lab=VR}
C {opin.sym} -100 -400 0 0 {name=p7 lab=IB}
C {opin.sym} -100 -360 0 0 {name=p8 lab=IBT1}
C {opin.sym} -100 -320 0 0 {name=p9 lab=IBT2}
C {ipin.sym} -100 -280 0 0 {name=p10 lab=CB1}
C {ipin.sym} -100 -240 0 0 {name=p11 lab=CB2}
