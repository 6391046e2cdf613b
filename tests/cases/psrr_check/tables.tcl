# Writes the lock-in's test tables (sine, no_time, falling and garbled.txt)
# into this folder, or into the folder given as its argument. Run it with
# tclsh after a change; tests/psrr_check.test holds the committed tables to
# what it writes.
set folder [file dirname [file normalize [info script]]]
if {[llength $argv] == 1} {
    set folder [file normalize [lindex $argv 0]]
}
set pi [expr {acos(-1)}]
set omega [expr {2 * $pi * 1e4}]

proc write {name header rows} {
    set channel [open [file join $::folder $name] w]
    puts $channel " [join [lmap column $header {format %-15s $column}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }] "
    }
    close $channel
}

# SINE
# 1 mV at 30 deg, bare and on 0.6 V, over three periods of 10 kHz. The steps
# are uneven, as a transient's are, between 0.2 and 0.8 us.
set rows {}
set time 0.0
set step 0
while {$time < 3e-4} {
    set bare [expr {1e-3 * sin($omega * $time + $pi / 6)}]
    lappend rows [list $time $bare [expr {0.6 + $bare}]]
    set time [expr {$time + 0.5e-6 + 0.3e-6 * sin(1.7 * $step)}]
    incr step
}
set time 3e-4
set bare [expr {1e-3 * sin($omega * $time + $pi / 6)}]
lappend rows [list $time $bare [expr {0.6 + $bare}]]
write sine.txt {time bare offset} $rows

# BROKEN TABLES
write no_time.txt {bare offset} [lmap row [lrange $rows 0 99] {lrange $row 1 2}]
set falling [lrange $rows 0 99]
lset falling 50 0 [lindex $falling 48 0]
write falling.txt {time bare offset} $falling

set channel [open [file join $folder sine.txt]]
set text [read $channel]
close $channel
set lines [split $text \n]
lset lines 40 [string map {e-04 e-O4} [lindex $lines 40]]
set channel [open [file join $folder garbled.txt] w]
puts -nonewline $channel [join $lines \n]
close $channel
