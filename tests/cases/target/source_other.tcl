source targets/paper.tcl
