package provide notaffa::results 1.0

namespace eval results {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # NGSPICE OUTPUT FORMS
    # Every pattern below matched a line that ngspice-45 printed for one of
    # the decks in tests/cases/results or for a bench (the runs are named
    # under the list).
    # Any other line fails, because ngspice exits 0 after a failed meas.
    variable forms [string map [list NUMBER $number] {
        blank       {^$}
        mode        {^Note: No compatibility mode selected!$}
        circuit     {^Circuit: .*$}
        analysis    {^Doing analysis at TEMP = NUMBER and TNOM = NUMBER$}
        solver      {^Using SPARSE 1\.3 as Direct Linear Solver$}
        data_rows   {^No\. of Data Rows : [0-9]+$}
        done        {^ngspice-45 done$}
        initial     {^Initial Transient Solution$}
        initial_rule {^-{26}$}
        node_header {^Node {35}Voltage$}
        node_rule   {^---- {35}-------$}
        measures    {^  Measurements for Transient Analysis$}
        analysis_time {^Total analysis time \(seconds\) = NUMBER$}
        elapsed     {^Total elapsed time \(seconds\) = NUMBER $}
        dram        {^Total DRAM available = NUMBER MB\.$}
        dram_free   {^DRAM currently available = NUMBER MB\.$}
        size_max    {^Maximum ngspice program size = +NUMBER MB\.$}
        size_now    {^Current ngspice program size = +NUMBER MB\.$}
        shared      {^Shared ngspice pages = +NUMBER MB\.$}
        text_pages  {^Text \(code\) pages = +NUMBER MB\.$}
        stack       {^Stack = [0-9]+ bytes\.$}
        library     {^Library pages = +NUMBER MB\.$}
        gmin_start  {^Note: Starting dynamic gmin stepping$}
        gmin_done   {^Note: Dynamic gmin stepping completed$}
    }]
    # blank mode circuit analysis solver data_rows: every run
    # done: op dc ac tran fall
    # initial initial_rule node_header node_rule: tran tranmeas fall
    # measures and the sizes and times below it: tranmeas
    # gmin_start gmin_done: benches/loop.sp and benches/supply.sp at every
    # locked corner on the paper netlist of 6f70154, as
    # tests/cases/loop_check/record.tcl recorded them in tests/fixtures/results/benches

    # Node rows of the initial transient solution (tran tranmeas fall), taken
    # only between the node_rule line and the next blank line.
    variable node_row [string map [list NUMBER $number] {^\S+ +NUMBER$}]

    # Progress of a long analysis (progress), ended by a carriage return that
    # the channel reads as a line end. It can run into the next line of output
    # when stdout and stderr interleave, so it is cut off the front of a line.
    variable progress [string map [list NUMBER $number] {^ Reference value : +NUMBER}]

    # Figure lines. print and echo (op tran fall) write `name = value`.
    # meas in a control block (dc ac tran fall) and .meas of the netlist
    # (tranmeas) pad the name to 20 characters, then `=  value` and at most
    # one of the tails below. Only the .meas when of tranmeas put a third
    # space after the equals sign.
    variable print_line {^(\S+) =(?: (\S*))?$}
    variable meas_line [string map [list NUMBER $number] {^(\S+)( *)=  +(\S*)((?: at=  NUMBER)|(?: targ=  NUMBER trig=  NUMBER)|(?: from=  NUMBER to=  NUMBER))?$}]
    # at: dc tran tranmeas fall; targ and trig: tran tranmeas fall; from and to: tran fall
}

proc results::fail {message} {
    return -code error -level 2 -errorcode NOTAFFA $message
}

proc results::is_number {value} {
    variable number
    if {![regexp "^$number\$" $value]} {
        return 0
    }
    return [expr {abs(double($value)) < Inf}]
}

# Name and value of a figure line, or an empty list for any other line
proc results::figure_line {line} {
    variable print_line
    variable meas_line
    if {[regexp $print_line $line -> name value]} {
        return [list $name $value]
    }
    if {[regexp $meas_line $line -> name pad value]} {
        set width [string length $name$pad]
        if {$width == max(20, [string length $name])} {
            return [list $name $value]
        }
    }
    return {}
}

# Label of the form a line has, or an empty string
proc results::form {line} {
    variable forms
    foreach {label pattern} $forms {
        if {[regexp $pattern $line]} {
            return $label
        }
    }
    return ""
}

# DECKS

# The follower that the benches, the headroom check and the lookups run:
# affc in unity gain with the full load, input at VDD/2 + vcm
namespace eval results {
    variable follower {
XDUT inp out out ib vdd 0 affc

VDD vdd 0 {vdd}
IREF 0 ib {iref}
VINP inp 0 {vdd/2 + vcm}

* load to mid-rail
VMID mid 0 {vdd/2}
RL out mid 25k
CL out mid 100p
}
}

# TEXT with the models, temperature and parameters of CORNER (a dict with
# mos, cap, temp, vdd and ibias, as target::locked gives) and the cell
# netlist placed after its title line, as sign-off supplies them
proc results::compose {text corner vcm netlist} {
    set lines [split $text \n]
    set head [list \
        ".lib cornerMOSlv.lib mos_[dict get $corner mos]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd] iref=[dict get $corner ibias] vcm=$vcm" \
        ".include $netlist"]
    return [join [list [lindex $lines 0] {*}$head {*}[lrange $lines 1 end]] \n]
}

# SIMULATE
proc results::simulate {dir deck} {
    set label [file join $dir $deck]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "$label: PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "$label: PDK_ROOT '$::env(PDK_ROOT)' holds no ihp-sg13g2 kit (no $spiceinit)"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "$label: ngspice is not on PATH"
    }
    if {![file isdirectory $dir]} {
        fail "$label: no run folder $dir"
    }
    if {![file isfile $label]} {
        fail "$label: no such deck"
    }
    # ngspice evaluates the OSDI devices on num_threads threads (two unless
    # set) whatever OMP_NUM_THREADS says, so the run folder's copy sets one.
    file copy -force $spiceinit $dir
    set channel [open [file join $dir .spiceinit] a]
    puts $channel "set num_threads=1"
    close $channel

    # The environment and the working folder are the process's own, so both
    # are put back whatever ngspice does.
    set saved {}
    foreach {name value} {PDK ihp-sg13g2 OMP_NUM_THREADS 1} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set here [pwd]
    set output ""
    try {
        cd $dir
        set status [catch {
            set channel [open |[list ngspice -b $deck << {} 2>@1] r]
            set output [read $channel]
            close $channel
        } message options]
    } finally {
        cd $here
        foreach name {PDK OMP_NUM_THREADS} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }

    set log [file join $dir ngspice.out]
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel

    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set how "exited with status [lindex $code 2]" }
            CHILDKILLED { set how "was killed by [lindex $code 2]" }
            default     { set how "failed ($message)" }
        }
        set lines {}
        foreach line [split $output \n] {
            if {[string trim $line] ne ""} {
                lappend lines '[string trim $line]'
            }
        }
        set first ""
        foreach line [split $output \n] {
            if {[string first Error $line] >= 0} {
                set first ", first error '[string trim $line]'"
                break
            }
        }
        fail "$label: ngspice $how$first, last lines [join [lrange $lines end-2 end]] (whole output in $log)"
    }
    return $output
}

# FIGURES
proc results::figures {deck text names} {
    variable node_row
    variable progress
    set asked "(figures asked: [join $names])"
    set lines [split $text \n]

    foreach line $lines {
        if {[string first Error $line] >= 0} {
            fail "$deck: ngspice printed '$line' $asked"
        }
    }

    set printed {}
    set in_nodes 0
    foreach line $lines {
        if {$in_nodes && $line eq ""} {
            set in_nodes 0
        }
        if {$in_nodes && [regexp $node_row $line]} {
            continue
        }
        set printed_line $line
        if {[regsub $progress $line {} line] && $line eq ""} {
            continue
        }
        set figure [figure_line $line]
        if {[llength $figure]} {
            dict lappend printed {*}$figure
            continue
        }
        set label [form $line]
        if {$label eq ""} {
            fail "$deck: ngspice line of no known form '$printed_line' $asked"
        }
        if {$label eq "node_rule"} {
            set in_nodes 1
        }
    }

    set found {}
    foreach name $names {
        if {![dict exists $printed $name]} {
            fail "$deck: ngspice printed no $name"
        }
        set values [dict get $printed $name]
        if {[llength $values] > 1} {
            fail "$deck: ngspice printed $name [llength $values] times"
        }
        set value [lindex $values 0]
        if {$value eq ""} {
            fail "$deck: ngspice printed $name with no value"
        }
        if {![is_number $value]} {
            fail "$deck: ngspice printed $name = '$value', not a finite number"
        }
        dict set found $name $value
    }
    return $found
}

# TABLE
proc results::table {deck file} {
    if {![file isfile $file]} {
        fail "$deck: no wrdata file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$deck: wrdata file $file is empty"
    }

    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    set lines [split $text \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[is_number $name] || [string is double -strict $name]} {
            fail "$deck: $file has no header of column names (line 1 holds '$name')"
        }
    }
    if {[llength $names] == 0} {
        fail "$deck: $file has no header of column names (line 1 is blank)"
    }
    set seen {}
    foreach name $names {
        if {$name in $seen} {
            fail "$deck: $file names column $name twice"
        }
        lappend seen $name
    }
    if {[llength $lines] < 2} {
        fail "$deck: $file has no data rows"
    }

    set rows {}
    set count [llength $names]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $count} {
            fail "$deck: $file line $number has no value for column [lindex $names [llength $fields]]"
        }
        if {[llength $fields] > $count} {
            fail "$deck: $file line $number has [llength $fields] fields for [llength $names] columns (the last is [lindex $names end])"
        }
        foreach name $names value $fields {
            if {![is_number $value]} {
                fail "$deck: $file line $number column $name: '$value' is not a finite number"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}
