v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tb_ddcc_thd.sch - kag_ddcc distortion at its real levels and swings
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {kag_ddcc: DDCC2 (XDUT) and DDCC1 at both window ends (XD1L, XD1H)} 80 -620 0 0 0.4 0.4 {}
C {kag_ddcc.sym} 300 -300 0 0 {name=XDUT}
C {devices/lab_pin.sym} 300 -400 0 0 {name=p1 lab=VDD2}
C {devices/lab_pin.sym} 300 -200 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 220 -360 0 0 {name=p3 lab=IN}
C {devices/lab_pin.sym} 220 -340 0 0 {name=p4 lab=VR}
C {devices/lab_pin.sym} 220 -320 0 0 {name=p5 lab=IN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=p6 lab=OUT2}
C {devices/lab_pin.sym} 220 -300 0 0 {name=p7 lab=OUT2}
C {devices/lab_pin.sym} 220 -280 0 0 {name=p8 lab=IB2}
C {devices/lab_pin.sym} 220 -260 0 0 {name=p9 lab=PD}
C {kag_ddcc.sym} 700 -300 0 0 {name=XD1L}
C {devices/lab_pin.sym} 700 -400 0 0 {name=p10 lab=VDD1L}
C {devices/lab_pin.sym} 700 -200 0 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 620 -360 0 0 {name=p12 lab=IN}
C {devices/lab_pin.sym} 620 -340 0 0 {name=p13 lab=XL}
C {devices/lab_pin.sym} 620 -320 0 0 {name=p14 lab=XR}
C {devices/lab_pin.sym} 780 -300 0 0 {name=p15 lab=OUT1L}
C {devices/lab_pin.sym} 620 -300 0 0 {name=p16 lab=OUT1L}
C {devices/lab_pin.sym} 620 -280 0 0 {name=p17 lab=IB1L}
C {devices/lab_pin.sym} 620 -260 0 0 {name=p18 lab=PD}
C {kag_ddcc.sym} 1100 -300 0 0 {name=XD1H}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=p19 lab=VDD1H}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=p21 lab=IN}
C {devices/lab_pin.sym} 1020 -340 0 0 {name=p22 lab=XH}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=p23 lab=XR}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=p24 lab=OUT1H}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=p25 lab=OUT1H}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=p26 lab=IB1H}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=p27 lab=PD}
C {devices/vsource.sym} 100 500 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 470 0 0 {name=p28 lab=VDD}
C {devices/lab_pin.sym} 100 530 0 0 {name=p29 lab=GND}
C {devices/vsource.sym} 220 500 0 0 {name=VVSS value=0}
C {devices/lab_pin.sym} 220 470 0 0 {name=p30 lab=VSS}
C {devices/lab_pin.sym} 220 530 0 0 {name=p31 lab=GND}
C {devices/vsource.sym} 340 500 0 0 {name=VPD value=0}
C {devices/lab_pin.sym} 340 470 0 0 {name=p32 lab=PD}
C {devices/lab_pin.sym} 340 530 0 0 {name=p33 lab=GND}
C {devices/vsource.sym} 460 500 0 0 {name=VMETER2 value=0}
C {devices/lab_pin.sym} 460 470 0 0 {name=p34 lab=VDD}
C {devices/lab_pin.sym} 460 530 0 0 {name=p35 lab=VDD2}
C {devices/vsource.sym} 580 500 0 0 {name=VMETER1L value=0}
C {devices/lab_pin.sym} 580 470 0 0 {name=p36 lab=VDD}
C {devices/lab_pin.sym} 580 530 0 0 {name=p37 lab=VDD1L}
C {devices/vsource.sym} 700 500 0 0 {name=VMETER1H value=0}
C {devices/lab_pin.sym} 700 470 0 0 {name=p38 lab=VDD}
C {devices/lab_pin.sym} 700 530 0 0 {name=p39 lab=VDD1H}
C {devices/vsource.sym} 820 500 0 0 {name=VIN value="sin(\{vref\} 0.125 50meg 0 0 0)"}
C {devices/lab_pin.sym} 820 470 0 0 {name=p40 lab=IN}
C {devices/lab_pin.sym} 820 530 0 0 {name=p41 lab=GND}
C {devices/vsource.sym} 940 500 0 0 {name=VVR value=\{vref\}}
C {devices/lab_pin.sym} 940 470 0 0 {name=p42 lab=VR}
C {devices/lab_pin.sym} 940 530 0 0 {name=p43 lab=GND}
C {devices/vsource.sym} 1060 500 0 0 {name=VXR value=\{x0\}}
C {devices/lab_pin.sym} 1060 470 0 0 {name=p44 lab=XR}
C {devices/lab_pin.sym} 1060 530 0 0 {name=p45 lab=GND}
C {devices/vsource.sym} 1180 500 0 0 {name=VXL value="sin(\{x0\} 0.125 50meg 0 0 60)"}
C {devices/lab_pin.sym} 1180 470 0 0 {name=p46 lab=XL}
C {devices/lab_pin.sym} 1180 530 0 0 {name=p47 lab=GND}
C {devices/vsource.sym} 100 660 0 0 {name=VXH value="sin(\{x0\} 0.235 50meg 0 0 20)"}
C {devices/lab_pin.sym} 100 630 0 0 {name=p48 lab=XH}
C {devices/lab_pin.sym} 100 690 0 0 {name=p49 lab=GND}
C {devices/isource.sym} 220 660 0 0 {name=IB2 value=\{ib_ddcc2\}}
C {devices/lab_pin.sym} 220 630 0 0 {name=p50 lab=VDD}
C {devices/lab_pin.sym} 220 690 0 0 {name=p51 lab=IB2}
C {devices/isource.sym} 340 660 0 0 {name=IB1L value=\{ib_ddcc1\}}
C {devices/lab_pin.sym} 340 630 0 0 {name=p52 lab=VDD}
C {devices/lab_pin.sym} 340 690 0 0 {name=p53 lab=IB1L}
C {devices/isource.sym} 460 660 0 0 {name=IB1H value=\{ib_ddcc1\}}
C {devices/lab_pin.sym} 460 630 0 0 {name=p54 lab=VDD}
C {devices/lab_pin.sym} 460 690 0 0 {name=p55 lab=IB1H}
C {devices/capa.sym} 580 660 0 0 {name=CL2 value=1p m=1}
C {devices/lab_pin.sym} 580 630 0 0 {name=p56 lab=OUT2}
C {devices/lab_pin.sym} 580 690 0 0 {name=p57 lab=L2}
C {devices/res.sym} 700 660 0 0 {name=RL2 value=900 m=1}
C {devices/lab_pin.sym} 700 630 0 0 {name=p58 lab=L2}
C {devices/lab_pin.sym} 700 690 0 0 {name=p59 lab=VR}
C {devices/capa.sym} 820 660 0 0 {name=CL1L value=0.5p m=1}
C {devices/lab_pin.sym} 820 630 0 0 {name=p60 lab=OUT1L}
C {devices/lab_pin.sym} 820 690 0 0 {name=p61 lab=VR}
C {devices/res.sym} 940 660 0 0 {name=RL1L value=10k m=1}
C {devices/lab_pin.sym} 940 630 0 0 {name=p62 lab=OUT1L}
C {devices/lab_pin.sym} 940 690 0 0 {name=p63 lab=VR}
C {devices/capa.sym} 1060 660 0 0 {name=CL1H value=0.5p m=1}
C {devices/lab_pin.sym} 1060 630 0 0 {name=p64 lab=OUT1H}
C {devices/lab_pin.sym} 1060 690 0 0 {name=p65 lab=VR}
C {devices/res.sym} 1180 660 0 0 {name=RL1H value=10k m=1}
C {devices/lab_pin.sym} 1180 630 0 0 {name=p66 lab=OUT1H}
C {devices/lab_pin.sym} 1180 690 0 0 {name=p67 lab=VR}
C {devices/code_shown.sym} 1400 -620 0 0 {name=CONTROL only_toplevel=false value="* Levels and swings. IN is 250 mV p-p at VREF. DDCC2 doubles it into the
* 1 pF MIM and the EOTA's lowest R. DDCC1 takes X = X0 + IN - OUT at the
* all-pass's two window ends: 125 mV at 60 deg of shift, 235 mV at 140 deg.
.param vref = \{vdd / 2\} x0 = \{0.65 * vdd\}
.param ib_ddcc2 = 20u ib_ddcc1 = 12u

.control
set num_threads=1
* 8 periods settle, the next 8 are kept at 64 points a period
tran 312.5p 320n 160n 78.125p
linearize v(out2) v(out1l) v(out1h)
wrdata thd_ddcc2.txt v(out2)
wrdata thd_ddcc1_lo.txt v(out1l)
wrdata thd_ddcc1_hi.txt v(out1h)
let swing2 = vecmax(v(out2)) - vecmin(v(out2))
let swing1 = vecmax(v(out1h)) - vecmin(v(out1h))
echo out2_pp_v = $&swing2
echo out1_hi_pp_v = $&swing1
.endc
"}
