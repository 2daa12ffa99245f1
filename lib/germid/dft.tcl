namespace eval ::germid::dft {}

# A wrdata record on a uniform time grid
proc ::germid::dft::read_wave {path} {
    set record [::germid::figures::read_record $path]
    dict with record {}

    # UNIFORM GRID
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    set smallest Inf
    set largest 0
    set worst 1
    set farthest -1
    for {set index 1} {$index < $count} {incr index} {
        set width [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set smallest [expr {min($smallest, $width)}]
        set largest [expr {max($largest, $width)}]
        if {abs($width - $step) > $farthest} {
            set farthest [expr {abs($width - $step)}]
            set worst $index
        }
    }
    set spread [expr {($largest - $smallest) / $step}]
    if {$spread > 1e-6} {
        ::germid::fail $path:[lindex $places $worst] [format "not a uniform grid, steps spread %.3g of the mean step %.6g s" $spread $step]
    }
    dict create path $path times $times values $values
}

# Peak amplitude of harmonic K of F0 by the DFT sum at that one frequency
proc ::germid::dft::harmonic {wave f0 k} {
    set path [dict get $wave path]
    set times [dict get $wave times]
    set values [dict get $wave values]
    set count [llength $times]
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {![string is integer -strict $k] || $k < 1} {
        ::germid::fail $path "harmonic $k is not a positive whole number"
    }
    if {$k * $f0 * $step >= 0.5} {
        ::germid::fail $path "harmonic $k of $f0 Hz is not below half the sample rate"
    }

    # WHOLE PERIODS
    # A closed record repeats its first point one period-multiple later, so the
    # last point is dropped to count each period once.
    set span [expr {($count - 1) * $step * $f0}]
    set periods [expr {round($span)}]
    if {$periods >= 1 && abs($span - $periods) <= 1e-6} {
        incr count -1
    } else {
        set periods [expr {round($span + $step * $f0)}]
        if {$periods < 1 || abs($span + $step * $f0 - $periods) > 1e-6} {
            ::germid::fail $path [format "record spans %.6g periods of %s Hz, not a whole number" $span $f0]
        }
    }

    # DFT SUM
    set turn [expr {2 * acos(-1) * $k * $periods / $count}]
    set real 0.0
    set imaginary 0.0
    for {set index 0} {$index < $count} {incr index} {
        set value [lindex $values $index]
        set real [expr {$real + $value * cos($turn * $index)}]
        set imaginary [expr {$imaginary - $value * sin($turn * $index)}]
    }
    expr {2 * hypot($real, $imaginary) / $count}
}

# Third harmonic against the fundamental in dBc
proc ::germid::dft::hd3 {wave f0} {
    set first [harmonic $wave $f0 1]
    set peak 0.0
    foreach value [dict get $wave values] {
        set peak [expr {max($peak, abs($value))}]
    }

    # A fundamental at rounding level is taken as none, since the ratio would
    # then measure only rounding.
    if {$first <= 1e-12 * $peak} {
        ::germid::fail [dict get $wave path] "no fundamental at $f0 Hz"
    }
    expr {20 * log10([harmonic $wave $f0 3] / $first)}
}
