set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::gmid

set output [file join $root doc gmid.svg]
set tables [file join $root build gmid]
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh doc/gmid_figure.tcl ?OUTPUT? ?TABLES?"
    exit 1
}
if {[llength $argv] >= 1} {
    set output [lindex $argv 0]
}
if {[llength $argv] == 2} {
    set tables [lindex $argv 1]
}

set devices {nmos sg13_lv_nmos pmos sg13_lv_pmos}
set corners {tt #000000 ss #1f5fbf ff #c0392b}
set lengths {1 {} 0.13 {6 4}}                 ;# um and dash pattern
set vds 0.6
set vsb 0

# PLOT AREA
set panel_width 380
set height 360
set left 58
set right 14
set top 34
set bottom 48
set x_decades {-4 3}                          ;# log10 of id_w in A/m
set y_range {0 35}                            ;# S/A

proc x_of {id_w} {
    lassign $::x_decades low high
    set span [expr {$::panel_width - $::left - $::right}]
    return [expr {$::left + (log10($id_w) - $low) / ($high - $low) * $span}]
}

proc y_of {gm_id} {
    lassign $::y_range low high
    set span [expr {$::height - $::top - $::bottom}]
    return [expr {$::height - $::bottom - ($gm_id - $low) / double($high - $low) * $span}]
}

proc coordinate {value} {
    return [format %.1f $value]
}

# TABLES

# id_w and gm_id of one table at vds and vsb, in rows of rising vgs
proc curve {name} {
    set groups [gmid::load [file join $::tables $name.csv]]
    set key [list [expr {double($::vds)}] [expr {double($::vsb)}]]
    if {![dict exists $groups $key]} {
        error "$name holds no rows at vds $::vds vsb $::vsb"
    }
    set rows {}
    foreach fields [dict get $groups $key] {
        lassign $fields vgs vds vsb id_w gm_id
        lappend rows [list $vgs $id_w $gm_id]
    }
    return $rows
}

# SVG

proc panel {index device model} {
    set offset [expr {$index * $::panel_width}]
    set x0 [coordinate $::left]
    set x1 [coordinate [expr {$::panel_width - $::right}]]
    set y0 [coordinate [expr {$::height - $::bottom}]]
    set y1 [coordinate $::top]
    set text "<g transform=\"translate($offset,0)\">\n"
    append text "<text x=\"[coordinate [expr {($::left + $::panel_width - $::right) / 2.0}]]\"\
        y=\"20\" text-anchor=\"middle\" font-weight=\"bold\">$model</text>\n"

    # GRID AND AXES
    lassign $::x_decades low high
    for {set decade $low} {$decade <= $high} {incr decade} {
        set x [coordinate [x_of [expr {10.0 ** $decade}]]]
        append text "<line x1=\"$x\" y1=\"$y0\" x2=\"$x\" y2=\"$y1\" stroke=\"#dddddd\"/>\n"
        append text "<text x=\"$x\" y=\"[coordinate [expr {$y0 + 16}]]\" text-anchor=\"middle\">10<tspan\
            dy=\"-5\" font-size=\"8\">$decade</tspan></text>\n"
    }
    lassign $::y_range low high
    for {set value $low} {$value <= $high} {incr value 5} {
        set y [coordinate [y_of $value]]
        append text "<line x1=\"$x0\" y1=\"$y\" x2=\"$x1\" y2=\"$y\" stroke=\"#dddddd\"/>\n"
        append text "<text x=\"[coordinate [expr {$::left - 6}]]\" y=\"[coordinate [expr {$y + 4}]]\"\
            text-anchor=\"end\">$value</text>\n"
    }
    append text "<rect x=\"$x0\" y=\"$y1\" width=\"[coordinate [expr {$x1 - $x0}]]\"\
        height=\"[coordinate [expr {$y0 - $y1}]]\" fill=\"none\" stroke=\"#000000\"/>\n"
    append text "<text x=\"[coordinate [expr {($::left + $::panel_width - $::right) / 2.0}]]\"\
        y=\"[coordinate [expr {$::height - 10}]]\" text-anchor=\"middle\">I<tspan dy=\"3\"\
        font-size=\"8\">D</tspan><tspan dy=\"-3\">/W (A/m)</tspan></text>\n"
    set middle [coordinate [expr {($::top + $::height - $::bottom) / 2.0}]]
    append text "<text x=\"16\" y=\"$middle\" text-anchor=\"middle\"\
        transform=\"rotate(-90 16 $middle)\">g<tspan dy=\"3\" font-size=\"8\">m</tspan><tspan\
        dy=\"-3\">/I</tspan><tspan dy=\"3\" font-size=\"8\">D</tspan><tspan dy=\"-3\">\
        (S/A)</tspan></text>\n"

    # CURVES
    lassign $::x_decades low high
    foreach {length dash} $::lengths {
        foreach {corner colour} $::corners {
            set points {}
            foreach row [curve ${device}_${corner}_27C_${length}um] {
                lassign $row vgs id_w gm_id
                if {$id_w < 10.0 ** $low || $id_w > 10.0 ** $high} {
                    continue
                }
                lappend points "[coordinate [x_of $id_w]],[coordinate [y_of $gm_id]]"
            }
            set style [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
            append text "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"1.5\"$style\
                points=\"[join $points { }]\"/>\n"
        }
    }
    append text "</g>\n"
    return $text
}

proc legend {} {
    set x [expr {$::panel_width + $::panel_width - $::right - 100}]
    set y [expr {$::top + 14}]
    set text ""
    foreach {corner colour} $::corners {
        append text "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 24}]\" y2=\"$y\" stroke=\"$colour\"\
            stroke-width=\"1.5\"/>\n"
        append text "<text x=\"[expr {$x + 30}]\" y=\"[expr {$y + 4}]\">$corner</text>\n"
        incr y 16
    }
    foreach {length dash} $::lengths {
        set style [expr {$dash eq "" ? "" : " stroke-dasharray=\"$dash\""}]
        append text "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$x + 24}]\" y2=\"$y\" stroke=\"#000000\"\
            stroke-width=\"1.5\"$style/>\n"
        append text "<text x=\"[expr {$x + 30}]\" y=\"[expr {$y + 4}]\">L $length um</text>\n"
        incr y 16
    }
    return $text
}

if {[catch {
    set width [expr {2 * $panel_width}]
    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\" font-size=\"11\">\n"
    append svg "<!-- Generated by doc/gmid_figure.tcl from build/gmid/*.csv: gm/ID against\
        id_w at 27 C, VDS 0.6 V, VSB 0; do not edit -->\n"
    append svg "<rect width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>\n"
    set index 0
    foreach {device model} $devices {
        append svg [panel $index $device $model]
        incr index
    }
    append svg [legend]
    append svg "</svg>\n"
    set channel [open $output w]
    puts -nonewline $channel $svg
    close $channel
} message]} {
    puts stderr "gmid_figure: $message"
    exit 1
}
