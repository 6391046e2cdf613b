package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set centroid_cases [file join $root tests cases centroid]
set centroid_runs [file join $root build tests centroid]
set centroid_check [file join $root checks centroid]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
lappend auto_path [file join $root lib]
package require notaffa::netlist
file mkdir $centroid_runs

proc centroid_gds {name} {
    return [file join $::centroid_runs $name.gds]
}

proc centroid_sizing {name} {
    return [file join $::centroid_runs $name.tcl]
}

# A sizing dict written from sizing/paper.tcl after dict set on each
# device path and value of EDITS
proc write_sizing {name edits} {
    set sizing [netlist::read_dict [file join $::root sizing paper.tcl]]
    foreach {path value} $edits {
        dict set sizing devices {*}$path $value
    }
    set channel [open [centroid_sizing $name] w]
    puts $channel $sizing
    close $channel
}

# Exit status, stdout and stderr of the check
proc run_centroid {args} {
    set errfile [file join $::centroid_runs centroid.err]
    set status 0
    if {[catch {exec $::centroid_check {*}$args 2> $errfile} output options]} {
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

proc run_centroid_with {name value args} {
    set saved [array get ::env $name]
    set ::env($name) $value
    try {
        return [run_centroid {*}$args]
    } finally {
        unset ::env($name)
        array set ::env $saved
    }
}

# INPUTS OF THE CASES

test centroid-layouts {the generator writes every test layout} -body {
    foreach name [glob -nocomplain -directory $centroid_runs *.gds] {
        file delete $name
    }
    exec $python [file join $centroid_cases make_layouts.py] $centroid_runs
    lsort [lmap name [glob -directory $centroid_runs *.gds] {file rootname [file tail $name]}]
} -result {a_extra a_heavy a_short b_heavy dummy_swap four_rows joined_bulk joined_pair metal2_labels not_gds strangers two_rows two_tops x_one_grid x_two_grid x_two_grid_b y_one_grid y_two_grid y_two_grid_b}

test centroid-sizing {the sizing dicts of the cases are written and pass netlist::check} -body {
    write_sizing pair8 {{M1A count} 8 {M1B count} 8}
    write_sizing pair16 {{M1A count} 16 {M1B count} 16}
    write_sizing fingers {{M1A count} 4 {M1A nf} 2 {M1B count} 4 {M1B nf} 2}
    write_sizing one_device {{M1A count} 8 {M1B count} 8 {M1B group} pair_b}
    write_sizing three_devices {{M1A count} 8 {M1B count} 8 {MT group} pair}
    write_sizing gate_on_bulk {{M1A count} 8 {M1B count} 8 {M1A pins b} INP}
    set sizing [netlist::read_dict [centroid_sizing pair8]]
    dict set sizing devices M1A [dict remove [dict get $sizing devices M1A] group]
    set channel [open [centroid_sizing no_group] w]
    puts $channel $sizing
    close $channel
    set channel [open [centroid_sizing unbalanced] w]
    puts $channel "target paper\ndevices \{\n    M1A \{group pair count 8\n\}"
    close $channel
    foreach name {pair8 pair16 fingers one_device three_devices gate_on_bulk} {
        netlist::check $name [netlist::read_dict [centroid_sizing $name]]
    }
    llength [glob -directory $centroid_runs *.tcl]
} -result 8

# PAIRS THAT HOLD

test centroid-two-rows {an ABBA over BAAB pair in two rows passes} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_rows]
} -result "exit 0
M1A: 8 units, centroid 18 -7 um, per row 4 4
M1B: 8 units, centroid 18 -7 um, per row 4 4
"

test centroid-four-rows {the same pair in four rows passes} -body {
    run_centroid [centroid_sizing pair16] [centroid_gds four_rows]
} -result "exit 0
M1A: 16 units, centroid 18 -21 um, per row 4 4 4 4
M1B: 16 units, centroid 18 -21 um, per row 4 4 4 4
"

test centroid-fingers {four instances of two fingers each expect eight gates} -body {
    run_centroid [centroid_sizing fingers] [centroid_gds two_rows]
} -result "exit 0
M1A: 8 units, centroid 18 -7 um, per row 4 4
M1B: 8 units, centroid 18 -7 um, per row 4 4
"

test centroid-metal2-labels {labels on the Metal2 tracks name the gate nets as well} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds metal2_labels]
} -match regexp -result {^exit 0\nM1A: 8 units, .*\nM1B: 8 units, .*\n$}

test centroid-strangers {a floating gate and a gate on TAIL beside the pair are not counted} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds strangers]
} -result "exit 0
M1A: 8 units, centroid 18 -7 um, per row 4 4
M1B: 8 units, centroid 18 -7 um, per row 4 4
"

test centroid-cell-named {the named one of two top cells is checked} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_tops] first
} -match regexp -result {^exit 0\nM1A: 8 units, centroid 18 -7 um, per row 4 4\n}

test centroid-group-named {the group given as the fourth argument is checked} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_rows] two_rows pair
} -match regexp -result {^exit 0\nM1A: 8 units, }

# CENTROIDS

test centroid-dummy-swap {one unit moved into the dummy's column fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds dummy_swap]
} -result "exit 1
M1A: 8 units, centroid 17.5 -7 um, per row 4 4
M1B: 8 units, centroid 18 -7 um, per row 4 4
centroid: M1A and M1B centroids differ by 0.5 um in x (M1A 17.5, M1B 18, at most 0.005 um)"

test centroid-x-one-grid {centroids one grid step apart in x pass} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds x_one_grid]
} -result "exit 0
M1A: 8 units, centroid 18.005 -7 um, per row 4 4
M1B: 8 units, centroid 18 -7 um, per row 4 4
"

test centroid-x-two-grid {centroids two grid steps apart in x fail} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds x_two_grid]
} -match regexp -result {^exit 1\n.*\ncentroid: M1A and M1B centroids differ by 0\.01 um in x \(M1A 18\.01, M1B 18, at most 0\.005 um\)$}

test centroid-x-two-grid-b {the same with M1B to the right} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds x_two_grid_b]
} -match regexp -result {^exit 1\n.*\ncentroid: M1A and M1B centroids differ by 0\.01 um in x \(M1A 18, M1B 18\.01, at most 0\.005 um\)$}

test centroid-y-one-grid {centroids one grid step apart in y pass} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds y_one_grid]
} -result "exit 0
M1A: 8 units, centroid 18 -6.995 um, per row 4 4
M1B: 8 units, centroid 18 -7 um, per row 4 4
"

# Units of one row are within a grid step of each other, so gates moved by
# two steps in y also leave their rows.
test centroid-y-two-grid {centroids two grid steps apart in y fail} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds y_two_grid]
} -result "exit 1
M1A: 8 units, centroid 18 -6.99 um, per row 4 0 4 0
M1B: 8 units, centroid 18 -7 um, per row 0 4 0 4
centroid: row 1 at y 0.01 um: M1A has 4 units, M1B has 0
centroid: row 2 at y 0 um: M1A has 0 units, M1B has 4
centroid: row 3 at y -13.99 um: M1A has 4 units, M1B has 0
centroid: row 4 at y -14 um: M1A has 0 units, M1B has 4
centroid: M1A and M1B centroids differ by 0.01 um in y (M1A -6.99, M1B -7, at most 0.005 um)"

test centroid-y-two-grid-b {the same with M1B above} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds y_two_grid_b]
} -match regexp -result {^exit 1\n.*\ncentroid: M1A and M1B centroids differ by 0\.01 um in y \(M1A -7, M1B -6\.99, at most 0\.005 um\)$}

# ROWS

test centroid-a-heavy {M1A with more units than M1B in row 1 fails on the rows} -body {
    run_centroid [centroid_sizing pair16] [centroid_gds a_heavy]
} -result "exit 1
M1A: 16 units, centroid 18 -21 um, per row 5 3 3 5
M1B: 16 units, centroid 18 -21 um, per row 3 5 5 3
centroid: row 1 at y 0 um: M1A has 5 units, M1B has 3
centroid: row 2 at y -14 um: M1A has 3 units, M1B has 5
centroid: row 3 at y -28 um: M1A has 3 units, M1B has 5
centroid: row 4 at y -42 um: M1A has 5 units, M1B has 3"

test centroid-b-heavy {M1B with more units than M1A in row 1 fails on the rows} -body {
    run_centroid [centroid_sizing pair16] [centroid_gds b_heavy]
} -result "exit 1
M1A: 16 units, centroid 18 -21 um, per row 3 5 5 3
M1B: 16 units, centroid 18 -21 um, per row 5 3 3 5
centroid: row 1 at y 0 um: M1A has 3 units, M1B has 5
centroid: row 2 at y -14 um: M1A has 5 units, M1B has 3
centroid: row 3 at y -28 um: M1A has 5 units, M1B has 3
centroid: row 4 at y -42 um: M1A has 3 units, M1B has 5"

# UNITS

test centroid-short {M1A one unit short fails on the count} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds a_short]
} -match regexp -result {^exit 1\nM1A: 7 units, .*\n.*\ncentroid: M1A: 7 units, 8 expected\ncentroid: row 1 at y 0 um: M1A has 3 units, M1B has 4\n}

test centroid-extra {M1A one unit over fails on the count} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds a_extra]
} -match regexp -result {^exit 1\nM1A: 9 units, .*\n.*\ncentroid: M1A: 9 units, 8 expected\n}

test centroid-joined-pair {gates on a net that carries both gate labels are not counted} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds joined_pair]
} -result "exit 1
M1A: 0 units
M1B: 0 units
centroid: nets INN and INP are one net, the 16 gates on it are not counted
centroid: M1A: 0 units, 8 expected
centroid: M1B: 0 units, 8 expected"

test centroid-joined-bulk {gates on a net that carries a gate label and the bulk label are not counted} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds joined_bulk]
} -match regexp -result {^exit 1\nM1A: 8 units, .*\nM1B: 0 units, per row 0 0\ncentroid: nets INN and VSS are one net, the 12 gates on it are not counted\ncentroid: M1B: 0 units, 8 expected\n}

test centroid-cell-named-other {the other top cell holds its units in one row} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_tops] second
} -match regexp -result {^exit 1\nM1A: 4 units, centroid 10 0 um, per row 4\nM1B: 4 units, centroid 26 0 um, per row 4\ncentroid: M1A: 4 units, 8 expected\n}

# BAD INPUT

test centroid-gds-missing {a missing GDS fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds absent]
} -match regexp -result {^exit 2\n\ncentroid: \S*absent\.gds: GDS not found$}

test centroid-gds-garbled {a text file in place of a GDS fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds not_gds]
} -match regexp -result {^exit 2\n\ncentroid: \S*not_gds\.gds: cannot read GDS}

test centroid-gds-two-tops {a GDS with two top cells and no cell named fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_tops]
} -match regexp -result {^exit 2\n\ncentroid: \S*two_tops\.gds: 2 top cells \(first second\), name the one}

test centroid-cell-absent {a named cell that is not in the GDS fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_tops] absent
} -match regexp -result {^exit 2\n\ncentroid: \S*two_tops\.gds: no cell 'absent' in the file \(top cells: first second\)$}

test centroid-sizing-missing {a missing sizing dict fails} -body {
    run_centroid [centroid_sizing absent] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: \S*absent\.tcl: no such sizing file$}

test centroid-sizing-garbled {a sizing dict with an unclosed brace fails} -body {
    run_centroid [centroid_sizing unbalanced] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: \S*unbalanced\.tcl: not a Tcl dict$}

test centroid-sizing-unchecked {a device without a group fails netlist::check} -body {
    run_centroid [centroid_sizing no_group] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: \S*no_group\.tcl: device M1A: no key 'group'$}

test centroid-group-unknown {a group that no device names fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_rows] two_rows nogroup
} -match regexp -result {^exit 2\n\ncentroid: \S*pair8\.tcl: no device or capacitor is in group 'nogroup'$}

test centroid-group-one {a group of one device fails} -body {
    run_centroid [centroid_sizing one_device] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: \S*one_device\.tcl: group pair holds 1 MOS device \(M1A\), the check compares exactly two$}

test centroid-group-three {a group of three devices fails} -body {
    run_centroid [centroid_sizing three_devices] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: \S*three_devices\.tcl: group pair holds 3 MOS devices \(MT, M1A, M1B\), the check compares exactly two$}

test centroid-group-caps {a group of capacitors fails} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_rows] two_rows caps
} -match regexp -result {^exit 2\n\ncentroid: \S*pair8\.tcl: group caps holds capacitors \(CA, CM\), not two MOS devices$}

test centroid-gate-on-bulk {a gate net that is also a bulk net fails} -body {
    run_centroid [centroid_sizing gate_on_bulk] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: \S*gate_on_bulk\.tcl: the gate net INP of M1A is also a bulk net$}

test centroid-devices-garbled {a garbled device line from the dict reader fails} -body {
    set status [catch {exec $python [file join $root checks centroid.py] [centroid_gds two_rows] \
        << "M1A INP VSS eight\nM1B INN VSS 8\n"} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -result {1 2 {centroid: garbled device line 1 from the dict reader: 'M1A INP VSS eight'}}

test centroid-devices-shared-gate {two devices on one gate net from the dict reader fail} -body {
    set status [catch {exec $python [file join $root checks centroid.py] [centroid_gds two_rows] \
        << "M1A INP VSS 8\nM1B INP VSS 8\n"} output options]
    list $status [lindex [dict get $options -errorcode] 2] $output
} -result {1 2 {centroid: M1A and M1B share the gate net INP}}

test centroid-usage-short {one argument is a usage error} -body {
    run_centroid [centroid_sizing pair8]
} -result "exit 2\n\nusage: checks/centroid SIZING GDS \[CELL \[GROUP\]\]"

test centroid-usage-long {five arguments are a usage error} -body {
    run_centroid [centroid_sizing pair8] [centroid_gds two_rows] two_rows pair extra
} -result "exit 2\n\nusage: checks/centroid SIZING GDS \[CELL \[GROUP\]\]"

test centroid-no-klayout {a python without the klayout module fails in one line} -body {
    set bare [file join $centroid_runs python_bare]
    set channel [open $bare w]
    puts $channel "#!/bin/bash\nexec [auto_execok $python] -S \"\$@\""
    close $channel
    file attributes $bare -permissions 0755
    run_centroid_with PYTHON_EXE $bare [centroid_sizing pair8] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: the klayout module is missing from \S+, set PYTHON_EXE to a python that imports klayout\.db$}

test centroid-no-python {a python that is not there fails} -body {
    run_centroid_with PYTHON_EXE [file join $centroid_runs absent_python] \
        [centroid_sizing pair8] [centroid_gds two_rows]
} -match regexp -result {^exit 2\n\ncentroid: python '\S*absent_python' not found, set PYTHON_EXE to a python with the klayout module$}

test centroid-no-tclsh {a PATH without tclsh fails} -body {
    set empty [file join $centroid_runs empty_path]
    file mkdir $empty
    run_centroid_with PATH $empty [centroid_sizing pair8] [centroid_gds two_rows]
} -result "exit 2\n\ncentroid: tclsh not found on PATH"

# PAIR LAYOUT

test centroid-affc-pair {the drawn pair holds the units of sizing/paper.tcl in common centroid} -body {
    run_centroid [file join $root sizing paper.tcl] [file join $root build gds affc_pair.gds] affc_pair
} -match regexp -result {^exit 0\nM1A: 40 units, centroid \S+ \S+ um, per row (20 20|10 10 10 10)\nM1B: 40 units, centroid \S+ \S+ um, per row (20 20|10 10 10 10)\n$}

# The ends of the sizes, drawn by make from cells/sizes.dict
test centroid-affc-pair-smallest {the smallest pair size is in common centroid} -body {
    run_centroid [file join $root build sizes affc_pair_smallest.tcl] \
        [file join $root build gds affc_pair_smallest.gds] affc_pair_smallest
} -match regexp -result {^exit 0\nM1A: 4 units, centroid \S+ \S+ um, per row 2 2\nM1B: 4 units, centroid \S+ \S+ um, per row 2 2\n$}

test centroid-affc-pair-largest {the largest pair size is in common centroid} -body {
    run_centroid [file join $root build sizes affc_pair_largest.tcl] \
        [file join $root build gds affc_pair_largest.gds] affc_pair_largest
} -match regexp -result {^exit 0\nM1A: 48 units, centroid \S+ \S+ um, per row (24 24|12 12 12 12)\nM1B: 48 units, centroid \S+ \S+ um, per row (24 24|12 12 12 12)\n$}

cleanupTests
