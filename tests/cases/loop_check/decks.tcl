# Locked sign-off corners: name, MOS corner, vdd, temperature, cap corner, iref
set corners {
    tt              tt 1.2  27  typ 5e-6
    slow_cold       ss 1.08 -40 wcs 4.25e-6
    slow_hot        ss 1.08 125 wcs 4.25e-6
    slow_hot_lowcap ss 1.08 125 bcs 4.25e-6
    fast_hot        ff 1.32 125 bcs 5.75e-6
    fast_cold       ff 1.32 -40 bcs 5.75e-6
}
set offsets {-0.15 0 0.15}

proc corner_row {name} {
    foreach {corner process vdd temp cap iref} $::corners {
        if {$corner eq $name} {
            return [list $process $vdd $temp $cap $iref]
        }
    }
    error "no locked corner $name"
}

proc compose {text corner vcm netlist} {
    lassign [corner_row $corner] process vdd temp cap iref
    set corner [dict create mos $process vdd $vdd temp $temp cap $cap ibias $iref]
    return [results::compose $text $corner $vcm $netlist]
}

# Run folder holding the composed deck, named after the deck and corner
proc corner_folder {runs deck text corner vcm netlist} {
    set folder [file join $runs [file rootname [file tail $deck]]_${corner}_$vcm]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder [file tail $deck]] w]
    puts -nonewline $channel [compose $text $corner $vcm $netlist]
    close $channel
    return $folder
}
