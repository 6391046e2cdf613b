package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require notaffa::netlist

set cases tests/cases/netlist
set runs [file join $root build tests netlist]
file delete -force $runs
file mkdir $runs

set ports {INP INN OUT IBIAS VDD VSS}

# READING

# The sizing file as data, without its whole-line comments
proc sizing {path} {
    set channel [open [file join $::root $path]]
    set lines [split [read $channel] \n]
    close $channel
    join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n
}

proc checked {path} {
    netlist::check $path [sizing $path]
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Subckt ports and instances {name nodes model params} by subckt. A line
# that is none of comment, .subckt, .ends or X instance is an error.
proc parse {text} {
    set ports {}
    set instances {}
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$words eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt" && $current eq "" && ![dict exists $ports [lindex $words 1]]} {
            set current [lindex $words 1]
            dict set ports $current [lrange $words 2 end]
            dict set instances $current {}
        } elseif {$first eq ".ends" && $current ne "" && $words eq [list .ends $current]} {
            set current ""
        } elseif {[string match x* $first] && $current ne ""} {
            set nodes [lsearch -all -inline -not [lrange $words 1 end] *=*]
            set params {}
            foreach word [lrange $words [llength $nodes]+1 end] {
                if {![regexp {^(\w+)=(\S+)$} $word -> key value] || [dict exists $params $key]} {
                    error "line $number: parameter '$word'"
                }
                dict set params $key $value
            }
            dict lappend instances $current \
                [list [lindex $words 0] [lrange $nodes 0 end-1] [lindex $nodes end] $params]
        } else {
            error "line $number: not parsed: $line"
        }
    }
    if {$current ne ""} {
        error "$current has no .ends"
    }
    list $ports $instances
}

# Leaf instances under a subckt as {path model params nodes}, their nodes
# named as ngspice names them in the flat circuit.
proc flatten {parsed subckt {prefix ""} {map {}}} {
    lassign $parsed ports instances
    set leaves {}
    foreach instance [dict get $instances $subckt] {
        lassign $instance name nodes model params
        set nets {}
        foreach node $nodes {
            lappend nets [expr {[dict exists $map $node] ? [dict get $map $node] : "$prefix$node"}]
        }
        if {![dict exists $ports $model]} {
            lappend leaves [list $prefix$name $model [lsort -stride 2 $params] $nets]
            continue
        }
        set formal [dict get $ports $model]
        if {[llength $formal] != [llength $nets] || $params ne ""} {
            error "$prefix$name: [llength $nets] nodes and '$params' for $model"
        }
        set inner {}
        foreach port $formal net $nets {
            dict set inner $port $net
        }
        lappend leaves {*}[flatten $parsed $model $prefix$name. $inner]
    }
    return $leaves
}

# The same leaves from the dict. A net is a top net when it is a top port
# or its pins are in more than one stage, and otherwise lies in its stage.
proc expected {sizing} {
    set stages {}
    foreach part {devices caps} {
        dict for {name item} [dict get $sizing $part] {
            foreach net [dict values [dict get $item pins]] {
                dict lappend stages $net [dict get $item stage]
            }
        }
    }
    set leaves {}
    foreach part {devices caps} pins {{d g s b} {top bottom}} {
        dict for {name item} [dict get $sizing $part] {
            set stage [string toupper [dict get $item stage]]
            set nets {}
            foreach pin $pins {
                set net [dict get $item pins $pin]
                if {$net ni $::ports && [llength [lsort -unique [dict get $stages $net]]] == 1} {
                    set net X$stage.$net
                }
                lappend nets $net
            }
            if {$part eq "devices"} {
                set model sg13_lv_[dict get $item type]
                set params [list w [dict get $item w]u l [dict get $item l]u ng [dict get $item nf]]
            } else {
                set model cap_cmim
                set params [list w [dict get $item unit w]u l [dict get $item unit l]u]
            }
            for {set i 1} {$i <= [dict get $item count]} {incr i} {
                lappend leaves [list X$stage.X${name}_$i $model [lsort -stride 2 $params] $nets]
            }
        }
    }
    return $leaves
}

# Everything in a netlist that disagrees with its dict, one line each
proc problems {text sizing} {
    set parsed [parse $text]
    lassign $parsed subckt_ports instances
    set found {}
    if {[regexp -nocase {\mm\s*=} $text]} {
        lappend found "m= in the netlist"
    }
    if {![dict exists $subckt_ports affc] || [dict get $subckt_ports affc] ne $::ports} {
        lappend found "top ports: [expr {[dict exists $subckt_ports affc] ? [dict get $subckt_ports affc] : {no affc}}]"
        return $found
    }

    # stages in affc
    set placed {}
    foreach instance [dict get $instances affc] {
        lassign $instance name nodes model params
        set stage [string range $model 5 end]
        if {$name ne "X[string toupper $stage]" || ![dict exists $sizing stages $stage]} {
            lappend found "affc holds $name of $model"
        } elseif {$nodes ne [dict get $subckt_ports $model] || $params ne ""} {
            lappend found "$name: nodes '$nodes' $params, ports of $model '[dict get $subckt_ports $model]'"
        }
        lappend placed $stage
    }
    if {[lsort $placed] ne [lsort [dict keys [dict get $sizing stages]]]} {
        lappend found "stages placed: $placed"
    }
    if {[lsort [dict keys $subckt_ports]] ne [lsort [list affc {*}[lmap stage $placed {string cat affc_ $stage}]]]} {
        lappend found "subckts: [dict keys $subckt_ports]"
    }

    # leaves against the dict
    set want [lsort [expected $sizing]]
    set have [lsort [flatten $parsed affc]]
    foreach leaf $want {
        if {$leaf ni $have} {
            lappend found "missing: $leaf"
        }
    }
    foreach leaf $have {
        if {$leaf ni $want} {
            lappend found "not in the dict: $leaf"
        }
    }
    return $found
}

# PAPER AND SMALL AGAINST THEIR DICTS

set paper [checked sizing/paper.tcl]
set written [netlist::write $paper]

test netlist-paper-write {netlist::write of sizing/paper.tcl holds exactly the dict's devices, caps and nets} -body {
    problems $written $paper
} -result {}

test netlist-paper-cli {notaffa netlist targets/paper.tcl writes the same netlist to build/paper/affc.spice} -setup {
    file delete [file join $root build paper affc.spice]
} -body {
    set here [pwd]
    cd $root
    try {
        set status [catch {exec bin/notaffa netlist targets/paper.tcl 2>@1} output]
    } finally {
        cd $here
    }
    set text [contents [file join $root build paper affc.spice]]
    list $status $output [expr {$text eq $written}] [problems $text $paper]
} -result {0 {wrote build/paper/affc.spice} 1 {}}

test netlist-small-write {the small case's netlist holds exactly its dict} -body {
    problems [netlist::write [checked $cases/small.tcl]] [checked $cases/small.tcl]
} -result {}

test netlist-small-edges {a finger of 10 um and of 0.15 um, l 0.13 um and a 1.14 um unit are written} -body {
    regexp -all -inline -line {^X(?:MP_1|MB_1|CC_1) .*$} [netlist::write [checked $cases/small.tcl]]
} -result {{XMB_1 VDD INN TAIL VSS sg13_lv_nmos w=0.3u l=0.5u ng=2} {XMP_1 OUT V1 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1} {XCC_1 V1 OUT cap_cmim w=1.14u l=2u}}

test netlist-parse-garbled {the parser refuses a line it does not know} -body {
    parse ".subckt affc_input A B\nR1 A B 1k\n.ends affc_input\n"
} -returnCodes error -result {line 2: not parsed: R1 A B 1k}

test netlist-parse-ends {the parser refuses a .ends of another subckt} -body {
    parse ".subckt affc_input A B\n.ends affc_output\n"
} -returnCodes error -result {line 2: not parsed: .ends affc_output}

# ONE CHANGE IN THE DICT

# Lines only in the old netlist, then lines only in the new one
proc difference {old new} {
    set old [split $old \n]
    set new [split $new \n]
    list [lmap line $old {if {$line in $new} continue; set line}] \
        [lmap line $new {if {$line in $old} continue; set line}]
}

proc changed {path value} {
    set copy $::paper
    dict set copy {*}$path $value
    difference $::written [netlist::write [netlist::check changed $copy]]
}

proc instances {name} {
    regexp -all -inline -line "^X${name}_\[0-9\]+ .*\$" $::written
}

# Instance lines of a device with one word swapped
proc swapped {name index word} {
    lmap line [instances $name] {join [lreplace [split $line] $index $index $word]}
}

set device [lindex [dict keys [dict get $paper devices]] 0]
set cap [lindex [dict keys [dict get $paper caps]] 0]
set new_w [expr {[dict get $paper devices $device w] eq "2.5" ? "3.5" : "2.5"}]
set new_l [expr {[dict get $paper devices $device l] eq "1.5" ? "1.25" : "1.5"}]
set new_nf [expr {[dict get $paper devices $device nf] + 1}]
set new_count [expr {[dict get $paper devices $device count] + 1}]
set new_cap_count [expr {[dict get $paper caps $cap count] + 1}]

test netlist-change-w "w of $device changes the w of its instances only" -body {
    changed [list devices $device w] $new_w
} -result [list [instances $device] [swapped $device 6 w=${new_w}u]]

test netlist-change-l "l of $device changes the l of its instances only" -body {
    changed [list devices $device l] $new_l
} -result [list [instances $device] [swapped $device 7 l=${new_l}u]]

test netlist-change-nf "nf of $device changes the ng of its instances only" -body {
    changed [list devices $device nf] $new_nf
} -result [list [instances $device] [swapped $device 8 ng=$new_nf]]

test netlist-change-count "one more $device adds one instance" -body {
    changed [list devices $device count] $new_count
} -result [list {} [list [regsub "^X${device}_1 " [lindex [instances $device] 0] "X${device}_$new_count "]]]

# The bulk moves onto the source net, and the old bulk net stays on another
# device of the stage, so the stage keeps its ports.
set moved ""
dict for {name item} [dict get $paper devices] {
    set others [dict filter [dict get $paper devices] script {other data} {
        expr {$other ne $name && [dict get $data stage] eq [dict get $item stage]
            && [dict get $data pins b] eq [dict get $item pins b]}
    }]
    if {[dict get $item pins b] ne [dict get $item pins s] && [dict size $others]} {
        set moved $name
        break
    }
}

test netlist-change-pin "the bulk of $moved onto its source changes that node of its instances only" -body {
    changed [list devices $moved pins b] [dict get $paper devices $moved pins s]
} -result [list [instances $moved] [swapped $moved 4 [dict get $paper devices $moved pins s]]]

test netlist-change-cap-count "one more $cap adds one instance" -body {
    changed [list caps $cap count] $new_cap_count
} -result [list {} [list [regsub "^X${cap}_1 " [lindex [instances $cap] 0] "X${cap}_$new_cap_count "]]]

# REFUSALS

proc refusal {name {folder ""}} {
    if {$folder eq ""} {
        set folder $::cases
    }
    set path $folder/$name.tcl
    try {
        netlist::check $path [netlist::read_dict [file join $::root $path] $path]
    } trap NOTAFFA {message} {
        return $message
    }
    return "accepted $path"
}

foreach {name message} {
    missing_key      {device MA: no key 'nf'}
    unknown_key      {device MA: unknown key 'm'}
    twice_key        {device MA: 'w' given twice}
    twice_device     {devices: 'MN' given twice}
    devices_not_dict {devices: not a dict}
    w_text           {device MA w: '4u' is not a number}
    w_zero           {device MA w: 0 is not above 0}
    w_octal          {device MA w: '08' is not a number}
    length_short     {device MA l: 0.12 um is below 0.13 um}
    finger_wide      {device MP w/nf: a finger of 10.01 um is wider than 10 um}
    finger_narrow    {device MB w/nf: a finger of 0.145 um is narrower than 0.15 um}
    count_zero       {device MT count: '0' is not a whole number from 1 to 9999}
    count_fraction   {device MT count: '1.5' is not a whole number from 1 to 9999}
    type_bjt         {device MT: type 'bjt' is neither nmos nor pmos}
    stage_unknown    {device MN: stage 'second' is not in stages}
    stages_nokit     {stages: unknown stage 'nokit' (bias input second output compensation)}
    net_lower        {device MA pins d: net 'v1' is not an upper-case name}
    port_missing     {port INN is on no device}
    net_single       {net DANGLE reaches only one device}
    unit_small       {cap CC unit w: 1.13 um is below 1.14 um}
    role_break       {cap CC role: 'Miller\nR1 V1 OUT 1k' holds a line break}
    target_capital   {target: 'Small' is not a target name}
    strategy_nokit   {strategy: 'nokit' is not butterworth or lowpower}
    corner_nokit     {corner: 'nokit' is not one of tt ss ff sf fs}
    temperature_text {temperature: '27C' is not a number}
    ibias_zero       {ibias: 0 is not above 0}
    not_dict         {not a Tcl dict}
    nokit            {no such sizing file}
} {
    test netlist-refuse-$name "$name.tcl is refused" -body {
        refusal $name
    } -result "$cases/$name.tcl: $message"
}

# GROUPS
# Each case is small.tcl with one entry changed, written under build/tests.
set variants build/tests/netlist

proc variant {name from to} {
    set text [contents [file join $::root $::cases small.tcl]]
    if {[string first $from $text] < 0} {
        error "small.tcl holds no '$from'"
    }
    set channel [open [file join $::root $::variants $name.tcl] w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $::variants/$name.tcl
}

foreach {name from to message} [list \
    group_missing "MA \{group pair " "MA \{" {device MA: no key 'group'} \
    group_upper "MA \{group pair " "MA \{group Pair " {device MA group: 'Pair' is not a lower-case group name} \
    group_empty "MA \{group pair " "MA \{group \{\} " {device MA group: '' is not a lower-case group name} \
    group_nmos_pmos "MP \{group out_p " "MP \{group pair " \
        {device MP group: pair holds MA (nmos), so it cannot hold 'pmos'} \
    group_pmos_nmos "MN \{group out_n " "MN \{group out_p " \
        {device MN group: out_p holds MP (pmos), so it cannot hold 'nmos'} \
    group_cap_device "CC \{group caps " "CC \{group pair " \
        {cap CC group: pair holds MA (nmos), so it cannot hold 'cap_cmim'}] {
    variant $name $from $to
    test netlist-refuse-$name "small.tcl with $to is refused" -body {
        refusal $name $variants
    } -result "$variants/$name.tcl: $message"
}

test netlist-group-caps-shared {two caps in one group are accepted and written} -body {
    set cc "pins \{top V1 bottom OUT\} c 10e-15\}"
    variant group_caps_shared $cc "$cc\n    CD \{group caps stage output role \{second Miller\} unit\
        \{w 2 l 2\} count 1\n        pins \{top V1 bottom OUT\} c 8e-15\}"
    set sizing [checked $variants/group_caps_shared.tcl]
    list [dict get $sizing caps CD group] [problems [netlist::write $sizing] $sizing]
} -result {caps {}}

# COMMAND

proc notaffa {folder args} {
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec bin/notaffa netlist {*}$args} output options]
    } finally {
        cd $here
    }
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

test netlist-cli-no-sizing {a target without a sizing file is refused} -body {
    list {*}[notaffa $root $cases/targets/nosizing.tcl] [file exists [file join $root build nosizing]]
} -result {1 {notaffa: sizing/nosizing.tcl: no such sizing file} 0}

# The sizing file is looked up beside bin/notaffa, so the tool is copied to a
# tree of its own that holds small.tcl as sizing/mismatch.tcl.
test netlist-cli-mismatch {a sizing dict of another target is refused} -setup {
    set tree [file join $runs tree]
    file mkdir $tree/bin $tree/sizing $tree/targets
    file copy [file join $root bin notaffa] $tree/bin
    file copy [file join $root lib] $tree
    file copy [file join $root $cases small.tcl] $tree/sizing/mismatch.tcl
    file copy [file join $root $cases targets mismatch.tcl] $tree/targets
} -body {
    list {*}[notaffa $tree targets/mismatch.tcl] [file exists $tree/build]
} -result {1 {notaffa: sizing/mismatch.tcl: target 'small' is not mismatch} 0}

cleanupTests
