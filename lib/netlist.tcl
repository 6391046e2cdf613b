package provide notaffa::netlist 1.0

namespace eval netlist {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable top affc
    variable ports {INP INN OUT IBIAS VDD VSS}
    variable models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
    variable device_keys {group stage role type w l nf count pins id gmid lookup}
    variable cap_keys {group stage role unit count pins c}
    variable strategies {butterworth lowpower}
    variable corners {tt ss ff sf fs}
    variable finger_max 10              ;# um, widest finger the layout draws
    variable finger_min 0.15            ;# um, nmos_minW and pmos_minW of the kit
    variable length_min 0.13            ;# um
    variable unit_min 1.14              ;# um, side of the smallest cap_cmim
    variable stage_order {bias input second output compensation}
}

# MESSAGES

proc netlist::fail {message} {
    throw NOTAFFA $message
}

proc netlist::shown {text} {
    set text [string map [list \n {\n} \r {\r} \t {\t}] $text]
    if {[string length $text] > 40} {
        set text "[string range $text 0 36]..."
    }
    return '$text'
}

# NUMBERS

# A leading zero is refused because expr reads 010 as octal and fails on 08.
proc netlist::number {where text} {
    if {![string is double -strict $text]
            || ![regexp {^[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail "$where: [shown $text] is not a number"
    }
    return [expr {double($text)}]
}

proc netlist::positive {where text} {
    set value [number $where $text]
    if {$value <= 0} {
        fail "$where: $text is not above 0"
    }
    return $value
}

proc netlist::count {where text} {
    if {![regexp {^[1-9][0-9]{0,3}$} $text]} {
        fail "$where: [shown $text] is not a whole number from 1 to 9999"
    }
    return $text
}

# Sizes go into the netlist as the dict writes them, so a test can compare
# the two as strings.
proc netlist::um {text} {
    return ${text}u
}

# READING

proc netlist::read_dict {path {where ""}} {
    if {$where eq ""} {
        set where $path
    }
    if {![file isfile $path]} {
        fail "$where: no such sizing file"
    }
    set body [uncommented $path]
    if {[catch {dict size $body}]} {
        fail "$where: not a Tcl dict"
    }
    return $body
}

# The text of a file less its comments, which are whole lines starting with #
proc netlist::uncommented {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            append body $line \n
        }
    }
    return $body
}

# Tcl's dict commands keep the last of two equal keys, so a key given twice
# is refused here rather than dropped without a word.
proc netlist::pairs {where value} {
    if {![string is list $value] || [llength $value] % 2} {
        fail "$where: not a dict"
    }
    set seen {}
    foreach {key item} $value {
        if {$key in $seen} {
            fail "$where: [shown $key] given twice"
        }
        lappend seen $key
    }
    return $value
}

proc netlist::require {where dict keys} {
    pairs $where $dict
    foreach key $keys {
        if {![dict exists $dict $key]} {
            fail "$where: no key '$key'"
        }
    }
    foreach key [dict keys $dict] {
        if {$key ni $keys} {
            fail "$where: unknown key [shown $key]"
        }
    }
}

# Names and roles go into the netlist's comment lines.
proc netlist::one_line {where text} {
    if {[regexp {[\n\r]} $text]} {
        fail "$where: [shown $text] holds a line break"
    }
    return $text
}

proc netlist::net_name {where text} {
    if {![regexp {^[A-Z][A-Z0-9_]*$} $text]} {
        fail "$where: net [shown $text] is not an upper-case name"
    }
    return $text
}

# A layout group holds one kind of device, so that one ring kind fits it.
# KINDS maps each group seen so far to its kind and first member.
proc netlist::group_kind {where item kind kinds_name} {
    upvar 1 $kinds_name kinds
    set group [dict get $item group]
    if {![regexp {^[a-z][a-z0-9_]*$} $group]} {
        fail "$where group: [shown $group] is not a lower-case group name"
    }
    if {[dict exists $kinds $group]} {
        lassign [dict get $kinds $group] first_kind first
        if {$first_kind ne $kind} {
            fail "$where group: $group holds $first ($first_kind), so it cannot hold [shown $kind]"
        }
    } else {
        dict set kinds $group [list $kind [lindex $where end]]
    }
}

# Checks a sizing dict and returns it. Every number is checked here so the
# writer can print the dict's own text.
proc netlist::check {path sizing} {
    variable device_keys
    variable cap_keys
    variable models
    variable finger_max
    variable finger_min
    variable strategies
    variable corners
    variable length_min
    variable unit_min
    variable stage_order
    variable ports

    require $path $sizing {target strategy corner temperature ibias stages devices caps}
    if {![regexp {^[a-z][a-z0-9_]*$} [dict get $sizing target]]} {
        fail "$path: target: [shown [dict get $sizing target]] is not a target name"
    }
    if {[dict get $sizing strategy] ni $strategies} {
        fail "$path: strategy: [shown [dict get $sizing strategy]] is not [join $strategies { or }]"
    }
    if {[dict get $sizing corner] ni $corners} {
        fail "$path: corner: [shown [dict get $sizing corner]] is not one of [join $corners]"
    }
    number "$path: temperature" [dict get $sizing temperature]
    positive "$path: ibias" [dict get $sizing ibias]
    foreach part {stages devices caps} {
        pairs "$path: $part" [dict get $sizing $part]
    }

    dict for {stage data} [dict get $sizing stages] {
        if {$stage ni $stage_order} {
            fail "$path: stages: unknown stage [shown $stage] ([join $stage_order])"
        }
        require "$path: stages $stage" $data {current}
        if {[number "$path: stages $stage current" [dict get $data current]] < 0} {
            fail "$path: stages $stage current: [dict get $data current] is below 0"
        }
    }

    set used {}
    set kinds {}
    dict for {name device} [dict get $sizing devices] {
        set where "$path: device $name"
        if {![regexp {^M[A-Z0-9_]*$} $name]} {
            fail "$where: a device name starts with M and is upper case"
        }
        require $where $device $device_keys
        group_kind $where $device [dict get $device type] kinds
        one_line "$where role" [dict get $device role]
        set stage [dict get $device stage]
        if {![dict exists $sizing stages $stage]} {
            fail "$where: stage [shown $stage] is not in stages"
        }
        if {![dict exists $models [dict get $device type]]} {
            fail "$where: type [shown [dict get $device type]] is neither nmos nor pmos"
        }
        set w [positive "$where w" [dict get $device w]]
        set l [number "$where l" [dict get $device l]]
        if {$l < $length_min} {
            fail "$where l: [dict get $device l] um is below $length_min um"
        }
        set nf [count "$where nf" [dict get $device nf]]
        count "$where count" [dict get $device count]
        set finger [expr {$w / $nf}]
        if {$finger > $finger_max + 1e-9} {
            fail "$where w/nf: a finger of $finger um is wider than $finger_max um"
        }
        if {$finger < $finger_min - 1e-9} {
            fail "$where w/nf: a finger of $finger um is narrower than $finger_min um"
        }
        positive "$where id" [dict get $device id]
        positive "$where gmid" [dict get $device gmid]
        set pins [dict get $device pins]
        require "$where pins" $pins {d g s b}
        dict for {pin net} $pins {
            dict lappend used [net_name "$where pins $pin" $net] $stage
        }
    }

    dict for {name cap} [dict get $sizing caps] {
        set where "$path: cap $name"
        if {![regexp {^C[A-Z0-9_]*$} $name]} {
            fail "$where: a capacitor name starts with C and is upper case"
        }
        require $where $cap $cap_keys
        group_kind $where $cap cap_cmim kinds
        one_line "$where role" [dict get $cap role]
        set stage [dict get $cap stage]
        if {![dict exists $sizing stages $stage]} {
            fail "$where: stage [shown $stage] is not in stages"
        }
        set unit [dict get $cap unit]
        require "$where unit" $unit {w l}
        foreach side {w l} {
            if {[positive "$where unit $side" [dict get $unit $side]] < $unit_min} {
                fail "$where unit $side: [dict get $unit $side] um is below $unit_min um"
            }
        }
        count "$where count" [dict get $cap count]
        positive "$where c" [dict get $cap c]
        set pins [dict get $cap pins]
        require "$where pins" $pins {top bottom}
        dict for {pin net} $pins {
            dict lappend used [net_name "$where pins $pin" $net] $stage
        }
    }

    foreach port $ports {
        if {![dict exists $used $port]} {
            fail "$path: port $port is on no device"
        }
    }

    # A net that only one pin touches is left open.
    set touches {}
    foreach part {devices caps} {
        dict for {name item} [dict get $sizing $part] {
            foreach net [lsort -unique [dict values [dict get $item pins]]] {
                dict incr touches $net
            }
        }
    }
    dict for {net count} $touches {
        if {$count < 2 && $net ni $ports} {
            fail "$path: net $net reaches only one device"
        }
    }
    return $sizing
}

# The members of GROUP in the checked sizing dict's PART (devices or caps),
# as a dict name -> entry
proc netlist::members {sizing part group} {
    return [dict filter [dict get $sizing $part] script {name entry} {
        expr {[dict get $entry group] eq $group}
    }]
}

# WRITING

# Ports of a stage: the nets that it shares with another stage or with the
# top cell, in the top cell's order and then by name.
proc netlist::stage_ports {sizing stage} {
    variable ports
    set mine {}
    set others {}
    foreach part {devices caps} {
        dict for {name item} [dict get $sizing $part] {
            set nets [dict values [dict get $item pins]]
            if {[dict get $item stage] eq $stage} {
                lappend mine {*}$nets
            } else {
                lappend others {*}$nets
            }
        }
    }
    set result {}
    foreach port $ports {
        if {$port in $mine} {
            lappend result $port
        }
    }
    foreach net [lsort -unique $mine] {
        if {$net ni $result && $net in $others} {
            lappend result $net
        }
    }
    return $result
}

proc netlist::write {sizing} {
    variable top
    variable ports
    variable models
    variable stage_order

    set target [dict get $sizing target]
    set text "* $top for target $target, written by bin/notaffa netlist from the sizing dict\n"
    append text "* strategy [dict get $sizing strategy]\n"
    set stages {}
    foreach stage $stage_order {
        if {[dict exists $sizing stages $stage]} {
            lappend stages $stage
        }
    }

    foreach stage $stages {
        set stage_ports [stage_ports $sizing $stage]
        append text "\n.subckt ${top}_$stage [join $stage_ports]\n"
        dict for {name device} [dict get $sizing devices] {
            if {[dict get $device stage] ne $stage} {
                continue
            }
            set pins [dict get $device pins]
            set model [dict get $models [dict get $device type]]
            append text "* $name: [dict get $device role]\n"
            for {set i 1} {$i <= [dict get $device count]} {incr i} {
                append text "X${name}_$i [dict get $pins d] [dict get $pins g] [dict get $pins s]\
                    [dict get $pins b] $model w=[um [dict get $device w]] l=[um [dict get $device l]]\
                    ng=[dict get $device nf]\n"
            }
        }
        dict for {name cap} [dict get $sizing caps] {
            if {[dict get $cap stage] ne $stage} {
                continue
            }
            set pins [dict get $cap pins]
            append text "* $name: [dict get $cap role]\n"
            for {set i 1} {$i <= [dict get $cap count]} {incr i} {
                append text "X${name}_$i [dict get $pins top] [dict get $pins bottom] cap_cmim\
                    w=[um [dict get $cap unit w]] l=[um [dict get $cap unit l]]\n"
            }
        }
        append text ".ends ${top}_$stage\n"
    }

    append text "\n.subckt $top [join $ports]\n"
    foreach stage $stages {
        set stage_ports [stage_ports $sizing $stage]
        append text "X[string toupper $stage] [join $stage_ports] ${top}_$stage\n"
    }
    append text ".ends $top\n"
    return $text
}

# COMMAND

# Name, checked sizing dict and netlist path (from the root) of the target
# at PATH, failing when the built netlist is not the one its sizing writes
proc netlist::built {path} {
    variable root
    package require notaffa::target
    set target [target::read $path]
    set name [dict get $target name]
    set sizing_path sizing/$name.tcl
    if {![file isfile [file join $root $sizing_path]]} {
        fail "$sizing_path: no such sizing file"
    }
    set sizing [check $sizing_path [read_dict [file join $root $sizing_path]]]
    if {[dict get $sizing target] ne $name} {
        fail "$sizing_path: target '[dict get $sizing target]' is not $name"
    }

    # A netlist written from older sizes would measure the wrong circuit.
    set netlist build/$name/affc.spice
    if {![file isfile [file join $root $netlist]]} {
        fail "$netlist: no such netlist (run make netlist)"
    }
    set channel [open [file join $root $netlist]]
    set text [read $channel]
    close $channel
    if {$text ne [write $sizing]} {
        fail "$netlist: not the netlist of $sizing_path (run make netlist)"
    }
    return [list $name $sizing $netlist]
}

proc netlist::sizing_path {name} {
    variable root
    return [file join $root sizing $name.tcl]
}

proc netlist::cli_netlist {args} {
    variable root
    variable top
    if {[llength $args] != 1} {
        fail "usage: notaffa netlist TARGET"
    }
    package require notaffa::target
    set target [target::read [lindex $args 0]]
    set name [dict get $target name]
    set path sizing/$name.tcl
    set sizing [check $path [read_dict [file join $root $path] $path]]
    if {[dict get $sizing target] ne $name} {
        fail "$path: target [shown [dict get $sizing target]] is not $name"
    }

    set folder [file join $root build $name]
    file mkdir $folder
    set output [file join $folder $top.spice]
    set channel [open $output.part w]
    puts -nonewline $channel [write $sizing]
    close $channel
    file rename -force $output.part $output
    return "wrote build/$name/$top.spice"
}
