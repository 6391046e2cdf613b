package provide notaffa::gmid 1.0
package require notaffa::target

namespace eval gmid {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tables [file join $root build gmid]
    variable width 5e-6                         ;# one finger, m
    variable lengths {0.13 0.25 0.5 0.75 1 2 4 8} ;# um
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable corners {tt ss ff sf fs}
    variable vgs_step 0.005
    variable vgs_count 265                      ;# 0 to 1.32 V
    variable vds_list {0.1 0.6 1.1}
    variable vsb_list {0 0.3}
    variable header {vgs vds vsb id_w gm_id gm_gds vdsat cgg_w ft}
    variable outputs {vgs vds vsb w l id_w gm_gds vdsat cgg_w ft}
    variable loaded {}
}

# NAMES AND NUMBERS

proc gmid::fail {message} {
    return -code error -errorcode NOTAFFA $message
}

proc gmid::label {value} {
    return [format %.12g $value]
}

proc gmid::finite {text} {
    return [expr {[string is double -strict $text] && $text == $text
        && abs($text) < Inf}]
}

# A SPICE number such as 250n, 0.5u or 1e-6; nothing may follow the suffix.
proc gmid::number {what text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix] || ![finite $mantissa]} {
        fail "$what '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc gmid::table_name {device corner temp length} {
    return "${device}_${corner}_[label $temp]C_[label $length]um"
}

proc gmid::table_path {name} {
    variable tables
    return [file join $tables $name.csv]
}

# Device, corner, temperature and length of a table name, or a refusal
proc gmid::parse_name {name} {
    variable models
    variable corners
    variable lengths
    set form "expected DEVICE_CORNER_TEMPC_LENGTHum, e.g. nmos_tt_-40C_0.13um"
    if {![regexp {^([a-z]+)_([a-z]+)_([^_]+)C_([^_]+)um$} $name -> device corner temp length]
            || ![dict exists $models $device] || $corner ni $corners
            || ![finite $temp] || $temp <= -273.15 || [label $temp] ne $temp
            || $length ni $lengths} {
        fail "garbled table name '$name' ($form, lengths [join $lengths {, }] um)"
    }
    return [list $device $corner $temp $length]
}

# Nearest entry of LIST to VALUE by ratio; a tie goes to the smaller entry.
proc gmid::nearest {value list} {
    if {![llength $list]} {
        fail "nothing to choose from for $value"
    }
    set best {}
    foreach entry $list {
        if {$value <= 0 || $entry <= 0} {
            fail "nearest by ratio needs positive values, not $value and $entry"
        }
        set distance [expr {abs(log($value / double($entry)))}]
        if {$best eq "" || $distance < $best_distance
                || ($distance == $best_distance && $entry < $best)} {
            set best $entry
            set best_distance $distance
        }
    }
    return $best
}

# DECK

proc gmid::deck {device corner temp length} {
    variable models
    variable corners
    variable width
    variable vds_list
    variable vsb_list
    variable vgs_step
    variable vgs_count
    if {![dict exists $models $device]} {
        fail "unknown device '$device' (nmos or pmos)"
    }
    if {$corner ni $corners} {
        fail "unknown corner '$corner' ([join $corners])"
    }
    if {![finite $temp] || $temp <= -273.15} {
        fail "temperature '$temp' is no number above -273.15"
    }
    if {![finite $length] || $length <= 0} {
        fail "length '$length' is no number above 0"
    }
    set model [dict get $models $device]
    set op "@n.xm.n$model"

    # PMOS runs on negative gate and drain and positive bulk, so every
    # sweep value is the magnitude that the table stores.
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set vgs_stop [format %.3f [expr {$sign * $vgs_step * ($vgs_count - 1)}]]
    set vds_first [expr {$sign * [lindex $vds_list 0]}]
    set vds_last [expr {$sign * [lindex $vds_list end]}]
    set vds_step [expr {$sign * ([lindex $vds_list 1] - [lindex $vds_list 0])}]
    set vectors "v(g) v(d) v(b)"
    foreach var {ids gm gds cgg cgsol cgdol vdss} {
        append vectors " $op\[$var\]"
    }

    set text "* gm/ID sweep [table_name $device $corner $temp $length]: $model,\
        one finger of [label [expr {$width * 1e6}]] um\n"
    append text ".lib cornerMOSlv.lib mos_$corner\n"
    append text ".temp [label $temp]\n\n"
    append text "xm d g 0 b $model w=[label [expr {$width * 1e6}]]u l=[label $length]u ng=1\n"
    append text "vd d 0 [format %g $vds_first]\n"
    append text "vg g 0 0\n"
    append text "vb b 0 0\n\n"
    append text ".save $vectors\n\n"
    append text ".control\n"
    append text "set wr_singlescale\n"
    append text "set wr_vecnames\n"

    # ngspice prints its progress line only when a sweep runs long, so the
    # log would depend on the machine's load.
    append text "set norefvalue\n"
    set index 0
    foreach vsb $vsb_list {
        incr index
        append text "alter vb dc=[format %g [expr {-$sign * $vsb}]]\n"
        append text "dc vg 0 $vgs_stop [format %g [expr {$sign * $vgs_step}]]\
            vd [format %g $vds_first] [format %g $vds_last] [format %g $vds_step]\n"
        append text "wrdata sweep$index.dat $vectors\n"
        append text "let points$index = length(v(g))\n"
        append text "echo points$index = \$&points$index\n"
    }
    append text "quit\n"
    append text ".endc\n"
    append text ".end\n"
    return $text
}

# SWEEP

proc gmid::cli_sweep {args} {
    variable root
    if {[llength $args] != 1} {
        fail "usage: notaffa sweep TABLE"
    }
    set name [lindex $args 0]
    lassign [parse_name $name] device corner temp length
    package require notaffa::results
    set path [table_path $name]
    file delete $path $path.part

    # RUN
    set run [file join $root build gmid run $name]
    file delete -force $run
    file mkdir $run
    set deck [target::relative [file join $run $name.cir]]
    set channel [open [file join $run $name.cir] w]
    puts -nonewline $channel [deck $device $corner $temp $length]
    close $channel
    set text [results::simulate $run $name.cir]

    check_log $name $deck $temp $text

    # TABLE
    set lines [convert $name $run]
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.part $path
    return ""
}

# Point counts and temperature of a sweep's ngspice log
proc gmid::check_log {name deck temp text} {
    variable vds_list
    variable vsb_list
    variable vgs_count
    package require notaffa::results
    set points [expr {$vgs_count * [llength $vds_list]}]
    set names {}
    for {set index 1} {$index <= [llength $vsb_list]} {incr index} {
        lappend names points$index
    }
    foreach {figure value} [results::figures $deck $text $names] {
        if {$value != $points} {
            fail "$name: ngspice printed $figure = $value, not $points"
        }
    }

    # A temperature that ngspice did not take shows up here and nowhere else.
    set temps [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text]
    if {[llength $temps] != 2 * [llength $vsb_list]} {
        fail "$name: ngspice reported [expr {[llength $temps] / 2}] analyses,\
            not [llength $vsb_list]"
    }
    foreach {line value} $temps {
        if {![finite $value] || abs($value - $temp) > 1e-6} {
            fail "$name: ngspice simulated at $value C, not [label $temp] C"
        }
    }
}

# CSV lines of table NAME from the wrdata files in the run folder DIR
proc gmid::convert {name dir} {
    variable models
    variable width
    variable header
    variable vds_list
    variable vsb_list
    variable vgs_step
    variable vgs_count
    lassign [parse_name $name] device
    package require csv
    package require notaffa::results
    set deck [target::relative [file join $dir $name.cir]]
    set points [expr {$vgs_count * [llength $vds_list]}]

    set model [dict get $models $device]
    set op "@n.xm.n$model"
    set sign [expr {$device eq "pmos" ? -1 : 1}]
    set pi [expr {acos(-1)}]
    set lines [list [csv::join $header]]
    set index 0
    foreach vsb $vsb_list {
        incr index
        lassign [results::table $deck [file join $dir sweep$index.dat]] columns rows
        if {[llength $rows] != $points} {
            fail "$name: sweep$index.dat holds [llength $rows] rows, not $points"
        }
        set where {}
        foreach vector [list v(g) v(d) v(b) $op\[ids\] $op\[gm\] $op\[gds\] \
                $op\[cgg\] $op\[cgsol\] $op\[cgdol\] $op\[vdss\]] \
                key {g d b ids gm gds cgg cgsol cgdol vdss} {
            set column [lsearch -exact $columns $vector]
            if {$column < 0} {
                fail "$name: sweep$index.dat has no column $vector"
            }
            dict set where $key $column
        }
        set count 0
        foreach row $rows {
            set vds [lindex $vds_list [expr {$count / $vgs_count}]]
            set vgs [expr {($count % $vgs_count) * $vgs_step}]
            incr count
            foreach key {g d b ids gm gds cgg cgsol cgdol vdss} {
                set value [lindex $row [dict get $where $key]]
                if {![finite $value]} {
                    fail "$name: $key = '$value' at vgs [format %.3f $vgs] vds $vds vsb $vsb\
                        is not a number"
                }
                set $key $value
            }
            if {abs($sign * $g - $vgs) > 1e-6 || abs($sign * $d - $vds) > 1e-6
                    || abs(-$sign * $b - $vsb) > 1e-6} {
                fail "$name: row $count of sweep$index.dat is at vg $g vd $d vb $b,\
                    not vgs [format %.3f $vgs] vds $vds vsb $vsb"
            }
            foreach {key what} {ids current gds gds cgg cgg} {
                if {[set $key] <= 0} {
                    fail "$name: $what [set $key] at vgs [format %.3f $vgs] vds $vds vsb $vsb\
                        is not above 0"
                }
            }
            foreach key {cgsol cgdol} {
                if {[set $key] < 0} {
                    fail "$name: $key [set $key] at vgs [format %.3f $vgs] vds $vds vsb $vsb\
                        is below 0"
                }
            }

            # PSP's cgg leaves out the gate overlap, which is as large as the
            # intrinsic part in weak inversion, so both overlaps are added.
            set cgg [expr {$cgg + $cgsol + $cgdol}]

            lappend lines [csv::join [list [format %.3f $vgs] $vds $vsb \
                [format %.7g [expr {$ids / $width}]] \
                [format %.7g [expr {$gm / $ids}]] \
                [format %.7g [expr {$gm / $gds}]] \
                [format %.7g $vdss] \
                [format %.7g [expr {$cgg / $width}]] \
                [format %.7g [expr {$gm / (2 * $pi * $cgg)}]]]]
        }
    }

    return $lines
}

# CHARACTERISE

proc gmid::tables_for {target} {
    variable models
    variable lengths
    set paths {}
    foreach device [dict keys $models] {
        foreach corner [dict get $target corners] {
            foreach temp [dict get $target temperature] {
                foreach length $lengths {
                    lappend paths [table_path [table_name $device $corner $temp $length]]
                }
            }
        }
    }
    return $paths
}

proc gmid::cli_characterise {args} {
    if {[llength $args] != 1} {
        fail "usage: notaffa characterise TARGET"
    }
    package require notaffa::target
    set target [target::read [lindex $args 0]]
    set lines {}
    foreach path [tables_for $target] {
        lappend lines [target::relative $path]
    }
    return [join $lines \n]
}

# TABLES

# Rows of a table grouped by "vds vsb", each group sorted by vgs
proc gmid::load {path} {
    variable loaded
    variable header
    set name [file rootname [file tail $path]]
    if {![file isfile $path]} {
        fail "[target::relative $path] is missing, run make"
    }
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $loaded $path stamp] && [dict get $loaded $path stamp] eq $stamp} {
        return [dict get $loaded $path groups]
    }

    package require csv
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {[csv::split [lindex $lines 0]] ne $header} {
        fail "$name: header is '[lindex $lines 0]', not '[join $header ,]'"
    }
    if {[llength $lines] < 3} {
        fail "$name: fewer than two rows"
    }
    set groups {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            fail "$name: line $number holds [llength $fields] fields, not [llength $header]"
        }
        foreach field $fields column $header {
            if {![finite $field]} {
                fail "$name: line $number: $column '$field' is not a number"
            }
        }
        lassign $fields vgs vds vsb id_w gm_id gm_gds vdsat cgg_w ft
        if {$id_w <= 0 || $cgg_w <= 0} {
            fail "$name: line $number: id_w and cgg_w must be above 0"
        }
        dict lappend groups [list [expr {double($vds)}] [expr {double($vsb)}]] $fields
    }
    dict for {key rows} $groups {
        dict set groups $key [lsort -real -index 0 $rows]
    }
    dict set loaded $path [dict create stamp $stamp groups $groups]
    return $groups
}

# Rows of one bias from the gm/ID maximum upward while gm/ID falls
proc gmid::branch {name groups vds vsb} {
    set found {}
    foreach key [dict keys $groups] {
        lassign $key table_vds table_vsb
        lappend vds_values $table_vds
        lappend vsb_values $table_vsb
        if {abs($table_vds - $vds) < 1e-9 && abs($table_vsb - $vsb) < 1e-9} {
            set found $key
        }
    }
    if {$found eq ""} {
        set what vds
        foreach value [lsort -real -unique $vds_values] {
            if {abs($value - $vds) < 1e-9} {
                set what vsb
            }
        }
        set values [lsort -real -unique [set ${what}_values]]
        fail "$name: $what [label [set $what]] V was not characterised\
            ([join [lmap value $values {label $value}]] V)"
    }
    set rows [dict get $groups $found]
    set top 0
    set index 0
    foreach row $rows {
        if {[lindex $row 4] >= [lindex $rows $top 4]} {
            set top $index
        }
        incr index
    }
    set branch [list [lindex $rows $top]]
    foreach row [lrange $rows $top+1 end] {
        if {[lindex $row 4] >= [lindex $branch end 4]} {
            break
        }
        lappend branch $row
    }
    if {[llength $branch] < 2} {
        fail "$name: gm/ID does not fall above its maximum at vds [label $vds] vsb [label $vsb]"
    }
    return $branch
}

# Row interpolated at fraction T from row I to row I+1 of BRANCH, with
# id_w taken log-linearly
proc gmid::between {branch i t} {
    set result {}
    foreach column {vgs vds vsb id_w gm_id gm_gds vdsat cgg_w ft} \
            low [lindex $branch $i] high [lindex $branch $i+1] {
        if {$column eq "id_w"} {
            dict set result $column [expr {exp(log($low) + $t * (log($high) - log($low)))}]
        } else {
            dict set result $column [expr {$low + $t * ($high - $low)}]
        }
    }
    return $result
}

# Checked arguments, the table name and the branch of a lookup
proc gmid::locate {device l corner temp gmid vds vsb} {
    variable models
    variable corners
    variable lengths
    variable tables
    if {![dict exists $models $device]} {
        fail "unknown device '$device' (nmos or pmos)"
    }
    if {$corner ni $corners} {
        fail "unknown corner '$corner' ([join $corners])"
    }
    set l [number L $l]
    set temp [number TEMP $temp]
    set gmid [number GMID $gmid]
    set vds [number vds $vds]
    set vsb [number vsb $vsb]

    set length [expr {$l * 1e6}]
    set shortest [lindex $lengths 0]
    set longest [lindex $lengths end]
    if {$length < $shortest * (1 - 1e-9)} {
        fail "L [label $length] um is below the shortest characterised L, $shortest um"
    }
    if {$length > $longest * (1 + 1e-9)} {
        fail "L [label $length] um is above the longest characterised L, $longest um"
    }
    set length [nearest $length $lengths]

    # Characterised temperatures are those of the tables that make wrote.
    set temps {}
    foreach path [glob -nocomplain -directory $tables *.csv] {
        if {![catch {parse_name [file rootname [file tail $path]]} parts]} {
            lappend temps [lindex $parts 2]
        }
    }
    if {![llength $temps]} {
        fail "no gm/ID tables in [target::relative $tables], run make"
    }
    set temps [lsort -real -unique $temps]
    set match {}
    foreach value $temps {
        if {$value == $temp} {
            set match $value
        }
    }
    if {$match eq ""} {
        fail "temperature [label $temp] C was not characterised ([join $temps] C)"
    }

    set name [table_name $device $corner $match $length]
    set branch [branch $name [load [table_path $name]] $vds $vsb]
    set high [lindex $branch 0 4]
    set low [lindex $branch end 4]
    if {$gmid > $high || $gmid < $low} {
        fail "gm/ID [label $gmid] is outside [format %.4g $low] to [format %.4g $high] S/A\
            in $name at vds [label $vds] vsb [label $vsb]"
    }
    return [list $name $length $gmid $branch]
}

# LOOKUP

proc gmid::at_gmid {branch gmid} {
    for {set i 0} {$i < [llength $branch] - 2} {incr i} {
        if {$gmid >= [lindex $branch $i+1 4]} {
            break
        }
    }
    set high [lindex $branch $i 4]
    set low [lindex $branch $i+1 4]
    return [between $branch $i [expr {($high - $gmid) / ($high - $low)}]]
}

proc gmid::lookup {device l corner temp gmid {vds 0.6} {vsb 0}} {
    variable width
    variable outputs
    lassign [locate $device $l $corner $temp $gmid $vds $vsb] name length gmid branch
    set row [at_gmid $branch $gmid]
    dict set row w $width
    dict set row l [expr {$length * 1e-6}]
    set result {}
    foreach key $outputs {
        dict set result $key [dict get $row $key]
    }
    return $result
}

proc gmid::cli_lookup {args} {
    variable outputs
    set usage "usage: notaffa gmid DEVICE L CORNER TEMP GMID \[--vds V\] \[--vsb V\]"
    set positions {}
    set vds 0.6
    set vsb 0
    while {[llength $args]} {
        set args [lassign $args word]
        switch -- $word {
            --vds - --vsb {
                if {![llength $args]} {
                    fail "$word needs a value; $usage"
                }
                set args [lassign $args [string range $word 2 end]]
            }
            default {
                if {[string match --* $word]} {
                    fail "unknown option '$word'; $usage"
                }
                lappend positions $word
            }
        }
    }
    if {[llength $positions] != 5} {
        fail $usage
    }
    set result [lookup {*}$positions $vds $vsb]
    set lines {}
    foreach key $outputs {
        lappend lines "$key = [format %.6g [dict get $result $key]]"
    }
    return [join $lines \n]
}

# CORNERS AND SIZES

proc gmid::worst {device l corners temp gmid field direction {vds 0.6} {vsb 0}} {
    variable outputs
    if {$field ni $outputs} {
        fail "unknown field '$field' ([join $outputs])"
    }
    if {$direction ni {least greatest}} {
        fail "'$direction' is neither least nor greatest"
    }
    if {![llength $corners]} {
        fail "no corners to choose from"
    }
    set chosen {}
    foreach corner $corners {
        set value [dict get [lookup $device $l $corner $temp $gmid $vds $vsb] $field]
        if {$chosen eq "" || ($direction eq "least" && $value < $extreme)
                || ($direction eq "greatest" && $value > $extreme)} {
            set chosen $corner
            set extreme $value
        }
    }
    return $chosen
}

# Fingers of the reference width for CURRENT at GMID, with vgs solved again
# so the rounded finger count carries exactly CURRENT
proc gmid::size {device l corner temp gmid current {vds 0.6} {vsb 0}} {
    variable width
    set current [number CURRENT $current]
    if {$current <= 0} {
        fail "current [label $current] A is not above 0"
    }
    lassign [locate $device $l $corner $temp $gmid $vds $vsb] name length gmid branch
    set id_w [dict get [at_gmid $branch $gmid] id_w]
    set fingers [expr {max(1, round($current / ($id_w * $width)))}]
    set wanted [expr {$current / ($fingers * $width)}]

    set first [lindex $branch 0 3]
    set last [lindex $branch end 3]
    if {$wanted < $first || $wanted > $last} {
        fail "$name: [label $current] A in $fingers finger(s) needs id_w [format %.4g $wanted] A/m,\
            outside [format %.4g $first] to [format %.4g $last] A/m along the gm/ID branch"
    }
    for {set i 0} {$i < [llength $branch] - 2} {incr i} {
        if {$wanted <= [lindex $branch $i+1 3]} {
            break
        }
    }
    set low [lindex $branch $i 3]
    set high [lindex $branch $i+1 3]
    set t [expr {$high > $low ? log($wanted / $low) / log($high / $low) : 0.0}]
    set row [between $branch $i $t]
    set gm_id [dict get $row gm_id]
    return [dict create fingers $fingers w [expr {$fingers * $width}] \
        vgs [dict get $row vgs] gm_id $gm_id id $current gm [expr {$gm_id * $current}]]
}
