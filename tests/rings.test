package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rings]
set layouts [file join $root build tests rings]
set check [file join $root checks rings]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
file mkdir $layouts
lappend auto_path [file join $root lib]
package require notaffa::netlist
source [file join $cases sizing.tcl]

# Sizing dict of a case, built afresh from sizing/paper.tcl
proc case {name} {
    ring_case_sizing $::root [file join $::cases $name.dict] [file join $::layouts $name.tcl]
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
} -result {contact_flush contact_out merge_apart merge_over merge_touch metal_short mixed_open mixed_ring nested_faults nested_faults_reversed nested_inner_bare nested_outer_bare nmos_bare nmos_few nmos_gap nmos_gap_bridged nmos_gap_wide nmos_ntap nmos_ring nmos_split not_gds pmos_ring poly_across_tap poly_on_tap same_apart same_nested same_one same_one_open same_one_upper same_together same_uneven seal_bare seal_ringed seal_unmarked shared_sizes shared_sizes_bare tap_bare tap_no_left tap_no_metal tap_no_top twin_small_ringed two_alpha two_beta two_both two_flanked two_tops well_apart well_joined well_step whole_faults whole_faults_reversed}

test rings-kit-layout {Magic draws kit devices whose own guard rings the check finds} -body {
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
    run_rings [case kit] [layout kit_devices]
} -match regexp -result {^exit 0\ninput: closed ptap ring around 1 gates\nmirror: closed ntap ring around 2 gates\n$}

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

test rings-unlisted-twin {a ringed group passes beside an unringed, unlisted group of its size} -body {
    run_rings [case alpha] [layout same_one]
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 6 gates\n$}

test rings-unlisted-twin-reversed {the same with the ringed group placed above the other} -body {
    run_rings [case alpha] [layout same_one_upper]
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 6 gates\n$}

test rings-unlisted-twin-inside {an unlisted group of the size inside the ring is counted} -body {
    run_rings [case alpha] [layout same_together]
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 12 gates \(6 expected\)\n$}

test rings-contact-flush {contacts flush with the outer edge of the tap pass} -body {
    run_rings [case nmos] [layout contact_flush]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-nested-inner-bare {an uncontacted inner ring inside a sound one passes} -body {
    run_rings [case nmos] [layout nested_inner_bare]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-nested-outer-bare {a sound inner ring inside an uncontacted one passes} -body {
    run_rings [case nmos] [layout nested_outer_bare]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-merge-apart {a tap one grid step from the device Activ passes} -body {
    run_rings [case nmos] [layout merge_apart]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-poly-on-tap {GatPoly over part of the ring's width makes no transistor there} -body {
    run_rings [case nmos] [layout poly_on_tap]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-well-joined {an ntap ring whose NWell touches the devices' NWell passes} -body {
    run_rings [case pmos] [layout well_joined]
} -match regexp -result {^exit 0\nload: closed ntap ring around 12 gates\n$}

test rings-seal-ringed {a group with its own ring inside the seal ring passes} -body {
    run_rings [case nmos] [layout seal_ringed]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-seal-unmarked {the seal ring's shapes without EdgeSeal count as a ring} -body {
    run_rings [case nmos] [layout seal_unmarked]
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

test rings-cell-named {the named one of two top cells is checked} -body {
    run_rings [case nmos] [layout two_tops] first
} -match regexp -result {^exit 0\npair: closed ptap ring around 12 gates\n$}

# RINGS WRONG

test rings-missing {no ring around the group fails} -body {
    run_rings [case nmos] [layout nmos_bare]
} -match regexp -result {^exit 1\n\nrings: pair: ring missing: no ptap around its 12 gates$}

test rings-gap {a ring with a gap of one grid step is open} -body {
    run_rings [case nmos] [layout nmos_gap]
} -match regexp -result {^exit 1\n\nrings: pair: ring open: the ptap around its 12 gates closes only across a gap of at most 1 um at \(6\.002, -1\.48\)$}

test rings-wrong-kind {an ntap ring around an nmos group fails} -body {
    run_rings [case nmos] [layout nmos_ntap]
} -match regexp -result {^exit 1\n.*rings: pair: wrong ring kind: ntap ring}

test rings-other-group-alpha {a ring around alpha does not ring beta} -body {
    run_rings [case two] [layout two_alpha]
} -match regexp -result {^exit 1\nalpha: closed ptap ring around 6 gates\nrings: beta: ring missing: none of its 6 gates .* hold group alpha\)$}

test rings-other-group-beta {a ring around beta does not ring alpha} -body {
    run_rings [case two] [layout two_beta]
} -match regexp -result {^exit 1\nbeta: closed ptap ring around 6 gates\nrings: alpha: ring missing: none of its 6 gates .* hold group beta\)$}

test rings-split {a ring around one of the two rows of the pair fails} -body {
    run_rings [case nmos] [layout nmos_split]
} -match regexp -result {^exit 1\n.*rings: pair: ring incomplete: .* 6 of its 12 gates}

test rings-too-few {fewer gates of the group's size than the dict asks fail} -body {
    run_rings [case nmos] [layout nmos_few]
} -match regexp -result {^exit 1\n.*rings: pair: too few gates: 10 .* 12 expected}

test rings-same-one {of two groups of one size only one is ringed} -body {
    run_rings [case same] [layout same_one]
} -match regexp -result {^exit 1\n\nrings: gamma: ring missing: 6 of the 12 .* gamma, delta lie in no closed ptap ring\nrings: delta: ring missing: }

test rings-same-one-open {of two groups of one size one has a ring with a gap} -body {
    run_rings [case same] [layout same_one_open]
} -match regexp -result {^exit 1\n\nrings: gamma: ring open: the ptap around 6 of the 12 .* gamma, delta closes only across a gap of at most 1 um at .*\nrings: delta: ring open: }

test rings-same-uneven {rings of 4 and 8 gates hold no two whole groups of 6} -body {
    run_rings [case same] [layout same_uneven]
} -match regexp -result {^exit 1\n\nrings: gamma: ring incomplete: closed ptap rings hold 8, 4 of the 12 }

test rings-gap-bridged {a gap of exactly 1 um is an open ring} -body {
    run_rings [case nmos] [layout nmos_gap_bridged]
} -match regexp -result {^exit 1\n\nrings: pair: ring open: the ptap around its 12 gates closes only across a gap of at most 1 um at \(6\.5, -1\.48\)$}

test rings-gap-wide {a gap one grid step over 1 um leaves no ring} -body {
    run_rings [case nmos] [layout nmos_gap_wide]
} -match regexp -result {^exit 1\n\nrings: pair: ring missing: ptap lies near its 12 gates but does not surround them$}

test rings-flanked {a bare group between ringed neighbours has its ring missing, not open} -body {
    run_rings [case two] [layout two_flanked]
} -match regexp -result {^exit 1\nalpha: closed ptap ring around 6 gates\nrings: beta: ring missing: none of its 6 gates lie in a closed ptap ring \(the closed ptap rings hold group alpha\)$}

test rings-twin-small-ringed {a bare group beside a smaller ringed group of its size has its ring missing} -body {
    run_rings [case alpha] [layout twin_small_ringed]
} -match regexp -result {^exit 1\n\nrings: alpha: ring missing: }

test rings-tap-bare {a closed Activ and pSD ring without Cont or Metal1 fails} -body {
    run_rings [case nmos] [layout tap_bare]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted: the ptap ring around its 12 gates has no Cont under Metal1$}

test rings-tap-no-metal {contacts on the tap without Metal1 fail} -body {
    run_rings [case nmos] [layout tap_no_metal]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted: the ptap ring around its 12 gates has no Cont under Metal1$}

test rings-tap-no-left {a ring without contacts on its left side fails} -body {
    run_rings [case nmos] [layout tap_no_left]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted on its left side: the ptap ring around its 12 gates has no Cont under Metal1 there$}

test rings-tap-no-top {a ring without contacts on its top side fails} -body {
    run_rings [case nmos] [layout tap_no_top]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted on its top side: }

test rings-contact-out {left contacts one grid step past the tap's outer edge do not count} -body {
    run_rings [case nmos] [layout contact_out]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted on its left side: }

test rings-metal-short {left contacts with Metal1 one grid step short of their edge do not count} -body {
    run_rings [case nmos] [layout metal_short]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted on its left side: }

test rings-nested-faults {of two faulty nested rings the inner one is reported} -body {
    run_rings [case nmos] [layout nested_faults]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted: }

test rings-nested-faults-reversed {the same with the faults swapped} -body {
    run_rings [case nmos] [layout nested_faults_reversed]
} -match regexp -result {^exit 1\n\nrings: pair: ring not contacted on its left side: }

test rings-merge-over {a tap drawn over the device Activ fails} -body {
    run_rings [case nmos] [layout merge_over]
} -match regexp -result {^exit 1\n\nrings: pair: ring merges with device diffusion: the ptap ring around its 12 gates shares its Activ with the transistors at }

test rings-merge-touch {a tap touching the device Activ fails} -body {
    run_rings [case nmos] [layout merge_touch]
} -match regexp -result {^exit 1\n\nrings: pair: ring merges with device diffusion: }

test rings-poly-across-tap {GatPoly across the ring's whole width opens the ring} -body {
    run_rings [case nmos] [layout poly_across_tap]
} -match regexp -result {^exit 1\n\nrings: pair: ring open: }

test rings-well-step {an ntap ring whose NWell is one grid step from the devices' NWell fails} -body {
    run_rings [case pmos] [layout well_step]
} -match regexp -result {^exit 1\n\nrings: load: ring not in the devices' NWell: the ntap ring around its 12 gates sits in an NWell of its own, apart from the NWell of 12 gates$}

test rings-well-apart {an ntap ring in its own NWell well away from the devices fails} -body {
    run_rings [case pmos] [layout well_apart]
} -match regexp -result {^exit 1\n\nrings: load: ring not in the devices' NWell: }

test rings-seal-bare {the seal ring is no guard ring for a group inside it} -body {
    run_rings [case nmos] [layout seal_bare]
} -match regexp -result {^exit 1\n\nrings: pair: ring missing: no ptap around its 12 gates$}

test rings-cell-named-other {the other top cell holds none of the gates} -body {
    run_rings [case nmos] [layout two_tops] second
} -match regexp -result {^exit 1\n\nrings: pair: too few gates: 0 nmos gates of 5 x 1 um found, 12 expected$}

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

test rings-dict-missing {a missing sizing dict fails} -body {
    run_rings [file join $layouts absent.tcl] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*absent\.tcl: no such sizing file$}

test rings-dict-unbalanced {a sizing dict with unbalanced braces fails} -body {
    run_rings [case unbalanced] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*unbalanced\.tcl: not a Tcl dict$}

test rings-dict-nonnumeric {a non-numeric width fails} -body {
    run_rings [case nonnumeric] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*nonnumeric\.tcl: device M1A w: '5\.0u' is not a number$}

test rings-dict-unknown-kind {an unknown device type fails} -body {
    run_rings [case unknown_kind] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*unknown_kind\.tcl: device M1A: type 'npn' is neither nmos nor pmos$}

test rings-dict-zero-count {a device count of zero fails} -body {
    run_rings [case zero_count] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*zero_count\.tcl: device M1B count: '0' is not a whole number from 1 to 9999$}

test rings-dict-missing-key {a device without a gate length fails} -body {
    run_rings [case missing_key] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*missing_key\.tcl: device M1A: no key 'l'$}

test rings-dict-no-group {a device without a group fails} -body {
    run_rings [case no_group] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*no_group\.tcl: device M1A: no key 'group'$}

test rings-dict-duplicate {a device that gives w twice fails} -body {
    run_rings [case duplicate] [layout nmos_ring]
} -match regexp -result {^exit 2\n\nrings: .*duplicate\.tcl: device M1A: 'w' given twice$}

test rings-cell-absent {a named cell that is not in the GDS fails} -body {
    run_rings [case nmos] [layout two_tops] absent
} -match regexp -result {^exit 2\n\nrings: .*two_tops\.gds: no cell 'absent' in the file \(top cells: first second\)$}

test rings-usage-short {one argument is a usage error} -body {
    run_rings [case nmos]
} -result "exit 2\n\nusage: checks/rings SIZING GDS \[CELL \[GROUP ...\]\]"

test rings-groups-garbled {a garbled group line from the dict reader fails} -body {
    set status [catch {exec $python [file join $root checks rings.py] [layout nmos_ring] \
        << "nmos five 1.0 12 pair\n"} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -match regexp -result {^1 2 \{rings: garbled group line 1 from the dict reader: 'nmos five 1.0 12 pair'\}$}

test rings-groups-repeated {a group line that repeats a size of its group fails} -body {
    set status [catch {exec $python [file join $root checks rings.py] [layout nmos_ring] \
        << "nmos 5 1 6 pair\nnmos 5 1.0 6 pair\n"} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -match regexp -result {^1 2 \{rings: garbled group line 2 from the dict reader: 'nmos 5 1.0 6 pair' repeats a size of group pair\}$}

test rings-groups-kinds {a group line that changes the kind of its group fails} -body {
    set status [catch {exec $python [file join $root checks rings.py] [layout nmos_ring] \
        << "nmos 5 1 6 pair\npmos 2 0.5 6 pair\n"} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -match regexp -result {^1 2 \{rings: garbled group line 2 from the dict reader: 'pmos 2 0.5 6 pair' gives group pair a second kind\}$}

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

# GROUPS NAMED

test rings-named-ringed {only the named group is judged, and it is ringed} -body {
    run_rings [case two] [layout two_alpha] two_alpha alpha
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 6 gates\n$}

test rings-named-bare {only the named group is judged, and it is not ringed} -body {
    run_rings [case two] [layout two_alpha] two_alpha beta
} -match regexp -result {^exit 1\n\nrings: beta: ring missing: no ptap around its 6 gates$}

test rings-named-both {two named groups are judged in the order of the dict} -body {
    run_rings [case two] [layout two_both] two_both beta alpha
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 6 gates\nbeta: closed ptap ring around 6 gates\n$}

test rings-named-unknown {a named group that the dict does not hold fails} -body {
    run_rings [case two] [layout two_both] two_both alpha gamma
} -match regexp -result {^exit 2\n\nrings: .*two\.tcl: no group 'gamma' \(MOS groups: alpha, beta\)$}

test rings-named-caps {a named group of capacitors fails} -body {
    run_rings [case two] [layout two_both] two_both caps
} -match regexp -result {^exit 2\n\nrings: .*two\.tcl: group caps holds capacitors, which have no guard ring$}

# GROUPS OF TWO SIZES

test rings-mixed-one-ring {a group of two sizes in one ring passes} -body {
    run_rings [case mixed] [layout mixed_ring]
} -match regexp -result {^exit 0\nmixed: closed ptap rings around its 12 gates of 2 sizes\n$}

test rings-mixed-two-rings {a group of two sizes with each size in its own ring passes} -body {
    run_rings [case mixed] [layout two_both]
} -match regexp -result {^exit 0\nmixed: closed ptap rings around its 12 gates of 2 sizes\n$}

test rings-mixed-small-bare {a group of two sizes whose small gates are not ringed fails whole} -body {
    run_rings [case mixed] [layout two_alpha]
} -match regexp -result {^exit 1\n\nrings: mixed: ring missing: 6 of its 12 gates lie in no closed ptap ring \(6 of 3 x 0\.5 um\)$}

test rings-mixed-large-bare {the same with the large gates not ringed} -body {
    run_rings [case mixed] [layout two_beta]
} -match regexp -result {^exit 1\n\nrings: mixed: ring missing: 6 of its 12 gates lie in no closed ptap ring \(6 of 5 x 1 um\)$}

test rings-mixed-open {a group of two sizes in a ring with a gap of one grid step is open} -body {
    run_rings [case mixed] [layout mixed_open]
} -match regexp -result {^exit 1\n\nrings: mixed: ring open: the ptap around its 12 gates closes only across a gap of at most 1 um at \(6\.002, -1\.48\) \(6 of 5 x 1 um, 6 of 3 x 0\.5 um\)$}

test rings-mixed-too-few {one gate of a size more than the layout holds fails} -body {
    run_rings [case mixed_over] [layout mixed_ring]
} -match regexp -result {^exit 1\n\nrings: mixed: too few gates: 6 nmos gates of 3 x 0\.5 um found, 7 expected$}

test rings-mixed-shared {a group of two sizes beside a ringed one-size group of its large size passes} -body {
    run_rings [case shared] [layout shared_sizes]
} -match regexp -result {^exit 0\nalpha: closed ptap ring around 6 gates\nmixed: closed ptap rings around its 12 gates of 2 sizes\n$}

test rings-mixed-shared-bare {gates that the one-size group takes do not ring the group of two sizes} -body {
    run_rings [case shared] [layout shared_sizes_bare]
} -match regexp -result {^exit 1\nalpha: closed ptap ring around 6 gates\nrings: mixed: ring missing: its 12 gates lie in no closed ptap ring \(6 of 5 x 1 um, 6 of 3 x 0\.5 um, sizes shared with group alpha\)$}

test rings-mixed-faults {of two faulty rings the one around more of the group's gates is reported} -body {
    run_rings [case uneven_mixed] [layout whole_faults]
} -match regexp -result {^exit 1\n\nrings: uneven: ring not contacted: the ptap ring around 6 of its gates has no Cont under Metal1 \(6 of 5 x 1 um, 4 of 3 x 0\.5 um\)$}

test rings-mixed-faults-reversed {the same with the faults swapped} -body {
    run_rings [case uneven_mixed] [layout whole_faults_reversed]
} -match regexp -result {^exit 1\n\nrings: uneven: ring not contacted on its left side: the ptap ring around 6 of its gates has no Cont under Metal1 there \(6 of 5 x 1 um, 4 of 3 x 0\.5 um\)$}

# PAIR LAYOUT

# The ring holds the pair's 80 units and its 8 dummies of the same size.
test rings-affc-pair {the drawn pair sits in a closed ptap ring} -body {
    run_rings [file join $root sizing paper.tcl] [file join $root build gds affc_pair.gds] affc_pair pair
} -match regexp -result {^exit 0\npair: closed ptap ring around 88 gates \(80 expected\)\n$}

test rings-affc-pair-smallest {the smallest pair size sits in a closed ptap ring} -body {
    run_rings [file join $root build sizes affc_pair_smallest.tcl] \
        [file join $root build gds affc_pair_smallest.gds] affc_pair_smallest pair
} -match regexp -result {^exit 0\npair: closed ptap ring around \d+ gates \(8 expected\)\n$}

test rings-affc-pair-largest {the largest pair size sits in a closed ptap ring} -body {
    run_rings [file join $root build sizes affc_pair_largest.tcl] \
        [file join $root build gds affc_pair_largest.gds] affc_pair_largest pair
} -match regexp -result {^exit 0\npair: closed ptap ring around \d+ gates \(96 expected\)\n$}

cleanupTests
