v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* kag_eota.sch - grounded tunable resistor from kag_ota transconductors
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -200 -600 0 0 0.4 0.4 {}
T {OTA1 (X to Y)} 40 -680 0 0 0.4 0.4 {}
T {OTA2 bank (Y to X), four in parallel} 380 -680 0 0 0.4 0.4 {}
T {Rconv divider at Y} 40 -260 0 0 0.4 0.4 {}
T {Reference string} 380 -260 0 0 0.4 0.4 {}
T {V-to-I (VC to NB)} 720 -260 0 0 0.4 0.4 {}
T {Cascode bias (VCP)} 1260 -260 0 0 0.4 0.4 {}
T {Power-down (PD to EN)} 1540 -260 0 0 0.4 0.4 {}
T {Decoupling of XR, capacitance at X} 1540 40 0 0 0.4 0.4 {}
N 160 -620 160 -640 {lab=VDD}
N 160 -420 160 -400 {lab=VSS}
N 80 -580 60 -580 {lab=X}
N 80 -560 60 -560 {lab=XR}
N 80 -520 60 -520 {lab=VCN1}
N 80 -500 60 -500 {lab=VCP}
N 80 -480 60 -480 {lab=NB}
N 80 -460 60 -460 {lab=EN}
N 240 -520 260 -520 {lab=Y}
N 500 -620 500 -640 {lab=VDD}
N 500 -420 500 -400 {lab=VSS}
N 420 -580 400 -580 {lab=XR}
N 420 -560 400 -560 {lab=Y}
N 420 -520 400 -520 {lab=VCN2}
N 420 -500 400 -500 {lab=VCP}
N 420 -480 400 -480 {lab=NB}
N 420 -460 400 -460 {lab=EN}
N 580 -520 600 -520 {lab=X}
N 820 -620 820 -640 {lab=VDD}
N 820 -420 820 -400 {lab=VSS}
N 740 -580 720 -580 {lab=XR}
N 740 -560 720 -560 {lab=Y}
N 740 -520 720 -520 {lab=VCN2}
N 740 -500 720 -500 {lab=VCP}
N 740 -480 720 -480 {lab=NB}
N 740 -460 720 -460 {lab=EN}
N 900 -520 920 -520 {lab=X}
N 1140 -620 1140 -640 {lab=VDD}
N 1140 -420 1140 -400 {lab=VSS}
N 1060 -580 1040 -580 {lab=XR}
N 1060 -560 1040 -560 {lab=Y}
N 1060 -520 1040 -520 {lab=VCN2}
N 1060 -500 1040 -500 {lab=VCP}
N 1060 -480 1040 -480 {lab=NB}
N 1060 -460 1040 -460 {lab=EN}
N 1220 -520 1240 -520 {lab=X}
N 1460 -620 1460 -640 {lab=VDD}
N 1460 -420 1460 -400 {lab=VSS}
N 1380 -580 1360 -580 {lab=XR}
N 1380 -560 1360 -560 {lab=Y}
N 1380 -520 1360 -520 {lab=VCN2}
N 1380 -500 1360 -500 {lab=VCP}
N 1380 -480 1360 -480 {lab=NB}
N 1380 -460 1360 -460 {lab=EN}
N 1540 -520 1560 -520 {lab=X}
N 160 -170 160 -200 {lab=VDD}
N 160 -110 160 -90 {lab=Y}
N 160 -90 160 -70 {lab=Y}
N 160 -10 160 10 {lab=RBB}
N 160 10 160 30 {lab=RBB}
N 180 -140 210 -140 {lab=VSS}
N 180 -40 210 -40 {lab=VSS}
N 120 60 100 60 {lab=EN}
N 160 60 190 60 {lab=VSS}
N 160 90 160 120 {lab=VSS}
N 500 -170 500 -200 {lab=VDD}
N 500 -110 500 -90 {lab=VCN1}
N 500 -90 500 -70 {lab=VCN1}
N 500 -10 500 10 {lab=VCN2}
N 500 10 500 30 {lab=VCN2}
N 500 90 500 110 {lab=XR}
N 500 110 500 130 {lab=XR}
N 500 190 500 210 {lab=R45}
N 500 210 500 230 {lab=R45}
N 500 290 500 310 {lab=R56}
N 500 310 500 330 {lab=R56}
N 500 390 500 410 {lab=R67}
N 500 410 500 430 {lab=R67}
N 520 -140 550 -140 {lab=VSS}
N 520 -40 550 -40 {lab=VSS}
N 520 60 550 60 {lab=VSS}
N 520 160 550 160 {lab=VSS}
N 520 260 550 260 {lab=VSS}
N 520 360 550 360 {lab=VSS}
N 520 460 550 460 {lab=VSS}
N 500 490 500 510 {lab=SB}
N 500 510 500 530 {lab=SB}
N 460 560 440 560 {lab=EN}
N 500 560 530 560 {lab=VSS}
N 500 590 500 620 {lab=VSS}
N 840 -170 840 -200 {lab=VDD}
N 840 -140 810 -140 {lab=VDD}
N 840 -110 840 -80 {lab=VI}
N 840 -80 840 -50 {lab=VI}
N 880 -140 900 -140 {lab=VI}
N 900 -140 900 -80 {lab=VI}
N 900 -80 840 -80 {lab=VI}
N 800 -20 780 -20 {lab=VC}
N 840 -20 870 -20 {lab=VSS}
N 840 10 840 30 {lab=SV}
N 840 30 840 50 {lab=SV}
N 860 80 890 80 {lab=VSS}
N 840 110 840 130 {lab=SS}
N 840 130 840 150 {lab=SS}
N 800 180 780 180 {lab=EN}
N 840 180 870 180 {lab=VSS}
N 840 210 840 240 {lab=VSS}
N 1080 -170 1080 -200 {lab=VDD}
N 1080 -140 1110 -140 {lab=VDD}
N 1040 -140 1020 -140 {lab=VI}
N 1080 -110 1080 -80 {lab=NB}
N 1080 -80 1080 -50 {lab=NB}
N 1040 -20 1020 -20 {lab=NB}
N 1020 -20 1020 -80 {lab=NB}
N 1020 -80 1080 -80 {lab=NB}
N 1080 -20 1110 -20 {lab=VSS}
N 1080 10 1080 30 {lab=NBS}
N 1080 30 1080 50 {lab=NBS}
N 1040 80 1020 80 {lab=EN}
N 1080 80 1110 80 {lab=VSS}
N 1080 110 1080 140 {lab=VSS}
N 1360 -170 1360 -200 {lab=VDD}
N 1360 -140 1390 -140 {lab=VDD}
N 1360 -110 1360 -80 {lab=VCP}
N 1360 -80 1360 -50 {lab=VCP}
N 1320 -140 1300 -140 {lab=VCP}
N 1300 -140 1300 -80 {lab=VCP}
N 1300 -80 1360 -80 {lab=VCP}
N 1320 -20 1300 -20 {lab=NB}
N 1360 -20 1390 -20 {lab=VSS}
N 1360 10 1360 30 {lab=NCS}
N 1360 30 1360 50 {lab=NCS}
N 1320 80 1300 80 {lab=EN}
N 1360 80 1390 80 {lab=VSS}
N 1360 110 1360 140 {lab=VSS}
N 1640 -170 1640 -200 {lab=VDD}
N 1640 -140 1670 -140 {lab=VDD}
N 1640 -110 1640 -90 {lab=EN}
N 1640 -90 1640 -70 {lab=EN}
N 1600 -140 1580 -140 {lab=PD}
N 1580 -140 1580 -90 {lab=PD}
N 1580 -90 1580 -40 {lab=PD}
N 1580 -40 1600 -40 {lab=PD}
N 1640 -40 1670 -40 {lab=VSS}
N 1640 -10 1640 20 {lab=VSS}
N 1600 130 1600 110 {lab=VSS}
N 1560 160 1540 160 {lab=XR}
N 1600 160 1630 160 {lab=VSS}
N 1600 190 1600 210 {lab=VSS}
N 1600 290 1600 270 {lab=VSS}
N 1560 320 1540 320 {lab=X}
N 1600 320 1630 320 {lab=VSS}
N 1600 350 1600 370 {lab=VSS}
C {iopin.sym} -160 -520 0 0 {name=p1 lab=VDD}
C {iopin.sym} -160 -480 0 0 {name=p2 lab=VSS}
C {iopin.sym} -160 -440 0 0 {name=p3 lab=X}
C {iopin.sym} -160 -400 0 0 {name=p4 lab=XR}
C {ipin.sym} -160 -360 0 0 {name=p5 lab=VC}
C {ipin.sym} -160 -320 0 0 {name=p6 lab=PD}
C {kag_ota.sym} 160 -520 0 0 {name=XO1}
C {lab_pin.sym} 160 -640 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -580 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 60 -560 0 0 {name=l4 sig_type=std_logic lab=XR}
C {lab_pin.sym} 60 -520 0 0 {name=l5 sig_type=std_logic lab=VCN1}
C {lab_pin.sym} 60 -500 0 0 {name=l6 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 60 -480 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 60 -460 0 0 {name=l8 sig_type=std_logic lab=EN}
C {lab_pin.sym} 260 -520 0 1 {name=l9 sig_type=std_logic lab=Y}
C {kag_ota.sym} 500 -520 0 0 {name=XO2}
C {lab_pin.sym} 500 -640 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -400 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -580 0 0 {name=l12 sig_type=std_logic lab=XR}
C {lab_pin.sym} 400 -560 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 -520 0 0 {name=l14 sig_type=std_logic lab=VCN2}
C {lab_pin.sym} 400 -500 0 0 {name=l15 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 400 -480 0 0 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 -460 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 600 -520 0 1 {name=l18 sig_type=std_logic lab=X}
C {kag_ota.sym} 820 -520 0 0 {name=XO3}
C {lab_pin.sym} 820 -640 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -580 0 0 {name=l21 sig_type=std_logic lab=XR}
C {lab_pin.sym} 720 -560 0 0 {name=l22 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 -520 0 0 {name=l23 sig_type=std_logic lab=VCN2}
C {lab_pin.sym} 720 -500 0 0 {name=l24 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 720 -480 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 720 -460 0 0 {name=l26 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -520 0 1 {name=l27 sig_type=std_logic lab=X}
C {kag_ota.sym} 1140 -520 0 0 {name=XO4}
C {lab_pin.sym} 1140 -640 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -400 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -580 0 0 {name=l30 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1040 -560 0 0 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1040 -520 0 0 {name=l32 sig_type=std_logic lab=VCN2}
C {lab_pin.sym} 1040 -500 0 0 {name=l33 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1040 -480 0 0 {name=l34 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1040 -460 0 0 {name=l35 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1240 -520 0 1 {name=l36 sig_type=std_logic lab=X}
C {kag_ota.sym} 1460 -520 0 0 {name=XO5}
C {lab_pin.sym} 1460 -640 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -400 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -580 0 0 {name=l39 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1360 -560 0 0 {name=l40 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1360 -520 0 0 {name=l41 sig_type=std_logic lab=VCN2}
C {lab_pin.sym} 1360 -500 0 0 {name=l42 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1360 -480 0 0 {name=l43 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1360 -460 0 0 {name=l44 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1560 -520 0 1 {name=l45 sig_type=std_logic lab=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 -140 2 0 {name=RA
L=10
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 -40 2 0 {name=RB
L=18.6
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 60 0 0 {name=MRS
W=20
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
C {lab_pin.sym} 160 -200 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 -90 0 0 {name=l47 sig_type=std_logic lab=Y}
C {lab_pin.sym} 160 10 0 0 {name=l48 sig_type=std_logic lab=RBB}
C {lab_pin.sym} 210 -140 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 210 -40 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 60 0 0 {name=l51 sig_type=std_logic lab=EN}
C {lab_pin.sym} 190 60 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 120 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -140 2 0 {name=R1
L=17
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 -40 2 0 {name=R2
L=11.8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 60 2 0 {name=R3
L=30
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 160 2 0 {name=R4
L=27.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 260 2 0 {name=R5
L=27.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 360 2 0 {name=R6
L=27.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 460 2 0 {name=R7
L=27.25
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -200 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -90 0 0 {name=l55 sig_type=std_logic lab=VCN1}
C {lab_pin.sym} 500 10 0 0 {name=l56 sig_type=std_logic lab=VCN2}
C {lab_pin.sym} 500 110 0 0 {name=l57 sig_type=std_logic lab=XR}
C {lab_pin.sym} 500 210 0 0 {name=l58 sig_type=std_logic lab=R45}
C {lab_pin.sym} 500 310 0 0 {name=l59 sig_type=std_logic lab=R56}
C {lab_pin.sym} 500 410 0 0 {name=l60 sig_type=std_logic lab=R67}
C {lab_pin.sym} 550 -140 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -40 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 60 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 260 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 360 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 460 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 560 0 0 {name=MBS
W=2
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
C {lab_pin.sym} 500 510 0 0 {name=l68 sig_type=std_logic lab=SB}
C {lab_pin.sym} 440 560 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 530 560 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 620 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 -140 0 1 {name=MPV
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -20 0 0 {name=MV
W=2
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
C {sky130_fd_pr/res_high_po_0p69.sym} 840 80 2 0 {name=RS
L=16
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 180 0 0 {name=MVS
W=4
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
C {lab_pin.sym} 840 -200 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 810 -140 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 -80 0 0 {name=l74 sig_type=std_logic lab=VI}
C {lab_pin.sym} 780 -20 0 0 {name=l75 sig_type=std_logic lab=VC}
C {lab_pin.sym} 870 -20 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 30 0 0 {name=l77 sig_type=std_logic lab=SV}
C {lab_pin.sym} 890 80 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 130 0 0 {name=l79 sig_type=std_logic lab=SS}
C {lab_pin.sym} 780 180 0 0 {name=l80 sig_type=std_logic lab=EN}
C {lab_pin.sym} 870 180 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 240 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 -140 0 0 {name=MPO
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 -20 0 0 {name=MNB
W=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 80 0 0 {name=MNBS
W=4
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
C {lab_pin.sym} 1080 -200 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1110 -140 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -140 0 0 {name=l85 sig_type=std_logic lab=VI}
C {lab_pin.sym} 1080 -80 0 1 {name=l86 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1110 -20 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 30 0 1 {name=l88 sig_type=std_logic lab=NBS}
C {lab_pin.sym} 1020 80 0 0 {name=l89 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1110 80 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 140 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -140 0 0 {name=MPCB
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -20 0 0 {name=MNCB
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 80 0 0 {name=MNCS
W=2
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
C {lab_pin.sym} 1360 -200 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -140 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -80 0 1 {name=l94 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1300 -20 0 0 {name=l95 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1390 -20 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 30 0 1 {name=l97 sig_type=std_logic lab=NCS}
C {lab_pin.sym} 1300 80 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1390 80 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 140 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1620 -140 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -40 0 0 {name=MIN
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
C {lab_pin.sym} 1640 -200 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 -140 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1640 -90 0 1 {name=l103 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1580 -90 0 0 {name=l104 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1670 -40 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 20 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 160 0 0 {name=MCXR
W=20
L=6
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
C {lab_pin.sym} 1600 110 0 0 {name=l900 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 160 0 0 {name=l901 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1630 160 0 1 {name=l902 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 210 0 0 {name=l903 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1580 320 0 0 {name=MCX
W=6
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
C {lab_pin.sym} 1600 270 0 0 {name=l910 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 320 0 0 {name=l911 sig_type=std_logic lab=X}
C {lab_pin.sym} 1630 320 0 1 {name=l912 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 370 0 0 {name=l913 sig_type=std_logic lab=VSS}
