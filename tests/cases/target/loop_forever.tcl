set count 0
while {$count >= 0} {
    incr count
}
list name loop_forever
