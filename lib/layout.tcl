package provide notaffa::layout 1.0
package require notaffa::netlist
package require notaffa::target

# Drawing helpers for the Magic layout scripts. Every coordinate is in um
# and is snapped to the kit's manufacturing grid before Magic sees it.

namespace eval layout {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable grid 0.005
    variable cell ""

    # Kit rules that the drawing derives its pitches from, in um. The MIM's
    # spaces to Via4 (MIM.i) and to TopVia1 come from the kit's Magic rules,
    # since the KLayout deck does not check them.
    variable rules {
        cont            0.16
        cont_space      0.18
        cont_gate       0.11
        activ_cont      0.07
        activ_space     0.21
        activ_min_area  0.122
        tap_gate        0.30
        psd_activ       0.03
        psd_nactiv      0.18
        nwell_ntap      0.24
        m1_cont         0.05
        m1_width        0.16
        m1_space        0.18
        m1_wide         0.30
        m1_wide_space   0.22
        m1_area         0.09
        via             0.19
        via_drawn       0.20
        via_space       0.22
        via_enclosure   0.005
        via_endcap      0.05
        metal_width     0.20
        metal_space     0.21
        metal_area      0.144
        wide_line       0.39
        wide_space      0.24
        wider_line      10.0
        wider_space     0.60
        poly_space      0.18
        poly_activ      0.07

        mim_width       1.14
        mim_area        1.30
        mim_space       0.60
        mim_metal5      0.60
        mim_topvia      0.36
        mim_topmetal1   0.60
        mim_via4        0.81
        mim_topvia1     1.17
        topvia1         0.42
        topvia1_metal5  0.10
        topvia1_top     0.42
        topmetal1_width 1.64
        topmetal1_space 1.64
        topvia2         0.90
        topvia2_space   1.06
        topvia2_enclosure 0.50
        topmetal2_width 2.00
        topmetal2_space 2.00
    }
}

# MESSAGES

# Errors carry the code NOTAFFA so a script can print them as one line.
proc layout::fail {message} {
    throw NOTAFFA $message
}

proc layout::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "layout: no kit rule '$name'"
    }
    return [dict get $rules $name]
}

# GEOMETRY

proc layout::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Rounds a pitch or a size up to the grid, so a derived space never falls
# under the rule it came from.
proc layout::snap_up {value} {
    variable grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc layout::snap_down {value} {
    variable grid
    return [format %.3f [expr {floor($value / $grid + 1e-6) * $grid}]]
}

# Space that Metal2 to Metal5 need beside a line WIDTH wide, taken over a
# long run
proc layout::metal_space {width} {
    if {$width > [rule wider_line]} {
        return [rule wider_space]
    }
    if {$width > [rule wide_line]} {
        return [rule wide_space]
    }
    return [rule metal_space]
}

proc layout::box_at {x1 y1 x2 y2} {
    magic::box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc layout::rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} {
        lassign [list $x2 $x1] x1 x2
    }
    if {$y2 < $y1} {
        lassign [list $y2 $y1] y1 y2
    }
    box_at $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A via of Magic's contact type LAYER (via1 to via6, or mimcc on a MIM) over
# an area. Magic cuts an area larger than one via into an array at the
# kit's pitch, centred in the area, so an array is drawn as one rectangle.
# The metals above and below get the kit's enclosure along x, which is
# where the straps run.
proc layout::via {layer x1 y1 x2 y2} {
    set least [via_least $layer]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        error "layout: $layer at ($x1, $y1) is smaller than $least um"
    }
    rect $layer $x1 $y1 $x2 $y2
}

# Side of the smallest area that holds one cut of LAYER, which is the cut
# with the enclosure that Magic draws around it
proc layout::via_least {layer} {
    switch -- $layer {
        via5 {
            return [expr {[rule topvia1] + 2 * [rule topvia1_metal5]}]
        }
        via6 {
            return [expr {[rule topvia2] + 2 * [rule topvia2_enclosure]}]
        }
        mimcc {
            return [expr {[rule topvia1] + 2 * [rule mim_topvia]}]
        }
        default {
            return [rule via_drawn]
        }
    }
}

# One via centred on (x, y)
proc layout::via_at {layer x y} {
    set half [expr {[rule via_drawn] / 2.0}]
    via $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The layers that a via joins, by Magic's contact names
proc layout::via_metals {layer} {
    return [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5}} $layer]
}

# RINGS

# A closed tap ring of KIND (ptap or ntap) whose inner edge lies on the
# given box, WIDTH wide, with contacts along every side and Metal1 over the
# whole ring. Returns the outer box.
proc layout::ring {kind x1 y1 x2 y2 {width 0.6}} {
    if {$kind ni {ptap ntap}} {
        error "layout: ring kind '$kind' is neither ptap nor ntap"
    }
    set contact ${kind}c
    set least [expr {[rule cont] + 2 * [rule activ_cont]}]
    if {$width < $least - 1e-9} {
        error "layout: a $kind ring of $width um is narrower than $least um"
    }
    set inset [expr {($width - [rule cont]) / 2.0}]
    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
        [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer ox1 oy1 ox2 oy2
    foreach side [list \
            [list $ox1 $oy1 $x1 $oy2] [list $x2 $oy1 $ox2 $oy2] \
            [list $ox1 $oy1 $ox2 $y1] [list $ox1 $y2 $ox2 $oy2]] {
        lassign $side sx1 sy1 sx2 sy2
        rect $kind $sx1 $sy1 $sx2 $sy2
        rect metal1 $sx1 $sy1 $sx2 $sy2
        rect $contact [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] \
            [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
    }
    return $outer
}

# PORTS

# Labels NAME on LAYER over the box and makes it a port, numbered in the
# order the ports are made.
proc layout::pin {name layer x1 y1 x2 y2} {
    variable port_index
    box_at $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::select area label
    magic::port make [incr port_index]
    magic::select clear
}

# Fails naming every port of the list that the cell does not carry
proc layout::ports_present {names} {
    magic::select top cell
    set missing {}
    foreach name $names {
        if {[catch {magic::port $name index}]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        fail "no port labelled [join $missing {, }]"
    }
}

# INPUTS

# The sizing dict that make names in NOTAFFA_SIZING, checked as the netlist
# writer checks it
proc layout::sizing {} {
    global env
    if {![info exists env(NOTAFFA_SIZING)] || $env(NOTAFFA_SIZING) eq ""} {
        fail "NOTAFFA_SIZING does not name a sizing dict"
    }
    set path $env(NOTAFFA_SIZING)
    return [netlist::check $path [netlist::read_dict $path]]
}

# The members of GROUP in the sizing dict's PART (devices or caps), as a
# dict name -> entry
proc layout::members {sizing part group} {
    set found [netlist::members $sizing $part $group]
    if {[dict size $found] == 0} {
        fail "$part: no member of group $group in the sizing dict"
    }
    return $found
}

# A cell's own dict: arrangement only, comments allowed on whole lines.
# KEYS maps each key the cell takes to its default, {} where the key must be
# given. Returns the dict with the defaults filled in; a key given twice or
# not taken, and a group that is no group name, are refused.
proc layout::arrangement {path keys} {
    if {![file isfile $path]} {
        fail "cannot read $path"
    }
    set body [netlist::uncommented $path]
    if {[catch {dict size $body}]} {
        fail "$path is not a Tcl dict"
    }
    netlist::pairs $path $body
    foreach key [dict keys $body] {
        if {![dict exists $keys $key]} {
            fail "$key: unknown key in $path"
        }
    }
    set arrangement {}
    dict for {key default} $keys {
        if {[dict exists $body $key]} {
            dict set arrangement $key [dict get $body $key]
        } elseif {$default ne ""} {
            dict set arrangement $key $default
        } else {
            fail "$key: missing from $path"
        }
    }
    if {[dict exists $arrangement group]
            && ![regexp {^[a-z][a-z0-9_]*$} [dict get $arrangement group]]} {
        fail "group: [netlist::shown [dict get $arrangement group]] in $path is not a group name"
    }
    return $arrangement
}

# The name of the cell to draw: NOTAFFA_CELL, or the script's own
proc layout::cell_name {default} {
    global env
    if {[info exists env(NOTAFFA_CELL)] && $env(NOTAFFA_CELL) ne ""} {
        return [checked_cell NOTAFFA_CELL $env(NOTAFFA_CELL)]
    }
    return $default
}

# NAME, refused under KEY unless it is a cell name
proc layout::checked_cell {key name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "$key: '$name' is not a cell name"
    }
    return $name
}

# SCHEMATICS

# SIZING, CELL and OUTPUT from the arguments of the schematic writer SCRIPT
# (cells/NAME_spice.tcl SIZING [CELL [OUTPUT]]). CELL defaults to DEFAULT and
# OUTPUT to CELL.spice beside the writer. Wrong arguments print the usage and
# leave tclsh with status 2.
proc layout::writer_arguments {script default arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 3} {
        puts stderr "usage: tclsh $script SIZING \[CELL \[OUTPUT\]\]"
        exit 2
    }
    lassign $arguments sizing cell output
    if {$cell eq ""} {
        set cell $default
    }
    if {$output eq ""} {
        set output [file join $root [file dirname $script] $cell.spice]
    }
    return [list $sizing $cell $output]
}

# Writes LINES to PATH through a part file, so a writer that stops halfway
# leaves no file that make takes as current
proc layout::write_lines {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
}

# OUTPUT

# Starts a new cell in build/mag/CELL with Magic's checks and backups off.
proc layout::start {name} {
    variable root
    variable cell $name
    variable port_index 0
    set scratch [file join [pwd] build mag $name]
    file mkdir $scratch [file join [pwd] build gds]
    cd $scratch
    file delete {*}[glob -nocomplain *.mag]
    magic::crashbackups stop
    magic::drc off
    magic::load $name -silent
    magic::snap internal
    return $scratch
}

# Magic writes to a part file that is renamed only once it holds data, so a
# run that fails or stops halfway leaves no GDS for make to take as current.
proc layout::write_gds {path} {
    set part $path.part
    magic::select top cell
    magic::gds write $part
    if {![file exists $part] || [file size $part] == 0} {
        file delete $part
        fail "no GDS written to $part"
    }
    file rename -force $part $path
}

# Runs BODY as a layout script's main part: any failure prints one line
# naming the cell, removes the GDS and leaves Magic with status 1.
proc layout::main {name gds body} {
    file delete $gds $gds.part
    if {[catch {uplevel 1 $body} message]} {
        file delete $gds $gds.part
        puts stderr "$name: $message"
        exit 1
    }
    quit -noprompt
}
