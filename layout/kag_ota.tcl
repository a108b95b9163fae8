# ==============================================================
# kag_ota.tcl -- layout generator of the telescopic OTA
# ==============================================================

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# a failed step must fail the make rule, and Magic exits 0 by itself
if {[catch {
    lib::start kag_ota [file join $here .. netlist kag_ota.spice] kag_ota

    # rows, bottom to top
    lib::mos_row tail   {D XM11 XM9 XM10 XM10 XM9 XM11 D} {XM11 bottom XM9 top XM10 top} {VSS SW S1 S2}
    lib::res_row degen  XRD
    lib::mos_row pair_a {D XM1 XM2 XM2 XM1 D}             {XM1 top XM2 bottom}           {S1 S2 N1 N2}
    lib::mos_row pair_b {D XM2 XM1 XM1 XM2 D}             {XM1 top XM2 bottom}           {S1 S2 N1 N2}
    lib::mos_row casc_n {D XM3 XM4 XM4 XM3 D}             {XM3 top XM4 top}              {N1 N2 PG OUT}
    lib::mos_row casc_p {D XM5 XM6 XM6 XM5 D}             {XM5 bottom XM6 bottom}        {PG OUT P1 P2}
    lib::mos_row load_a {D XM7 XM8 XM8 XM7 D}             {XM7 top XM8 top}              {VDD P1 P2}
    lib::mos_row load_b {D XM8 XM7 XM7 XM8 D}             {XM7 top XM8 top}              {VDD P1 P2}

    lib::build VSS VDD

    # met3 columns, mirrored about the centre
    lib::column PG   -0.4
    lib::column OUT   0.4
    lib::column N1   -1.2
    lib::column N2    1.2
    lib::column S1   -2.0
    lib::column S2    2.0
    lib::column P1   -2.0
    lib::column P2    2.0
    lib::column INP  -2.8
    lib::column INN   2.8

    lib::route
    lib::pins
    lib::finish
} message]} {
    puts stderr "kag_ota.tcl: $message"
    exit 1
}
quit -noprompt
