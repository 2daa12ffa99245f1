namespace eval ::germid::sample {
    # Devices of bootstrap_sh with a terminal on a boosted node (TP/TN or
    # GP/GN), as drain, gate and source. Each node is a column of the stress
    # record without its side, P or N; vdd is shared by both sides.
    variable boosted {
        MC  {t g vdd}
        MP  {g x t}
        MW  {f g out}
        MI  {b g f}
        MX  {x g b}
        MGC {g vdd d}
    }

    # The held sample is read this long after the falling CLK edge, once the
    # switch has opened, and may differ from the switch's input at the edge
    # by at most the limit.
    variable hold_delay 2e-9
    variable sample_limit 0.05
}

# A wrdata file of several vectors with wr_singlescale and wr_vecnames set:
# the header "time NAME ...", then one line a point, time rising. Every name
# in NAMES must be a column. Lines starting with "#" are skipped.
proc ::germid::sample::read_table {path names} {
    if {![file readable $path]} {
        ::germid::fail $path "no such record"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header {}
    set rows {}
    set places {}
    set line 0
    foreach text $lines {
        incr line
        set fields [regexp -all -inline {\S+} $text]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {![llength $header]} {
            if {[lindex $fields 0] ne "time" || [llength $fields] < 2} {
                ::germid::fail $path:$line "no header \"time NAME ...\" before the points (set wr_vecnames)"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            ::germid::fail $path:$line "[llength $fields] fields where the header names [llength $header]"
        }
        set row {}
        foreach field $fields {
            lappend row [::germid::figures::number $path:$line $field]
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            ::germid::fail $path:$line "time [lindex $row 0] s is not after [lindex $rows end 0] s"
        }
        lappend rows $row
        lappend places $line
    }
    if {![llength $header]} {
        ::germid::fail $path "empty record"
    }
    if {[llength $rows] < 2} {
        ::germid::fail $path "[llength $rows] points, too few for a record"
    }

    # COLUMNS
    set columns [dict create]
    foreach name [concat time $names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            ::germid::fail $path "no column $name"
        }
        set values {}
        foreach row $rows {
            lappend values [lindex $row $index]
        }
        dict set columns $name $values
    }
    dict create path $path times [dict get $columns time] columns $columns places $places
}

# Fails unless the record runs from START to STOP seconds, within a part in
# 10^9 of STOP for the digits that ngspice prints
proc ::germid::sample::covers {record start stop} {
    set times [dict get $record times]
    set slack [expr {abs($stop) * 1e-9}]
    if {[lindex $times 0] > $start + $slack} {
        ::germid::fail [dict get $record path] "the record starts at [lindex $times 0] s, after the run's start at $start s"
    }
    if {[lindex $times end] < $stop - $slack} {
        ::germid::fail [dict get $record path] "the record ends at [lindex $times end] s, before the run's end at $stop s"
    }
}

proc ::germid::sample::column {record name} {
    dict get $record columns $name
}

# Value of a column at time T, linear between the points around it
proc ::germid::sample::at {record name time} {
    set times [dict get $record times]
    set values [column $record $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        ::germid::fail [dict get $record path] "$time s lies outside the record"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set start [lindex $times $low]
    set first [lindex $values $low]
    expr {$first + ([lindex $values $high] - $first) * ($time - $start) / ([lindex $times $high] - $start)}
}

# Times where CLK falls through half of VDD, both taken from the record
proc ::germid::sample::falling_edges {record {clock clk} {supply vdd}} {
    set times [dict get $record times]
    set edges {}
    set before {}
    foreach time $times clk [column $record $clock] vdd [column $record $supply] {
        set level [expr {$clk - $vdd / 2.0}]
        if {$before ne "" && $before >= 0 && $level < 0} {
            lappend edges [expr {$previous + ($time - $previous) * $before / ($before - $level)}]
        }
        set before $level
        set previous $time
    }
    return $edges
}

# HELD SAMPLES
# At each edge the differential input of the switches, INPUTS as {P N}
# columns, against the differential held output DELAY later. Returns a list
# of {edge input held} in volts.
proc ::germid::sample::samples {record edges inputs outputs delay} {
    lassign $inputs inputP inputN
    lassign $outputs outputP outputN
    set result {}
    foreach edge $edges {
        set input [expr {[at $record $inputP $edge] - [at $record $inputN $edge]}]
        set later [expr {$edge + $delay}]
        set held [expr {[at $record $outputP $later] - [at $record $outputN $later]}]
        lappend result [list $edge $input $held]
    }
    return $result
}

# The largest difference of a held sample from its input, in volts; any past
# LIMIT fails with its edge
proc ::germid::sample::check {path samples limit} {
    if {![llength $samples]} {
        ::germid::fail $path "no falling CLK edge, so no sample to check"
    }
    set largest 0.0
    foreach sample $samples {
        lassign $sample edge input held
        set error [expr {abs($held - $input)}]
        if {$error > $limit} {
            ::germid::fail $path [format "the sample held at %.6g us is %.4g V against %.4g V at the switches' input, %.1f mV apart, over %.0f mV, so no figure is printed" \
                [expr {$edge * 1e6}] $held $input [expr {$error * 1e3}] [expr {$limit * 1e3}]]
        }
        set largest [expr {max($largest, $error)}]
    }
    return $largest
}

# GREATEST DEVICE VOLTAGE
# The largest |Vgs|, |Vgd| or |Vds| over every point of the record for
# DEVICES, a list of {name drain gate source} with column names. Returns a
# dict of volts, device, pair (gs, gd or ds) and time; on a tie the first
# device and pair in order stands.
proc ::germid::sample::greatest {record devices} {
    if {![llength $devices]} {
        ::germid::fail [dict get $record path] "no device to measure"
    }
    set largest -1.0
    foreach device $devices {
        lassign $device name drain gate source
        foreach {pair one other} [list gs $gate $source gd $gate $drain ds $drain $source] {
            set index 0
            foreach a [column $record $one] b [column $record $other] {
                set volts [expr {abs($a - $b)}]
                if {$volts > $largest} {
                    set largest $volts
                    set where [list $name $pair $index]
                }
                incr index
            }
        }
    }
    lassign $where name pair index
    dict create volts $largest device $name pair $pair time [lindex [dict get $record times] $index]
}

# bootstrap_sh's boosted devices on both sides as {name drain gate source}
proc ::germid::sample::boosted_devices {} {
    variable boosted
    set devices {}
    foreach side {p n} {
        dict for {name nodes} $boosted {
            set columns {}
            foreach node $nodes {
                lappend columns [expr {$node eq "vdd" ? "vdd" : "$node$side"}]
            }
            lappend devices [list [string toupper $name$side] {*}$columns]
        }
    }
    return $devices
}

# SUPPLY
# Average of a column from START to STOP by the trapezoid rule on the
# record's own points, cut at both ends by interpolation
proc ::germid::sample::average {record name start stop} {
    if {$stop <= $start} {
        ::germid::fail [dict get $record path] "the window from $start to $stop s is empty"
    }
    covers $record $start $stop
    set times [dict get $record times]
    set values [column $record $name]
    set area 0.0
    set lastTime $start
    set lastValue [at $record $name $start]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set area [expr {$area + ($time - $lastTime) * ($value + $lastValue) / 2.0}]
        set lastTime $time
        set lastValue $value
    }
    set end [at $record $name $stop]
    set area [expr {$area + ($stop - $lastTime) * ($end + $lastValue) / 2.0}]
    expr {$area / ($stop - $start)}
}

# AFTER A BOOTSTRAP_SH DECK
# Each transient deck prints its clock into clock.txt and writes its record.
# The stress deck prints hold, period and stop, the supply deck adds the
# start of the average, settled, and the sfdr deck prints the sample times
# (period, first, stop), their count and the carrier bin. Returns the
# figures as "name = value" lines.
proc ::germid::sample::post {folder mode} {
    set clockPath [file join $folder clock.txt]
    switch -- $mode {
        stress {
            variable hold_delay
            variable sample_limit
            set clock [::germid::figures::require [::germid::figures::parse $clockPath] {hold period stop} $clockPath]
            dict with clock {}
            set cycles [whole $clockPath [expr {($stop - $hold) / $period}]]
            set path [file join $folder stress.txt]
            set names {clk vdd fp fn gp gn tp tn bp bn xp xn dp dn outp outn}
            set record [read_table $path $names]
            covers $record 0 $stop

            # SAMPLE CHECK
            set edges [falling_edges $record]
            if {[llength $edges] != $cycles} {
                ::germid::fail $path "[llength $edges] falling CLK edges where the run has $cycles"
            }
            set samples [samples $record $edges {fp fn} {outp outn} $hold_delay]
            set error [check $path $samples $sample_limit]

            set worst [greatest $record [boosted_devices]]
            set figures [list gate_stress_v [dict get $worst volts] sample_error_mv [expr {$error * 1e3}]]
        }
        supply {
            set clock [::germid::figures::require [::germid::figures::parse $clockPath] {hold period settled stop} $clockPath]
            dict with clock {}
            whole $clockPath [expr {($stop - $settled) / $period}]
            set path [file join $folder supply.txt]
            set record [read_table $path idd]
            covers $record 0 $stop
            set current [average $record idd $settled $stop]
            if {$current <= 0} {
                ::germid::fail $path "average supply current $current A is not positive"
            }
            set figures [list idd_ua [expr {$current * 1e6}]]
        }
        sfdr {
            set clock [::germid::figures::require [::germid::figures::parse $clockPath] {period first stop count bin} $clockPath]
            dict with clock {}
            set path [file join $folder sfdr.txt]
            set wave [::germid::dft::read_wave $path]

            # SAMPLE GRID
            set times [dict get $wave times]
            set slack [expr {abs($stop) * 1e-9}]
            if {abs([lindex $times 0] - $first) > $slack} {
                ::germid::fail $path "the record starts at [lindex $times 0] s, not at the first sample at $first s"
            }
            if {abs([lindex $times end] - $stop) > $slack} {
                ::germid::fail $path "the record ends at [lindex $times end] s, not at the last sample at $stop s"
            }
            set points [llength $times]
            set step [expr {([lindex $times end] - [lindex $times 0]) / ($points - 1)}]
            if {abs($step / $period - 1) > 1e-6} {
                ::germid::fail $path [format "the record's %d points are %.9g s apart, not the clock period of %.9g s" $points $step $period]
            }
            set result [::germid::dft::sfdr $wave $count $bin]

            # SPECTRUM FOR THE PLOT
            set carrier [dict get $result carrier_v]
            set channel [open [file join $folder spectrum.txt] w]
            puts $channel "bin frequency_hz level_dbc"
            set amplitudes [dict get $result amplitudes]
            for {set index 1} {$index < [llength $amplitudes]} {incr index} {
                set level [expr {20 * log10([lindex $amplitudes $index] / $carrier)}]
                puts $channel [format "%d %.9g %.6g" $index [expr {$index / ($count * $period)}] $level]
            }
            close $channel
            set figures [list sfdr_db [dict get $result sfdr_db] spur_bin [dict get $result spur_bin] carrier_v $carrier]
        }
        default {
            ::germid::fail post "unknown bench $mode, not stress, supply or sfdr"
        }
    }
    set lines {}
    foreach {name value} $figures {
        lappend lines "$name = [format %.6g $value]"
    }
    return [join $lines \n]
}

# A count of clock periods that must be a whole number of at least one
proc ::germid::sample::whole {path count} {
    set rounded [expr {round($count)}]
    if {$rounded < 1 || abs($count - $rounded) > 1e-6} {
        ::germid::fail $path [format "the run spans %.6g clock periods, not a whole number" $count]
    }
    return $rounded
}
