proc fail {message} {
    puts stderr "rings: $message"
    exit 2
}

# A dict whose keys all differ, or a failure naming where it sits
proc checked_dict {text where} {
    if {[catch {dict size $text} size]} {
        fail "$where: not a Tcl dict: $size[brace_hint $text]"
    }
    if {$size * 2 != [llength $text]} {
        foreach {key value} $text {
            if {[incr seen($key)] == 2} {
                fail "$where: key '$key' appears twice"
            }
        }
    }
    return $text
}

# Tcl can't tell where an unbalanced brace went astray, so point at the
# first line that opens a brace without closing it and doesn't end in one.
proc brace_hint {text} {
    set number 0
    foreach line [split $text \n] {
        incr number
        set opens [expr {[regexp -all {\{} $line] - [regexp -all {\\\{} $line]}]
        set closes [expr {[regexp -all {\}} $line] - [regexp -all {\\\}} $line]}]
        set line [string trim $line]
        if {$opens > $closes && [string index $line end] ne "\{"} {
            return ", line $number opens a brace it does not close: '$line'"
        }
    }
    return ""
}

# Leading zeros are stripped because expr reads 010 as octal.
proc decimal {text} {
    regsub {^([+-]?)0+([0-9])} $text {\1\2} text
    return $text
}

proc integer {where key text {least 1}} {
    set text [string trim $text]
    if {![regexp {^[+-]?[0-9]+$} $text]} {
        fail "$where: $key is not an integer: '$text'"
    }
    set value [expr {[decimal $text]}]
    if {$value < $least} {
        set sign [expr {$least ? "positive" : "zero or more"}]
        fail "$where: $key must be $sign, is $text"
    }
    return $value
}

proc real {where key text} {
    set text [string trim $text]
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        fail "$where: $key is not a number: '$text'"
    }
    if {[catch {expr {double([decimal $text])}} value] || $value > 1e6} {
        fail "$where: $key is out of range: $text"
    }
    if {$value <= 0} {
        fail "$where: $key must be positive, is $text"
    }
    return $value
}

# GROUPS
proc read_groups {path} {
    if {[catch {open $path} channel]} {
        fail "$path: cannot read dict: [lindex $::errorCode end]"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set top [checked_dict $text $path]
    if {![dict exists $top groups]} {
        fail "$path: key 'groups' missing"
    }
    set groups [checked_dict [dict get $top groups] "$path: groups"]
    if {[dict size $groups] == 0} {
        fail "$path: groups is empty"
    }

    set lines {}
    dict for {name body} $groups {
        set where "$path: group $name"
        if {$name eq "" || [regexp {[[:cntrl:]]} $name]} {
            fail "$path: group name '$name' is empty or holds a control character"
        }
        set group [checked_dict $body $where]
        foreach key {kind w l nf units dummies} {
            if {![dict exists $group $key]} {
                fail "$where: key '$key' missing"
            }
        }

        set kind [string trim [dict get $group kind]]
        if {$kind ni {nmos pmos}} {
            fail "$where: kind must be nmos or pmos, is '$kind'"
        }
        set width [real $where w [dict get $group w]]
        set length [real $where l [dict get $group l]]
        set fingers [integer $where nf [dict get $group nf]]
        set dummies [integer $where dummies [dict get $group dummies] 0]

        set units [checked_dict [dict get $group units] "$where: units"]
        if {[dict size $units] == 0} {
            fail "$where: units is empty"
        }
        set count $dummies
        dict for {unit number} $units {
            incr count [integer $where "units $unit" $number]
        }

        lappend lines [format "%s %.12g %.12g %s %s" $kind [expr {$width / $fingers}] \
            $length [expr {$count * $fingers}] $name]
    }
    return $lines
}

if {$argc != 1} {
    puts stderr "usage: tclsh checks/rings_groups.tcl DICT"
    exit 2
}
puts [join [read_groups [lindex $argv 0]] \n]
