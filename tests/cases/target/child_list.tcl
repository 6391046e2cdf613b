# Stands in for lib/target.tcl as the evaluating child: its hex decodes to a
# list of three words, not {ok VALUE} or {refused MESSAGE}.
read stdin
puts [binary encode hex [encoding convertto utf-8 {ok one two}]]
