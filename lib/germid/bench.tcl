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
# the waveform hd3.txt, settle BAND adds settle_us from startup.txt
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
