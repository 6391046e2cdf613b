# Paper model with Adc large: L(jw) = GBW/(jw) (1 + jw/z) / (1 + jw/(Q w0) - w^2/w0^2),
# frequencies in units of GBW. Lowpower keeps gma = 2 gm1, so z = 2 GBW.

proc loop {x ratio q zero} {
    set real [expr {1.0 - ($x / $ratio) ** 2}]
    set imag [expr {$x / ($q * $ratio)}]
    set mag [expr {hypot(1.0, $x / $zero) / ($x * hypot($real, $imag))}]
    set phase [expr {90.0 + (atan($x / $zero) - atan2($imag, $real)) * 180.0 / acos(-1)}]
    list $mag $phase
}

proc crossover {ratio q zero} {
    set low 0.01
    set high 10.0
    for {set i 0} {$i < 200} {incr i} {
        set x [expr {sqrt($low * $high)}]
        if {[lindex [loop $x $ratio $q $zero] 0] > 1.0} {
            set low $x
        } else {
            set high $x
        }
    }
    list $x [lindex [loop $x $ratio $q $zero] 1]
}

# Ca = c Ca_butterworth gives Q = c and w0/GBW = 2c
proc lowpower {c} {
    list [expr {2.0 * $c}] $c 2.0
}

proc solve {figure target} {
    set low 0.5
    set high 1.0
    for {set i 0} {$i < 100} {incr i} {
        set c [expr {($low + $high) / 2.0}]
        if {[{*}$figure $c] < $target} {
            set low $c
        } else {
            set high $c
        }
    }
    return $c
}

proc margin_at_gbw {c} {
    lindex [loop 1.0 {*}[lowpower $c]] 1
}

proc margin_at_crossover {c} {
    lindex [crossover {*}[lowpower $c]] 1
}

proc row {name ratio q zero} {
    lassign [crossover $ratio $q $zero] x margin
    puts [format "%-30s Q %.3f  w0/GBW %.3f  PM at GBW %.1f  crossover %.3f GBW  PM %.1f" \
        $name $q $ratio [lindex [loop 1.0 $ratio $q $zero] 1] $x $margin]
}

row butterworth [expr {2.0 * sqrt(2.0)}] [expr {1.0 / sqrt(2.0)}] 4.0
row "lowpower, 60 deg at GBW" {*}[lowpower [solve margin_at_gbw 60.0]]
row "lowpower, 62 deg at crossover" {*}[lowpower [solve margin_at_crossover 62.0]]
row "w0 = 2 GBW taken literally" 2.0 0.762 2.0
