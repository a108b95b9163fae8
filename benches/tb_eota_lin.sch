v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tb_eota_lin.sch - kag_eota current distortion at 216 mV peak, 50 MHz
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {kag_eota: THD of the current into X, 216 mV peak at 50 MHz on X, VC_lo and VC_hi} 80 -620 0 0 0.4 0.4 {}
N 500 -420 500 -380 {lab=VDD}
N 500 -220 500 -180 {lab=VSS}
N 580 -320 640 -320 {lab=X}
N 580 -280 640 -280 {lab=XR}
N 360 -320 420 -320 {lab=VC}
N 360 -280 420 -280 {lab=PD}
N 800 -280 800 -320 {lab=XM}
N 800 -220 800 -180 {lab=DRIVE}
C {kag_eota.sym} 500 -300 0 0 {name=XDUT}
C {devices/lab_pin.sym} 500 -420 0 0 {name=p1 lab=VDD}
C {devices/lab_pin.sym} 500 -180 0 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 640 -320 0 1 {name=p3 lab=X}
C {devices/lab_pin.sym} 640 -280 0 1 {name=p4 lab=XR}
C {devices/lab_pin.sym} 360 -320 0 0 {name=p5 lab=VC}
C {devices/lab_pin.sym} 360 -280 0 0 {name=p6 lab=PD}
C {devices/vsource.sym} 100 -300 0 0 {name=VVDD value=\{vdd\}}
C {devices/lab_pin.sym} 100 -330 0 0 {name=p7 lab=VDD}
C {devices/gnd.sym} 100 -270 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 200 -300 0 0 {name=VVSS value=0}
C {devices/lab_pin.sym} 200 -330 0 0 {name=p8 lab=VSS}
C {devices/gnd.sym} 200 -270 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 100 -150 0 0 {name=VVC value=0.6}
C {devices/lab_pin.sym} 100 -180 0 0 {name=p9 lab=VC}
C {devices/gnd.sym} 100 -120 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 200 -150 0 0 {name=VPD value=0}
C {devices/lab_pin.sym} 200 -180 0 0 {name=p10 lab=PD}
C {devices/gnd.sym} 200 -120 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 800 -350 2 0 {name=VAMM value=0}
C {devices/lab_pin.sym} 800 -380 0 0 {name=p11 lab=X}
C {devices/capa.sym} 800 -250 2 0 {name=CX value=1 m=1}
C {devices/lab_pin.sym} 800 -300 0 1 {name=p12 lab=XM}
C {devices/lab_pin.sym} 800 -200 0 1 {name=p13 lab=DRIVE}
C {devices/vsource.sym} 800 -150 0 0 {name=VX value="dc 0 sin(0 0.216 50meg)"}
C {devices/gnd.sym} 800 -120 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 1000 -620 0 0 {name=CONTROL only_toplevel=false value="* X keeps its own DC level behind the 1 F capacitor, and VAMM reads the
* current into X. kag_eota has no VREF port: it makes XR from the supply
* itself, so the 10 kOhm VREF feed of the tile benches has nothing to drive.
* The current is read through VAMM and never through the capacitor, whose
* current at 1 F is lost to rounding in the transient.

* 200 ns to settle, then 8 periods at 64 points a period
.control
set num_threads=1
set nfreqs=10
set fourgridsize=64
let vc_lo = 0.60
let vc_hi = 0.90

* fourier names its results by call: thd11 first, thd21 second
alter vvc dc = $&vc_lo
tran 312.5p 360n 200n 312.5p
linearize vamm#branch
fourier 50meg vamm#branch
let thd_lo_db = db(thd11 / 100)
echo thd_lo_db = $&thd_lo_db
wrdata eota_lin_lo.txt vamm#branch

alter vvc dc = $&vc_hi
tran 312.5p 360n 200n 312.5p
linearize vamm#branch
fourier 50meg vamm#branch
let thd_hi_db = db(thd21 / 100)
echo thd_hi_db = $&thd_hi_db
wrdata eota_lin_hi.txt vamm#branch
.endc"}
