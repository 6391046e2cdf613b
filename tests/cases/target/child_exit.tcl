# Stands in for lib/target.tcl as the evaluating child: it ends with exit
# status 5 and prints nothing.
read stdin
exit 5
