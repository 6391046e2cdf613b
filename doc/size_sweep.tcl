# Draws affc_pair and affc_caparray at every size of the grid in
# doc/cells.rst, runs kit DRC and LVS on each drawn size with signoff, and
# prints the table for doc/cells.rst. Run from the project's root, outside
# CI: tclsh doc/size_sweep.tcl [pair|caparray ...]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require json

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set base sizing/paper.tcl
set folder build/sweep

# GRID
proc pair_points {} {
    set points {}
    foreach width {1 2.5 5 10} {
        foreach length {0.13 0.5 2 8} {
            foreach count {4 16 40 48} {
                lappend points [list $width $length $count]
            }
        }
    }
    lappend points {5 2 6} {5 2 10} {10.5 2 40} {5 0.12 40}
    return [lmap point $points {
        lassign $point width length count
        set name [string map {. p} "pair_w${width}_l${length}_n$count"]
        set device [list w $width l $length count $count]
        list $name affc_pair [list devices [list M1A $device M1B $device]]
    }]
}

proc caparray_points {} {
    set points {}
    foreach unit {{1.14 1.145} {2 2} {5 5} {10 10} {20 20} {1.14 20} {20 1.14} {5 10} {7.5 5}} {
        foreach counts {{10 10} {36 32} {60 60}} {
            lappend points [list {*}$unit {*}$counts]
        }
    }
    lappend points {10 10 10 60} {10 10 60 10} {1.14 1.14 36 32} {1.13 2 36 32} {20.5 20 36 32} {10 10 9 32} {10 10 36 61}
    return [lmap point $points {
        lassign $point width length ca cm
        set name [string map {. p} "caparray_w${width}_l${length}_a${ca}_m$cm"]
        set unit [list w $width l $length]
        list $name affc_caparray [list caps [list CA [list unit $unit count $ca] CM [list unit $unit count $cm]]]
    }]
}

# RUNS
# Returns {status message}: status 0 drawn, 1 refused with one line.
proc run_quiet {args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$args: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc draw {name cell changes} {
    global root base folder magicrc
    set sizes [file join $root $folder sizes.dict]
    set channel [open $sizes a]
    puts $channel [list $name [dict merge [list cell $cell] $changes]]
    close $channel

    set sizing [file join $root $folder sizes $name.tcl]
    lassign [run_quiet tclsh [file join $root cells sizes.tcl] --sizes $sizes $name \
        $base $sizing] status output
    if {$status} {
        return [list refused [lindex [split [string trim $output] \n] end]]
    }

    set here [pwd]
    cd [file join $root $folder]
    try {
        lassign [run_quiet env NOTAFFA_SIZING=$sizing NOTAFFA_CELL=$name magic -dnull -noconsole \
            -rcfile $magicrc [file join $root layout $cell.tcl] << ""] status output
    } finally {
        cd $here
    }
    if {$status} {
        set lines [lsearch -all -inline [split $output \n] "$name:*"]
        return [list refused [expr {[llength $lines] ? [lindex $lines end] : "magic exit $status"}]]
    }
    lassign [run_quiet tclsh [file join $root cells ${cell}_spice.tcl] $sizing $name \
        [file join $root $folder cells $name.spice]] status output
    if {$status} {
        return [list failed "schematic: [string trim $output]"]
    }
    return [list drawn ""]
}

proc ports_of {spice} {
    set channel [open $spice]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt\s+\S+\s+(.*)$} $text -> ports]} {
        error "$spice: no .subckt line"
    }
    return [string trim $ports]
}

# One signoff run over NAMES in a configuration of its own. Returns, for
# each name, drc and lvs as {status text}; a check that reports nothing for
# a cell fails it.
proc signoff_run {config names} {
    global root folder
    set channel [open [file join $root $folder $config.toml] w]
    puts $channel "kind = \"analog\"\nkit = \"ihp-sg13g2\"\n"
    puts $channel "\[library\]\ncells = \[[join [lmap name $names {format {"%s"} $name}] {, }]\]"
    puts $channel "layout = \"$folder/build/gds/{cell}.gds\"\nschematic = \"$folder/cells/{cell}.spice\""
    foreach name $names {
        set ports [ports_of [file join $root $folder cells $name.spice]]
        puts $channel "\n\[\[cell\]\]\nname = \"$name\"\nports = \"$ports\""
    }
    close $channel
    cd $root
    set report [file join $root build signoff $config report.json]
    file delete $report
    catch {exec signoff run $folder/$config.toml --only drc,lvs 2>@1} output
    if {![file exists $report]} {
        error "signoff wrote no report for $config: $output"
    }
    set channel [open $report]
    set data [json::json2dict [read $channel]]
    close $channel

    set results {}
    foreach name $names {
        foreach check {drc lvs} {
            dict set results $name $check {fail {no item in the report}}
        }
    }
    foreach check {drc lvs} {
        foreach item [dict get $data checks $check items] {
            set path [split [dict get $item name] /]
            set name [lindex $path 0]
            if {![dict exists $results $name]} {
                continue
            }
            set status [dict get $item status]
            set text [dict get $item text]
            if {[llength $path] == 1} {
                dict set results $name $check [list $status $text]
            } elseif {$status ne "pass"} {
                dict set results $name $check [list $status "[lindex $path 1]: $text"]
            }
        }
    }
    return $results
}

# MAIN
set kinds $argv
if {![llength $kinds]} {
    set kinds {pair caparray}
}
file delete -force [file join $root $folder]
file mkdir [file join $root $folder sizes] [file join $root $folder cells] [file join $root $folder build gds]
foreach dict [glob -directory [file join $root cells] *.dict] {
    file copy $dict [file join $root $folder cells]
}

set rows {}
set drawn {}
foreach kind $kinds {
    foreach point [${kind}_points] {
        lassign $point name cell changes
        lassign [draw $name $cell $changes] state message
        puts stderr "$name: $state $message"
        dict set rows $name [list $state $message]
        if {$state eq "drawn"} {
            lappend drawn $name
        }
    }
}
# The pairs are checked together. Each cap array gets a run of its own,
# because the kit's MIM.gR bounds the MIM area of a whole chip and would add
# up every array of one run.
set results {}
set pairs [lsearch -all -inline $drawn pair_*]
if {[llength $pairs]} {
    set results [dict merge $results [signoff_run sweep_pair $pairs]]
}
foreach name [lsearch -all -inline $drawn caparray_*] {
    set results [dict merge $results [signoff_run sweep_$name [list $name]]]
}

puts [format "%-34s  %-8s  %-6s  %s" size drc lvs note]
dict for {name row} $rows {
    lassign $row state message
    if {$state eq "drawn"} {
        set drc [lindex [dict get $results $name drc] 0]
        set lvs [lindex [dict get $results $name lvs] 0]
        set note ""
        foreach check {drc lvs} {
            lassign [dict get $results $name $check] status text
            if {$status ne "pass"} {
                append note "$check: [string range $text 0 120] "
            }
        }
        puts [format "%-34s  %-8s  %-6s  %s" $name $drc $lvs [string trim $note]]
    } else {
        puts [format "%-34s  %-8s  %-6s  %s" $name $state - $message]
    }
}
