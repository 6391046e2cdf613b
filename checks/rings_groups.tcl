lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require notaffa::netlist

proc fail {message} {
    puts stderr "rings: $message"
    exit 2
}

# The sizing dict is read and checked as the netlist writer does, so a dict
# that the writer refuses is refused here with the same message.
proc read_sizing {path} {
    try {
        return [netlist::check $path [netlist::read_dict $path]]
    } trap NOTAFFA {message} {
        fail $message
    } on error {message} {
        fail "$path: $message"
    }
}

# GROUPS
# Expected gates of every MOS group by finger size, in the order the
# devices come, as {group kind width length gates} with gates summed over
# count x nf.
proc mos_groups {sizing} {
    set sizes {}
    dict for {name device} [dict get $sizing devices] {
        set fingers [dict get $device nf]
        set width [format %.12g [expr {[dict get $device w] / double($fingers)}]]
        set length [format %.12g [expr {double([dict get $device l])}]]
        set key [list [dict get $device group] [dict get $device type] $width $length]
        dict incr sizes $key [expr {[dict get $device count] * $fingers}]
    }
    set rows {}
    dict for {key gates} $sizes {
        lappend rows [list {*}$key $gates]
    }
    return $rows
}

proc cap_groups {sizing} {
    set names {}
    dict for {name cap} [dict get $sizing caps] {
        if {[dict get $cap group] ni $names} {
            lappend names [dict get $cap group]
        }
    }
    return $names
}

proc pick {path rows caps names} {
    if {![llength $names]} {
        return $rows
    }
    set known [lsort -unique [lmap row $rows {lindex $row 0}]]
    foreach name $names {
        if {$name in $caps} {
            fail "$path: group $name holds capacitors, which have no guard ring"
        }
        if {$name ni $known} {
            fail "$path: no group '$name' (MOS groups: [join $known {, }])"
        }
    }
    return [lmap row $rows {
        if {[lindex $row 0] ni $names} continue
        set row
    }]
}

if {$argc < 1} {
    puts stderr "usage: tclsh checks/rings_groups.tcl SIZING \[GROUP ...\]"
    exit 2
}
set path [lindex $argv 0]
set sizing [read_sizing $path]
set rows [pick $path [mos_groups $sizing] [cap_groups $sizing] [lrange $argv 1 end]]
if {![llength $rows]} {
    fail "$path: no MOS groups"
}
foreach row $rows {
    lassign $row group kind width length gates
    puts "$kind $width $length $gates $group"
}
