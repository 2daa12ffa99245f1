namespace eval ::germid::offgrid {
    variable devices {sg13_hv_nmos sg13_hv_pmos}
    variable chains {1 2 4 8 16}   ;# fingers in series
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable ranges {vgs {0.5 3.6} vds {0.05 3.6} vsb {0 2.4}}
    # Largest relative errors that pass, either way
    variable limits {id 0.05 gm 0.05 gds 0.10}
}

# POINTS
# Drawn in a fixed order from one seed, so that a seed always gives the
# same points: device, nser, corner, temperature, then VGS, VDS and VSB.
proc ::germid::offgrid::points {seed count} {
    variable devices
    variable chains
    variable corners
    variable temps
    variable ranges
    expr {srand($seed)}
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        set point [dict create device [pick $devices] nser [pick $chains] \
            corner [pick $corners] temp [pick $temps]]
        dict for {axis range} $ranges {
            lassign $range low high
            dict set point $axis [expr {$low + rand() * ($high - $low)}]
        }
        lappend points $point
    }
    return $points
}

proc ::germid::offgrid::pick {values} {
    return [lindex $values [expr {int(rand() * [llength $values])}]]
}

proc ::germid::offgrid::describe {point} {
    set fields {}
    foreach name {device nser corner temp vgs vds vsb} {
        lappend fields [dict get $point $name]
    }
    return [format "%s nser %d %s %d C at VGS %.3f, VDS %.3f, VSB %.3f V" {*}$fields]
}

# DECK
# Every point gets its own deck, because ngspice's op failed gmin and source
# stepping on a deck that held 30 points at once. The chain is built twice,
# with the AC source on the gate in one copy and on the drain in the other,
# and its lowest source is ground, as in the tables.
proc ::germid::offgrid::deck {point} {
    set device [dict get $point device]
    set nser [dict get $point nser]
    set corner [dict get $point corner]
    set temp [dict get $point temp]
    set info [::germid::characterise::device $device]
    ::germid::characterise::check_condition $corner $temp
    set sign [dict get $info sign]
    set w [dict get $info w]
    set l [dict get $info l]

    lappend lines "offgrid [describe $point]"
    lappend lines ".lib cornerMOShv.lib mos_$corner"
    lappend lines ".temp $temp"
    lappend lines ".options reltol=1e-5 abstol=1e-15"

    # two copies
    foreach {copy gateAc drainAc} {gate 1 0 drain 0 1} {
        lappend lines "VG$copy g$copy 0 dc [expr {$sign * [dict get $point vgs]}] ac $gateAc"
        lappend lines "VD$copy d$copy 0 dc [expr {$sign * [dict get $point vds]}] ac $drainAc"
        lappend lines "VB$copy b$copy 0 dc [expr {-$sign * [dict get $point vsb]}]"
        for {set finger 1} {$finger <= $nser} {incr finger} {
            set lower [expr {$finger == 1 ? "0" : "n$copy[expr {$finger - 1}]"}]
            set upper [expr {$finger == $nser ? "d$copy" : "n$copy$finger"}]
            lappend lines "X$copy$finger $upper g$copy $lower b$copy $device w=${w}u l=${l}u"
        }
    }

    # op and 1 Hz
    lappend lines ".control" "set num_threads=1" "set numdgt=15" "op"
    lappend lines "let id = [expr {-$sign}] * vdgate#branch"
    lappend lines "ac lin 1 1 1"
    # ac opens a new plot, so id is read back from the op's own plot, op1 in a batch run
    lappend lines "let id = op1.id"
    lappend lines "let gm = -real(vdgate#branch)"
    lappend lines "let gds = -real(vddrain#branch)"
    lappend lines "print id gm gds > values.txt"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# DIRECT RUN
# id, gm and gds of one point from ngspice, run in its own folder
proc ::germid::offgrid::direct {folder point} {
    file mkdir $folder
    set deck [file join $folder offgrid.sp]
    set output [file join $folder values.txt]
    file delete $output $deck
    set channel [open $deck w]
    puts -nonewline $channel [deck $point]
    close $channel

    set log [::germid::ngspice::run $deck $folder]
    stepping $log
    return [values $output]
}

# A failed gmin or source stepping voids the op even where ngspice goes on
proc ::germid::offgrid::stepping {log} {
    if {![file readable $log]} {
        ::germid::fail $log "no such log"
    }
    set channel [open $log r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[regexp -nocase {stepping failed} $line]} {
            close $channel
            ::germid::fail $log:$number [string trim $line]
        }
    }
    close $channel
}

# values.txt holds one line "name = value" for each of id, gm and gds
proc ::germid::offgrid::values {path} {
    if {![file readable $path]} {
        ::germid::fail $path "no such output"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set values {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            ::germid::fail $path:$number "not a value line: [string trim $line]"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            ::germid::fail $path:$number "$name has no numeric value: $value"
        }
        dict set values $name $value
    }
    set result {}
    foreach name {id gm gds} {
        if {![dict exists $values $name]} {
            ::germid::fail $path "no value $name"
        }
        dict set result $name [dict get $values $name]
    }
    return $result
}

# COMPARISON
proc ::germid::offgrid::lookup {root point} {
    set handle [::germid::tables::open $root [dict get $point device] [dict get $point corner] \
        [dict get $point temp]]
    set values {}
    foreach name {id gm gds} {
        dict set values $name [::germid::tables::value $handle $name [dict get $point nser] \
            [dict get $point vgs] [dict get $point vds] [dict get $point vsb]]
    }
    return $values
}

# Relative errors of the table against ngspice, positive where the table is high
proc ::germid::offgrid::errors {direct table} {
    set errors {}
    foreach name {id gm gds} {
        foreach {source given} [list ngspice $direct table $table] {
            if {![dict exists $given $name]} {
                ::germid::fail $source "no value $name"
            }
        }
        set reference [expr {double([dict get $direct $name])}]
        if {$reference == 0} {
            ::germid::fail ngspice "$name is 0, so it has no relative error"
        }
        dict set errors $name [expr {([dict get $table $name] - $reference) / abs($reference)}]
    }
    return $errors
}

proc ::germid::offgrid::misses {errors} {
    variable limits
    set names {}
    dict for {name limit} $limits {
        if {abs([dict get $errors $name]) > $limit} {
            lappend names $name
        }
    }
    return $names
}

# Errors in per cent, as {name +1.23 ...}
proc ::germid::offgrid::percent {errors} {
    set result {}
    dict for {name error} $errors {
        lappend result $name [format %+.2f [expr {100 * $error}]]
    }
    return $result
}
