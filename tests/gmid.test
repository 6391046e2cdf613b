package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gmid]
set scratch [file join $root build tests gmid]
file delete -force $scratch
file mkdir $scratch
lappend auto_path [file join $root lib]
package require notaffa::gmid

# Message of a NOTAFFA refusal; anything else is reported as such
proc refused {script} {
    try {
        uplevel 1 $script
    } trap NOTAFFA {message} {
        return $message
    } on error {message} {
        return "other error: $message"
    }
    return "not refused"
}

# 1 when SCRIPT is refused with a message that holds WORD
proc refused_naming {word script} {
    try {
        uplevel 1 $script
    } trap NOTAFFA {message} {
        return [expr {[string first $word $message] >= 0}]
    } on error {message} {
        return "other error: $message"
    }
    return "not refused"
}

# Keys whose values differ from EXPECTED by more than 1e-9 relative
proc differs {result expected} {
    set wrong {}
    dict for {key value} $expected {
        if {![dict exists $result $key]} {
            lappend wrong "$key missing"
        } elseif {abs([dict get $result $key] - $value) > 1e-9 * max(abs($value), 1e-30)} {
            lappend wrong "$key [dict get $result $key] not $value"
        }
    }
    return $wrong
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Exit status, stdout and stderr of bin/notaffa
proc run_notaffa {args} {
    set output [file join $::scratch stdout]
    set errors [file join $::scratch stderr]
    set status 0
    if {[catch {exec [file join $::root bin notaffa] {*}$args > $output 2> $errors} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "exec failed: $problem"
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim [read_text $output]] [string trim [read_text $errors]]]
}

set gmid::tables $cases

# DECK

test gmid-deck-nmos {the NMOS deck holds the corner, temperature, device and sweeps} -body {
    set deck [split [gmid::deck nmos ss -40 0.13] \n]
    list [string index [lindex $deck 0] 0] \
        [lsearch -exact $deck {.lib cornerMOSlv.lib mos_ss}] \
        [lsearch -exact $deck {.temp -40}] \
        [lsearch -exact $deck {xm d g 0 b sg13_lv_nmos w=5u l=0.13u ng=1}] \
        [llength [lsearch -all -exact $deck {dc vg 0 1.320 0.005 vd 0.1 1.1 0.5}]] \
        [lsearch -all -glob $deck {alter vb *}]
} -match regexp -result {^\* [0-9]+ [0-9]+ [0-9]+ 2 \{[0-9]+ [0-9]+\}$}

test gmid-deck-nmos-bulk {NMOS bulk goes to 0 and -0.3 V} -body {
    lsearch -all -inline -glob [split [gmid::deck nmos tt 27 1] \n] {alter vb *}
} -result {{alter vb dc=0} {alter vb dc=-0.3}}

test gmid-deck-pmos {PMOS runs on negative gate and drain and positive bulk} -body {
    set deck [split [gmid::deck pmos ff 125 8] \n]
    list [llength [lsearch -all -exact $deck {dc vg 0 -1.320 -0.005 vd -0.1 -1.1 -0.5}]] \
        [lsearch -all -inline -glob $deck {alter vb *}] \
        [lsearch -inline -glob $deck {xm *}] \
        [regexp {@n\.xm\.nsg13_lv_pmos\[ids\]} [join $deck \n]]
} -result {2 {{alter vb dc=0} {alter vb dc=0.3}} {xm d g 0 b sg13_lv_pmos w=5u l=8u ng=1} 1}

test gmid-deck-temp {the temperature is set by .temp only} -body {
    set deck [gmid::deck nmos tt 125 1]
    list [regexp -nocase {option\s+temp|reset} $deck] [regexp -line {^\.temp 125$} $deck]
} -result {0 1}

test gmid-deck-random {the deck uses the plain corner and no random elements} -body {
    regexp -nocase {gauss|unif|mismatch|_stat|limit\(|rand} [gmid::deck nmos sf 27 2]
} -result 0

test gmid-deck-points {the deck echoes the point count of each sweep} -body {
    lsearch -all -inline -glob [split [gmid::deck nmos tt 27 1] \n] echo*
} -result {{echo points1 = $&points1} {echo points2 = $&points2}}

test gmid-deck-quiet {the deck turns off the progress line and quits} -body {
    set deck [split [gmid::deck nmos tt 27 1] \n]
    list [lsearch -exact $deck {set norefvalue}] [lindex $deck end-3] [lindex $deck end-2]
} -match regexp -result {^[0-9]+ quit .endc$}

foreach {label arguments message} {
    device {nfet tt 27 1} {unknown device 'nfet' (nmos or pmos)}
    corner {nmos nokit 27 1} {unknown corner 'nokit' (tt ss ff sf fs)}
    temp {nmos tt hot 1} {temperature 'hot' is no number above -273.15}
    length {nmos tt 27 0} {length '0' is no number above 0}
} {
    test gmid-deck-refuse-$label "deck refuses $arguments" -body {
        refused {gmid::deck {*}$arguments}
    } -result $message
}

# TABLE NAMES

test gmid-name-1 {a table name carries device, corner, temperature and length} -body {
    gmid::table_name nmos tt -40 0.13
} -result nmos_tt_-40C_0.13um

foreach {label name} {
    no-unit nmos_tt_27_1um
    zero-length nmos_tt_27C_1.0um
    odd-length nmos_tt_27C_3um
    device nfet_tt_27C_1um
    corner nmos_nokit_27C_1um
    padded-temp nmos_tt_027C_1um
    word-temp nmos_tt_hotC_1um
    trailing nmos_tt_27C_1um.csv
} {
    test gmid-name-garbled-$label "sweep refuses the table name $name" -body {
        refused {gmid::cli_sweep $name}
    } -result "garbled table name '$name' (expected DEVICE_CORNER_TEMPC_LENGTHum,\
        e.g. nmos_tt_-40C_0.13um, lengths 0.13, 0.25, 0.5, 0.75, 1, 2, 4, 8 um)"
}

test gmid-sweep-args {sweep takes one table name} -body {
    refused {gmid::cli_sweep nmos_tt_27C_1um extra}
} -result {usage: notaffa sweep TABLE}

# LOOKUP ON CANNED TABLES
# nmos_tt_27C_1um at vds 0.6 vsb 0: gm/ID 16 at vgs 0.25 and 10 at 0.35,
# so 13 lies halfway: vgs 0.30, id_w sqrt(0.1 * 1), the rest the mean.

test gmid-lookup-hand {lookup interpolates as by hand, id_w log-linearly} -body {
    differs [gmid::lookup nmos 1u tt 27 13] {vgs 0.30 vds 0.6 vsb 0 w 5e-6 l 1e-6
        id_w 0.31622776601683794 gm_gds 25 vdsat 0.10 cgg_w 2.5e-9 ft 3e9}
} -result {}

test gmid-lookup-keys {lookup returns exactly the agreed keys} -body {
    dict keys [gmid::lookup nmos 1u tt 27 13]
} -result {vgs vds vsb w l id_w gm_gds vdsat cgg_w ft}

test gmid-lookup-quarter {a quarter of a segment moves id_w by a quarter decade} -body {
    differs [gmid::lookup nmos 1u tt 27 14.5] {vgs 0.275 id_w 0.17782794100389226 gm_gds 27.5}
} -result {}

test gmid-lookup-top {the gm/ID maximum gives the row at the maximum} -body {
    differs [gmid::lookup nmos 1u tt 27 20] {vgs 0.15 id_w 0.01 ft 2e8}
} -result {}

test gmid-lookup-bottom {the lowest gm/ID of the branch gives its last row} -body {
    differs [gmid::lookup nmos 1u tt 27 5] {vgs 0.45 id_w 4 ft 8e9}
} -result {}

test gmid-lookup-branch {a gm/ID that the leakage rows also hold is taken above the maximum} -body {
    differs [gmid::lookup nmos 1u tt 27 18.5] {vgs 0.1875}
} -result {}

test gmid-lookup-vds {vds 0.1 takes its own rows} -body {
    differs [gmid::lookup nmos 1u tt 27 12 0.1] {vgs 0.30 vds 0.1 id_w 0.25298221281347033 gm_gds 10}
} -result {}

test gmid-lookup-vsb {vsb 0.3 takes its own rows} -body {
    differs [gmid::lookup nmos 1u tt 27 12.5 0.6 0.3] {vgs 0.30 vsb 0.3 id_w 0.15811388300841897}
} -result {}

foreach {label length} {micro 1u nano 1000n plain 1e-6 milli 0.001m} {
    test gmid-lookup-suffix-$label "L written as $length" -body {
        differs [gmid::lookup nmos $length tt 27 13] {vgs 0.30 l 1e-6}
    } -result {}
}

# By difference 0.87 um is nearer 0.75 um, by ratio nearer 1 um.
test gmid-lookup-nearest {an L between two lengths takes the nearer by ratio} -body {
    differs [gmid::lookup nmos 0.87u tt 27 13] {l 1e-6 vgs 0.30}
} -result {}

test gmid-lookup-nearest-down {0.8 um is nearer 0.75 um by ratio, whose table is missing} -body {
    refused {gmid::lookup nmos 0.8u tt 27 13}
} -result {tests/cases/gmid/nmos_tt_27C_0.75um.csv is missing, run make}

test gmid-lookup-nearest-up {1.45 um is nearer 2 um by ratio, whose table is missing} -body {
    refused {gmid::lookup nmos 1.45u tt 27 13}
} -result {tests/cases/gmid/nmos_tt_27C_2um.csv is missing, run make}

# LOOKUP REFUSALS

test gmid-refuse-gmid-high {a gm/ID just above the branch maximum is refused} -body {
    refused {gmid::lookup nmos 1u tt 27 20.001}
} -result {gm/ID 20.001 is outside 5 to 20 S/A in nmos_tt_27C_1um at vds 0.6 vsb 0}

test gmid-refuse-gmid-low {a gm/ID just below the branch minimum is refused} -body {
    refused {gmid::lookup nmos 1u tt 27 4.999}
} -result {gm/ID 4.999 is outside 5 to 20 S/A in nmos_tt_27C_1um at vds 0.6 vsb 0}

test gmid-refuse-short {an L just below 0.13 um is refused} -body {
    refused {gmid::lookup nmos 0.129u tt 27 13}
} -result {L 0.129 um is below the shortest characterised L, 0.13 um}

test gmid-refuse-shortest {0.13 um passes the range check and asks for its table} -body {
    refused {gmid::lookup nmos 130n tt 27 13}
} -result {tests/cases/gmid/nmos_tt_27C_0.13um.csv is missing, run make}

test gmid-refuse-long {an L just above 8 um is refused} -body {
    refused {gmid::lookup nmos 8.01u tt 27 13}
} -result {L 8.01 um is above the longest characterised L, 8 um}

test gmid-refuse-longest {8 um passes the range check and asks for its table} -body {
    refused {gmid::lookup nmos 8u tt 27 13}
} -result {tests/cases/gmid/nmos_tt_27C_8um.csv is missing, run make}

test gmid-refuse-temp {a temperature without tables is refused with those that have them} -body {
    refused {gmid::lookup nmos 1u tt 60 13}
} -result {temperature 60 C was not characterised (-40 27 C)}

test gmid-refuse-temp-near {a temperature must match exactly} -body {
    refused {gmid::lookup nmos 1u tt 27.001 13}
} -result {temperature 27.001 C was not characterised (-40 27 C)}

test gmid-lookup-temp-cold {-40 C has its own table} -body {
    differs [gmid::lookup nmos 1u tt -40 13] {vgs 0.30}
} -result {}

test gmid-refuse-vds {a vds without rows is refused} -body {
    refused {gmid::lookup nmos 1u tt 27 13 0.5}
} -result {nmos_tt_27C_1um: vds 0.5 V was not characterised (0.1 0.6 V)}

test gmid-refuse-vsb {a vsb without rows is refused} -body {
    refused {gmid::lookup nmos 1u tt 27 13 0.6 0.2}
} -result {nmos_tt_27C_1um: vsb 0.2 V was not characterised (0 0.3 V)}

# A bias is matched to the table's within 1e-9 V. From vsb 0 the asked 1e-9
# lies exactly on that limit, so it is refused, and half of it is taken.
test gmid-refuse-vsb-limit {a vsb exactly 1e-9 V from the table's is refused} -body {
    refused {gmid::lookup nmos 1u tt 27 13 0.6 1e-9}
} -result {nmos_tt_27C_1um: vsb 1e-09 V was not characterised (0 0.3 V)}

test gmid-lookup-vsb-limit {a vsb 0.5e-9 V from the table's takes its rows} -body {
    differs [gmid::lookup nmos 1u tt 27 13 0.6 0.5e-9] {vgs 0.30 id_w 0.31622776601683794}
} -result {}

# The tables' vds of 0.1 and 0.6 V lie no exact 1e-9 from any double, so
# the vds limit is held on rows of vds 0 given to the branch search itself.
# Rows are {vgs vds vsb id_w gmid}.
set flat_rows {{0.1 0 0 1 20} {0.2 0 0 2 15} {0.3 0 0 3 10}}

test gmid-branch-vds-limit {a vds exactly 1e-9 V from the table's is refused} -body {
    refused {gmid::branch t [dict create {0.0 0.0} $flat_rows] 1e-9 0.0}
} -result {t: vds 1e-09 V was not characterised (0 V)}

test gmid-branch-vds-inside {a vds 0.5e-9 V from the table's takes its rows} -body {
    gmid::branch t [dict create {0.0 0.0} $flat_rows] 0.5e-9 0.0
} -result $flat_rows

test gmid-refuse-device {an unknown device is refused} -body {
    refused {gmid::lookup nfet 1u tt 27 13}
} -result {unknown device 'nfet' (nmos or pmos)}

test gmid-refuse-corner {an unknown corner is refused} -body {
    refused {gmid::lookup nmos 1u nokit 27 13}
} -result {unknown corner 'nokit' (tt ss ff sf fs)}

foreach {label arguments message} {
    length {nmos 1x tt 27 13} {L '1x' is not a number}
    length-unit {nmos 1um tt 27 13} {L '1um' is not a number}
    temp {nmos 1u tt 27C 13} {TEMP '27C' is not a number}
    gmid {nmos 1u tt 27 abc} {GMID 'abc' is not a number}
    gmid-empty {nmos 1u tt 27 {}} {GMID '' is not a number}
    gmid-nan {nmos 1u tt 27 nan} {GMID 'nan' is not a number}
    vds {nmos 1u tt 27 13 0.6V} {vds '0.6V' is not a number}
    vsb {nmos 1u tt 27 13 0.6 0..3} {vsb '0..3' is not a number}
} {
    test gmid-refuse-number-$label "a garbled number is refused: $arguments" -body {
        refused {gmid::lookup {*}$arguments}
    } -result $message
}

test gmid-refuse-missing {a missing table asks for make} -body {
    refused {gmid::lookup nmos 2u tt 27 13}
} -result {tests/cases/gmid/nmos_tt_27C_2um.csv is missing, run make}

test gmid-refuse-none {a folder without tables asks for make} -setup {
    file mkdir [file join $scratch empty]
    set gmid::tables [file join $scratch empty]
} -body {
    refused {gmid::lookup nmos 1u tt 27 13}
} -cleanup {
    set gmid::tables $cases
} -result {no gm/ID tables in build/tests/gmid/empty, run make}

# GARBLED TABLES

test gmid-table-field {a field that is no number fails} -body {
    refused {gmid::lookup nmos 1u sf 27 13}
} -result {nmos_sf_27C_1um: line 4: gm_id '15x' is not a number}

test gmid-table-header {a wrong header fails} -body {
    refused {gmid::lookup nmos 1u fs 27 13}
} -result {nmos_fs_27C_1um: header is 'vgs,vds,vsb,id,gm_id,gm_gds,vdsat,cgg_w,ft',\
    not 'vgs,vds,vsb,id_w,gm_id,gm_gds,vdsat,cgg_w,ft'}

test gmid-table-short {a short row fails} -body {
    refused {gmid::lookup pmos 1u tt 27 13}
} -result {pmos_tt_27C_1um: line 10 holds 8 fields, not 9}

test gmid-table-current {a current of 0 fails} -body {
    refused {gmid::lookup pmos 1u ff 27 13}
} -result {pmos_ff_27C_1um: line 8: id_w and cgg_w must be above 0}

test gmid-table-empty {an empty table fails} -body {
    refused {gmid::lookup pmos 1u sf 27 13}
} -result {pmos_sf_27C_1um: header is '', not 'vgs,vds,vsb,id_w,gm_id,gm_gds,vdsat,cgg_w,ft'}

test gmid-table-rising {a gm/ID that never falls leaves no branch} -body {
    refused {gmid::lookup pmos 1u ss 27 13}
} -result {pmos_ss_27C_1um: gm/ID does not fall above its maximum at vds 0.6 vsb 0}

# LOOKUP COMMAND

test gmid-cli-lookup {the command prints name = value lines} -body {
    gmid::cli_lookup nmos 1u tt 27 13
} -result [join {{vgs = 0.3} {vds = 0.6} {vsb = 0} {w = 5e-06} {l = 1e-06}
    {id_w = 0.316228} {gm_gds = 25} {vdsat = 0.1} {cgg_w = 2.5e-09} {ft = 3e+09}} \n]

test gmid-cli-options {--vsb and --vds in either order} -body {
    list [gmid::cli_lookup nmos 1u tt 27 12.5 --vsb 0.3 --vds 0.6] \
        [gmid::cli_lookup nmos 1u tt 27 12.5 --vds 0.6 --vsb 0.3]
} -match glob -result {{vgs = 0.3*vsb = 0.3*} {vgs = 0.3*vsb = 0.3*}}

set lookup_usage {usage: notaffa gmid DEVICE L CORNER TEMP GMID [--vds V] [--vsb V]}

test gmid-cli-unknown-option {an unknown option is refused} -body {
    refused {gmid::cli_lookup nmos 1u tt 27 13 --vgs 0.5}
} -result "unknown option '--vgs'; $lookup_usage"

test gmid-cli-no-value {an option without a value is refused} -body {
    refused {gmid::cli_lookup nmos 1u tt 27 13 --vds}
} -result "--vds needs a value; $lookup_usage"

test gmid-cli-count {four positions are refused} -body {
    refused {gmid::cli_lookup nmos 1u tt 27}
} -result $lookup_usage

# NEAREST

test gmid-nearest-ratio {1.45 is nearer 2 by ratio, in both orders} -body {
    list [gmid::nearest 1.45 {1 2}] [gmid::nearest 1.45 {2 1}]
} -result {2 2}

test gmid-nearest-lower {1.3 is nearer 1 by ratio, in both orders} -body {
    list [gmid::nearest 1.3 {1 2}] [gmid::nearest 1.3 {2 1}]
} -result {1 1}

test gmid-nearest-ends {the answer first or last in a longer list} -body {
    list [gmid::nearest 0.185 {0.25 0.13 0.5 1 2 4 8}] \
        [gmid::nearest 0.185 {0.13 0.5 1 2 4 8 0.25}] \
        [gmid::nearest 7 {8 0.13 0.25 0.5 1 2 4}] \
        [gmid::nearest 7 {0.13 0.25 0.5 1 2 4 8}]
} -result {0.25 0.25 8 8}

test gmid-nearest-tie {a tie by ratio goes to the smaller entry, in both orders} -body {
    list [gmid::nearest 0.5 {0.25 1}] [gmid::nearest 0.5 {1 0.25}]
} -result {0.25 0.25}

test gmid-nearest-empty {an empty list is refused} -body {
    refused {gmid::nearest 1 {}}
} -result {nothing to choose from for 1}

test gmid-nearest-zero {a value of 0 is refused} -body {
    refused {gmid::nearest 0 {1 2}}
} -result {nearest by ratio needs positive values, not 0 and 1}

# WORST CORNER
# At gm/ID 13: ft is 1.5e9 in ss, 3e9 in tt and 6e9 in ff, vgs 0.35, 0.30 and 0.25.

foreach {label corners direction field chosen} {
    least-first {ss tt ff} least ft ss
    least-last {tt ff ss} least ft ss
    greatest-first {ff tt ss} greatest ft ff
    greatest-last {tt ss ff} greatest ft ff
    vgs-first {ss ff tt} greatest vgs ss
    vgs-last {ff tt ss} greatest vgs ss
    vgs-least-first {ff ss tt} least vgs ff
    vgs-least-last {tt ss ff} least vgs ff
} {
    test gmid-worst-$label "$direction $field over $corners" -body {
        gmid::worst nmos 1u $corners 27 13 $field $direction
    } -result $chosen
}

test gmid-worst-bias {worst passes vds and vsb on} -body {
    gmid::worst nmos 1u {tt ss ff} 27 12.5 id_w greatest 0.6 0.3
} -result ff

test gmid-worst-field {an unknown field is refused} -body {
    refused {gmid::worst nmos 1u {tt ss} 27 13 gm least}
} -result {unknown field 'gm' (vgs vds vsb w l id_w gm_gds vdsat cgg_w ft)}

test gmid-worst-direction {a direction other than least or greatest is refused} -body {
    refused {gmid::worst nmos 1u {tt ss} 27 13 ft worst}
} -result {'worst' is neither least nor greatest}

test gmid-worst-empty {no corners is refused} -body {
    refused {gmid::worst nmos 1u {} 27 13 ft least}
} -result {no corners to choose from}

test gmid-worst-garbled {a garbled table among the corners fails} -body {
    refused {gmid::worst nmos 1u {tt sf} 27 13 ft least}
} -result {nmos_sf_27C_1um: line 4: gm_id '15x' is not a number}

# SIZE
# At gm/ID 13 one finger carries 0.316 A/m * 5 um = 1.58 uA, so 5 uA
# takes 3 fingers at 1/3 A/m, log10(10/3) of the way from vgs 0.25 to 0.35.

test gmid-size-round {5 uA at gm/ID 13 takes 3 fingers and solves vgs again} -body {
    set sizes [gmid::size nmos 1u tt 27 13 5e-6]
    set fraction [expr {log10(10 / 3.0)}]
    list [dict keys $sizes] [dict get $sizes fingers] [differs $sizes [dict create w 15e-6 \
        vgs [expr {0.25 + 0.1 * $fraction}] gm_id [expr {16 - 6 * $fraction}] id 5e-6 \
        gm [expr {(16 - 6 * $fraction) * 5e-6}]]]
} -result {{fingers w vgs gm_id id gm} 3 {}}

test gmid-size-exact {a current of whole fingers keeps the asked gm/ID} -body {
    set sizes [gmid::size nmos 1u tt 27 13 [expr {2 * 5e-6 * sqrt(0.1)}]]
    list [dict get $sizes fingers] [differs $sizes {vgs 0.30 gm_id 13}]
} -result {2 {}}

test gmid-size-up {1.6 fingers round up to 2} -body {
    set sizes [gmid::size nmos 1u tt 27 5 3.2e-5]
    set fraction [expr {log(3.2) / log(4)}]
    list [dict get $sizes fingers] [differs $sizes [dict create w 1e-5 \
        vgs [expr {0.35 + 0.1 * $fraction}] gm_id [expr {10 - 5 * $fraction}]]]
} -result {2 {}}

test gmid-size-suffix {the current may carry a SPICE suffix} -body {
    dict get [gmid::size nmos 1u tt 27 13 5u] fingers
} -result 3

test gmid-size-tiny {a current below the branch in one finger is refused} -body {
    refused {gmid::size nmos 1u tt 27 13 1e-8}
} -result {nmos_tt_27C_1um: 1e-08 A in 1 finger(s) needs id_w 0.002 A/m,\
    outside 0.01 to 4 A/m along the gm/ID branch}

test gmid-size-over {a current rounded down past the branch end is refused} -body {
    refused {gmid::size nmos 1u tt 27 5 2.9e-5}
} -result {nmos_tt_27C_1um: 2.9e-05 A in 1 finger(s) needs id_w 5.8 A/m,\
    outside 0.01 to 4 A/m along the gm/ID branch}

test gmid-size-zero {a current of 0 is refused} -body {
    refused {gmid::size nmos 1u tt 27 13 0}
} -result {current 0 A is not above 0}

test gmid-size-garbled {a garbled current is refused} -body {
    refused {gmid::size nmos 1u tt 27 13 5uA}
} -result {CURRENT '5uA' is not a number}

# TABLES FROM MAKE
# These read build/gmid, so `make` must have run first.

set gmid::tables [file join $root build gmid]
set listed {}

test gmid-make-list {characterise lists both devices at every corner, temperature and length} -body {
    package require notaffa::target
    set target [target::read [file join $root targets paper.tcl]]
    set listed [split [gmid::cli_characterise [file join $root targets paper.tcl]] \n]
    list [llength $listed] [expr {2 * [llength [dict get $target corners]] \
        * [llength [dict get $target temperature]] * 8}]
} -match regexp -result {^([1-9][0-9]*) \1$}

test gmid-make-names {the listed files are build/gmid/NAME.csv of valid names} -body {
    set wrong [expr {[llength $listed] ? {} : {nothing listed}}]
    foreach path $listed {
        if {[file dirname $path] ne "build/gmid" || [file extension $path] ne ".csv"
                || [catch {gmid::parse_name [file rootname [file tail $path]]}]} {
            lappend wrong $path
        }
    }
    set wrong
} -result {}

test gmid-make-tables {every table of the paper target exists with the header and 1590 rows} -body {
    set wrong [expr {[llength $listed] ? {} : {nothing listed}}]
    foreach path $listed {
        set full [file join $root $path]
        if {![file isfile $full]} {
            lappend wrong "$path missing"
            continue
        }
        set lines [split [string trimright [read_text $full] \n] \n]
        if {[lindex $lines 0] ne "vgs,vds,vsb,id_w,gm_id,gm_gds,vdsat,cgg_w,ft"} {
            lappend wrong "$path header"
        }
        if {[llength $lines] - 1 != 265 * 3 * 2} {
            lappend wrong "$path [expr {[llength $lines] - 1}] rows"
        }
    }
    set wrong
} -result {}

test gmid-make-temperature {the 125 C table differs from the 27 C one} -body {
    set hot [read_text [file join $root build gmid nmos_tt_125C_1um.csv]]
    set room [read_text [file join $root build gmid nmos_tt_27C_1um.csv]]
    list [string length $hot] [expr {$hot ne $room}]
} -match regexp -result {^[1-9][0-9]* 1$}

test gmid-make-lookup {a lookup on the built tables stays on the VGS grid} -body {
    set result [gmid::lookup nmos 1u tt 27 15]
    list [expr {[dict get $result vgs] > 0 && [dict get $result vgs] < 1.32}] \
        [differs $result {l 1e-6 w 5e-6 vds 0.6 vsb 0}]
} -result {1 {}}

test gmid-make-cli {bin/notaffa gmid prints the lookup} -body {
    set expected {}
    dict for {key value} [gmid::lookup nmos 1u tt 27 15] {
        lappend expected "$key = [format %.6g $value]"
    }
    set result [run_notaffa gmid nmos 1u tt 27 15]
    list [lindex $result 0] [expr {[lindex $result 1] eq [join $expected \n]}] [lindex $result 2]
} -result {0 1 {}}

test gmid-make-cli-refusal {bin/notaffa gmid refuses an unknown corner} -body {
    run_notaffa gmid nmos 1u nokit 27 15
} -result {1 {} {notaffa: unknown corner 'nokit' (tt ss ff sf fs)}}

test gmid-make-cli-range {bin/notaffa gmid refuses a gm/ID above the branch} -body {
    lassign [run_notaffa gmid nmos 1u tt 27 60] status output errors
    list $status $output [regexp {^notaffa: gm/ID 60 is outside [0-9.]+ to [0-9.]+ S/A in nmos_tt_27C_1um at vds 0.6 vsb 0$} $errors]
} -result {1 {} 1}

test gmid-characterise-args {characterise takes one target} -body {
    refused {gmid::cli_characterise}
} -result {usage: notaffa characterise TARGET}

test gmid-make-missing-target {make gmid stops on a target that cannot be read} -body {
    set status 0
    if {[catch {exec make -C $root --no-print-directory gmid TARGET=missing 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list [expr {$status != 0}] [regexp {notaffa: } $output] [regexp {sweep} $output]
} -result {1 1 0}

# SWEEP OUTPUT
# Copies of the wrdata files of one run from make, changed in one place

set run [file join $root build gmid run nmos_tt_27C_1um]

# Copy of the run with row ROW of sweep INDEX changed by SCRIPT (a lmap
# over the fields in `field`)
proc changed_run {label index row script} {
    set copy [file join $::scratch $label]
    file delete -force $copy
    file mkdir $copy
    foreach file {sweep1.dat sweep2.dat} {
        file copy [file join $::run $file] $copy
    }
    set path [file join $copy sweep$index.dat]
    set lines [split [read_text $path] \n]
    set line [lindex $lines $row]
    if {$script ne ""} {
        lset lines $row " [join [apply [list line $script] $line] {  }]"
    } else {
        set lines [lreplace $lines $row $row]
    }
    write_text $path [join $lines \n]
    return $copy
}

test gmid-convert-same {the wrdata files convert to the table that make wrote} -body {
    set lines [gmid::convert nmos_tt_27C_1um $run]
    expr {[join $lines \n] eq [string trimright [read_text [file join $root build gmid nmos_tt_27C_1um.csv]] \n]}
} -result 1

# The columns are found by name, so an order with v(g) first converts alike.
test gmid-convert-columns {wrdata files with v(g) as their first column convert to the same table} -body {
    set copy [file join $scratch columns]
    file delete -force $copy
    file mkdir $copy
    foreach file {sweep1.dat sweep2.dat} {
        set lines {}
        foreach line [split [string trimright [read_text [file join $run $file]] \n] \n] {
            set fields [regexp -all -inline {\S+} $line]
            lappend lines " [join [list [lindex $fields 1] [lindex $fields 0] {*}[lrange $fields 2 end]] {  }]"
        }
        write_text [file join $copy $file] [join $lines \n]
    }
    set lines [gmid::convert nmos_tt_27C_1um $copy]
    expr {[join $lines \n] eq [string trimright [read_text [file join $root build gmid nmos_tt_27C_1um.csv]] \n]}
} -result 1

test gmid-convert-current {a negative current fails naming the table} -body {
    set copy [changed_run current 1 61 {lset line 4 -4.0e-06; set line}]
    refused {gmid::convert nmos_tt_27C_1um $copy}
} -result {nmos_tt_27C_1um: current -4.0e-06 at vgs 0.300 vds 0.1 vsb 0 is not above 0}

test gmid-convert-cgg {a cgg of 0 fails naming the table} -body {
    set copy [changed_run cgg 2 300 {lset line 7 0.0; set line}]
    refused {gmid::convert nmos_tt_27C_1um $copy}
} -result {nmos_tt_27C_1um: cgg 0.0 at vgs 0.170 vds 0.6 vsb 0.3 is not above 0}

test gmid-convert-overlap {a negative overlap capacitance fails naming the table} -body {
    set copy [changed_run overlap 2 300 {lset line 9 -1.0e-15; set line}]
    refused {gmid::convert nmos_tt_27C_1um $copy}
} -result {nmos_tt_27C_1um: cgdol -1.0e-15 at vgs 0.170 vds 0.6 vsb 0.3 is below 0}

# cgg_w holds the intrinsic cgg and both overlaps, as the AC gate current does
test gmid-convert-cgg-sum {cgg_w is cgg plus cgsol plus cgdol over the width} -body {
    lassign [results::table sweep2.dat [file join $run sweep2.dat]] columns rows
    set row [lindex $rows 299]
    set sum 0.0
    foreach part {cgg cgsol cgdol} {
        set sum [expr {$sum + [lindex $row [lsearch -exact $columns "@n.xm.nsg13_lv_nmos\[$part\]"]]}]
    }
    set table [lindex [split [read_text [file join $root build gmid nmos_tt_27C_1um.csv]] \n] [expr {795 + 300}]]
    set stored [lindex [split $table ,] 7]
    list [lindex [split $table ,] 0 ] [expr {abs($stored / ($sum / 5e-6) - 1) < 1e-6}]
} -result {0.170 1}

test gmid-convert-nan {a value that is no number fails naming the table} -body {
    set copy [changed_run nan 1 10 {lset line 5 nan; set line}]
    refused_naming nmos_tt_27C_1um {gmid::convert nmos_tt_27C_1um $copy}
} -result 1

test gmid-convert-short {a missing row fails} -body {
    set copy [changed_run short 2 795 {}]
    refused {gmid::convert nmos_tt_27C_1um $copy}
} -result {nmos_tt_27C_1um: sweep2.dat holds 794 rows, not 795}

test gmid-convert-grid {a row off the sweep grid fails} -body {
    set copy [changed_run grid 1 2 {lset line 1 0.5; set line}]
    refused {gmid::convert nmos_tt_27C_1um $copy}
} -match glob -result {nmos_tt_27C_1um: row 2 of sweep1.dat is at vg 0.5 *}

test gmid-convert-missing {a missing wrdata file fails} -body {
    set copy [changed_run missing 1 1 {set line}]
    file delete [file join $copy sweep2.dat]
    refused_naming sweep2.dat {gmid::convert nmos_tt_27C_1um $copy}
} -result 1

# LOG CHECK
# The log of the 125 C run from make, changed in one place

set hot_deck build/gmid/run/nmos_tt_125C_1um/nmos_tt_125C_1um.cir
set hot_log {}
catch {set hot_log [read_text [file join $root build gmid run nmos_tt_125C_1um ngspice.out]]}

test gmid-log-good {the log of the 125 C run passes} -body {
    list [regexp -all {Doing analysis at TEMP = 125\.0+ } $hot_log] \
        [gmid::check_log nmos_tt_125C_1um $hot_deck 125 $hot_log]
} -result {2 {}}

test gmid-log-temp {a run at 27 C is refused for a 125 C table} -body {
    set text [regsub {TEMP = 125\.000000} $hot_log {TEMP = 27.000000}]
    refused {gmid::check_log nmos_tt_125C_1um $hot_deck 125 $text}
} -result {nmos_tt_125C_1um: ngspice simulated at 27.000000 C, not 125 C}

test gmid-log-analyses {a log with one analysis line is refused} -body {
    set text [regsub {Doing analysis at TEMP[^\n]*\n} $hot_log {}]
    refused {gmid::check_log nmos_tt_125C_1um $hot_deck 125 $text}
} -result {nmos_tt_125C_1um: ngspice reported 1 analyses, not 2}

test gmid-log-points {a sweep one point short is refused} -body {
    set text [string map {{points2 = 795} {points2 = 794}} $hot_log]
    refused {gmid::check_log nmos_tt_125C_1um $hot_deck 125 $text}
} -result {nmos_tt_125C_1um: ngspice printed points2 = 794, not 795}

test gmid-log-missing {a log without a point count is refused} -body {
    set text [regsub {points1 = 795\n} $hot_log {}]
    refused_naming points1 {gmid::check_log nmos_tt_125C_1um $hot_deck 125 $text}
} -result 1

test gmid-log-error {an Error line is refused} -body {
    set text [string map {{points1 = 795} "Error: no such vector v(g)\npoints1 = 795"} $hot_log]
    refused_naming Error {gmid::check_log nmos_tt_125C_1um $hot_deck 125 $text}
} -result 1

set gmid::tables [file join $root build gmid]
cleanupTests
