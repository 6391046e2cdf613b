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
proc run_rings {dict gds} {
    set errfile [file join $::layouts rings.err]
    set status 0
    if {[catch {exec $::check $dict $gds 2> $errfile} output options]} {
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

# RINGS WRONG

test rings-missing {no ring around the group fails} -body {
    run_rings [case nmos] [layout nmos_bare]
} -match regexp -result {^exit [1-9]\n.*rings: pair: ring missing}

test rings-gap {a ring with a gap of one grid step is open} -body {
    run_rings [case nmos] [layout nmos_gap]
} -match regexp -result {^exit [1-9]\n.*rings: pair: ring open}

test rings-wrong-kind {an ntap ring around an nmos group fails} -body {
    run_rings [case nmos] [layout nmos_ntap]
} -match regexp -result {^exit [1-9]\n.*rings: pair: wrong ring kind: ntap ring}

test rings-other-group-alpha {a ring around alpha does not ring beta} -body {
    run_rings [case two] [layout two_alpha]
} -match regexp -result {^exit [1-9]\nalpha: closed ptap ring around 6 gates\n.*rings: beta: ring around another group only: .* alpha}

test rings-other-group-beta {a ring around beta does not ring alpha} -body {
    run_rings [case two] [layout two_beta]
} -match regexp -result {^exit [1-9]\nbeta: closed ptap ring around 6 gates\n.*rings: alpha: ring around another group only: .* beta}

test rings-split {a ring around one of the two rows of the pair fails} -body {
    run_rings [case nmos] [layout nmos_split]
} -match regexp -result {^exit [1-9]\n.*rings: pair: ring incomplete: .* 6 of its 12 gates}

test rings-too-few {fewer gates of the group's size than the dict asks fail} -body {
    run_rings [case nmos] [layout nmos_few]
} -match regexp -result {^exit [1-9]\n.*rings: pair: too few gates: 10 .* 12 expected}

test rings-same-one {of two groups of one size only one is ringed} -body {
    run_rings [case same] [layout same_one]
} -match regexp -result {^exit [1-9]\n\nrings: gamma: ring missing or open: 6 of the 12 .* gamma, delta .*\nrings: delta: ring missing or open}

test rings-same-uneven {rings of 4 and 8 gates hold no two whole groups of 6} -body {
    run_rings [case same] [layout same_uneven]
} -match regexp -result {^exit [1-9]\n\nrings: gamma: ring incomplete: closed ptap rings hold 8, 4 of the 12 }

# INPUTS

test rings-gds-missing {a missing GDS fails} -body {
    run_rings [case nmos] [layout absent]
} -match regexp -result {^exit [1-9]\n.*absent\.gds: GDS not found}

test rings-gds-unreadable {a file that is no GDS fails} -body {
    run_rings [case nmos] [layout not_gds]
} -match regexp -result {^exit [1-9]\n.*not_gds\.gds: cannot read GDS}

test rings-gds-two-tops {a GDS with two top cells fails} -body {
    run_rings [case nmos] [layout two_tops]
} -match regexp -result {^exit [1-9]\n.*two_tops\.gds: 2 top cells}

test rings-dict-missing {a missing dict fails} -body {
    run_rings [case absent] [layout nmos_ring]
} -match regexp -result {^exit [1-9]\n.*absent\.dict: cannot read dict}

test rings-dict-unbalanced {a dict with unbalanced braces fails} -body {
    run_rings [case unbalanced] [layout nmos_ring]
} -match regexp -result {^exit [1-9]\n.*unbalanced\.dict: not a Tcl dict: unmatched open brace}

test rings-dict-nonnumeric {a non-numeric width fails} -body {
    run_rings [case nonnumeric] [layout nmos_ring]
} -match regexp -result {^exit [1-9]\n.*nonnumeric\.dict: group pair: w is not a number}

test rings-dict-unknown-kind {an unknown device kind fails} -body {
    run_rings [case unknown_kind] [layout nmos_ring]
} -match regexp -result {^exit [1-9]\n.*unknown_kind\.dict: group pair: kind must be nmos or pmos}

test rings-dict-zero-count {a unit count of zero fails} -body {
    run_rings [case zero_count] [layout nmos_ring]
} -match regexp -result {^exit [1-9]\n.*zero_count\.dict: group pair: units M2 must be positive}

test rings-dict-missing-key {a group without a gate length fails} -body {
    run_rings [case missing_key] [layout nmos_ring]
} -match regexp -result {^exit [1-9]\n.*missing_key\.dict: group pair: key 'l' missing}

# PAIR LAYOUT

test rings-affc-pair {the drawn pair sits in a closed ptap ring} -body {
    run_rings [file join $root cells affc_pair.dict] [file join $root build gds affc_pair.gds]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

cleanupTests
