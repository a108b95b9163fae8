# ------------------------------------------------------------------------------
# plot_tables.tcl - gm/ID plots of the corner tables
# ------------------------------------------------------------------------------

set tool [file dirname [file dirname [file normalize [info script]]]]
set top [file dirname $tool]
lappend auto_path [file join $tool lib]
package require kagtune

set defaults [dict create --dir [file join $top build tables] --out [file join $top doc]]
lassign [::kagtune::options plot_tables $argv $defaults] options positional
if {[llength $positional] > 0} {
    puts stderr "plot_tables: unexpected argument \"[lindex $positional 0]\""
    exit 2
}
if {[auto_execok magick] eq ""} {
    puts stderr "plot_tables: ImageMagick (magick) is not on PATH"
    exit 1
}

# bias of each device's curves
set biases {
    nfet_01v8_lvt {l 0.5 w 5 vds 0.9 vsb 0}
    pfet_01v8_lvt {l 0.5 w 5 vds 0.9 vsb 0}
    nfet_03v3_nvt {l 0.7 w 4 vds 0.9 vsb 0}
}
set colours {tt #000000 ss #1f4fbf ff #c0392b sf #2e8b57 fs #b8860b}
set dashes  {-40 {6 3} 27 {} 125 {1.5 2.5}}

set width  560
set height 380
set left   70
set right  120
set upper  44
set lower  70

set commit [expr {[catch {exec git -C $top rev-parse --short HEAD} hash] ? "unknown" : $hash}]
set stamp [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

# gm/ID, ID/W and gm/gds along VGS at one grid point, from the table as built.
proc curve {device corner temp bias} {
    global options
    set table [::kagtune::table_load $device $corner $temp [dict get $options --dir]]
    set indexes {}
    foreach {axis key} {l lengths w widths vds vds vsb vsb} {
        set index [lsearch -real [dict get $table $key] [dict get $bias $axis]]
        if {$index < 0} {
            error "$device: $axis [dict get $bias $axis] is not a grid point of [dict get $table path]"
        }
        lappend indexes $index
    }
    set data [::kagtune::table_curve $table {*}$indexes]
    return [list [dict get $data ID_W] [dict get $data gm_id] [dict get $data gm_gds] \
        [dict get $table sha256 models_fet.spice]]
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc scale_x {value} {
    global left width right xlow xhigh xlog
    if {$xlog} {
        set value [expr {log10($value)}]
    }
    return [expr {$left + ($value - $xlow) / double($xhigh - $xlow) * ($width - $left - $right)}]
}

proc scale_y {value} {
    global upper height lower ylow yhigh ylog
    if {$ylog} {
        set value [expr {log10($value)}]
    }
    return [expr {$height - $lower - ($value - $ylow) / double($yhigh - $ylow) * ($height - $upper - $lower)}]
}

proc text_item {x y text {anchor start} {size 11} {rotate 0}} {
    set gravity [dict get {start West middle Center end East} $anchor]
    set text [string map {' \\'} $text]
    return [list "push graphic-context" "translate [format %.1f $x],[format %.1f $y]" "rotate $rotate" \
        "stroke none" "fill black" "font-size $size" "text-anchor $anchor" "text 0,0 '$text'" \
        "pop graphic-context"]
}

# Writes one PNG: curves is a list of {corner temp xs ys}.
proc plot {path title subtitle xlabel ylabel xrange yrange xlogscale ylogscale curves footer} {
    global width height left right upper lower colours dashes xlow xhigh ylow yhigh xlog ylog
    set xlog $xlogscale
    set ylog $ylogscale
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    set items [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height" \
        "font 'DejaVu-Sans'"]

    # frame and ticks
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $lower}]
    set y1 $upper
    lappend items "fill none" "stroke #000000" "stroke-width 1" "rectangle $x0,$y1 $x1,$y0"
    for {set tick [expr {int(ceil($xlow))}]} {$tick <= $xhigh} {incr tick [expr {$xlog ? 1 : 5}]} {
        set value [expr {$xlog ? pow(10, $tick) : $tick}]
        set x [scale_x $value]
        lappend items "stroke #d0d0d0" "line $x,$y1 $x,$y0"
        lappend items {*}[text_item $x [expr {$y0 + 14}] [expr {$xlog ? "1e$tick" : $tick}] middle 10]
    }
    for {set tick [expr {int(ceil($ylow))}]} {$tick <= $yhigh} {incr tick [expr {$ylog ? 1 : 5}]} {
        set value [expr {$ylog ? pow(10, $tick) : $tick}]
        set y [scale_y $value]
        lappend items "stroke #d0d0d0" "line $x0,$y $x1,$y"
        lappend items {*}[text_item [expr {$x0 - 6}] $y [expr {$ylog ? [format %g [expr {pow(10, $tick)}]] : $tick}] end 10]
    }
    lappend items {*}[text_item [expr {($x0 + $x1) / 2.0}] [expr {$y0 + 32}] $xlabel middle 11]
    lappend items {*}[text_item 16 [expr {($y0 + $y1) / 2.0}] $ylabel middle 11 -90]
    lappend items {*}[text_item 8 14 $title start 12]
    lappend items {*}[text_item 8 30 $subtitle start 10]

    # curves, points outside the frame dropped
    lappend items "push graphic-context"
    foreach curve $curves {
        lassign $curve corner temp xs ys
        set points {}
        foreach x $xs y $ys {
            if {($xlog && $x <= 0) || ($ylog && $y <= 0)} {
                continue
            }
            set px [scale_x $x]
            set py [scale_y $y]
            if {$px < $x0 || $px > $x1 || $py < $y1 || $py > $y0} {
                continue
            }
            lappend points [format "%.1f,%.1f" $px $py]
        }
        if {[llength $points] < 2} {
            error "$path: curve $corner $temp C has [llength $points] points to draw"
        }
        set dash [dict get $dashes $temp]
        lappend items "fill none" "stroke [dict get $colours $corner]" "stroke-width 1.2" \
            "stroke-dasharray [expr {$dash eq {} ? "none" : [join $dash ,]}]" "polyline [join $points { }]"
    }
    lappend items "pop graphic-context" "stroke-dasharray none"

    # legend
    set y [expr {$upper + 8}]
    dict for {corner colour} $colours {
        lappend items "stroke $colour" "stroke-width 2" "line [expr {$x1 + 10}],$y [expr {$x1 + 30}],$y"
        lappend items {*}[text_item [expr {$x1 + 36}] $y $corner start 10]
        incr y 16
    }
    incr y 6
    dict for {temp dash} $dashes {
        lappend items "stroke #000000" "stroke-width 1.2" \
            "stroke-dasharray [expr {$dash eq {} ? "none" : [join $dash ,]}]" \
            "line [expr {$x1 + 10}],$y [expr {$x1 + 30}],$y" "stroke-dasharray none"
        lappend items {*}[text_item [expr {$x1 + 36}] $y "$temp C" start 10]
        incr y 16
    }

    # run
    set y [expr {$height - 22}]
    foreach line $footer {
        lappend items {*}[text_item 8 $y $line start 9]
        incr y 12
    }

    set mvg [file rootname $path].mvg
    set channel [open $mvg w]
    puts $channel [join $items \n]
    close $channel
    exec magick -size ${width}x$height mvg:$mvg -colors 64 png8:$path
    file delete $mvg
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

file mkdir [dict get $options --out]
foreach device $::kagtune::devices {
    set bias [dict get $biases $device]
    set idw_curves {}
    set gain_curves {}
    foreach corner $::kagtune::corners {
        foreach temp $::kagtune::temps {
            lassign [curve $device $corner $temp $bias] currents gmid gain hash
            lappend idw_curves [list $corner $temp $currents $gmid]
            lappend gain_curves [list $corner $temp $gmid $gain]
        }
    }
    set where [format "L = %s um, W = %s um, |VDS| = %s V, VSB = %s V" [dict get $bias l] \
        [dict get $bias w] [dict get $bias vds] [dict get $bias vsb]]
    set footer [list \
        "Generated by tool/bench/plot_tables.tcl on $stamp at commit $commit," \
        "from the tables of models_fet.spice sha256 [string range $hash 0 11]."]
    set first [file join [dict get $options --out] tables_${device}_gmid.png]
    plot $first "$device: gm/ID against ID/W" $where "ID/W (A/um)" "gm/ID (1/V)" \
        {-10 -3} {0 35} 1 0 $idw_curves $footer
    set second [file join [dict get $options --out] tables_${device}_gain.png]
    plot $second "$device: gm/gds against gm/ID" $where "gm/ID (1/V)" "gm/gds" \
        {0 35} {0 3} 0 1 $gain_curves $footer
    puts "plot_tables: generated $first"
    puts "plot_tables: generated $second"
}
