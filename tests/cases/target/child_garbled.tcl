# Stands in for lib/target.tcl as the evaluating child: it answers with a
# line that is not hex.
read stdin
puts "not an answer"
