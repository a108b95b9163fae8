v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tb_bias_tran.sch - kag_bias wake from power-down and VREF buffer ripple
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {kag_bias: wake from PD into stand-in client diodes, XR and VR under a 50 MHz tone} 80 -620 0 0 0.4 0.4 {}
C {kag_bias.sym} 500 -300 0 0 {name=XDUT}
C {devices/lab_pin.sym} 500 -400 0 0 {name=p1 lab=VDDCELL}
C {devices/lab_pin.sym} 500 -200 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 420 -340 0 0 {name=p3 lab=PD}
C {devices/lab_pin.sym} 420 -320 0 0 {name=p4 lab=VREF}
C {devices/lab_pin.sym} 420 -280 0 0 {name=p5 lab=CB1}
C {devices/lab_pin.sym} 420 -260 0 0 {name=p6 lab=CB2}
C {devices/lab_pin.sym} 580 -360 0 1 {name=p7 lab=XR}
C {devices/lab_pin.sym} 580 -340 0 1 {name=p8 lab=VR}
C {devices/lab_pin.sym} 580 -300 0 1 {name=p9 lab=IB}
C {devices/lab_pin.sym} 580 -280 0 1 {name=p10 lab=IBT1}
C {devices/lab_pin.sym} 580 -260 0 1 {name=p11 lab=IBT2}
C {devices/vsource.sym} 100 100 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 70 0 0 {name=p12 lab=VDD}
C {devices/lab_pin.sym} 100 130 0 0 {name=p13 lab=GND}
C {devices/vsource.sym} 220 100 0 0 {name=VVSS value=0}
C {devices/lab_pin.sym} 220 70 0 0 {name=p14 lab=VSS}
C {devices/lab_pin.sym} 220 130 0 0 {name=p15 lab=GND}
C {devices/vsource.sym} 340 100 0 0 {name=VMDD value=0}
C {devices/lab_pin.sym} 340 70 0 0 {name=p16 lab=VDD}
C {devices/lab_pin.sym} 340 130 0 0 {name=p17 lab=VDDCELL}
C {devices/vsource.sym} 460 100 0 0 {name=VPD value="dc 0 pulse(\{vdd\} 0 20n 1n 1n 1 2)"}
C {devices/lab_pin.sym} 460 70 0 0 {name=p18 lab=PD}
C {devices/lab_pin.sym} 460 130 0 0 {name=p19 lab=GND}
C {devices/vsource.sym} 580 100 0 0 {name=VVREF value=\{vref\}}
C {devices/lab_pin.sym} 580 70 0 0 {name=p20 lab=VREF_FEED}
C {devices/lab_pin.sym} 580 130 0 0 {name=p21 lab=GND}
C {devices/res.sym} 700 100 0 0 {name=RFEED value=10k m=1}
C {devices/lab_pin.sym} 700 70 0 0 {name=p22 lab=VREF_FEED}
C {devices/lab_pin.sym} 700 130 0 0 {name=p23 lab=VREF}
C {devices/vsource.sym} 820 100 0 0 {name=VTONE value="sin(\{vref\} 0.0625 50meg)"}
C {devices/lab_pin.sym} 820 70 0 0 {name=p24 lab=TONE}
C {devices/lab_pin.sym} 820 130 0 0 {name=p25 lab=GND}
C {devices/res.sym} 940 100 0 0 {name=RXR value=174k m=1}
C {devices/lab_pin.sym} 940 70 0 0 {name=p26 lab=XR}
C {devices/lab_pin.sym} 940 130 0 0 {name=p27 lab=XR_LOAD}
C {devices/capa.sym} 1060 100 0 0 {name=CXR value=20f m=1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=p28 lab=XR}
C {devices/lab_pin.sym} 1060 130 0 0 {name=p29 lab=TONE}
C {devices/capa.sym} 1180 100 0 0 {name=CVR value=20f m=1}
C {devices/lab_pin.sym} 1180 70 0 0 {name=p30 lab=VR}
C {devices/lab_pin.sym} 1180 130 0 0 {name=p31 lab=TONE}
C {devices/vsource.sym} 100 260 0 0 {name=VMIB value=0}
C {devices/lab_pin.sym} 100 230 0 0 {name=p32 lab=IB}
C {devices/lab_pin.sym} 100 290 0 0 {name=p33 lab=IB_LOAD}
C {devices/vsource.sym} 220 260 0 0 {name=VMIBT1 value=0}
C {devices/lab_pin.sym} 220 230 0 0 {name=p34 lab=IBT1}
C {devices/lab_pin.sym} 220 290 0 0 {name=p35 lab=IBT1_LOAD}
C {devices/vsource.sym} 340 260 0 0 {name=VMIBT2 value=0}
C {devices/lab_pin.sym} 340 230 0 0 {name=p36 lab=IBT2}
C {devices/lab_pin.sym} 340 290 0 0 {name=p37 lab=IBT2_LOAD}
C {devices/vsource.sym} 460 260 0 0 {name=VMCB1 value=0}
C {devices/lab_pin.sym} 460 230 0 0 {name=p38 lab=CB1_LOAD}
C {devices/lab_pin.sym} 460 290 0 0 {name=p39 lab=CB1}
C {devices/vsource.sym} 580 260 0 0 {name=VMCB2 value=0}
C {devices/lab_pin.sym} 580 230 0 0 {name=p40 lab=CB2_LOAD}
C {devices/lab_pin.sym} 580 290 0 0 {name=p41 lab=CB2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 440 0 0 {name=MIB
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
C {devices/lab_pin.sym} 180 410 0 1 {name=p42 lab=IB_LOAD}
C {devices/lab_pin.sym} 140 440 0 0 {name=p43 lab=IB_LOAD}
C {devices/lab_pin.sym} 180 470 0 1 {name=p44 lab=VSS}
C {devices/lab_pin.sym} 180 440 0 1 {name=p45 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 440 0 0 {name=MIBT1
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
C {devices/lab_pin.sym} 320 410 0 1 {name=p46 lab=IBT1_LOAD}
C {devices/lab_pin.sym} 280 440 0 0 {name=p47 lab=IBT1_LOAD}
C {devices/lab_pin.sym} 320 470 0 1 {name=p48 lab=VSS}
C {devices/lab_pin.sym} 320 440 0 1 {name=p49 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 440 0 0 {name=MIBT2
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
C {devices/lab_pin.sym} 460 410 0 1 {name=p50 lab=IBT2_LOAD}
C {devices/lab_pin.sym} 420 440 0 0 {name=p51 lab=IBT2_LOAD}
C {devices/lab_pin.sym} 460 470 0 1 {name=p52 lab=VSS}
C {devices/lab_pin.sym} 460 440 0 1 {name=p53 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 440 0 0 {name=MCB1
W=2
L=2.45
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
C {devices/lab_pin.sym} 600 470 0 1 {name=p54 lab=CB1_LOAD}
C {devices/lab_pin.sym} 560 440 0 0 {name=p55 lab=CB1_LOAD}
C {devices/lab_pin.sym} 600 410 0 1 {name=p56 lab=VDD}
C {devices/lab_pin.sym} 600 440 0 1 {name=p57 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 440 0 0 {name=MCB2
W=2
L=2.45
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
C {devices/lab_pin.sym} 740 470 0 1 {name=p58 lab=CB2_LOAD}
C {devices/lab_pin.sym} 700 440 0 0 {name=p59 lab=CB2_LOAD}
C {devices/lab_pin.sym} 740 410 0 1 {name=p60 lab=VDD}
C {devices/lab_pin.sym} 740 440 0 1 {name=p61 lab=VDD}
C {devices/code_shown.sym} 1400 -620 0 0 {name=CONTROL only_toplevel=false value="* VREF sits at 0.46 VDD behind the client's 10 kOhm feed. XR carries the
* EOTA's 174 kOhm divider, which its own PD switch cuts in power-down. The
* 50 MHz tone is the source of a DDCC input pair, which moves by half of
* OUT's 125 mV swing and reaches XR and VR through the gate's 20 fF. Each
* current output runs through its own meter into a stand-in client diode.
.param vref = \{0.46 * vdd\}
* Gear integration: with the trapezoidal rule the output currents crept
* 2.4% over 600 ns at ff -40 C 1.68 V at constant node voltages, which the
* same run with gear does not show.
.option method=gear
SXR XR_LOAD VSS VSS PD sw_divider
.model sw_divider sw vt=\{-vdd / 2\} vh=0.05 ron=1 roff=1e12

.control
set num_threads=1

* enabled operating point
* op takes PD at its dc value of 0 V, with the cell on.
op
let ib_ua = 1e6 * i(vmib)
let ibt1_ua = 1e6 * i(vmibt1)
let ibt2_ua = 1e6 * i(vmibt2)
let cb1_ua = 1e6 * i(vmcb1)
let cb2_ua = 1e6 * i(vmcb2)
let xr_offset_mv = 1000 * (v(xr) - v(vref))
let vr_offset_mv = 1000 * (v(vr) - v(vref))
let idd_ua = 1e6 * i(vmdd)
echo ib_ua = $&ib_ua
echo ibt1_ua = $&ibt1_ua
echo ibt2_ua = $&ibt2_ua
echo cb1_ua = $&cb1_ua
echo cb2_ua = $&cb2_ua
echo xr_offset_mv = $&xr_offset_mv
echo vr_offset_mv = $&vr_offset_mv
echo idd_ua = $&idd_ua

* wake from power-down
* The transient starts from PD high, which falls through its middle at 20.5 ns.
tran 0.5n 800n
set wr_singlescale
set wr_vecnames
wrdata bias_tran_i.txt i(vmib) i(vmibt1) i(vmibt2) i(vmcb1) i(vmcb2) i(vmdd)
wrdata bias_tran_v.txt v(xr) v(vr) v(vref)
let supply = i(vmdd)
let ipd_na = 1e9 * supply[0]
echo ipd_na = $&ipd_na

* least ratio of a current at the end of the wake to its enabled value,
* low for a reference that never started
let last = length(time) - 1
let ib_end = i(vmib)
let ibt1_end = i(vmibt1)
let ibt2_end = i(vmibt2)
let cb1_end = i(vmcb1)
let cb2_end = i(vmcb2)
let ratios = vector(5)
let ratios[0] = ib_end[last] / (1e-6 * op1.ib_ua)
let ratios[1] = ibt1_end[last] / (1e-6 * op1.ibt1_ua)
let ratios[2] = ibt2_end[last] / (1e-6 * op1.ibt2_ua)
let ratios[3] = cb1_end[last] / (1e-6 * op1.cb1_ua)
let ratios[4] = cb2_end[last] / (1e-6 * op1.cb2_ua)
let alive_pct = 100 * vecmin(ratios)
echo alive_pct = $&alive_pct
.endc
"}
