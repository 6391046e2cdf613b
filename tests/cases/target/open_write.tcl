set channel [open build/tests/target/open_written w]
puts $channel written
close $channel
list name open_write
