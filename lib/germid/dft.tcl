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

# SPECTRUM
# Peak amplitudes of bins 0 to N/2-1 of N samples by the direct DFT sum,
# coherent and without a window; bin 0 is the mean
proc ::germid::dft::spectrum {values} {
    set count [llength $values]
    if {$count < 2} {
        ::germid::fail spectrum "$count samples, too few for a spectrum"
    }

    # COS AND SIN OF 2 PI M / N
    # The quarter turns are set exactly, because cos and sin of a rounded pi
    # leave about 1e-16 where a clean tone should give zero.
    set turn [expr {2 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend cosines [expr {cos($turn * $index)}]
        lappend sines [expr {sin($turn * $index)}]
    }
    if {$count % 2 == 0} {
        lset cosines [expr {$count / 2}] -1.0
        lset sines [expr {$count / 2}] 0.0
    }
    if {$count % 4 == 0} {
        foreach index [list [expr {$count / 4}] [expr {3 * $count / 4}]] sine {1.0 -1.0} {
            lset cosines $index 0.0
            lset sines $index $sine
        }
    }

    # DFT SUM
    set amplitudes {}
    for {set bin 0} {$bin < $count / 2} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set real [expr {$real + $value * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary - $value * [lindex $sines $index]}]
            incr index $bin
            if {$index >= $count} {
                incr index -$count
            }
        }
        lappend amplitudes [expr {($bin ? 2.0 : 1.0) * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

# Spurious-free dynamic range of a coherent record of COUNT samples with its
# carrier in BIN. Every bin from 1 to COUNT/2-1 but the carrier is a spur,
# and on a tie the lower bin stands. Returns a dict of sfdr_db, carrier_v,
# spur_bin, spur_v and the amplitudes of bins 0 to COUNT/2-1.
proc ::germid::dft::sfdr {wave count bin} {
    set path [dict get $wave path]
    set values [dict get $wave values]
    if {![string is double -strict $count] || $count != floor($count) || $count < 6 || fmod($count, 2) != 0} {
        ::germid::fail $path "count $count is not an even whole number of at least 6"
    }
    set count [expr {int($count)}]
    if {[llength $values] != $count} {
        ::germid::fail $path "[llength $values] samples where the run has $count"
    }
    set last [expr {$count / 2 - 1}]
    if {![string is double -strict $bin] || $bin != floor($bin) || $bin < 1 || $bin > $last} {
        ::germid::fail $path "carrier bin $bin is not a whole number from 1 to $last"
    }
    set bin [expr {int($bin)}]

    set amplitudes [spectrum $values]
    set carrier [lindex $amplitudes $bin]
    set peak 0.0
    foreach value $values {
        set peak [expr {max($peak, abs($value))}]
    }
    if {$carrier <= 1e-12 * $peak} {
        ::germid::fail $path "no carrier in bin $bin"
    }

    # LARGEST SPUR
    set spur 0.0
    set spurBin 0
    for {set index 1} {$index <= $last} {incr index} {
        if {$index != $bin && [lindex $amplitudes $index] > $spur} {
            set spur [lindex $amplitudes $index]
            set spurBin $index
        }
    }
    if {$spur == 0} {
        ::germid::fail $path "every bin but the carrier is exactly zero, so the SFDR is unbounded"
    }
    dict create sfdr_db [expr {20 * log10($carrier / $spur)}] carrier_v $carrier \
        spur_bin $spurBin spur_v $spur amplitudes $amplitudes
}
