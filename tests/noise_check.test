package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases noise_check]
set runs [file join $root build tests noise_check]
file delete -force $runs
file mkdir $runs
lappend auto_path [file join $root lib]
package require notaffa::results
package require notaffa::netlist
package require notaffa::headroom
source [file join $root tests cases loop_check decks.tcl]

set db_limit 1                                  ;# dB, output noise over gain against the bench
set factor_limit 1.5                            ;# hand sum against the bench, either way
set shape_limit 0.02                            ;# white plus 1/f fit against the deck at 1 kHz
set bias_limit 1e-3                             ;# V, bias of the flicker deck against the copied device
set gmid_limit 0.01                             ;# gm/ID of the flicker deck against the copied device
set gain_limit 0.01                             ;# closed-loop gain at 1 kHz against unity
set frequency 1e3                               ;# Hz
set boltzmann 1.380649e-23
set charge 1.602176634e-19
set models {nmos sg13_lv_nmos pmos sg13_lv_pmos}

# First stage of the hand sum: part, its two sides and its inversion level
set parts {
    pair    {sides {M1A M1B} inversion weak}
    sources {sides {MPS1 MPS2} inversion moderate}
    mirror  {sides {MNB1 MNB2} inversion moderate}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc record {line} {
    set channel [open [file join $::runs figures.txt] a]
    puts $channel $line
    close $channel
}

proc fail {message} {
    return -code error -level 2 -errorcode NOTAFFA $message
}

proc positive {where name value} {
    if {![results::is_number $value] || $value <= 0} {
        fail "$where: $name '$value' is not a positive number"
    }
    return $value
}

# NETLIST
proc netlist {} {
    if {![info exists ::netlist_path]} {
        if {[catch {exec make --no-print-directory -C $::root netlist 2>@1} message]} {
            error "make netlist failed: $message"
        }
        set path [file join $::root build paper affc.spice]
        if {![file isfile $path]} {
            error "make netlist left no build/paper/affc.spice"
        }
        set ::netlist_path $path
    }
    return $::netlist_path
}

proc sizing {} {
    set path [file join $::root sizing paper.tcl]
    return [netlist::check sizing/paper.tcl [netlist::read_dict $path]]
}

# RUNS
# ngspice output of TEXT, composed for CORNER in the run folder NAME
proc run {name deck text corner} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel [compose $text $corner 0 [netlist]]
    close $channel
    return [results::simulate $folder $deck]
}

proc once {key script} {
    if {![dict exists $::made $key]} {
        dict set ::made $key [uplevel 1 $script]
    }
    return [dict get $::made $key]
}
set made {}

proc at_frequency {deck name value} {
    if {abs($value / $::frequency - 1) > 1e-6} {
        fail "$deck: $name is $value Hz, not [format %g $::frequency] Hz"
    }
}

# OUTPUT NOISE OVER GAIN
proc bench_noise {corner} {
    set path [file join $::root benches noise.sp]
    set text [read_text $path]
    set figures [results::figures noise.sp [run noise_$corner noise.sp $text $corner] \
        {vn_nv frequency_hz}]
    at_frequency noise.sp frequency_hz [dict get $figures frequency_hz]
    return [dict get $figures vn_nv]
}

proc output_noise {corner} {
    set text [read_text [file join $::cases output.sp]]
    set figures [results::figures output.sp [run output_$corner output.sp $text $corner] \
        {gain gain_hz onoise_nv noise_hz}]
    at_frequency output.sp gain_hz [dict get $figures gain_hz]
    at_frequency output.sp noise_hz [dict get $figures noise_hz]
    set gain [positive output.sp gain [dict get $figures gain]]
    set onoise [positive output.sp onoise_nv [dict get $figures onoise_nv]]
    return [dict create gain $gain onoise_nv $onoise vn_nv [expr {$onoise / $gain}]]
}

# OPERATING POINT
# ngspice name of PARAMETER of repeat INDEX of device NAME
proc instance {sizing name index parameter} {
    set device [dict get $sizing devices $name]
    return [headroom::vector ${name}_$index [dict get $device stage] [dict get $device type] $parameter]
}

# gm and ids summed over the instances of every side, the bias of its
# first instance, and its sizes
proc operating {corner} {
    set sizing [sizing]
    set prints {}
    set names {}
    dict for {part entry} $::parts {
        foreach name [dict get $entry sides] {
            set count [dict get $sizing devices $name count]
            for {set i 1} {$i <= $count} {incr i} {
                foreach parameter {gm ids} {
                    lappend names [instance $sizing $name $i $parameter]
                }
            }
            foreach parameter {vgs vds vsb} {
                lappend names [instance $sizing $name 1 $parameter]
            }
        }
    }
    foreach name $names {
        lappend prints "print $name"
    }
    set text [read_text [file join $::cases operating.sp]]
    if {[string first "\nPRINTS\n" $text] < 0} {
        fail "operating.sp: no PRINTS line"
    }
    set text [string map [list "\nPRINTS\n" "\n[join $prints \n]\n"] $text]
    set figures [results::figures operating.sp [run operating_$corner operating.sp $text $corner] $names]

    set devices {}
    dict for {part entry} $::parts {
        foreach name [dict get $entry sides] {
            set device [dict get $sizing devices $name]
            set sums {gm 0.0 ids 0.0}
            for {set i 1} {$i <= [dict get $device count]} {incr i} {
                foreach parameter {gm ids} {
                    dict set sums $parameter [expr {[dict get $sums $parameter] \
                        + [dict get $figures [instance $sizing $name $i $parameter]]}]
                }
            }
            set entry [dict merge $sums [dict filter $device key type w l nf count]]
            foreach parameter {vgs vds vsb} {
                dict set entry $parameter [dict get $figures [instance $sizing $name 1 $parameter]]
            }
            dict set devices $name $entry
        }
    }
    return $devices
}

# FLICKER CONSTANT
# White floor A and flicker B of S_vg = A + B/f through the deck's lowest and
# highest points, and K = B W L of the one instance. The middle point checks
# that the spectrum has this shape.
proc flicker_fit {deck figures w l} {
    foreach name {low_hz low_v2 mid_hz mid_v2 high_hz high_v2} {
        if {![dict exists $figures $name]} {
            fail "$deck: no $name"
        }
        positive $deck $name [dict get $figures $name]
    }
    lassign [lmap name {low_hz low_v2 mid_hz mid_v2 high_hz high_v2} {dict get $figures $name}] \
        low_hz low_v2 mid_hz mid_v2 high_hz high_v2
    if {!($low_hz < $mid_hz && $mid_hz < $high_hz)} {
        fail "$deck: frequencies $low_hz, $mid_hz and $high_hz Hz do not rise"
    }
    set flicker [expr {($low_v2 - $high_v2) / (1.0 / $low_hz - 1.0 / $high_hz)}]
    set white [expr {$high_v2 - $flicker / $high_hz}]
    if {$flicker <= 0 || $white <= 0} {
        fail "$deck: S_vg of [format %.5g $low_v2] at $low_hz Hz and [format %.5g $high_v2] at $high_hz Hz\
            is no white floor plus 1/f"
    }
    return [dict create white $white k [expr {$flicker * $w * $l}] \
        shape [expr {($white + $flicker / $mid_hz) / $mid_v2 - 1}]]
}

# The one-transistor deck at the bias of the first instance of NAME
proc characterise {corner name device} {
    set type [dict get $device type]
    set deck flicker_$type.sp
    set bias [format {.param vgs_dev=%.9g vds_dev=%.9g vsb_dev=%.9g w_dev=%su l_dev=%su nf_dev=%s} \
        [dict get $device vgs] [dict get $device vds] [dict get $device vsb] \
        [dict get $device w] [dict get $device l] [dict get $device nf]]
    set text [read_text [file join $::cases $deck]]
    if {[string first "\nBIAS\n" $text] < 0} {
        fail "$deck: no BIAS line"
    }
    set text [string map [list "\nBIAS\n" "\n$bias\n"] $text]
    set model [dict get $::models $type]
    set own {}
    foreach parameter {gm ids vgs vds vsb} {
        lappend own "@n.xm.n$model\[$parameter\]"
    }
    set names [list {*}$own low_hz low_v2 mid_hz mid_v2 high_hz high_v2]
    set figures [results::figures $deck [run flicker_$corner\_[string tolower $name] $deck $text $corner] $names]

    set fit [flicker_fit $deck $figures [expr {[dict get $device w] * 1e-6}] [expr {[dict get $device l] * 1e-6}]]
    foreach parameter {gm ids vgs vds vsb} name $own {
        dict set fit $parameter [dict get $figures $name]
    }
    return $fit
}

# HAND SUM
# Thermal noise factor. The pair runs in weak inversion, where gamma is n/2
# with n = 1/(UT gm/ID) from its own operating point. The loads run near
# gm/ID 16, in moderate inversion, and take the long-channel 2/3.
proc gamma {inversion gmid temperature} {
    switch -- $inversion {
        weak {
            set thermal [expr {$::boltzmann * ($temperature + 273.15) / $::charge}]
            return [expr {0.5 / ($thermal * $gmid)}]
        }
        moderate {
            return [expr {2.0 / 3}]
        }
    }
    fail "gamma: no rule for inversion '$inversion'"
}

# Input-referred noise of the first stage at FREQUENCY, two sides of every
# part: vn^2 = 2 sum (gm/gm1)^2 (4 k T gamma / gm + K / (W L f)). PARTS is a
# dict of part name to gm, gamma, k (V^2 m^2), w and l (m, whole part).
proc hand_sum {parts gm1 frequency temperature} {
    positive "hand sum" gm1 $gm1
    positive "hand sum" frequency $frequency
    set kelvin [expr {$temperature + 273.15}]
    positive "hand sum" temperature $kelvin
    if {[dict size $parts] == 0} {
        fail "hand sum: no parts"
    }

    set sum [dict create thermal 0.0 flicker 0.0]
    dict for {name part} $parts {
        foreach key {gm gamma k w l} {
            if {![dict exists $part $key]} {
                fail "hand sum: part $name has no $key"
            }
            positive "hand sum: part $name" $key [dict get $part $key]
        }
        lassign [lmap key {gm gamma k w l} {dict get $part $key}] gm gamma k w l
        set weight [expr {2 * ($gm / $gm1) ** 2}]
        set thermal [expr {$weight * 4 * $::boltzmann * $kelvin * $gamma / $gm}]
        set flicker [expr {$weight * $k / ($w * $l * $frequency)}]
        dict set sum parts $name [dict create thermal $thermal flicker $flicker]
        dict set sum thermal [expr {[dict get $sum thermal] + $thermal}]
        dict set sum flicker [expr {[dict get $sum flicker] + $flicker}]
    }
    dict set sum total [expr {sqrt([dict get $sum thermal] + [dict get $sum flicker])}]
    return $sum
}

# Parts of the hand sum at CORNER, each the mean of its two sides, with
# the flicker constant from the deck at its first side's bias
proc hand_parts {corner} {
    set devices [once operating_$corner {operating $corner}]
    set temperature [lindex [corner_row $corner] 2]
    set parts {}
    dict for {part entry} $::parts {
        lassign [dict get $entry sides] first second
        set device [dict get $devices $first]
        set fit [once flicker_${corner}_$first {characterise $corner $first $device}]
        set gm [expr {([dict get $device gm] + [dict get $devices $second gm]) / 2}]
        set ids [expr {([dict get $device ids] + [dict get $devices $second ids]) / 2}]
        dict set parts $part [dict create gm $gm ids $ids \
            gamma [gamma [dict get $entry inversion] [expr {$gm / $ids}] $temperature] \
            k [dict get $fit k] \
            w [expr {[dict get $device w] * [dict get $device count] * 1e-6}] \
            l [expr {[dict get $device l] * 1e-6}]]
    }
    return $parts
}

proc hand_noise {corner} {
    set parts [hand_parts $corner]
    set temperature [lindex [corner_row $corner] 2]
    return [hand_sum $parts [dict get $parts pair gm] $::frequency $temperature]
}

# COMPARISON
proc numbers {figure bench second} {
    positive $figure bench $bench
    positive $figure "second method" $second
}

proc within_db {figure bench second} {
    set limit $::db_limit
    numbers $figure $bench $second
    set difference [expr {20 * log10(double($second) / $bench)}]
    if {abs($difference) <= $limit} {
        return ok
    }
    return "$figure: bench $bench, second method $second, [format %+.3f $difference] dB beyond $limit dB"
}

proc within_factor {figure bench second} {
    set limit $::factor_limit
    numbers $figure $bench $second
    set ratio [expr {double($second) / $bench}]
    if {$ratio <= $limit && $ratio >= 1.0 / $limit} {
        return ok
    }
    return "$figure: bench $bench, second method $second, ratio [format %.4g $ratio] beyond a factor $limit"
}

proc unity {gain} {
    if {abs($gain - 1) <= $::gain_limit} {
        return ok
    }
    return "closed-loop gain $gain is not within $::gain_limit of unity"
}

# Bias figures of the flicker deck that stray from the device they copy
proc copied {device fit} {
    set wrong {}
    foreach parameter {vgs vds vsb} {
        if {abs([dict get $fit $parameter] - [dict get $device $parameter]) > $::bias_limit} {
            lappend wrong $parameter
        }
    }
    set own [expr {[dict get $fit gm] / [dict get $fit ids]}]
    set copy [expr {[dict get $device gm] / [dict get $device ids]}]
    if {abs($own / $copy - 1) > $::gmid_limit} {
        lappend wrong gm/ID
    }
    return $wrong
}

proc shaped {fit} {
    if {abs([dict get $fit shape]) <= $::shape_limit} {
        return ok
    }
    return "the 1 kHz point lies [format %+.2f [expr {-100 * [dict get $fit shape]}]] % off the white plus 1/f fit"
}

proc nv {v2} {
    return [format %.2f [expr {sqrt($v2) * 1e9}]]
}

# OUTPUT NOISE AGAINST BENCH AT TT
test noise-check-output {output noise over the closed-loop gain at 1 kHz within 1 dB of the bench's vn_nv} -body {
    set bench [once bench_tt {bench_noise tt}]
    set second [once output_tt {output_noise tt}]
    record "noise tt bench vn_nv $bench output $second"
    within_db vn_nv $bench [dict get $second vn_nv]
} -result ok

test noise-check-gain {the closed-loop gain of the follower at 1 kHz is within 1 % of unity} -body {
    unity [dict get [once output_tt {output_noise tt}] gain]
} -result ok

# HAND SUM AGAINST BENCH AT TT
test noise-check-hand {hand sum of the pair and the first-stage loads within a factor of 1.5 of the bench} -body {
    set bench [once bench_tt {bench_noise tt}]
    set sum [once hand_tt {hand_noise tt}]
    set line "noise tt hand total [format %.2f [expr {[dict get $sum total] * 1e9}]] nV/rtHz,\
        thermal [nv [dict get $sum thermal]], flicker [nv [dict get $sum flicker]]"
    dict for {part entry} [dict get $sum parts] {
        append line ", $part thermal [nv [dict get $entry thermal]] flicker [nv [dict get $entry flicker]]"
    }
    record $line
    dict for {part entry} [once parts_tt {hand_parts tt}] {
        record "noise tt part $part [dict map {key value} $entry {format %.5g $value}]"
    }
    within_factor vn_nv $bench [expr {[dict get $sum total] * 1e9}]
} -result ok

test noise-check-bias {the flicker decks copy each device's vgs, vds and vsb within 1 mV, and its gm/ID within 1 %} -body {
    set devices [once operating_tt {operating tt}]
    set kelvin [expr {[lindex [corner_row tt] 2] + 273.15}]
    set result {}
    dict for {part entry} $parts {
        set name [lindex [dict get $entry sides] 0]
        set device [dict get $devices $name]
        set fit [once flicker_tt_$name {characterise tt $name $device}]
        set gamma [expr {[dict get $fit white] * [dict get $fit gm] / (4 * $boltzmann * $kelvin)}]
        record "flicker tt $name [dict get $device type] K [format %.4g [dict get $fit k]] V^2 m^2,\
            gm/ID [format %.2f [expr {[dict get $fit gm] / [dict get $fit ids]}]],\
            white floor gamma [format %.3f $gamma], shape [format %+.4f [dict get $fit shape]]"
        lappend result $name [copied $device $fit]
    }
    set result
} -result {M1A {} MPS1 {} MNB1 {}}

test noise-check-shape {white plus 1/f through 10 Hz and 100 kHz gives the deck's 1 kHz point within 2 %} -body {
    set result {}
    dict for {part entry} $parts {
        set name [lindex [dict get $entry sides] 0]
        set device [dict get [once operating_tt {operating tt}] $name]
        set fit [once flicker_tt_$name {characterise tt $name $device}]
        lappend result $name [shaped $fit]
    }
    set result
} -result {M1A ok MPS1 ok MNB1 ok}

# HAND SUM ON HAND-MADE PARTS
set pair_part {gm 1e-4 gamma 0.6 k 1e-24 w 200e-6 l 2e-6}
set load_part {gm 2e-4 gamma 0.5 k 4e-24 w 50e-6 l 2e-6}
set other_part {gm 1e-4 gamma 1.0 k 2e-24 w 20e-6 l 4e-6}

test hand-sum-value {a pair alone gives 2 (4 k T gamma / gm1 + K / (W L f))} -body {
    set sum [hand_sum [list pair $pair_part] 1e-4 1e3 27]
    set expected [expr {sqrt(2 * (4 * $boltzmann * 300.15 * 0.6 / 1e-4 + 1e-24 / (200e-6 * 2e-6 * 1e3)))}]
    expr {abs([dict get $sum total] / $expected - 1) < 1e-12}
} -result 1

test hand-sum-order {unequal parts in either order give the same total and the same parts} -body {
    set forward [hand_sum [list pair $pair_part load $load_part other $other_part] 1e-4 1e3 27]
    set backward [hand_sum [list other $other_part load $load_part pair $pair_part] 1e-4 1e3 27]
    list [expr {abs([dict get $forward total] / [dict get $backward total] - 1) < 1e-12}] \
        [expr {[dict get $forward parts load] eq [dict get $backward parts load]}] \
        [expr {[dict get $forward total] > [dict get [hand_sum [list pair $pair_part] 1e-4 1e3 27] total]}]
} -result {1 1 1}

test hand-sum-weight {a load with twice the gm ratio weighs four times in flicker, twice in thermal} -body {
    set double [dict replace $load_part gm 4e-4]
    set single [dict get [hand_sum [list load $load_part] 1e-4 1e3 27] parts load]
    set twice [dict get [hand_sum [list load $double] 1e-4 1e3 27] parts load]
    list [format %.6f [expr {[dict get $twice flicker] / [dict get $single flicker]}]] \
        [format %.6f [expr {[dict get $twice thermal] / [dict get $single thermal]}]]
} -result {4.000000 2.000000}

test hand-sum-sums {thermal and flicker sums are the sums of the parts, and the total their root} -body {
    set sum [hand_sum [list pair $pair_part load $load_part] 1e-4 1e3 27]
    set thermal [expr {[dict get $sum parts pair thermal] + [dict get $sum parts load thermal]}]
    set flicker [expr {[dict get $sum parts pair flicker] + [dict get $sum parts load flicker]}]
    list [expr {$thermal == [dict get $sum thermal]}] [expr {$flicker == [dict get $sum flicker]}] \
        [expr {abs([dict get $sum total] / sqrt($thermal + $flicker) - 1) < 1e-12}]
} -result {1 1 1}

test hand-sum-missing {a part without its flicker constant fails} -body {
    hand_sum [list load [dict remove $load_part k]] 1e-4 1e3 27
} -returnCodes error -errorCode NOTAFFA -result {hand sum: part load has no k}

test hand-sum-garbled {a garbled gm fails} -body {
    hand_sum [list load [dict replace $load_part gm 2e-4x]] 1e-4 1e3 27
} -returnCodes error -errorCode NOTAFFA -result {hand sum: part load: gm '2e-4x' is not a positive number}

test hand-sum-zero {a zero gm fails} -body {
    hand_sum [list load [dict replace $load_part gm 0]] 1e-4 1e3 27
} -returnCodes error -errorCode NOTAFFA -result {hand sum: part load: gm '0' is not a positive number}

test hand-sum-no-gm1 {a zero gm of the pair fails} -body {
    hand_sum [list load $load_part] 0.0 1e3 27
} -returnCodes error -errorCode NOTAFFA -result {hand sum: gm1 '0.0' is not a positive number}

test hand-sum-empty {no parts fails} -body {
    hand_sum {} 1e-4 1e3 27
} -returnCodes error -errorCode NOTAFFA -result {hand sum: no parts}

test gamma-weak {gamma in weak inversion is n/2 with n from gm/ID} -body {
    set thermal [expr {$boltzmann * 300.15 / $charge}]
    format %.6f [gamma weak [expr {1 / (1.25 * $thermal)}] 27]
} -result 0.625000

test gamma-moderate {gamma in moderate inversion is 2/3} -body {
    format %.6f [gamma moderate 16 27]
} -result 0.666667

test gamma-unknown {an inversion level without a rule fails} -body {
    gamma strong 8 27
} -returnCodes error -errorCode NOTAFFA -result {gamma: no rule for inversion 'strong'}

# FLICKER FIT ON HAND-MADE SPECTRA
proc spectrum {white flicker} {
    set figures {}
    foreach point {low mid high} hz {10 1e3 1e5} {
        dict set figures ${point}_hz $hz
        dict set figures ${point}_v2 [expr {$white + $flicker / $hz}]
    }
    return $figures
}

test flicker-fit-value {the white floor and K of a white plus 1/f spectrum are read back} -body {
    set fit [flicker_fit t.sp [spectrum 4e-15 1.2e-11] 5e-6 2e-6]
    list [format %.6g [dict get $fit white]] [format %.6g [dict get $fit k]] \
        [expr {abs([dict get $fit shape]) < 1e-12}]
} -result {4e-15 1.2e-22 1}

test flicker-fit-shape {a 1 kHz point 3 % above the fit shows as its shape} -body {
    set figures [spectrum 4e-15 1.2e-11]
    dict set figures mid_v2 [expr {[dict get $figures mid_v2] * 1.03}]
    format %.4f [dict get [flicker_fit t.sp $figures 5e-6 2e-6] shape]
} -result -0.0291

test flicker-fit-rising {a spectrum that rises with frequency fails} -body {
    set figures [spectrum 4e-15 1.2e-11]
    dict set figures high_v2 1e-11
    flicker_fit t.sp $figures 5e-6 2e-6
} -returnCodes error -errorCode NOTAFFA \
    -result {t.sp: S_vg of 1.204e-12 at 10 Hz and 1e-11 at 1e5 Hz is no white floor plus 1/f}

test flicker-fit-order {frequencies out of order fail} -body {
    set figures [spectrum 4e-15 1.2e-11]
    dict set figures mid_hz 1e6
    flicker_fit t.sp $figures 5e-6 2e-6
} -returnCodes error -errorCode NOTAFFA -result {t.sp: frequencies 10, 1e6 and 1e5 Hz do not rise}

test flicker-fit-missing {a missing point fails} -body {
    flicker_fit t.sp [dict remove [spectrum 4e-15 1.2e-11] mid_v2] 5e-6 2e-6
} -returnCodes error -errorCode NOTAFFA -result {t.sp: no mid_v2}

test flicker-fit-garbled {a garbled point fails} -body {
    flicker_fit t.sp [dict replace [spectrum 4e-15 1.2e-11] low_v2 nan] 5e-6 2e-6
} -returnCodes error -errorCode NOTAFFA -result {t.sp: low_v2 'nan' is not a positive number}

# DECK TEMPLATES
test deck-frequency {a point off 1 kHz fails} -body {
    at_frequency t.sp noise_hz 1001
} -returnCodes error -errorCode NOTAFFA -result {t.sp: noise_hz is 1001 Hz, not 1000 Hz}

test deck-names {the operating point names the first instance of M1A as the kit prints it} -body {
    instance [sizing] M1A 1 gm
} -result {@n.xdut.xinput.xm1a_1.nsg13_lv_nmos[gm]}

# TOLERANCES
test within-db-limits {1 dB either side} -body {
    list [within_db vn_nv 100.0 [expr {100 * 10 ** (0.99 / 20)}]] \
        [within_db vn_nv 100.0 [expr {100 * 10 ** (-0.99 / 20)}]] \
        [within_db vn_nv 100.0 [expr {100 * 10 ** (1.01 / 20)}]] \
        [within_db vn_nv 100.0 [expr {100 * 10 ** (-1.01 / 20)}]]
} -match glob -result {ok ok {vn_nv: bench 100.0, second method 112.3*, +1.010 dB beyond 1 dB} {vn_nv: bench 100.0, second method 89.02*, -1.010 dB beyond 1 dB}}

test within-factor-limits {a factor of 1.5 either side} -body {
    list [within_factor vn_nv 100.0 149] [within_factor vn_nv 100.0 [expr {100 / 1.49}]] \
        [within_factor vn_nv 100.0 151] [within_factor vn_nv 100.0 [expr {100 / 1.51}]]
} -match glob -result {ok ok {vn_nv: bench 100.0, second method 151, ratio 1.51 beyond a factor 1.5} {vn_nv: bench 100.0, second method 66.2*, ratio 0.6623 beyond a factor 1.5}}

test within-garbled {a garbled figure fails} -body {
    within_db vn_nv 100.0 1O0
} -returnCodes error -errorCode NOTAFFA -result {vn_nv: second method '1O0' is not a positive number}

test within-zero-bench {a zero bench figure fails} -body {
    within_factor vn_nv 0 100.0
} -returnCodes error -errorCode NOTAFFA -result {vn_nv: bench '0' is not a positive number}

test unity-limits {1 % either side of unity} -body {
    list [unity 1.0099] [unity 0.9901] [unity 1.0101] [unity 0.9899]
} -result {ok ok {closed-loop gain 1.0101 is not within 0.01 of unity} {closed-loop gain 0.9899 is not within 0.01 of unity}}

test copied-limits {1 mV on each bias and 1 % on gm/ID, either side} -body {
    set device {vgs 0.3 vds 0.5 vsb 0.2 gm 1e-5 ids 1e-6}
    set inside {vgs 0.3009 vds 0.4991 vsb 0.2009 gm 1.0099e-5 ids 1e-6}
    set outside {vgs 0.3011 vds 0.4989 vsb 0.2011 gm 0.9899e-5 ids 1e-6}
    list [copied $device $inside] [copied $device $outside] \
        [copied $device [dict replace $inside gm 1.0101e-5]]
} -result {{} {vgs vds vsb gm/ID} gm/ID}

test shaped-limits {2 % either side} -body {
    list [shaped {shape 0.0199}] [shaped {shape -0.0199}] [shaped {shape 0.0201}] [shaped {shape -0.0201}]
} -result {ok ok {the 1 kHz point lies -2.01 % off the white plus 1/f fit} {the 1 kHz point lies +2.01 % off the white plus 1/f fit}}

cleanupTests
