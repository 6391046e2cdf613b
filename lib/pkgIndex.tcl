package ifneeded notaffa::target 1.0 [list source [file join $dir target.tcl]]
package ifneeded notaffa::results 1.0 [list source [file join $dir results.tcl]]
package ifneeded notaffa::gmid 1.0 [list source [file join $dir gmid.tcl]]
