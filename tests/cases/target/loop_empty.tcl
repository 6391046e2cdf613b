set done 0
while {!$done} {}
list name loop_empty
