set lookups_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $lookups_root lib]
package require notaffa::target
package require notaffa::netlist
package require notaffa::results
package require notaffa::gmid

namespace eval lookups {
    variable root $::lookups_root
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable iterations 60              ;# bisection steps over gm/ID
    variable tolerance 0.01             ;# width from the lookup against the drawn one
    variable ratio_limits {1.8 2.2}     ;# gma/gm1 of lowpower, nominal 2
    variable gma MPC1
    variable gm1 M1A
}

proc lookups::fail {message} {
    throw NOTAFFA $message
}

# Entry of LIST nearest to VALUE by difference; a tie goes to the smaller entry
proc lookups::nearest {value list} {
    if {![llength $list]} {
        fail "nothing to choose from for $value"
    }
    set best {}
    foreach entry [lsort -real $list] {
        set distance [expr {abs($value - $entry)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $entry
            set best_distance $distance
        }
    }
    return $best
}

# DECK

proc lookups::figure_name {device index field} {
    return [string tolower ${device}_${index}_$field]
}

proc lookups::vector {device index stage type field} {
    variable models
    set model [dict get $models $type]
    return "@n.xdut.x$stage.x[string tolower ${device}_$index].n$model\[$field\]"
}

# Follower at CORNER (a locked corner of signoff/affc.limits.toml) and vcm 0,
# printing ids of every instance and vds and vsb of the first
proc lookups::deck {corner sizing netlist} {
    set title "* lookups: affc as a follower at [dict get $corner name], vcm 0 V\n"
    set text [results::compose $title$::results::follower $corner 0 $netlist]
    append text "\n.control\nop\n"
    dict for {name device} [dict get $sizing devices] {
        set stage [dict get $device stage]
        set type [dict get $device type]
        for {set i 1} {$i <= [dict get $device count]} {incr i} {
            set fields [expr {$i == 1 ? {ids vds vsb} : {ids}}]
            set names {}
            foreach field $fields {
                set figure [figure_name $name $i $field]
                append text "let $figure = [vector $name $i $stage $type $field]\n"
                lappend names $figure
            }
            append text "print [join $names]\n"
        }
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Total drain current, |vds| and |vsb| of every device from the deck's output.
# The instances of a device carry the same current, which is checked because
# the total is the first one's times the count.
proc lookups::operating_points {deck text sizing} {
    set names {}
    dict for {name device} [dict get $sizing devices] {
        for {set i 1} {$i <= [dict get $device count]} {incr i} {
            lappend names [figure_name $name $i ids]
        }
        lappend names [figure_name $name 1 vds] [figure_name $name 1 vsb]
    }
    set figures [results::figures $deck $text $names]

    set points {}
    dict for {name device} [dict get $sizing devices] {
        set first [expr {abs([dict get $figures [figure_name $name 1 ids]])}]
        if {$first <= 0} {
            fail "$deck: $name carries no current"
        }
        for {set i 2} {$i <= [dict get $device count]} {incr i} {
            set other [expr {abs([dict get $figures [figure_name $name $i ids]])}]
            if {abs($other - $first) > 1e-6 * $first} {
                fail "$deck: ${name}_$i carries $other A, ${name}_1 $first A"
            }
        }
        dict set points $name [dict create \
            id [expr {$first * [dict get $device count]}] \
            vds [expr {abs([dict get $figures [figure_name $name 1 vds]])}] \
            vsb [expr {abs([dict get $figures [figure_name $name 1 vsb]])}]]
    }
    return $points
}

# LOOKUPS

# gm/ID at which the table of TYPE at L gives ID_W, by bisection over the
# branch of that bias
proc lookups::solve {type l corner temp id_w vds vsb} {
    variable iterations
    set length [gmid::nearest [expr {[gmid::number L $l] * 1e6}] $gmid::lengths]
    set name [gmid::table_name $type $corner $temp $length]
    set branch [gmid::branch $name [gmid::load [gmid::table_path $name]] $vds $vsb]
    set high [lindex $branch 0 4]
    set low [lindex $branch end 4]
    set least [dict get [gmid::lookup $type $l $corner $temp $high $vds $vsb] id_w]
    set most [dict get [gmid::lookup $type $l $corner $temp $low $vds $vsb] id_w]
    # The ends carry a little slack because id_w is interpolated through exp(log()).
    if {$id_w < $least * (1 - 1e-9) || $id_w > $most * (1 + 1e-9)} {
        fail "$name: id_w [format %.6g $id_w] A/m is outside [format %.6g $least] to\
            [format %.6g $most] A/m along the gm/ID branch at vds $vds vsb $vsb"
    }

    # id_w rises as gm/ID falls along the branch.
    for {set step 0} {$step < $iterations} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[dict get [gmid::lookup $type $l $corner $temp $middle $vds $vsb] id_w] > $id_w} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# id, gmid and lookup of one device at its operating point POINT, with the
# id_w and width that the lookup gives
proc lookups::record {sizing name point} {
    set device [dict get $sizing devices $name]
    set corner [dict get $sizing corner]
    set temp [dict get $sizing temperature]
    set type [dict get $device type]
    set l [dict get $device l]u
    set drawn [expr {[dict get $device w] * 1e-6 * [dict get $device count]}]

    # written as the dict writes its numbers (5e-6, not 5e-06)
    set id [regsub {e([-+])0*([0-9])} [format %.4g [dict get $point id]] {e\1\2}]
    set vds [nearest [dict get $point vds] $gmid::vds_list]
    set vsb [nearest [dict get $point vsb] $gmid::vsb_list]
    set gm_id [format %.6g [solve $type $l $corner $temp [expr {$id / $drawn}] $vds $vsb]]
    set lookup [list $type $l $corner $temp $gm_id --vds $vds --vsb $vsb]
    set id_w [dict get [gmid::lookup $type $l $corner $temp $gm_id $vds $vsb] id_w]
    return [dict create id $id gmid $gm_id lookup $lookup id_w $id_w width [expr {$id / $id_w}]]
}

proc lookups::run {name folder} {
    variable root
    set path sizing/$name.tcl
    set sizing [netlist::check $path [netlist::read_dict [file join $root $path] $path]]
    if {[dict get $sizing target] ne $name} {
        fail "$path: target [netlist::shown [dict get $sizing target]] is not $name"
    }

    # A netlist written from older sizes would give the wrong currents.
    set netlist [file join $root build $name affc.spice]
    if {![file isfile $netlist]} {
        fail "build/$name/affc.spice: no such netlist (run make netlist)"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {$text ne [netlist::write $sizing]} {
        fail "build/$name/affc.spice: not the netlist of $path (run make netlist)"
    }

    set chosen {}
    foreach corner [target::locked [file join $root signoff affc.limits.toml]] {
        if {[dict get $corner mos] eq [dict get $sizing corner]
                && [dict get $corner temp] == [dict get $sizing temperature]
                && [dict get $corner ibias] == [dict get $sizing ibias]} {
            set chosen $corner
            break
        }
    }
    if {$chosen eq ""} {
        fail "$path: no locked corner at mos_[dict get $sizing corner],\
            [dict get $sizing temperature] C and [dict get $sizing ibias] A"
    }

    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder lookups.cir] w]
    puts -nonewline $channel [deck $chosen $sizing [file normalize $netlist]]
    close $channel
    set output [results::simulate $folder lookups.cir]
    set deck [file join $folder lookups.cir]
    if {[string first $root/ $deck] == 0} {
        set deck [string range $deck [string length $root/] end]
    }
    set points [operating_points $deck $output $sizing]

    set records {}
    foreach device [dict keys [dict get $sizing devices]] {
        dict set records $device [record $sizing $device [dict get $points $device]]
    }
    return [list $chosen $records]
}

# CHECKS OF A SIZING DICT

# Problems of the recorded lookup of device NAME, or an empty list
proc lookups::check {sizing name} {
    variable tolerance
    set device [dict get $sizing devices $name]
    set lookup [dict get $device lookup]
    if {![string is list $lookup] || [llength $lookup] != 9
            || [lindex $lookup 5] ne "--vds" || [lindex $lookup 7] ne "--vsb"} {
        return [list "$name: lookup '$lookup' is not {TYPE L CORNER TEMP GMID --vds V --vsb V}"]
    }
    lassign $lookup type l corner temp gm_id - vds - vsb
    set problems {}
    if {$type ne [dict get $device type]} {
        lappend problems "$name: lookup type $type is not the device's [dict get $device type]"
    }
    if {[catch {gmid::number L $l} length]} {
        return [list "$name: $length"]
    }
    set length [expr {$length * 1e6}]
    set drawn [dict get $device l]
    set allowed [list $drawn]
    if {![catch {gmid::nearest $drawn $gmid::lengths} near] && $drawn ni $gmid::lengths} {
        lappend allowed $near
    }
    set matched 0
    foreach value $allowed {
        if {abs($length - $value) <= 1e-9 * $value} {
            set matched 1
        }
    }
    if {!$matched} {
        lappend problems "$name: lookup L [gmid::label $length] um is not the device's $drawn um"
    }
    if {$corner ne [dict get $sizing corner] || ![string is double -strict $temp]
            || $temp != [dict get $sizing temperature]} {
        lappend problems "$name: lookup at $corner $temp C, the dict at\
            [dict get $sizing corner] [dict get $sizing temperature] C"
    }
    if {![string is double -strict $gm_id] || abs($gm_id - [dict get $device gmid]) > 1e-9 * abs($gm_id)} {
        lappend problems "$name: lookup gm/ID $gm_id is not the device's gmid [dict get $device gmid]"
    }
    if {[catch {gmid::lookup $type $l $corner $temp $gm_id $vds $vsb} result]} {
        lappend problems "$name: $result"
        return $problems
    }
    set width [expr {[dict get $device id] / [dict get $result id_w]}]
    set wanted [expr {[dict get $device w] * 1e-6 * [dict get $device count]}]
    set error [expr {$width / $wanted - 1}]
    if {abs($error) > $tolerance} {
        lappend problems [format "%s: the lookup gives W %.4g um, drawn %.4g um (%+.2f %%)" \
            $name [expr {$width * 1e6}] [expr {$wanted * 1e6}] [expr {$error * 100}]]
    }
    return $problems
}

# gma/gm1 from the recorded gm/ID and id of the gma cascode and the pair
proc lookups::gm_ratio {sizing} {
    variable gma
    variable gm1
    foreach name [list $gma $gm1] {
        if {![dict exists $sizing devices $name]} {
            fail "no device $name"
        }
        set lookup [dict get $sizing devices $name lookup]
        if {![string is list $lookup] || [llength $lookup] != 9
                || ![string is double -strict [lindex $lookup 4]]} {
            fail "$name: lookup '$lookup' is not {TYPE L CORNER TEMP GMID --vds V --vsb V}"
        }
        set gm($name) [expr {[lindex $lookup 4] * [dict get $sizing devices $name id]}]
    }
    return [expr {$gm($gma) / $gm($gm1)}]
}

proc lookups::ratio_problems {ratio} {
    variable ratio_limits
    lassign $ratio_limits low high
    if {$ratio < $low || $ratio > $high} {
        return [list [format "gma/gm1 %.3f is outside %g to %g" $ratio $low $high]]
    }
    return {}
}

# COMMAND

proc lookups::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        fail "usage: tclsh sizing/lookups.tcl TARGET"
    }
    set name [lindex $arguments 0]
    lassign [run $name [file join $root build $name lookups]] corner records
    set lines [list "operating point: follower at [dict get $corner name], vcm 0 V"]
    dict for {device record} $records {
        lappend lines [format "%-5s id %s gmid %s lookup {%s}  id_w %.5g A/m  W %.6g um" \
            $device [dict get $record id] [dict get $record gmid] [dict get $record lookup] \
            [dict get $record id_w] [expr {[dict get $record width] * 1e6}]]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        puts [lookups::main $argv]
    } trap NOTAFFA {message} {
        puts stderr "lookups: $message"
        exit 1
    }
}
