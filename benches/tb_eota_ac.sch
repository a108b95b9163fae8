v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* tb_eota_ac.sch - kag_eota resistance and angle at 50 MHz over VC
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {kag_eota: R = |Z| and phi_r = angle of Z at node X, 50 MHz, 11 VC points} 80 -620 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} 800 -150 0 0 {name=VX value="dc 0 ac 1"}
C {devices/gnd.sym} 800 -120 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 1000 -620 0 0 {name=CONTROL only_toplevel=false value="* X keeps its own DC level behind the 1 F capacitor, and VAMM reads the
* current into X. kag_eota has no VREF port: it makes XR from the supply
* itself, so the 10 kOhm VREF feed of the tile benches has nothing to drive.

* VC window, the same at every corner
.control
set num_threads=1
let vc_lo = 0.60
let vc_hi = 0.90
let points = 11
let index = 0
while index < points
  let setting = vc_lo + (vc_hi - vc_lo) * index / (points - 1)
  alter vvc dc = $&setting
  op
  ac lin 1 50meg 50meg
  let impedance = v(x) / i(vamm)
  let resistance = mag(impedance)
  let angle = 180 / pi * ph(impedance)
  echo r_ohm_$&index = $&resistance
  echo phi_r_deg_$&index = $&angle
  ac lin 1 1meg 1meg
  let low_frequency = mag(v(x) / i(vamm))
  if index = 0
    echo r_hi_1mhz_ohm = $&low_frequency
  end
  if index = points - 1
    echo r_lo_1mhz_ohm = $&low_frequency
  end
  destroy all
  let index = index + 1
end
.endc"}
