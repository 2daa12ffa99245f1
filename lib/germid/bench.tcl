namespace eval ::germid::bench {}

# Runs a bench on the given cell netlists. The netlists are included after the
# title line, where signoff would place the cells it supplies.
proc ::germid::bench::run {bench cells folder names {kit ihp-sg13g2}} {
    if {![file readable $bench]} {
        ::germid::fail $bench "no such bench"
    }
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel

    set deck [list [lindex $lines 0]]
    foreach cell $cells {
        if {![file readable $cell]} {
            ::germid::fail $cell "no such netlist"
        }
        lappend deck ".include [file normalize $cell]"
    }
    lappend deck {*}[lrange $lines 1 end]

    file mkdir $folder
    set path [file join $folder [file tail $bench]]
    set channel [open $path w]
    puts -nonewline $channel [join $deck \n]
    close $channel

    set log [::germid::ngspice::run $path $folder $kit]
    return [::germid::figures::require [::germid::figures::parse $log] $names $log]
}

# AFTER A CMUT_AMP DECK
# Each deck prints the source-gate drops of MF3 to MF6 after its op into
# dc.txt and its figures into figures.txt. The figures stand only where every
# feedback diode conducts, so a wrong DC point voids the run.
namespace eval ::germid::bench {
    variable diodes {vsg_mf3 vsg_mf4 vsg_mf5 vsg_mf6}
    variable least_drop 0.08
}

proc ::germid::bench::dc_check {path} {
    variable diodes
    variable least_drop
    set drops [::germid::figures::require [::germid::figures::parse $path] $diodes $path]
    set worst [lindex $diodes 0]
    foreach name $diodes {
        if {[dict get $drops $name] < [dict get $drops $worst]} {
            set worst $name
        }
    }
    set drop [dict get $drops $worst]
    if {$drop < $least_drop} {
        ::germid::fail $path "wrong DC point: $worst is [format %.4f $drop] V, under $least_drop V, so no figure is printed"
    }
    return [list $worst $drop]
}

# Figures of a run folder as "name = value" lines; hd3 F0 adds hd3_dbc from
# the waveform hd3.txt, response F adds the gain at F and both -3 dB
# crossings from response.txt, noise FROM:TO the input-referred noise from
# noise.txt, and settle BAND adds settle_us from startup.txt
proc ::germid::bench::post {folder args} {
    dc_check [file join $folder dc.txt]
    set path [file join $folder figures.txt]
    set figures [::germid::figures::parse $path]
    if {[dict size $figures] == 0 && ![llength $args]} {
        ::germid::fail $path "no figure"
    }
    foreach {option value} $args {
        switch -- $option {
            hd3 {
                set wave [::germid::dft::read_wave [file join $folder hd3.txt]]
                dict set figures hd3_dbc [::germid::dft::hd3 $wave $value]
            }
            response {
                set response [response [file join $folder response.txt] $value]
                dict set figures [format gain_%gmhz_db [expr {$value / 1e6}]] [dict get $response gain_db]
                dict set figures f_upper_mhz [expr {[dict get $response f_upper] / 1e6}]
                dict set figures f_lower_mhz [expr {[dict get $response f_lower] / 1e6}]
            }
            noise {
                if {![regexp {^([^:]+):([^:]+)$} $value -> from to]} {
                    ::germid::fail post "noise band $value is not FROM:TO in Hz"
                }
                dict set figures noise_uv [expr {[noise [file join $folder noise.txt] $from $to] * 1e6}]
            }
            settle {
                set dc [file join $folder dc.txt]
                set level [dict get [::germid::figures::require [::germid::figures::parse $dc] vcm_dc $dc] vcm_dc]
                dict set figures settle_us [settle [file join $folder startup.txt] $level $value]
            }
            default {
                ::germid::fail post "unknown option $option"
            }
        }
    }
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = [format %.6g $value]"
    }
    return [join $lines \n]
}

# START-UP SETTLING
# The start-up deck writes its common mode with wrdata on ngspice's own time
# steps, read without the uniform grid of dft.

# Time in us after which the record stays within BAND volts of DC to its
# end, found on the band edge by linear interpolation at the last crossing
proc ::germid::bench::settle {path dc band} {
    if {![string is double -strict $band] || $band <= 0} {
        ::germid::fail $path "settle band $band is not a positive number of volts"
    }
    set record [::germid::figures::read_record $path]
    set times [dict get $record times]
    set values [dict get $record values]
    set last [expr {[llength $times] - 1}]

    # LAST POINT OUTSIDE
    set outside -1
    for {set index $last} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $dc) > $band} {
            set outside $index
            break
        }
    }
    if {$outside == $last} {
        set miss [expr {abs([lindex $values end] - $dc) * 1e3}]
        ::germid::fail $path [format "not settled by %.6g us, ending %.4g mV from %.6g V" \
            [expr {[lindex $times end] * 1e6}] $miss $dc]
    }

    # A start-up record that starts settled comes from a broken run.
    if {$outside < 0} {
        ::germid::fail $path "never leaves the band of $band V around $dc V, so it holds no start-up"
    }

    # CROSSING
    set before [lindex $values $outside]
    set after [lindex $values $outside+1]
    set edge [expr {$before > $dc ? $dc + $band : $dc - $band}]
    set start [lindex $times $outside]
    set width [expr {[lindex $times $outside+1] - $start}]
    expr {($start + $width * ($edge - $before) / ($after - $before)) * 1e6}
}

# SMALL-SIGNAL RESPONSE
# The small deck writes the magnitude of the differential gain over its
# frequency sweep. A crossing is interpolated linearly in frequency and gain,
# as ngspice's measure does, which at 20 points a decade lies within 0.09 %
# of a one-pole corner.

# gain_db at frequency F, floored at 1e-12 V/V, and the -3 dB crossings: the
# first rise and the last fall through the peak over the square root of 2.
# A sweep without a rise gives f_lower at its top, one without a fall
# f_upper at its bottom, so both fail their rows rather than void the run.
proc ::germid::bench::response {path frequency} {
    set record [::germid::figures::read_record $path frequency]
    set frequencies [dict get $record times]
    set gains [dict get $record values]
    set places [dict get $record places]
    foreach gain $gains place $places {
        if {$gain < 0} {
            ::germid::fail $path:$place "gain magnitude $gain is negative"
        }
    }
    if {![string is double -strict $frequency] || $frequency < [lindex $frequencies 0]
            || $frequency > [lindex $frequencies end]} {
        ::germid::fail $path "$frequency Hz lies outside the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }

    # GAIN AT F
    set index 1
    while {[lindex $frequencies $index] < $frequency} {
        incr index
    }
    set gain [between $frequencies $gains $index $frequency]
    set result [dict create gain_db [expr {20 * log10(max($gain, 1e-12))}]]

    # CROSSINGS
    set peak [tcl::mathfunc::max {*}$gains]
    set corner [expr {$peak / sqrt(2)}]
    set lower [lindex $frequencies end]
    set upper [lindex $frequencies 0]
    set rose 0
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set before [lindex $gains $index-1]
        set after [lindex $gains $index]
        if {!$rose && $before < $corner && $after >= $corner} {
            set lower [between $gains $frequencies $index $corner]
            set rose 1
        }
        if {$before > $corner && $after <= $corner} {
            set upper [between $gains $frequencies $index $corner]
        }
    }
    dict set result f_lower $lower
    dict set result f_upper $upper
    return $result
}

# ys at x, linear between points index-1 and index; with the lists swapped,
# the frequency where the gain passes a level
proc ::germid::bench::between {xs ys index x} {
    set low [lindex $xs $index-1]
    set first [lindex $ys $index-1]
    expr {$first + ([lindex $ys $index] - $first) * ($x - $low) / ([lindex $xs $index] - $low)}
}

# INPUT-REFERRED NOISE
# Volts rms from the density in V/sqrt(Hz) that the small deck writes,
# integrated from FROM to TO. Between points the power density is taken as
# a power law of frequency, as ngspice integrates each noise source, so a
# band edge between points is cut on that law.
proc ::germid::bench::noise {path from to} {
    foreach value [list $from $to] {
        if {![string is double -strict $value] || $value <= 0} {
            ::germid::fail $path "noise band edge $value is not a positive frequency"
        }
    }
    if {$from >= $to} {
        ::germid::fail $path "noise band from $from to $to Hz is empty"
    }
    set record [::germid::figures::read_record $path frequency]
    set frequencies [dict get $record times]
    set densities [dict get $record values]
    foreach density $densities place [dict get $record places] {
        if {$density <= 0} {
            ::germid::fail $path:$place "noise density $density is not positive"
        }
    }
    if {[lindex $frequencies 0] > $from * (1 + 1e-9) || [lindex $frequencies end] < $to * (1 - 1e-9)} {
        ::germid::fail $path "the points from [lindex $frequencies 0] to [lindex $frequencies end] Hz do not span the band from $from to $to Hz"
    }

    set power 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set low [lindex $frequencies $index-1]
        set high [lindex $frequencies $index]
        set start [expr {max($low, $from)}]
        set end [expr {min($high, $to)}]
        if {$end <= $start} continue
        set density [expr {[lindex $densities $index-1] ** 2}]
        set slope [expr {log([lindex $densities $index] ** 2 / $density) / log($high / $low)}]
        if {abs($slope + 1) < 1e-9} {
            set power [expr {$power + $density * $low * log($end / $start)}]
        } else {
            set power [expr {$power + $density * $low / ($slope + 1)
                * (($end / $low) ** ($slope + 1) - ($start / $low) ** ($slope + 1))}]
        }
    }
    expr {sqrt($power)}
}
