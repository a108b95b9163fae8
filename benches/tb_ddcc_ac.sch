v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tb_ddcc_ac.sch - kag_ddcc lag, path gains, loop gains, input capacitance
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {kag_ddcc: DDCC2 (XDUT) and DDCC1 uses closed, and each opened at FB} 80 -620 0 0 0.4 0.4 {}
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
C {kag_ddcc.sym} 700 -300 0 0 {name=XDDCC1}
C {devices/lab_pin.sym} 700 -400 0 0 {name=p10 lab=VDD1}
C {devices/lab_pin.sym} 700 -200 0 0 {name=p11 lab=VSS}
C {devices/lab_pin.sym} 620 -360 0 0 {name=p12 lab=A1}
C {devices/lab_pin.sym} 620 -340 0 0 {name=p13 lab=AX}
C {devices/lab_pin.sym} 620 -320 0 0 {name=p14 lab=A3}
C {devices/lab_pin.sym} 780 -300 0 0 {name=p15 lab=OUT1}
C {devices/lab_pin.sym} 620 -300 0 0 {name=p16 lab=OUT1}
C {devices/lab_pin.sym} 620 -280 0 0 {name=p17 lab=IB1}
C {devices/lab_pin.sym} 620 -260 0 0 {name=p18 lab=PD}
C {kag_ddcc.sym} 300 100 0 0 {name=XLOOP2}
C {devices/lab_pin.sym} 300 0 0 0 {name=p19 lab=VDD}
C {devices/lab_pin.sym} 300 200 0 0 {name=p20 lab=VSS}
C {devices/lab_pin.sym} 220 40 0 0 {name=p21 lab=VR}
C {devices/lab_pin.sym} 220 60 0 0 {name=p22 lab=VR}
C {devices/lab_pin.sym} 220 80 0 0 {name=p23 lab=VR}
C {devices/lab_pin.sym} 380 100 0 0 {name=p24 lab=OUT3}
C {devices/lab_pin.sym} 220 100 0 0 {name=p25 lab=FB3}
C {devices/lab_pin.sym} 220 120 0 0 {name=p26 lab=IB3}
C {devices/lab_pin.sym} 220 140 0 0 {name=p27 lab=PD}
C {kag_ddcc.sym} 700 100 0 0 {name=XLOOP1}
C {devices/lab_pin.sym} 700 0 0 0 {name=p28 lab=VDD}
C {devices/lab_pin.sym} 700 200 0 0 {name=p29 lab=VSS}
C {devices/lab_pin.sym} 620 40 0 0 {name=p30 lab=VR}
C {devices/lab_pin.sym} 620 60 0 0 {name=p31 lab=XR}
C {devices/lab_pin.sym} 620 80 0 0 {name=p32 lab=XR}
C {devices/lab_pin.sym} 780 100 0 0 {name=p33 lab=OUT4}
C {devices/lab_pin.sym} 620 100 0 0 {name=p34 lab=FB4}
C {devices/lab_pin.sym} 620 120 0 0 {name=p35 lab=IB4}
C {devices/lab_pin.sym} 620 140 0 0 {name=p36 lab=PD}
C {devices/vsource.sym} 100 500 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 470 0 0 {name=p37 lab=VDD}
C {devices/lab_pin.sym} 100 530 0 0 {name=p38 lab=GND}
C {devices/vsource.sym} 220 500 0 0 {name=VVSS value=0}
C {devices/lab_pin.sym} 220 470 0 0 {name=p39 lab=VSS}
C {devices/lab_pin.sym} 220 530 0 0 {name=p40 lab=GND}
C {devices/vsource.sym} 340 500 0 0 {name=VPD value=0}
C {devices/lab_pin.sym} 340 470 0 0 {name=p41 lab=PD}
C {devices/lab_pin.sym} 340 530 0 0 {name=p42 lab=GND}
C {devices/vsource.sym} 460 500 0 0 {name=VMETER2 value=0}
C {devices/lab_pin.sym} 460 470 0 0 {name=p43 lab=VDD}
C {devices/lab_pin.sym} 460 530 0 0 {name=p44 lab=VDD2}
C {devices/vsource.sym} 580 500 0 0 {name=VMETER1 value=0}
C {devices/lab_pin.sym} 580 470 0 0 {name=p45 lab=VDD}
C {devices/lab_pin.sym} 580 530 0 0 {name=p46 lab=VDD1}
C {devices/vsource.sym} 700 500 0 0 {name=VIN value="dc \{vref\} ac 1"}
C {devices/lab_pin.sym} 700 470 0 0 {name=p47 lab=IN}
C {devices/lab_pin.sym} 700 530 0 0 {name=p48 lab=GND}
C {devices/vsource.sym} 820 500 0 0 {name=VVR value=\{vref\}}
C {devices/lab_pin.sym} 820 470 0 0 {name=p49 lab=VR}
C {devices/lab_pin.sym} 820 530 0 0 {name=p50 lab=GND}
C {devices/vsource.sym} 940 500 0 0 {name=VXR value=\{x0\}}
C {devices/lab_pin.sym} 940 470 0 0 {name=p51 lab=XR}
C {devices/lab_pin.sym} 940 530 0 0 {name=p52 lab=GND}
C {devices/vsource.sym} 1060 500 0 0 {name=VA1 value="dc \{vref\} ac 0"}
C {devices/lab_pin.sym} 1060 470 0 0 {name=p53 lab=A1}
C {devices/lab_pin.sym} 1060 530 0 0 {name=p54 lab=GND}
C {devices/vsource.sym} 1180 500 0 0 {name=VA2 value="dc \{x0\} ac 0"}
C {devices/lab_pin.sym} 1180 470 0 0 {name=p55 lab=A2}
C {devices/lab_pin.sym} 1180 530 0 0 {name=p56 lab=GND}
C {devices/vsource.sym} 100 660 0 0 {name=VA3 value="dc \{x0\} ac 0"}
C {devices/lab_pin.sym} 100 630 0 0 {name=p57 lab=A3}
C {devices/lab_pin.sym} 100 690 0 0 {name=p58 lab=GND}
C {devices/isource.sym} 220 660 0 0 {name=IB2 value=\{ib_ddcc2\}}
C {devices/lab_pin.sym} 220 630 0 0 {name=p59 lab=VDD}
C {devices/lab_pin.sym} 220 690 0 0 {name=p60 lab=IB2}
C {devices/isource.sym} 340 660 0 0 {name=IB1 value=\{ib_ddcc1\}}
C {devices/lab_pin.sym} 340 630 0 0 {name=p61 lab=VDD}
C {devices/lab_pin.sym} 340 690 0 0 {name=p62 lab=IB1}
C {devices/isource.sym} 460 660 0 0 {name=IB3 value=\{ib_ddcc2\}}
C {devices/lab_pin.sym} 460 630 0 0 {name=p63 lab=VDD}
C {devices/lab_pin.sym} 460 690 0 0 {name=p64 lab=IB3}
C {devices/isource.sym} 580 660 0 0 {name=IB4 value=\{ib_ddcc1\}}
C {devices/lab_pin.sym} 580 630 0 0 {name=p65 lab=VDD}
C {devices/lab_pin.sym} 580 690 0 0 {name=p66 lab=IB4}
C {devices/capa.sym} 700 660 0 0 {name=CL2 value=1p m=1}
C {devices/lab_pin.sym} 700 630 0 0 {name=p67 lab=OUT2}
C {devices/lab_pin.sym} 700 690 0 0 {name=p68 lab=L2}
C {devices/res.sym} 820 660 0 0 {name=RL2 value=900 m=1}
C {devices/lab_pin.sym} 820 630 0 0 {name=p69 lab=L2}
C {devices/lab_pin.sym} 820 690 0 0 {name=p70 lab=VR}
C {devices/capa.sym} 940 660 0 0 {name=CL1 value=0.5p m=1}
C {devices/lab_pin.sym} 940 630 0 0 {name=p71 lab=OUT1}
C {devices/lab_pin.sym} 940 690 0 0 {name=p72 lab=VR}
C {devices/res.sym} 1060 660 0 0 {name=RL1 value=10k m=1}
C {devices/lab_pin.sym} 1060 630 0 0 {name=p73 lab=OUT1}
C {devices/lab_pin.sym} 1060 690 0 0 {name=p74 lab=VR}
C {devices/ind.sym} 1180 660 0 0 {name=LB3 value=1g m=1}
C {devices/lab_pin.sym} 1180 630 0 0 {name=p75 lab=OUT3}
C {devices/lab_pin.sym} 1180 690 0 0 {name=p76 lab=FB3}
C {devices/capa.sym} 100 820 0 0 {name=CB3 value=1 m=1}
C {devices/lab_pin.sym} 100 790 0 0 {name=p77 lab=FB3}
C {devices/lab_pin.sym} 100 850 0 0 {name=p78 lab=DR3}
C {devices/vsource.sym} 220 820 0 0 {name=VDR3 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 220 790 0 0 {name=p79 lab=DR3}
C {devices/lab_pin.sym} 220 850 0 0 {name=p80 lab=GND}
C {devices/capa.sym} 340 820 0 0 {name=CL3 value=1p m=1}
C {devices/lab_pin.sym} 340 790 0 0 {name=p81 lab=OUT3}
C {devices/lab_pin.sym} 340 850 0 0 {name=p82 lab=L3}
C {devices/res.sym} 460 820 0 0 {name=RL3 value=900 m=1}
C {devices/lab_pin.sym} 460 790 0 0 {name=p83 lab=L3}
C {devices/lab_pin.sym} 460 850 0 0 {name=p84 lab=VR}
C {devices/ind.sym} 580 820 0 0 {name=LB4 value=1g m=1}
C {devices/lab_pin.sym} 580 790 0 0 {name=p85 lab=OUT4}
C {devices/lab_pin.sym} 580 850 0 0 {name=p86 lab=FB4}
C {devices/capa.sym} 700 820 0 0 {name=CB4 value=1 m=1}
C {devices/lab_pin.sym} 700 790 0 0 {name=p87 lab=FB4}
C {devices/lab_pin.sym} 700 850 0 0 {name=p88 lab=DR4}
C {devices/vsource.sym} 820 820 0 0 {name=VDR4 value="dc 0 ac 1"}
C {devices/lab_pin.sym} 820 790 0 0 {name=p89 lab=DR4}
C {devices/lab_pin.sym} 820 850 0 0 {name=p90 lab=GND}
C {devices/capa.sym} 940 820 0 0 {name=CL4 value=0.5p m=1}
C {devices/lab_pin.sym} 940 790 0 0 {name=p91 lab=OUT4}
C {devices/lab_pin.sym} 940 850 0 0 {name=p92 lab=VR}
C {devices/res.sym} 1060 820 0 0 {name=RL4 value=10k m=1}
C {devices/lab_pin.sym} 1060 790 0 0 {name=p93 lab=OUT4}
C {devices/lab_pin.sym} 1060 850 0 0 {name=p94 lab=VR}
C {devices/vsource.sym} 1180 820 0 0 {name=VMX value=0}
C {devices/lab_pin.sym} 1180 790 0 0 {name=p95 lab=A2}
C {devices/lab_pin.sym} 1180 850 0 0 {name=p96 lab=AX}
C {devices/code_shown.sym} 1400 -620 0 0 {name=CONTROL only_toplevel=false value="* Levels of the two uses. XDUT is the doubler (DDCC2) into the 1 pF MIM and
* the EOTA's lowest R. XDDCC1 forms OUT from IN, X and XR into the next stage,
* with VMX in series with its X input. XLOOP2 and XLOOP1 repeat them with FB
* opened at AC for the loop gains.
.param vref = \{vdd / 2\} x0 = \{0.65 * vdd\}
.param ib_ddcc2 = 20u ib_ddcc1 = 12u

.control
set num_threads=1

* operating point
op
let idd2 = 1000 * i(vmeter2)
let idd1 = 1000 * i(vmeter1)
set idd2 = $&idd2
set idd1 = $&idd1
set dead = 0
foreach node out1 out2 out3 out4
  let offset = abs(v($node) - v(vr))
  if offset > 0.1
    set dead = 1
  end
end

* DDCC2 and the IN path of DDCC1
alter va1 acmag = 1
ac lin 1 1meg 1meg
let gain2 = mag(v(out2))
let gain_v1 = mag(v(out1))
set low_in = $curplot
ac lin 1 50meg 50meg
let gain2 = mag(v(out2))
let gain_v1 = mag(v(out1))
let theta = -180 / pi * ph(v(out2))
let lag1 = -180 / pi * ph(v(out1))
set high_in = $curplot
alter va1 acmag = 0

* X path of DDCC1, current into X
alter va2 acmag = 1
ac lin 1 1meg 1meg
let gain_v2 = mag(v(out1))
set low_x = $curplot
ac lin 1 50meg 50meg
let gain_v2 = mag(v(out1))
let cx = 1e15 * imag(i(vmx)) / (2 * pi * 50e6)
set high_x = $curplot
alter va2 acmag = 0

* XR path of DDCC1
alter va3 acmag = 1
ac lin 1 1meg 1meg
let gain_v3 = mag(v(out1))
set low_xr = $curplot
ac lin 1 50meg 50meg
let gain_v3 = mag(v(out1))
set high_xr = $curplot
alter va3 acmag = 0

* loop gains
ac dec 40 1meg 10g
let loop2 = v(out3) / v(fb3)
let loop1 = v(out4) / v(fb4)
let mag2 = mag(loop2)
let mag1 = mag(loop1)
let phase2 = 180 / pi * cph(loop2)
let phase1 = 180 / pi * cph(loop1)
meas ac ugf2 when mag2 = 1 fall = 1
meas ac pm2 find phase2 when mag2 = 1 fall = 1
meas ac ugf1 when mag1 = 1 fall = 1
meas ac pm1 find phase1 when mag1 = 1 fall = 1
let ugf2_mhz = ugf2 / 1e6
let ugf1_mhz = ugf1 / 1e6

* Gains below half of the ideal at 1 MHz mark a dead or railed cell.
let low2 = \{$low_in\}.gain2
let low_v1 = \{$low_in\}.gain_v1
let low_v2 = \{$low_x\}.gain_v2
let low_v3 = \{$low_xr\}.gain_v3
if low2 < 1
  set dead = 1
end
if low_v1 < 0.5
  set dead = 1
end
if low_v2 < 0.5
  set dead = 1
end
if low_v3 < 0.5
  set dead = 1
end

* path errors
let error2 = 100 * (\{$high_in\}.gain2 / 2 - 1)
let error_v2 = 100 * (\{$high_x\}.gain_v2 / \{$high_in\}.gain_v1 - 1)
let error_v3 = 100 * (\{$high_xr\}.gain_v3 / \{$high_in\}.gain_v1 - 1)
let error2_1mhz = 100 * (low2 / 2 - 1)
let error_v1_1mhz = 100 * (low_v1 - 1)
let error_v2_1mhz = 100 * (low_v2 / low_v1 - 1)
let error_v3_1mhz = 100 * (low_v3 / low_v1 - 1)

* DDCC1 lag against one dominant pole
let theta = \{$high_in\}.theta
let lag1 = \{$high_in\}.lag1
let lag_hand = 180 / pi * atan(50e6 / ugf1)
let lag_ratio = lag1 / lag_hand
let cx = \{$high_x\}.cx

* figures
if $dead = 1
  echo ddcc_ac: output does not follow the inputs, no figures
else
  echo theta_deg = $&theta
  echo gain_err_ddcc2_pct = $&error2
  echo gain_err_v2_pct = $&error_v2
  echo gain_err_v3_pct = $&error_v3
  echo gain_err_ddcc2_1mhz_pct = $&error2_1mhz
  echo gain_err_v1_1mhz_pct = $&error_v1_1mhz
  echo gain_err_v2_1mhz_pct = $&error_v2_1mhz
  echo gain_err_v3_1mhz_pct = $&error_v3_1mhz
  echo pm_ddcc2_deg = $&pm2
  echo pm_ddcc1_deg = $&pm1
  echo ugf_ddcc2_mhz = $&ugf2_mhz
  echo ugf_ddcc1_mhz = $&ugf1_mhz
  echo lag_ddcc1_deg = $&lag1
  echo lag_hand_deg = $&lag_hand
  echo lag_ratio = $&lag_ratio
  echo cx_v2_ff = $&cx
  echo idd_ddcc2_ma = $idd2
  echo idd_ddcc1_ma = $idd1
end
.endc"}
