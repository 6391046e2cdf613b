package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rings]
set layouts [file join $root build tests rings]
set check [file join $root checks rings]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file mkdir $layouts

proc case {name} {
    return [file join $::cases $name.dict]
}

proc layout {name} {
    return [file join $::layouts $name.gds]
}

# Exit status, stdout and stderr of the check
proc run_rings {args} {
    set errfile [file join $::layouts rings.err]
    set status 0
    if {[catch {exec $::check {*}$args 2> $errfile} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errfile]
    set errors [read -nonewline $channel]
    close $channel
    return "exit $status\n$output\n$errors"
}

# The check run with one environment variable changed
proc run_with {name value args} {
    set saved [array get ::env $name]
    set ::env($name) $value
    try {
        return [run_rings {*}$args]
    } finally {
        unset ::env($name)
        array set ::env $saved
    }
}

proc script {name text} {
    set path [file join $::layouts $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    file attributes $path -permissions 0755
    return $path
}

# LAYOUTS

test rings-layouts {the generator writes every test layout} -body {
    foreach name [glob -nocomplain -directory $layouts *.gds] {
        file delete $name
    }
    exec $python [file join $cases make_layouts.py] $layouts
    lsort [lmap name [glob -directory $layouts *.gds] {file rootname [file tail $name]}]
} -result {nmos_bare nmos_few nmos_gap nmos_ntap nmos_ring nmos_split not_gds pmos_ring same_apart same_nested same_one same_together same_uneven two_alpha two_beta two_both two_tops}

test rings-kit-layout {Magic draws kit devices with their own guard rings} -body {
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set here [pwd]
    cd $layouts
    try {
        file delete kit_devices.gds
        exec magic -dnull -noconsole -rcfile $magicrc [file join $cases kit_devices.tcl] \
            << "" > magic.log 2>@1
    } finally {
        cd $here
    }
    file size [layout kit_devices]
} -match regexp -result {^[1-9][0-9]*$}

# RINGS FOUND

test rings-present {a closed ptap ring around the nmos pair passes} -body {
    run_rings [case nmos] [layout nmos_ring]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-pmos-present {a pmos group inside an ntap ring passes} -body {
    run_rings [case pmos] [layout pmos_ring]
} -match regexp -result {^exit 0\nload: closed ntap ring around 12 gates\n$}

test rings-two-present {two groups each in its own ring pass} -body {
    run_rings [case two] [layout two_both]
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 6 gates\nbeta: closed ptap ring around 6 gates\n$}

test rings-kit-guard {the guard rings of the kit's own generators are found} -body {
    run_rings [case kit] [layout kit_devices]
} -match regexp -result {^exit 0\ninput: closed ptap ring around 1 gates\nmirror: closed ntap ring around 2 gates\n$}

test rings-same-apart {two groups of one size, each in its own ring, pass} -body {
    run_rings [case same] [layout same_apart]
} -match regexp -result {^exit 0\ngamma: closed ptap ring around 6 gates, pooled .*\ndelta: closed ptap ring around 6 gates, pooled .*\n$}

test rings-same-together {two groups of one size in one ring pass} -body {
    run_rings [case same] [layout same_together]
} -match regexp -result {^exit 0\ngamma: closed ptap ring around 6 gates, .*\ndelta: closed ptap ring around 6 gates, .*\n$}

test rings-same-nested {an outer ring around two ringed groups of one size passes} -body {
    run_rings [case same] [layout same_nested]
} -match regexp -result {^exit 0\ngamma: closed .*\ndelta: closed .*\n$}

test rings-unequal {groups of 8 and 4 gates of one size fill rings of 8 and 4} -body {
    run_rings [case unequal] [layout same_uneven]
} -match regexp -result {^exit 0\nlarge: closed ptap ring around 8 gates, .*\nsmall: closed ptap ring around 4 gates, .*\n$}

test rings-unequal-reversed {the same groups listed the other way round} -body {
    run_rings [case unequal_reversed] [layout same_uneven]
} -match regexp -result {^exit 0\nsmall: closed ptap ring around 4 gates, .*\nlarge: closed ptap ring around 8 gates, .*\n$}

test rings-cell-named {the named one of two top cells is checked} -body {
    run_rings [case nmos] [layout two_tops] first
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

# RINGS WRONG

test rings-cell-named-other {the other top cell holds none of the gates} -body {
    run_rings [case nmos] [layout two_tops] second
} -match regexp -result {^exit 1\n\nrings: pair: too few gates: 0 nmos gates of 5 x 1 um found, 12 expected$}

test rings-missing {no ring around the group fails} -body {
    run_rings [case nmos] [layout nmos_bare]
} -match regexp -result {^exit 1\n.*rings: pair: ring missing}

test rings-gap {a ring with a gap of one grid step is open} -body {
    run_rings [case nmos] [layout nmos_gap]
} -match regexp -result {^exit 1\n.*rings: pair: ring open}

test rings-wrong-kind {an ntap ring around an nmos group fails} -body {
    run_rings [case nmos] [layout nmos_ntap]
} -match regexp -result {^exit 1\n.*rings: pair: wrong ring kind: ntap ring}

test rings-other-group-alpha {a ring around alpha does not ring beta} -body {
    run_rings [case two] [layout two_alpha]
} -match regexp -result {^exit [1-9]\nalpha: closed ptap ring around 6 gates\n.*rings: beta: ring around another group only: .* alpha}

test rings-other-group-beta {a ring around beta does not ring alpha} -body {
    run_rings [case two] [layout two_beta]
} -match regexp -result {^exit [1-9]\nbeta: closed ptap ring around 6 gates\n.*rings: alpha: ring around another group only: .* beta}

test rings-split {a ring around one of the two rows of the pair fails} -body {
    run_rings [case nmos] [layout nmos_split]
} -match regexp -result {^exit 1\n.*rings: pair: ring incomplete: .* 6 of its 12 gates}

test rings-too-few {fewer gates of the group's size than the dict asks fail} -body {
    run_rings [case nmos] [layout nmos_few]
} -match regexp -result {^exit 1\n.*rings: pair: too few gates: 10 .* 12 expected}

test rings-same-one {of two groups of one size only one is ringed} -body {
    run_rings [case same] [layout same_one]
} -match regexp -result {^exit [1-9]\n\nrings: gamma: ring missing or open: 6 of the 12 .* gamma, delta .*\nrings: delta: ring missing or open}

test rings-same-uneven {rings of 4 and 8 gates hold no two whole groups of 6} -body {
    run_rings [case same] [layout same_uneven]
} -match regexp -result {^exit [1-9]\n\nrings: gamma: ring incomplete: closed ptap rings hold 8, 4 of the 12 }

# INPUTS

test rings-gds-missing {a missing GDS fails} -body {
    run_rings [case nmos] [layout absent]
} -match regexp -result {^exit 2\n.*absent\.gds: GDS not found}

test rings-gds-unreadable {a file that is no GDS fails} -body {
    run_rings [case nmos] [layout not_gds]
} -match regexp -result {^exit 2\n.*not_gds\.gds: cannot read GDS}

test rings-gds-two-tops {a GDS with two top cells fails and names them} -body {
    run_rings [case nmos] [layout two_tops]
} -match regexp -result {^exit 2\n\nrings: .*two_tops\.gds: 2 top cells \(first second\), name the one}

test rings-dict-missing {a missing dict fails} -body {
    run_rings [case absent] [layout nmos_ring]
} -match regexp -result {^exit 2\n.*absent\.dict: cannot read dict}

test rings-dict-unbalanced {a dict with unbalanced braces fails} -body {
    run_rings [case unbalanced] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*unbalanced\.dict: not a Tcl dict: unmatched open brace .*line 7 .*'units \{M1 4 M2 4'$}

test rings-dict-nonnumeric {a non-numeric width fails} -body {
    run_rings [case nonnumeric] [layout nmos_ring]
} -match regexp -result {^exit 2\n.*nonnumeric\.dict: group pair: w is not a number}

test rings-dict-unknown-kind {an unknown device kind fails} -body {
    run_rings [case unknown_kind] [layout nmos_ring]
} -match regexp -result {^exit 2\n.*unknown_kind\.dict: group pair: kind must be nmos or pmos}

test rings-dict-zero-count {a unit count of zero fails} -body {
    run_rings [case zero_count] [layout nmos_ring]
} -match regexp -result {^exit 2\n.*zero_count\.dict: group pair: units M2 must be positive}

test rings-dict-missing-key {a group without a gate length fails} -body {
    run_rings [case missing_key] [layout nmos_ring]
} -match regexp -result {^exit 2\n.*missing_key\.dict: group pair: key 'l' missing}

test rings-cell-absent {a named cell that is not in the GDS fails} -body {
    run_rings [case nmos] [layout two_tops] absent
} -match regexp -result {^exit 2\n\nrings: .*two_tops\.gds: no cell 'absent' in the file \(top cells: first second\)$}

test rings-usage-short {one argument is a usage error} -body {
    run_rings [case nmos]
} -result "exit 2\n\nusage: checks/rings DICT GDS \[CELL\]"

test rings-usage-long {four arguments are a usage error} -body {
    run_rings [case nmos] [layout two_tops] first second
} -result "exit 2\n\nusage: checks/rings DICT GDS \[CELL\]"

test rings-dict-duplicate {a group that gives w twice fails} -body {
    run_rings [case duplicate] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*duplicate\.dict: group pair: key 'w' appears twice$}

test rings-groups-garbled {a garbled group line from the dict reader fails} -body {
    set status [catch {exec $python [file join $root checks rings.py] [layout nmos_ring] \
        << "nmos five 1.0 12 pair\n"} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -match regexp -result {^1 2 \{rings: garbled group line 1 from the dict reader: 'nmos five 1.0 12 pair'\}$}

test rings-no-klayout {a python without the klayout module fails in one line} -body {
    set bare [script python_bare "#!/bin/bash\nexec [auto_execok $python] -S \"\$@\"\n"]
    run_with PYTHON_EXE $bare [case nmos] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: the klayout module is missing from \S+, set PYTHON_EXE to a python that imports klayout\.db$}

test rings-no-python {a python that is not there fails} -body {
    run_with PYTHON_EXE [file join $layouts absent_python] [case nmos] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: python '.*absent_python' not found, set PYTHON_EXE to a python with the klayout module$}

test rings-no-tclsh {a PATH without tclsh fails} -body {
    set empty [file join $layouts empty_path]
    file mkdir $empty
    run_with PATH $empty [case nmos] [layout nmos_ring]
} -result "exit 2\n\nrings: tclsh not found on PATH"

# PAIR LAYOUT

test rings-affc-pair {the drawn pair sits in a closed ptap ring} -body {
    run_rings [file join $root cells affc_pair.dict] [file join $root build gds affc_pair.gds]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

cleanupTests
