# A ring case lists its devices by group, type and size. Its sizing dict is
# sizing/paper.tcl with the case's devices in place of the paper's. Every
# device sits between OUT and INP on its own rail, and the caps are moved
# onto the other ports, so that the dict passes netlist::check with every
# port used and no net left open.
#
# The case's device text goes in as written, so a garbled case (a key given
# twice, a missing key, a bad number, unbalanced braces) gives a sizing dict
# garbled the same way.
proc ring_case_sizing {root case output} {
    set channel [open $case]
    set lines [split [read $channel] \n]
    close $channel
    set text [join [lsearch -all -inline -not -regexp $lines {^\s*#}] \n]

    set paper [netlist::read_dict [file join $root sizing paper.tcl]]
    set sizing "# Sizing dict of [file tail $case] from sizing/paper.tcl\n"
    foreach key {target strategy corner temperature ibias stages} {
        append sizing "$key [list [dict get $paper $key]]\n"
    }

    # DEVICES
    append sizing "devices \{\n"
    if {[catch {llength $text} count] || $count % 2} {
        append sizing $text\n
    } else {
        foreach {name body} $text {
            set type nmos
            regexp {\mtype\s+(\S+)} $body -> type
            set rail [expr {$type eq "pmos" ? "VDD" : "VSS"}]
            append sizing "    $name \{$body stage input role {ring check case}\n" \
                "        pins {d OUT g INP s $rail b $rail} id 1e-6 gmid 10 lookup {}\}\n"
        }
    }
    append sizing "\}\n"

    # CAPS
    set ports {CA {top INN bottom IBIAS} CM {top VDD bottom VSS}}
    append sizing "caps \{\n"
    dict for {name cap} [dict get $paper caps] {
        dict set cap pins [dict get $ports $name]
        append sizing "    $name [list $cap]\n"
    }
    append sizing "\}\n"

    set channel [open $output w]
    puts -nonewline $channel $sizing
    close $channel
    return $output
}
