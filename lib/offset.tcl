package provide notaffa::offset 1.0
package require notaffa::target
package require notaffa::netlist
package require notaffa::results
package require notaffa::headroom

namespace eval offset {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pairs {M1A M1B MPS1 MPS2 MNB1 MNB2}    ;# matched pairs, the input pair first
    variable samples 30
    variable samples_max 999
    variable corner tt
    variable anchor "print vos_mv iq_ua\n"  ;# line of benches/offset.sp after which the op figures go
}

proc offset::fail {message} {
    throw NOTAFFA $message
}

proc offset::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# KIT MISMATCH

proc offset::mismatch_file {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's sg13g2_moslv_mismatch.lib cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]
}

# A_VT in V um and the relative mobility factor in um of each type, from the
# .param lines of the kit's mismatch file
proc offset::mismatch {path} {
    if {![file isfile $path]} {
        fail "$path: no such mismatch file"
    }
    set lines [split [read_text $path] \n]
    set result {}
    foreach type {nmos pmos} {
        foreach {key suffix} {avt delvto_mm factuo factuo_mm} {
            set parameter sg13g2_lv_${type}_$suffix
            set found {}
            set number 0
            foreach line $lines {
                incr number
                if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]
                        || ![regexp -nocase "(^|\[^a-z0-9_\])$parameter\(\[^a-z0-9_\]|$)" $body]} {
                    continue
                }
                if {![regexp -nocase "^$parameter\\s*=\\s*(\\S+)\\s*$" $body -> value]} {
                    fail "$path:$number: $parameter: .param line not of the form 'name = value'"
                }
                lappend found $number $value
            }
            if {![llength $found]} {
                fail "$path: no .param $parameter"
            }
            if {[llength $found] > 2} {
                fail "$path: .param $parameter given [expr {[llength $found] / 2}] times"
            }
            lassign $found number value
            dict set result $type $key [netlist::positive "$path:$number: $parameter" $value]
        }
    }
    return $result
}

# STATISTICS

# Mean, sample sigma (N - 1) and three sigma of a list of numbers
proc offset::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "statistics need at least two samples, got $count"
    }
    set index 0
    foreach value $values {
        incr index
        if {![results::is_number $value]} {
            fail "sample $index: '$value' is not a finite number"
        }
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [dict create mean $mean sigma $sigma three_sigma [expr {3 * $sigma}]]
}

# Least and greatest of a list of numbers
proc offset::range {values} {
    if {![llength $values]} {
        fail "no values to take the least and greatest of"
    }
    set index 0
    foreach value $values {
        incr index
        if {![results::is_number $value]} {
            fail "value $index: '$value' is not a finite number"
        }
        if {$index == 1 || $value < $least} {
            set least $value
        }
        if {$index == 1 || $value > $greatest} {
            set greatest $value
        }
    }
    return [list $least $greatest]
}

# Samples that all came out alike mean that the mismatch models were not
# applied (a wrong library section or a seed that ngspice ignored).
proc offset::spread {label values} {
    if {[llength [lsort -unique -real $values]] < 2} {
        fail "$label: every sample gave [lindex $values 0], so no mismatch was applied"
    }
    return [llength $values]
}

# PELGROM ESTIMATE

# Variance in mV2 of each matched pair referred to the input, and the
# sigma in mV of the sum. A term is a dict of name, type, gm (S) and id (A)
# of one side, and w, l (um) and count of one side's instances.
proc offset::pelgrom {gm1 terms mismatch} {
    set gm1 [netlist::positive "gm1" $gm1]
    if {![llength $terms]} {
        fail "no matched pairs for the Pelgrom estimate"
    }
    set parts {}
    set total 0.0
    foreach term $terms {
        netlist::require "pair term" $term {name type gm id w l count}
        set name [dict get $term name]
        set where "pair $name"
        if {[dict exists $parts $name]} {
            fail "$where: given twice"
        }
        set type [dict get $term type]
        if {![dict exists $mismatch $type avt] || ![dict exists $mismatch $type factuo]} {
            fail "$where: no mismatch parameters for type '$type'"
        }
        set avt [dict get $mismatch $type avt]
        set factuo [dict get $mismatch $type factuo]
        set gm [netlist::positive "$where gm" [dict get $term gm]]
        set id [netlist::positive "$where id" [dict get $term id]]
        set area [expr {[netlist::positive "$where w" [dict get $term w]]
            * [netlist::positive "$where l" [dict get $term l]]
            * [netlist::count "$where count" [dict get $term count]]}]

        set vt [expr {2 * ($gm / $gm1) ** 2 * $avt ** 2 / $area}]
        set mobility [expr {2 * ($id / $gm1) ** 2 * $factuo ** 2 / $area}]
        dict set parts $name [dict create vt_mv2 [expr {$vt * 1e6}] \
            mobility_mv2 [expr {$mobility * 1e6}] sigma_mv [expr {sqrt($vt + $mobility) * 1e3}]]
        set total [expr {$total + $vt + $mobility}]
    }
    return [dict create parts $parts sigma_mv [expr {sqrt($total) * 1e3}]]
}

# The pair of greatest part; the first one wins a tie
proc offset::dominant {parts} {
    if {![dict size $parts]} {
        fail "no pairs to pick the greatest from"
    }
    set found ""
    dict for {name part} $parts {
        set sigma [dict get $part sigma_mv]
        if {$found eq "" || $sigma > $greatest} {
            set found $name
            set greatest $sigma
        }
    }
    return $found
}

# OPERATING POINT

# Instances of the matched pairs as {NAME_i stage type}
proc offset::instances {sizing} {
    variable pairs
    set result {}
    foreach name $pairs {
        if {![dict exists $sizing devices $name]} {
            fail "the sizing dict has no device $name"
        }
        set device [dict get $sizing devices $name]
        for {set i 1} {$i <= [dict get $device count]} {incr i} {
            lappend result [list ${name}_$i [dict get $device stage] [dict get $device type]]
        }
    }
    return $result
}

# Control lines that print gm and ids of every instance, and the names printed
proc offset::prints {sizing} {
    set text ""
    set names {}
    foreach item [instances $sizing] {
        lassign $item instance stage type
        set printed {}
        foreach field {gm ids} {
            set name [headroom::figure_name $instance $field]
            append text "let $name = [headroom::vector $instance $stage $type $field]\n"
            lappend printed $name
        }
        append text "print [join $printed]\n"
        lappend names {*}$printed
    }
    return [list $text $names]
}

# One term a matched pair, gm and id summed over each side's instances and
# averaged over the two sides. The kit prints ids of both types positive in
# saturation (NMOS drain to source, PMOS source to drain).
proc offset::terms {sizing figures} {
    variable pairs
    set terms {}
    foreach {first second} $pairs {
        foreach name [list $first $second] {
            if {![dict exists $sizing devices $name]} {
                fail "the sizing dict has no device $name"
            }
        }
        set one [dict get $sizing devices $first]
        set other [dict get $sizing devices $second]
        foreach key {type w l count} {
            if {[dict get $one $key] != [dict get $other $key]} {
                fail "$first and $second differ in $key ([dict get $one $key] and [dict get $other $key]), so they are no matched pair"
            }
        }
        set gm 0.0
        set id 0.0
        foreach name [list $first $second] {
            for {set i 1} {$i <= [dict get $one count]} {incr i} {
                foreach field {gm ids} {
                    set figure [headroom::figure_name ${name}_$i $field]
                    if {![dict exists $figures $figure]} {
                        fail "no operating-point figure $figure"
                    }
                }
                set gm [expr {$gm + [dict get $figures [headroom::figure_name ${name}_$i gm]] / 2.0}]
                set id [expr {$id + [dict get $figures [headroom::figure_name ${name}_$i ids]] / 2.0}]
            }
        }
        if {$gm <= 0 || $id <= 0} {
            fail "$first/$second: gm $gm S and id $id A, not both above 0 at the operating point"
        }
        lappend terms [dict create name $first/$second type [dict get $one type] gm $gm id $id \
            w [dict get $one w] l [dict get $one l] count [dict get $one count]]
    }
    return $terms
}

# DECKS

# The bench with gm and ids of the pairs printed after its own figures
proc offset::op_deck {bench corner netlist sizing} {
    variable anchor
    if {[string first $anchor $bench] < 0} {
        fail "benches/offset.sp holds no line '[string trim $anchor]'"
    }
    lassign [prints $sizing] lines names
    set text [string map [list $anchor $anchor$lines] $bench]
    return [list [results::compose $text $corner 0 $netlist] $names]
}

# The bench for one Monte Carlo sample: the corner's MOS mismatch section
# and the seed after the title line. Sign-off also takes the caps' mismatch
# sections, which carry no DC current, so the offsets come out the same.
proc offset::sample_deck {bench corner seed netlist} {
    netlist::count "seed" $seed
    dict set corner mos [dict get $corner mos]_mismatch
    set lines [split [results::compose $bench $corner 0 $netlist] \n]
    return [join [linsert $lines 1 ".option seed=$seed"] \n]
}

proc offset::simulate {folder text} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder offset.sp] w]
    puts -nonewline $channel $text
    close $channel
    return [results::simulate $folder offset.sp]
}

# MEASUREMENT

# Pelgrom estimate from the operating point at CORNER, then the samples
# 1 to COUNT, each run in its own folder under FOLDER
proc offset::measure {folder bench corner netlist sizing mismatch count} {
    file delete -force $folder
    file mkdir $folder

    # OPERATING POINT
    lassign [op_deck $bench $corner $netlist $sizing] text names
    set run [file join $folder op]
    set output [simulate $run $text]
    set figures [results::figures [target::relative $run]/offset.sp $output [list vos_mv iq_ua {*}$names]]
    set terms [terms $sizing $figures]
    set gm1 [dict get [lindex $terms 0] gm]
    set estimate [pelgrom $gm1 $terms $mismatch]

    # SAMPLES
    set samples {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        set run [file join $folder seed_$seed]
        set output [simulate $run [sample_deck $bench $corner $seed $netlist]]
        set sample [results::figures [target::relative $run]/offset.sp $output {vos_mv iq_ua}]
        lappend samples [list $seed [dict get $sample vos_mv] [dict get $sample iq_ua]]
    }
    set offsets [lmap sample $samples {lindex $sample 1}]
    spread "[target::relative $folder]: $count samples" $offsets

    return [dict create \
        nominal [dict filter $figures key vos_mv iq_ua] \
        gm1 $gm1 \
        id1 [dict get [lindex $terms 0] id] \
        pelgrom $estimate \
        samples $samples \
        statistics [statistics $offsets] \
        iq [range [lmap sample $samples {lindex $sample 2}]]]
}

# REPORT

proc offset::report {name corner result} {
    set count [llength [dict get $result samples]]
    set lines [list "offset of $name at $corner: Pelgrom estimate from the operating point,\
        $count Monte Carlo samples (mos_${corner}_mismatch, seeds 1 to $count)"]
    set parts [dict get $result pelgrom parts]
    set total [dict get $result pelgrom sigma_mv]
    set top [dominant $parts]
    dict for {pair part} $parts {
        set share [expr {100 * [dict get $part sigma_mv] ** 2 / $total ** 2}]
        set line [format "pelgrom %-10s %.3f mV (%.0f %% of the variance)" $pair [dict get $part sigma_mv] $share]
        if {$pair eq $top} {
            append line ", dominant"
        }
        lappend lines $line
    }
    lappend lines [format "pelgrom_mv %.3f" $total]
    set statistics [dict get $result statistics]
    foreach {label key} {mean_mv mean sigma_mv sigma three_sigma_mv three_sigma} {
        lappend lines [format "%s %.3f" $label [dict get $statistics $key]]
    }
    lassign [dict get $result iq] least greatest
    lappend lines [format "iq_least_ua %.2f" $least] [format "iq_greatest_ua %.2f" $greatest]
    return [join $lines \n]
}

# COMMAND

# TARGET and the sample count of the command's arguments
proc offset::options {arguments} {
    variable samples
    variable samples_max
    set usage "usage: notaffa offset TARGET ?--samples N?"
    set count $samples
    switch -- [llength $arguments] {
        1 {}
        3 {
            if {[lindex $arguments 1] ne "--samples"} {
                fail $usage
            }
            set count [lindex $arguments 2]
            if {![regexp {^[1-9][0-9]*$} $count] || $count < 2 || $count > $samples_max} {
                fail "--samples: '$count' is not a whole number from 2 to $samples_max"
            }
        }
        default {
            fail $usage
        }
    }
    return [list [lindex $arguments 0] $count]
}

proc offset::cli_offset {args} {
    variable root
    variable corner

    lassign [options $args] path count
    lassign [netlist::built $path] name sizing netlist

    set found [lsearch -inline -index 1 [target::locked [file join $root signoff affc.limits.toml]] $corner]
    if {![llength $found]} {
        fail "signoff/affc.limits.toml: no corner named $corner"
    }
    set bench_path [file join $root benches offset.sp]
    if {![file isfile $bench_path]} {
        fail "benches/offset.sp: no such bench"
    }

    set result [measure [file join $root build $name offset] [read_text $bench_path] $found \
        [file join $root $netlist] $sizing [mismatch [mismatch_file]] $count]
    return [report $name $corner $result]
}
