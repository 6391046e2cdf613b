package provide notaffa::target 1.0

namespace eval target {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable keys {name supply load strategy pm_target gbw_min corners temperature ibias}
    variable mos_corners {tt ss ff sf fs}
    variable passive_corners {typ bcs wcs}  ;# sections res_* and cap_* of the kit's corner libraries
    variable strategies {butterworth lowpower}
    variable vds_max 1.5                ;# V, header of the kit's cornerMOSlv.lib
    variable command_limit 10000
    variable recursion_limit 200
    # kB of virtual memory for the child that evaluates a target file. Tcl 8.6
    # gives a safe interpreter no memory limit, and a file that doubles a
    # string aborts tclsh long before the command limit, so the file runs in
    # a child process under `ulimit -v`. tclsh 8.6 with a safe interpreter
    # peaks at 6.7 MB (VmPeak in /proc, measured on this machine), and a
    # target's dict needs kilobytes.
    variable memory_limit 102400
    variable self [file normalize [info script]]
    variable tolerance 1e-9             ;# relative, for range comparisons
    variable refused {}                 ;# hidden commands the file called
}

# MESSAGES

proc target::fail {message} {
    throw NOTAFFA $message
}

# A value as it goes into a one-line message
proc target::shown {text} {
    set text [string map [list \n {\n} \r {\r} \t {\t}] $text]
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return '$text'
}

# Path as printed: relative to the project when it lies inside it
proc target::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# NUMBERS

# Only plain decimal forms are taken because expr reads 012 as octal and
# 0x12 as hex, and leading zeros are stripped for the same reason.
proc target::number {where key text} {
    if {![string is double -strict $text]
            || ![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail "$where: $key: [shown $text] is not a number"
    }
    regsub {^([+-]?)0+([0-9])} $text {\1\2} text
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        fail "$where: $key: $text is not a finite number"
    }
    return $text
}

proc target::positive {where key text} {
    set text [number $where $key $text]
    if {$text <= 0} {
        fail "$where: $key: $text is not above 0"
    }
    return $text
}

# DICTS

# A dict holding exactly the given keys, each once. Path is the key that
# holds it, empty for the file's own dict.
proc target::checked {where path value keys} {
    set prefix [expr {$path eq "" ? "" : "$path "}]
    if {![string is list $value] || [llength $value] % 2} {
        if {$path eq ""} {
            fail "$where: the last command returns [shown $value], which is not a dict"
        }
        fail "$where: $path: [shown $value] is not a dict"
    }
    set seen {}
    foreach {key item} $value {
        if {$key in $seen} {
            fail "$where: $prefix$key: given twice"
        }
        if {$key ni $keys} {
            fail "$where: $prefix$key: unknown key"
        }
        lappend seen $key
    }
    foreach key $keys {
        if {$key ni $seen} {
            fail "$where: $prefix$key: missing"
        }
    }
    return $value
}

# SAFE INTERPRETER

# Tcl compiles an empty loop body to a bare jump that never reaches the limit
# check, so while and for put a counted command in front of every body.
set target::guards {
    namespace eval ::notaffa {}
    proc ::notaffa::tick {} {}

    rename ::while ::notaffa::while
    proc ::while {condition body} {
        tailcall ::notaffa::while $condition "::notaffa::tick\n$body"
    }
    rename ::for ::notaffa::for
    proc ::for {start test next body} {
        tailcall ::notaffa::for $start $test $next "::notaffa::tick\n$body"
    }

    # dict create would keep only the last of two equal keys
    proc ::notaffa::create {args} {
        foreach {key value} $args {
            if {[info exists seen($key)]} {
                return -code error -errorcode [list NOTAFFA TWICE $key] \
                    "$key: given twice in dict create"
            }
            set seen($key) 1
        }
        ::tcl::dict::create {*}$args
    }
    namespace ensemble configure ::dict -map [dict replace \
        [namespace ensemble configure ::dict -map] create ::notaffa::create]
}

# A file may catch the error of a hidden command, so every call is noted.
proc target::unknown {child name args} {
    variable refused
    set bare [string trimleft $name :]
    if {$bare in [interp hidden $child]} {
        lappend refused $bare
        return -code error -errorcode [list NOTAFFA HIDDEN $bare] \
            "$bare is not allowed in a target file"
    }
    return -code error -errorcode [list TCL LOOKUP COMMAND $name] \
        "invalid command name \"$name\""
}

# The line where the unclosed command of a script starts, or 0. A line that
# ends in a backslash carries on to the next.
proc target::unclosed {text} {
    set command ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set start $number
        }
        append command $line \n
        regexp {(\\*)$} $line -> slashes
        if {[string length $slashes] % 2 == 0 && [info complete $command]} {
            set command ""
        }
    }
    if {[string trim $command] ne ""} {
        return $start
    }
    return 0
}

# Evaluate the text in a child tclsh whose memory is limited, and return its
# last command's value. The child runs this file as a program and answers on
# one line; text both ways goes as hex of UTF-8, so no channel encoding of
# either process can change it. A child that dies (out of memory above all)
# refuses the file with one line.
proc target::evaluate {where text} {
    variable memory_limit
    variable self
    set data [binary encode hex [encoding convertto utf-8 [list $where $text]]]
    set shell {ulimit -c 0; ulimit -v "$0" 2>/dev/null || { echo "cannot set a memory limit of $0 kB"; exit 3; }
        exec "$1" "$2"}
    set failed [catch {exec sh -c $shell $memory_limit [info nameofexecutable] $self \
        << $data 2>@1} output options]
    set output [string trim $output]
    if {!$failed && [regexp {^[0-9a-f]*$} $output] && $output ne ""
            && ![catch {encoding convertfrom utf-8 [binary decode hex $output]} answer]
            && [string is list $answer] && [llength $answer] == 2
            && [lindex $answer 0] in {ok refused}} {
        lassign $answer status value
        if {$status eq "refused"} {
            fail $value
        }
        return $value
    }
    if {[regexp -line {^unable to (?:re)?alloc} $output]} {
        fail "$where: needs more than [expr {$memory_limit / 1024}] MB while it is evaluated\
            (a string or list that keeps growing?)"
    }
    set code [expr {$failed ? [dict get $options -errorcode] : {}}]
    set line [shown [lindex [split $output \n] 0]]
    switch -- [lindex $code 0] {
        CHILDSTATUS { set how "exit status [lindex $code 2]" }
        CHILDKILLED { set how "killed by [lindex $code 2]" }
        default { set how "it printed $line" }
    }
    # exec says this when the child printed nothing
    if {$failed && $output ni {"" "child process exited abnormally"}} {
        append how ": $line"
    }
    fail "$where: the child that evaluates it gave no answer ($how)"
}

# Evaluate the text in a safe interpreter and return its last command's value.
# This runs in the child of target::evaluate.
proc target::evaluate_here {where text} {
    variable guards
    variable refused
    variable command_limit
    variable recursion_limit

    set child [interp create -safe]
    set refused {}
    try {
        foreach command {after vwait update interp time} {
            interp hide $child $command
        }
        interp eval $child $guards
        interp alias $child unknown {} [namespace current]::unknown $child
        interp eval $child [list set ::notaffa::script $text]
        interp recursionlimit $child $recursion_limit
        interp limit $child command \
            -value [expr {[interp eval $child info cmdcount] + $command_limit}]

        set code [catch {interp eval $child {
            ::list [::catch $::notaffa::script ::notaffa::result ::notaffa::options] \
                $::notaffa::result $::notaffa::options
        }} outcome options]
    } finally {
        interp delete $child
    }

    if {$code} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {TCL LIMIT COMMANDS}} {
            fail "$where: stopped after $command_limit commands (a loop that does not end?)"
        }
        fail "$where: [lindex [split $outcome \n] 0]"
    }
    lassign $outcome code result options
    if {$code == 1} {
        set line [dict get $options -errorline]
        set errorcode [dict get $options -errorcode]
        if {[lrange $errorcode 0 2] eq {TCL LIMIT STACK}} {
            fail "$where: line $line: calls nested deeper than $recursion_limit (a recursion that does not end?)"
        }
        fail "$where: line $line: [lindex [split $result \n] 0]"
    }
    if {[llength $refused]} {
        fail "$where: [lindex $refused 0] is not allowed in a target file"
    }
    if {$code == 3 || $code == 4} {
        fail "$where: [expr {$code == 3 ? "break" : "continue"}] outside a loop"
    }
    return $result
}

# READ

proc target::read {file} {
    variable keys
    variable mos_corners
    variable strategies
    variable vds_max

    set where $file
    if {![file exists $file]} {
        fail "$where: no such file"
    }
    if {[file isdirectory $file]} {
        fail "$where: is a folder, not a target file"
    }
    if {[catch {open $file r} channel]} {
        fail "$where: cannot read: [lindex [split $channel \n] 0]"
    }
    try {
        fconfigure $channel -encoding utf-8
        set text [::read $channel]
    } finally {
        close $channel
    }

    if {[string trim $text] eq ""} {
        fail "$where: the file is empty"
    }
    set line [unclosed $text]
    if {$line} {
        fail "$where: does not parse: the command on line $line is not closed"
    }
    set raw [evaluate $where $text]
    if {$raw eq ""} {
        fail "$where: the last command returns nothing, so there is no target dict"
    }
    checked $where "" $raw $keys

    # name
    set name [dict get $raw name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        fail "$where: name: [shown $name] is not a lower-case letter followed by lower-case letters, digits and underscores"
    }
    set stem [file rootname [file tail $file]]
    if {$name ne $stem} {
        fail "$where: name: [shown $name] differs from the file's root name [shown $stem]"
    }

    # supply
    set given [checked $where supply [dict get $raw supply] {nominal min max}]
    foreach key {nominal min max} {
        set $key [number $where "supply $key" [dict get $given $key]]
    }
    if {$min <= 0} {
        fail "$where: supply min: $min is not above 0"
    }
    if {$nominal < $min} {
        fail "$where: supply nominal: $nominal is below min $min"
    }
    if {$max < $nominal} {
        fail "$where: supply max: $max is below nominal $nominal"
    }
    if {$max > $vds_max} {
        fail "$where: supply max: $max is above $vds_max, the kit's maximum drain-source voltage"
    }
    set supply [list nominal $nominal min $min max $max]

    # load
    set given [checked $where load [dict get $raw load] {c r}]
    set load {}
    foreach key {c r} {
        lappend load $key [positive $where "load $key" [dict get $given $key]]
    }

    # strategy
    set strategy [dict get $raw strategy]
    if {$strategy ni $strategies} {
        fail "$where: strategy: [shown $strategy] is not [join $strategies { or }]"
    }

    # pm_target
    set pm_target [number $where pm_target [dict get $raw pm_target]]
    if {$pm_target < 60} {
        fail "$where: pm_target: $pm_target is below 60"
    }
    if {$pm_target >= 90} {
        fail "$where: pm_target: $pm_target is not below 90"
    }

    # gbw_min
    set gbw_min [number $where gbw_min [dict get $raw gbw_min]]
    if {$gbw_min < 1.15} {
        fail "$where: gbw_min: $gbw_min is below 1.15"
    }

    # corners
    set corners [dict get $raw corners]
    if {![string is list $corners]} {
        fail "$where: corners: [shown $corners] is not a list"
    }
    if {[llength $corners] == 0} {
        fail "$where: corners: empty"
    }
    set seen {}
    foreach corner $corners {
        if {$corner ni $mos_corners} {
            fail "$where: corners: [shown $corner] is not one of $mos_corners"
        }
        if {$corner in $seen} {
            fail "$where: corners: [shown $corner] given twice"
        }
        lappend seen $corner
    }

    # temperature
    set given [dict get $raw temperature]
    if {![string is list $given]} {
        fail "$where: temperature: [shown $given] is not a list"
    }
    if {[llength $given] == 0} {
        fail "$where: temperature: empty"
    }
    set temperature {}
    foreach text $given {
        set value [number $where temperature $text]
        if {$value <= -273.15} {
            fail "$where: temperature: $value is not above -273.15"
        }
        foreach earlier $temperature {
            if {$value == $earlier} {
                fail "$where: temperature: $value given twice"
            }
        }
        lappend temperature $value
    }

    # ibias
    set ibias [positive $where ibias [dict get $raw ibias]]

    return [list name $name supply $supply load $load strategy $strategy \
        pm_target $pm_target gbw_min $gbw_min corners $corners \
        temperature $temperature ibias $ibias]
}

# CORNERS

proc target::corners {target} {
    set supply [dict get $target supply]
    set temperatures [lsort -real [dict get $target temperature]]
    set nominal [dict get $target ibias]
    set levels [list vmin [dict get $supply min] vmax [dict get $supply max]]
    set ends [list tmin [lindex $temperatures 0] tmax [lindex $temperatures end]]
    set currents [list ilow [expr {0.85 * $nominal}] ihigh [expr {1.15 * $nominal}]]

    set corners {}
    foreach mos [dict get $target corners] {
        foreach {vname vdd} $levels {
            foreach {tname temp} $ends {
                foreach {iname ibias} $currents {
                    lappend corners [dict create name ${mos}_${vname}_${tname}_${iname} \
                        mos $mos vdd $vdd temp $temp ibias $ibias]
                }
            }
        }
    }
    return $corners
}

# LOCKED CORNERS

proc target::toml_number {key text} {
    if {![regexp {^([+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?)\s*(#.*)?$} \
            $text -> number]} {
        return -code error "$key is not a number"
    }
    regsub {^([+-]?)0+([0-9])} $number {\1\2} number
    if {abs(double($number)) > 1.7976931348623157e308} {
        return -code error "$key is not a finite number"
    }
    return $number
}

proc target::toml_string {key text} {
    if {![regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return -code error "$key is not a plain quoted string"
    }
    return $value
}

# Reads the [[corner]] blocks of the sign-off limits. A block ends at the next
# table header, and every other line in it must be a key that is known.
proc target::locked {file} {
    variable mos_corners
    variable passive_corners

    set where $file
    if {![file isfile $file]} {
        fail "$where: no such file"
    }
    if {[catch {open $file r} channel]} {
        fail "$where: cannot read: [lindex [split $channel \n] 0]"
    }
    try {
        set text [::read $channel]
    } finally {
        close $channel
    }

    set blocks {}
    set block {}
    set inside 0
    set number 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr number
        set bare [string trim $line]
        if {[string index $bare 0] eq "\["} {
            if {$inside} {
                lappend blocks $start $block
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $bare]
            set start $number
            set block {}
            continue
        }
        if {!$inside || $bare eq "" || [string index $bare 0] eq "#"} {
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $bare -> key value]} {
            fail "$where:$number: unparsed line in a corner block: [shown $bare]"
        }
        if {[dict exists $block $key]} {
            fail "$where:$number: $key given twice in one corner block"
        }
        set problem ""
        switch -- $key {
            name - process - res - cap - hbt {
                if {[catch {toml_string $key $value} parsed]} {
                    set problem $parsed
                }
            }
            vdd - temp {
                if {[catch {toml_number $key $value} parsed]} {
                    set problem $parsed
                }
            }
            params {
                if {![regexp {^\{([^{}]*)\}\s*(#.*)?$} $value -> inner]} {
                    set problem "params is not an inline table"
                } else {
                    set parsed {}
                    foreach pair [split $inner ,] {
                        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.*)$} $pair -> param item]} {
                            set problem "params holds [shown [string trim $pair]]"
                            break
                        }
                        if {[catch {toml_number "params $param" [string trim $item]} item]} {
                            set problem $item
                            break
                        }
                        if {[dict exists $parsed $param]} {
                            set problem "params $param given twice"
                            break
                        }
                        dict set parsed $param $item
                    }
                }
            }
            default {
                set problem "unknown key $key"
            }
        }
        if {$problem ne ""} {
            fail "$where:$number: unparsed line in a corner block ($problem): [shown $bare]"
        }
        dict set block $key $parsed
    }

    if {[llength $blocks] == 0} {
        fail "$where: no \[\[corner\]\] blocks"
    }
    set corners {}
    set names {}
    foreach {start block} $blocks {
        foreach key {name process vdd temp res cap params} {
            if {![dict exists $block $key]} {
                fail "$where:$start: corner block has no $key"
            }
        }
        set name [dict get $block name]
        if {![dict exists $block params iref]} {
            fail "$where:$start: corner [shown $name] has no params iref"
        }
        if {$name in $names} {
            fail "$where:$start: corner [shown $name] given twice"
        }
        lappend names $name
        set process [dict get $block process]
        if {$process ni $mos_corners} {
            fail "$where:$start: corner [shown $name]: process [shown $process] is not one of $mos_corners"
        }
        foreach key {res cap} {
            if {[dict get $block $key] ni $passive_corners} {
                fail "$where:$start: corner [shown $name]: $key [shown [dict get $block $key]] is not one of $passive_corners"
            }
        }
        lappend corners [dict create name $name mos $process vdd [dict get $block vdd] \
            temp [dict get $block temp] ibias [dict get $block params iref] \
            res [dict get $block res] cap [dict get $block cap]]
    }
    return $corners
}

# RANGES

# Least and greatest vdd, temp and ibias over a list of corners
proc target::ranges {corners} {
    set ranges {}
    foreach corner $corners {
        foreach key {vdd temp ibias} {
            set value [dict get $corner $key]
            if {![dict exists $ranges $key]} {
                dict set ranges $key [list $value $value]
                continue
            }
            lassign [dict get $ranges $key] low high
            if {$value < $low} {
                set low $value
            }
            if {$value > $high} {
                set high $value
            }
            dict set ranges $key [list $low $high]
        }
    }
    return $ranges
}

# 0.85 * 4e-6 comes out below 3.4e-6 in floating point, so the ends are
# widened a little.
proc target::within {value low high} {
    variable tolerance
    set slack [expr {$tolerance * max(abs($low), abs($high))}]
    expr {$value >= $low - $slack && $value <= $high + $slack}
}

# The quantities of a corner that lie outside the ranges
proc target::outside {corner ranges} {
    set keys {}
    foreach key {vdd temp ibias} {
        if {![within [dict get $corner $key] {*}[dict get $ranges $key]]} {
            lappend keys $key
        }
    }
    return $keys
}

# Why a locked corner lies outside the target, or empty when it is contained
proc target::uncovered {target corner} {
    set temperatures [lsort -real [dict get $target temperature]]
    set nominal [dict get $target ibias]
    set spans [list \
        vdd [list [dict get $target supply min] [dict get $target supply max]] \
        temp [list [lindex $temperatures 0] [lindex $temperatures end]] \
        ibias [list [expr {0.85 * $nominal}] [expr {1.15 * $nominal}]]]

    set reasons {}
    if {[dict get $corner mos] ni [dict get $target corners]} {
        lappend reasons "mos [dict get $corner mos] not in the target"
    }
    foreach {key span} $spans {
        set value [dict get $corner $key]
        if {![within $value {*}$span]} {
            lappend reasons "$key $value outside [join [lmap end $span {format %.6g $end}] { to }]"
        }
    }
    return $reasons
}

# COMMANDS

proc target::format_dict {target} {
    set lines {}
    foreach {key value} $target {
        lappend lines [format "%-12s %s" $key $value]
    }
    return [join $lines \n]
}

proc target::cli_check {args} {
    variable root
    if {[llength $args] != 1} {
        fail "usage: notaffa check TARGET"
    }
    set target [read [lindex $args 0]]

    set limits [file join $root signoff affc.limits.toml]
    try {
        set locked [locked $limits]
    } trap NOTAFFA {message} {
        fail [string map [list $root/ ""] $message]
    }
    set ranges [ranges $locked]

    set lines [list [format_dict $target] ""]
    set corners [corners $target]
    lappend lines "target corners ([llength $corners])"
    set row "%-20s %-4s %-8s %-9s %-11s %s"
    lappend lines [format $row name mos "vdd (V)" "temp (C)" "ibias (uA)" sign-off]
    foreach corner $corners {
        set keys [outside $corner $ranges]
        set verdict [expr {[llength $keys] ? "not signed off ([join $keys {, }])" : "inside ranges"}]
        dict with corner {
            lappend lines [string trimright [format $row $name $mos $vdd $temp \
                [format %.4g [expr {$ibias * 1e6}]] $verdict]]
        }
    }

    lassign [dict get $ranges vdd] vlow vhigh
    lassign [dict get $ranges temp] tlow thigh
    lassign [dict get $ranges ibias] ilow ihigh
    lappend lines "" [format "sign-off ranges (%s): vdd %s to %s V, temp %s to %s C, ibias %.4g to %.4g uA" \
        [relative $limits] $vlow $vhigh $tlow $thigh [expr {$ilow * 1e6}] [expr {$ihigh * 1e6}]]

    set contained {}
    set missed {}
    foreach corner $locked {
        set reasons [uncovered $target $corner]
        if {[llength $reasons]} {
            lappend missed "[dict get $corner name] ([join $reasons {, }])"
        } else {
            lappend contained [dict get $corner name]
        }
    }
    lappend lines "locked corners the target contains ([llength $contained] of [llength $locked]): [join $contained]"
    foreach line $missed {
        lappend lines "not contained: $line"
    }
    return [join $lines \n]
}

# Nothing under build/ is touched until the target is valid, and the dict is
# renamed into place so a reader never sees half a file.
proc target::cli_target {args} {
    variable root
    if {[llength $args] != 1} {
        fail "usage: notaffa target TARGET"
    }
    set target [read [lindex $args 0]]

    set folder [file join $root build [dict get $target name]]
    set path [file join $folder target.dict]
    set part $path.part
    set lines {}
    foreach {key value} $target {
        lappend lines [list $key $value]
    }
    try {
        file mkdir $folder
        set channel [open $part w]
        puts $channel [join $lines \n]
        close $channel
        file rename -force $part $path
    } on error {message} {
        catch {close $channel}
        catch {file delete $part}
        set message [string map [list $root/ ""] [lindex [split $message \n] 0]]
        fail "[relative $path]: cannot write: $message"
    }
    return "wrote [relative $path]"
}

# CHILD

# Run as a program, this file is the child of target::evaluate: it reads
# [list WHERE TEXT] as hex of UTF-8 on stdin and answers {ok VALUE} or
# {refused MESSAGE} the same way on stdout.
if {[info exists ::argv0] && [file normalize $::argv0] eq $target::self} {
    fconfigure stdin -translation binary
    set target::answer [list ok]
    try {
        lassign [encoding convertfrom utf-8 [binary decode hex [string trim [read stdin]]]] \
            target::where target::text
        lappend target::answer [target::evaluate_here $target::where $target::text]
    } trap NOTAFFA {message} {
        set target::answer [list refused $message]
    }
    puts [binary encode hex [encoding convertto utf-8 $target::answer]]
}
