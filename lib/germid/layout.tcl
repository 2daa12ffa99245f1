namespace eval ::germid::layout {
    # Coordinates are integer nanometres until the script is written.
    variable tracks {T0 800 T1 1230 T2 1660 T3 2090 T4 2520 TG 2950 T5 3380}
    variable bridge_y {1550 1750}
    variable finger_height 3100
    variable ring_gap 1000        ;# rows to the inner edge of their ring
    variable group_gap 4000       ;# ring to ring, wells included
    variable channel_gap 6000     ;# room for the CC ring tie
    variable line_width {VDD 1000 VSS 1000}
    variable line_default 500
    variable line_space 1000
    variable mim_gap 8000         ;# channel to the MIM array's dummy ring
    variable mim_lift 12000       ;# keeps the two arrays' buses at different heights

    variable uses {}
    variable shapes {}
    variable labels {}
    variable boosted {}           ;# wire length of each boosted net, nm
}

proc ::germid::layout::nm {microns} {
    return [expr {round($microns * 1000.0)}]
}

proc ::germid::layout::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

# LEAF CELLS
# Pitches from cells/pitch.tcl and pin shapes from cells/pins.tcl, in nm
proc ::germid::layout::leaves {root} {
    set folder [file join $root cells]
    set child [interp create -safe]
    try {
        foreach name {pitch pins} {
            set path [file join $folder $name.tcl]
            if {![file readable $path]} {
                ::germid::fail $path "no such file"
            }
            set channel [open $path r]
            set script [read $channel]
            close $channel
            if {[catch {interp eval $child $script} message]} {
                ::germid::fail $path $message
            }
        }
        set pitch [interp eval $child {set pitch}]
        set pins [interp eval $child {set pins}]
    } finally {
        interp delete $child
    }

    set leaves {}
    dict for {cell step} $pitch {
        if {![dict exists $pins $cell]} {
            ::germid::fail [file join $folder pins.tcl] "no pins of $cell"
        }
        set shapes {}
        dict for {name shape} [dict get $pins $cell] {
            lassign $shape layer x0 y0 x1 y1
            dict set shapes $name [list $layer [nm $x0] [nm $y0] [nm $x1] [nm $y1]]
        }
        dict set leaves $cell [dict create \
            pitch [list [nm [lindex $step 0]] [nm [lindex $step 1]]] pins $shapes \
            mag [file exists [file join $folder $cell.mag]]]
    }
    return $leaves
}

proc ::germid::layout::leaf {leaves cell where} {
    if {![dict exists $leaves $cell] || ![dict get $leaves $cell mag]} {
        ::germid::fail $where "no leaf cell $cell in cells/ (needs $cell.mag, a pitch and its pins)"
    }
    return [dict get $leaves $cell]
}

proc ::germid::layout::dummy_of {cell} {
    return [string map {_finger _dummy} $cell]
}

# DRAWING
proc ::germid::layout::clear {} {
    variable uses {}
    variable shapes {}
    variable labels {}
}

proc ::germid::layout::use {cell x y name} {
    variable uses
    lappend uses [list $cell $x $y $name]
}

proc ::germid::layout::rect {layer x0 y0 x1 y1} {
    variable shapes
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

# A square contact of the given size centred on x y
proc ::germid::layout::cut {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ::germid::layout::label {name layer x0 y0 x1 y1 port} {
    variable labels
    lappend labels [list $name $layer $x0 $y0 $x1 $y1 $port]
}

# PLACEMENT PATTERNS
# Counts of a total split over rows as evenly as may be; the rows with one
# more stand in pairs from the outer rows inwards, so the split is symmetric
# about the middle where the counts allow
proc ::germid::layout::spread {total rows} {
    if {$rows < 1 || $rows > $total} {
        ::germid::fail rows "$total cannot fill $rows rows"
    }
    set counts [lrepeat $rows [expr {$total / $rows}]]
    set extra [expr {$total % $rows}]
    set low 0
    set high [expr {$rows - 1}]
    while {$extra > 1} {
        lset counts $low [expr {[lindex $counts $low] + 1}]
        lset counts $high [expr {[lindex $counts $high] + 1}]
        incr extra -2
        incr low
        incr high -1
    }
    if {$extra} {
        set middle [expr {$rows % 2 ? $rows / 2 : $low}]
        lset counts $middle [expr {[lindex $counts $middle] + 1}]
    }
    return $counts
}

# Rows of an interdigitated pair, bottom first: ABBA units, each row the
# mirror of the one below, with a dummy at each end. Without a row count the
# squarest block is taken.
proc ::germid::layout::pair_rows {count rows width height} {
    if {$count < 4 || $count % 4} {
        ::germid::fail pair "ABBA units need a finger count divisible by 4, not $count"
    }
    set units [expr {$count / 4}]
    if {$rows eq ""} {
        set best ""
        for {set candidate 1} {$candidate <= $units} {incr candidate} {
            set widest [expr {($units + $candidate - 1) / $candidate}]
            set across [expr {(4 * $widest + 2) * $width}]
            set up [expr {$candidate * $height}]
            set skew [expr {abs(log(double($across) / $up))}]
            if {$best eq "" || $skew < $best} {
                set best $skew
                set rows $candidate
            }
        }
    }
    set pattern {}
    set row 0
    foreach count [spread $units $rows] {
        set unit [expr {$row % 2 ? {B A A B} : {A B B A}}]
        set line D
        for {set index 0} {$index < $count} {incr index} {
            lappend line {*}$unit
        }
        lappend line D
        lappend pattern $line
        incr row
    }
    return $pattern
}

# Chains of the listed devices, spread over the rows; a device named twice
# has its chains split between its places, the first taking any odd one
proc ::germid::layout::chain_rows {names npars rows} {
    set places {}
    foreach name $names {
        dict incr places $name
    }
    set sequence {}
    set given {}
    foreach name $names {
        set npar [dict get $npars $name]
        dict incr given $name
        set place [dict get $given $name]
        set share [lindex [spread $npar [dict get $places $name]] [expr {$place - 1}]]
        for {set index 0} {$index < $share} {incr index} {
            lappend sequence $name
        }
    }
    set pattern {}
    set first 0
    foreach count [spread [llength $sequence] $rows] {
        lappend pattern [lrange $sequence $first [expr {$first + $count - 1}]]
        incr first $count
    }
    return $pattern
}

# SLOTS
# One slot per finger: its cell and nets, and whether its drain joins the
# next finger's source. A chain's inner nets are empty, never routed.
proc ::germid::layout::chain_slots {name device chain} {
    set nser [dict get $device nser]
    set slots {}
    for {set index 1} {$index <= $nser} {incr index} {
        set source [expr {$index == 1 ? [dict get $device s] : ""}]
        set drain [expr {$index == $nser ? [dict get $device d] : ""}]
        lappend slots [dict create cell [dict get $device cell] name ${name}_${chain}_$index \
            s $source d $drain g [dict get $device g] bridge [expr {$index < $nser}]]
    }
    return $slots
}

proc ::germid::layout::dummy_slot {cell} {
    return [dict create cell [dummy_of $cell]]
}

proc ::germid::layout::device {sizing name} {
    if {![dict exists $sizing devices $name]} {
        ::germid::fail floorplan "no device $name in the sizing"
    }
    return [dict get $sizing devices $name]
}

# Rows of slots of one group, with its cell and bulk net
proc ::germid::layout::group_rows {sizing leaves group} {
    set kind [lindex $group 0]
    set options [lrange $group 1 end]
    switch -- $kind {
        pair {
            lassign $options first second
            set rows [expr {[dict exists [lrange $options 2 end] rows] ? [dict get [lrange $options 2 end] rows] : ""}]
            set names [list $first $second]
        }
        chains {
            set names [lindex $options 0]
            set rows [dict get [lrange $options 1 end] rows]
        }
        default {
            ::germid::fail floorplan "unknown group kind $kind"
        }
    }

    set cell ""
    set bulk ""
    set npars {}
    foreach name $names {
        set device [device $sizing $name]
        if {$cell ne "" && [dict get $device cell] ne $cell} {
            ::germid::fail floorplan "$name is a [dict get $device cell], not a $cell as the rest of its group"
        }
        if {$bulk ne "" && [dict get $device b] ne $bulk} {
            ::germid::fail floorplan "$name has its bulk on [dict get $device b], not on $bulk as the rest of its group"
        }
        set cell [dict get $device cell]
        set bulk [dict get $device b]
        leaf $leaves $cell $name
        leaf $leaves [dummy_of $cell] $name
        dict set npars $name [dict get $device npar]
    }
    lassign [dict get $leaves $cell pitch] width height

    set result {}
    if {$kind eq "pair"} {
        lassign $names first second
        set one [device $sizing $first]
        set two [device $sizing $second]
        if {[dict get $one npar] != [dict get $two npar] || [dict get $one nser] != 1 || [dict get $two nser] != 1} {
            ::germid::fail floorplan "$first and $second must be equal parallel fingers to interdigitate"
        }
        set chains {A 0 B 0}
        foreach line [pair_rows [expr {2 * [dict get $one npar]}] $rows $width $height] {
            set row {}
            foreach letter $line {
                if {$letter eq "D"} {
                    lappend row [dummy_slot $cell]
                    continue
                }
                dict incr chains $letter
                set chain [dict get $chains $letter]
                set name [expr {$letter eq "A" ? $first : $second}]
                lappend row {*}[chain_slots $name [device $sizing $name] $chain]
            }
            lappend result $row
        }
    } else {
        set chains {}
        foreach line [chain_rows $names $npars $rows] {
            set row [list [dummy_slot $cell]]
            foreach name $line {
                dict incr chains $name
                lappend row {*}[chain_slots $name [device $sizing $name] [dict get $chains $name]]
            }
            lappend row [dummy_slot $cell]
            lappend result $row
        }
    }
    return [dict create cell $cell bulk $bulk rows $result width $width height $height]
}

# ROUTING TRACKS OF A ROW
# Gates take TG and T5 above the fingers; a gate that is also a drain takes
# T4, or T2 for a second one, so that its drain reaches it. Drains take T0
# and T2 first, and a source the next of T2 and T4, so that the two outputs
# of a pair have a free track on each side, away from the gates and the tail.
proc ::germid::layout::row_tracks {row bulk} {
    set gates {}
    set drains {}
    set sources {}
    foreach slot $row {
        if {![dict exists $slot g]} continue
        foreach key {d s} list {drains sources} {
            set net [dict get $slot $key]
            if {$net ne "" && $net ne $bulk && $net ni $drains && $net ni $sources} {
                lappend $list $net
            }
        }
        set net [dict get $slot g]
        if {$net ni $gates} {
            lappend gates $net
        }
    }
    if {[llength $gates] > 2} {
        ::germid::fail row "three gate nets in one row: $gates"
    }
    set ends [concat $drains $sources]
    set map {}
    set above {TG T5}
    set below {T4 T2}
    foreach net $gates {
        if {$net in $ends} {
            dict set map $net [lindex $below 0]
            set below [lrange $below 1 end]
        } else {
            dict set map $net [lindex $above 0]
            set above [lrange $above 1 end]
        }
    }
    set free {}
    foreach track {T0 T1 T2 T3 T4} {
        if {$track ni [dict values $map]} {
            lappend free $track
        }
    }
    foreach list [list $drains $sources] order {{T0 T2 T1 T3 T4} {T2 T4 T1 T3 T0}} {
        foreach net $list {
            if {[dict exists $map $net]} continue
            set track ""
            foreach candidate $order {
                if {$candidate in $free} {
                    set track $candidate
                    break
                }
            }
            if {$track eq ""} {
                ::germid::fail row "more source and drain nets in one row than its five tracks"
            }
            dict set map $net $track
            set free [lsearch -all -inline -not -exact $free $track]
        }
    }
    return $map
}

# ONE ROW
# Returns each net's track: {track y, via x farthest from the channel}, the
# leftmost via unless far is max. A mirrored row takes its tracks from the
# unmirrored order, so that both sides put each net on the same track.
proc ::germid::layout::row {leaves cell bulk slots width x0 y0 {far min} {unmirrored ""}} {
    variable tracks
    variable bridge_y
    set map [row_tracks [expr {[llength $unmirrored] ? $unmirrored : $slots}] $bulk]
    set pins [dict get $leaves $cell pins]
    set gate [dict get $pins G]
    set gate_x [expr {([lindex $gate 1] + [lindex $gate 3]) / 2}]
    set gate_y [expr {([lindex $gate 2] + [lindex $gate 4]) / 2}]
    set rail [lindex [dict get $pins B] 4]

    set reach {}
    set x $x0
    set index 0
    foreach slot $slots {
        use [dict get $slot cell] $x $y0 [expr {[dict exists $slot name] ? [dict get $slot name] : ""}]
        if {[dict exists $slot g]} {
            foreach key {s d} {
                set net [dict get $slot $key]
                if {$net eq ""} continue
                lassign [dict get $pins [string toupper $key]] layer left bottom right
                set centre [expr {$x + ($left + $right) / 2}]
                if {$net eq $bulk} {
                    rect m1 [expr {$x + $left}] [expr {$y0 + $rail - 50}] [expr {$x + $right}] [expr {$y0 + $bottom + 50}]
                    continue
                }
                set y [expr {$y0 + [dict get $tracks [dict get $map $net]]}]
                rect m1 [expr {$centre - 105}] [expr {$y - 150}] [expr {$centre + 105}] [expr {$y + 150}]
                rect m2 [expr {$centre - 105}] [expr {$y - 350}] [expr {$centre + 105}] [expr {$y + 350}]
                cut via1 $centre $y 200
                cut via2 $centre $y 200
                lappend reach $net $centre
            }

            set net [dict get $slot g]
            set centre [expr {$x + $gate_x}]
            set pad [expr {$y0 + $gate_y}]
            set y [expr {$y0 + [dict get $tracks [dict get $map $net]]}]
            cut via1 $centre $pad 200
            rect m2 [expr {$centre - 105}] [expr {min($pad - 550, $y - 150)}] [expr {$centre + 105}] [expr {max($pad + 150, $y + 150)}]
            cut via2 $centre $y 200
            lappend reach $net $centre

            if {[dict get $slot bridge]} {
                set drain [dict get $pins D]
                set source [dict get $pins S]
                rect m1 [expr {$x + [lindex $drain 1]}] [expr {$y0 + [lindex $bridge_y 0]}] \
                    [expr {$x + $width + [lindex $source 3]}] [expr {$y0 + [lindex $bridge_y 1]}]
            }
        }
        set x [expr {$x + $width}]
        incr index
    }

    set result {}
    foreach {net centre} $reach {
        set y [expr {$y0 + [dict get $tracks [dict get $map $net]]}]
        if {![dict exists $result $net] || ($far eq "min" ? $centre < [lindex [dict get $result $net] 1] : $centre > [lindex [dict get $result $net] 1])} {
            dict set result $net [list $y $centre]
        }
    }
    return [list $result $x]
}

# Tap columns and levels of a group's guard ring
proc ::germid::layout::ring_size {leaves spec} {
    variable ring_gap
    variable finger_height
    set cell [dict get $spec cell]
    set rows [dict get $spec rows]
    set tap [expr {[string match hvp* $cell] ? "ntap_ring" : "ptap_ring"}]
    lassign [dict get [leaf $leaves $tap group] pitch] step
    set most 0
    foreach row $rows {
        set most [expr {max($most, [llength $row])}]
    }
    set across [expr {$most * [dict get $spec width] + 2 * $ring_gap}]
    set up [expr {([llength $rows] - 1) * [dict get $spec height] + $finger_height + 2 * $ring_gap}]
    return [list [expr {int(ceil(double($across) / $step)) + 2}] [expr {int(ceil(double($up) / $step)) + 2}] $step]
}

# Slots of a row in mirrored order; a chain keeps its own order, so that its
# bridges still run rightwards
proc ::germid::layout::mirror_row {row} {
    set units {}
    set unit {}
    foreach slot $row {
        lappend unit $slot
        if {![dict exists $slot bridge] || ![dict get $slot bridge]} {
            lappend units $unit
            set unit {}
        }
    }
    set result {}
    foreach unit [lreverse $units] {
        lappend result {*}$unit
    }
    return $result
}

# ONE GROUP IN ITS GUARD RING
# Returns the track requests {net y x} and the ring's outer box. A mirrored
# group has its channel on the left: its rows stand against the right side of
# the ring in mirrored order, and its tracks and ring tie leave leftwards.
proc ::germid::layout::group {leaves spec x0 y0 {mirror 0}} {
    variable ring_gap
    set cell [dict get $spec cell]
    set bulk [dict get $spec bulk]
    set rows [dict get $spec rows]
    set width [dict get $spec width]
    set height [dict get $spec height]
    set tap [expr {[string match hvp* $cell] ? "ntap_ring" : "ptap_ring"}]
    lassign [dict get [leaf $leaves $tap group] pitch] step

    lassign [ring_size $leaves $spec] columns levels
    set inner_x [expr {$x0 + $step}]
    set inner_y [expr {$y0 + $step}]
    set rows_x [expr {$inner_x + $ring_gap}]
    set rows_y [expr {$inner_y + $ring_gap}]
    set x1 [expr {$x0 + $columns * $step}]
    set y1 [expr {$y0 + $levels * $step}]

    # ring
    for {set column 0} {$column < $columns} {incr column} {
        use $tap [expr {$x0 + $column * $step}] $y0 ""
        use $tap [expr {$x0 + $column * $step}] [expr {$y1 - $step}] ""
    }
    for {set level 1} {$level < $levels - 1} {incr level} {
        use $tap $x0 [expr {$y0 + $level * $step}] ""
        use $tap [expr {$x1 - $step}] [expr {$y0 + $level * $step}] ""
    }
    if {$tap eq "ntap_ring"} {
        rect nwell [expr {$x0 - 620}] [expr {$y0 - 620}] [expr {$x1 + 620}] [expr {$y1 + 620}]
    }

    # rows, their rails joined to the ring
    set requests {}
    set y $rows_y
    foreach row $rows {
        set start $rows_x
        set far min
        set unmirrored ""
        if {$mirror} {
            set unmirrored $row
            set row [mirror_row $row]
            set start [expr {$x1 - $step - $ring_gap - [llength $row] * $width}]
            set far max
        }
        lassign [row $leaves $cell $bulk $row $width $start $y $far $unmirrored] reach end
        dict for {net place} $reach {
            lappend requests [list $net {*}$place]
        }
        rect m1 [expr {$x0 + $step - 50}] $y $start [expr {$y + 300}]
        rect m1 $end $y [expr {$x1 - $step + 50}] [expr {$y + 300}]
        set y [expr {$y + $height}]
    }

    # ring tie on the bottom row
    set tie_y [expr {$y0 + $step / 2}]
    set first [expr {$mirror ? $x0 + $step : $x1 - 5 * $step}]
    rect m2 $first [expr {$tie_y - 220}] [expr {$first + 4 * $step}] [expr {$tie_y + 220}]
    for {set column 0} {$column < 4} {incr column} {
        set centre [expr {$first + $column * $step + $step / 2}]
        cut via1 $centre $tie_y 200
        cut via2 $centre $tie_y 200
    }
    set via [expr {$mirror ? $first + 3 * $step + $step / 2 : $first + $step / 2}]
    lappend requests [list $bulk $tie_y $via 400]
    return [list $requests [list $x0 $y0 $x1 $y1]]
}

# MIM ARRAY WITH ITS DUMMY RING
# Columns of units of two capacitors, interleaved ABBA; a column short of
# full holds dummy units at its top, strapped to the ring. Under each column a
# Metal4 line takes the bottom plates and over it a TopMetal2 line the top
# plates, so that no line passes a plate of the other capacitor. The first
# capacitor's bottom plates leave downwards and its top plates upwards, the
# second's the other way. The dummy plates are strapped into one ring on
# Metal5 and TopMetal1 and tied to VSS.
proc ::germid::layout::column_pattern {columns} {
    set pattern {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend pattern [lindex {A B B A} [expr {$column % 4}]]
    }
    return $pattern
}

# One capacitor alone fills every column; its top plates leave upwards and
# its bottom plates downwards, or upwards too with rise. A flipped array
# holds its short columns where the mirror of the unflipped one does.
proc ::germid::layout::mim {sizing leaves names rows x0 y0 side {flip 0} {rise 0}} {
    lassign [dict get [leaf $leaves cmim_unit mim] pitch] step
    set units {}
    foreach name $names {
        if {![dict exists $sizing capacitors $name]} {
            ::germid::fail floorplan "no capacitor $name in the sizing"
        }
        set capacitor [dict get $sizing capacitors $name]
        leaf $leaves [dict get $capacitor cell] $name
        lappend units [dict get $capacitor units]
    }
    lassign $names first second
    lassign $units count other
    if {[llength $names] == 1} {
        set other $count
    }
    if {$count != $other} {
        ::germid::fail floorplan "$first and $second have $count and $other units; interleaved columns need equal counts"
    }
    if {$rows < 1 || $rows > $count} {
        ::germid::fail floorplan "$count units of $first cannot fill columns of $rows rows"
    }
    set perCapacitor [expr {($count + $rows - 1) / $rows}]
    set columns [expr {[llength $names] * $perCapacitor}]
    set pattern [column_pattern $columns]
    if {[llength $names] == 1} {
        set pattern [lrepeat $columns A]
    }

    # units short of full columns, one a column from the outer columns of
    # each capacitor inwards, left as dummies at the top
    set short [lrepeat [expr {$columns + 1}] 0]
    foreach letter [lsort -unique $pattern] {
        set own [lsearch -all -exact $pattern $letter]
        set order {}
        while {[llength $own]} {
            lappend order [lindex $own 0]
            if {[llength $own] > 1} {
                lappend order [lindex $own end]
            }
            set own [lrange $own 1 end-1]
        }
        for {set index 0} {$index < $perCapacitor * $rows - $count} {incr index} {
            set column [expr {[lindex $order [expr {$index % [llength $order]}]] + 1}]
            lset short $column [expr {[lindex $short $column] + 1}]
        }
    }
    if {$flip} {
        set short [list 0 {*}[lreverse [lrange $short 1 end]]]
    }

    set top_y [expr {$y0 + ($rows + 2) * $step}]
    set right_x [expr {$x0 + ($columns + 2) * $step}]
    set below_m3 [expr {$y0 - 1750}]
    set below_tm1 [expr {$y0 - 4000}]
    set above_m3 [expr {$top_y + 1750}]
    set above_tm1 [expr {$top_y + 4000}]

    # dummy units and ring straps
    for {set column 0} {$column < $columns + 2} {incr column} {
        for {set level 0} {$level < $rows + 2} {incr level} {
            set x [expr {$x0 + $column * $step}]
            set y [expr {$y0 + $level * $step}]
            set ring [expr {$column == 0 || $level == 0 || $column == $columns + 1 || $level == $rows + 1}]
            if {!$ring} continue
            use cmim_unit $x $y ""
            if {($level == 0 || $level == $rows + 1) && $column < $columns + 1} {
                rect m5 [expr {$x + 11500}] [expr {$y + 300}] [expr {$x + $step + 300}] [expr {$y + 11500}]
                rect m6 [expr {$x + 10900}] [expr {$y + 900}] [expr {$x + $step + 900}] [expr {$y + 10900}]
            }
            if {($column == 0 || $column == $columns + 1) && $level < $rows + 1} {
                rect m5 [expr {$x + 300}] [expr {$y + 11500}] [expr {$x + 11500}] [expr {$y + $step + 300}]
                rect m6 [expr {$x + 900}] [expr {$y + 10900}] [expr {$x + 10900}] [expr {$y + $step + 900}]
            }
        }
    }

    # active columns, their lines and vias
    set buses {}
    set numbers {}
    for {set column 1} {$column <= $columns} {incr column} {
        set x [expr {$x0 + $column * $step}]
        set which [expr {[lindex $pattern [expr {$column - 1}]] eq "A" ? 0 : 1}]
        set name [lindex $names $which]
        set capacitor [dict get $sizing capacitors $name]
        set filled [expr {$rows - [lindex $short $column]}]
        for {set level 1} {$level <= $rows} {incr level} {
            set y [expr {$y0 + $level * $step}]
            if {$level > $filled} {
                use cmim_unit $x $y ""
                rect m5 [expr {$x + 300}] [expr {$y + 11500}] [expr {$x + 11500}] [expr {$y + $step + 300}]
                rect m6 [expr {$x + 900}] [expr {$y + 10900}] [expr {$x + 10900}] [expr {$y + $step + 900}]
                continue
            }
            dict incr numbers $name
            use cmim_unit $x $y ${name}_[dict get $numbers $name]
            cut via4 [expr {$x + 600}] [expr {$y + 5900}] 200
            cut via6 [expr {$x + 5900}] [expr {$y + 5900}] 1900
        }
        set low [expr {$y0 + $step + 5900}]
        set high [expr {$y0 + $filled * $step + 5900}]
        if {$which == 0 && $rise} {
            set bottom [list up $above_m3]
            set top [list up $above_tm1]
        } elseif {$which == 0} {
            set bottom [list down $below_m3]
            set top [list up $above_tm1]
        } else {
            set bottom [list up $above_m3]
            set top [list down $below_tm1]
        }

        foreach {end layer left right via size margin reach net} [list \
                $bottom m4 350 850 via3 200 250 150 [dict get $capacitor bottom] \
                $top m7 4900 6900 via6 1900 1000 1000 [dict get $capacitor top]] {
            lassign $end way bus
            if {$way eq "down"} {
                rect $layer [expr {$x + $left}] [expr {$bus - $margin}] [expr {$x + $right}] [expr {$high + $reach}]
            } else {
                rect $layer [expr {$x + $left}] [expr {$low - $reach}] [expr {$x + $right}] [expr {$bus + $margin}]
            }
            cut $via [expr {$x + ($left + $right) / 2}] $bus $size
            dict set buses $way$layer [list $net $bus]
        }
    }

    # buses across the array
    set bus_left [expr {$x0 + $step}]
    set bus_right [expr {$right_x - $step}]
    set result {}
    dict for {key bus} $buses {
        lassign $bus net y
        if {[string match *m4 $key]} {
            rect m3 $bus_left [expr {$y - 250}] $bus_right [expr {$y + 250}]
            lappend result [list $net m3 $y $bus_left $bus_right]
        } else {
            rect m6 $bus_left [expr {$y - 1000}] $bus_right [expr {$y + 1000}]
            lappend result [list $net m6 $y $bus_left $bus_right]
        }
    }

    # ring tie to VSS beside the bottom corner nearest the channel
    set tie_y [expr {$y0 + 4000}]
    if {$side eq "left"} {
        set edge $x0
        set far [expr {$x0 - 3500}]
        set plate_m5 [expr {$x0 + 300}]
        set plate_m6 [expr {$x0 + 900}]
        set via [expr {$x0 - 2000}]
        set pad [expr {$x0 - 3000}]
    } else {
        set edge $right_x
        set far [expr {$right_x + 3500}]
        set plate_m5 [expr {$right_x - 300}]
        set plate_m6 [expr {$right_x - 900}]
        set via [expr {$right_x + 2000}]
        set pad [expr {$right_x + 3000}]
    }
    rect m5 [expr {min($far, $plate_m5)}] [expr {$tie_y - 1000}] [expr {max($far, $plate_m5)}] [expr {$tie_y + 1000}]
    rect m6 [expr {min($via - 1000, $plate_m6)}] [expr {$tie_y - 1000}] [expr {max($via + 1000, $plate_m6)}] [expr {$tie_y + 1000}]
    cut via5 $via $tie_y 620
    cut via4 $pad $tie_y 200
    rect m4 [expr {$pad - 300}] [expr {$tie_y - 300}] [expr {$pad + 300}] [expr {$tie_y + 300}]
    cut via3 $pad $tie_y 200
    lappend result [list VSS m3tie $tie_y $pad $pad]
    return [list $result [list $x0 [expr {$below_tm1 - 1000}] $right_x [expr {$above_tm1 + 1000}]]]
}

# WHOLE BLOCK
proc ::germid::layout::build {sizing design leaves} {
    variable group_gap
    variable channel_gap
    variable line_width
    variable line_default
    variable line_space
    variable mim_gap
    variable mim_lift
    variable labels
    clear

    if {![dict exists $design floorplan]} {
        ::germid::fail [dict get $design path] "no floorplan"
    }
    set plan [dict get $design floorplan]
    if {[dict exists $plan side]} {
        return [build_mirrored $sizing $design $leaves]
    }
    foreach key {column below right channel} {
        if {![dict exists $plan $key]} {
            ::germid::fail [dict get $design path] "the floorplan has no $key"
        }
    }

    # every device and capacitor placed exactly once
    set placed {}
    foreach group [dict get $plan column] {
        switch -- [lindex $group 0] {
            pair {lappend placed {*}[lrange $group 1 2]}
            chains {lappend placed {*}[lsort -unique [lindex $group 1]]}
        }
    }
    foreach key {below right} {
        lappend placed {*}[lindex [dict get $plan $key] 1]
    }
    foreach name [concat [dict keys [dict get $sizing devices]] [dict keys [dict get $sizing capacitors]]] {
        set times [llength [lsearch -all -exact $placed $name]]
        if {$times != 1} {
            ::germid::fail [dict get $design path] "the floorplan places $name $times times"
        }
    }

    # capacitor array below the column
    set requests {}
    set below [dict get $plan below]
    lassign [mim $sizing $leaves [lindex $below 1] [dict get [lrange $below 2 end] rows] 0 6000 right] buses box
    set mim_buses $buses
    set y [expr {[lindex $box 3] + $group_gap}]
    set column_right [lindex $box 2]

    # transistor groups, bottom first, their right edges on the channel's
    # side so that no track runs over an empty stretch
    set specs {}
    foreach group [dict get $plan column] {
        set spec [group_rows $sizing $leaves $group]
        lassign [ring_size $leaves $spec] columns levels step
        set column_right [expr {max($column_right, $columns * $step)}]
        lappend specs [list $spec [expr {$columns * $step}]]
    }
    foreach item $specs {
        lassign $item spec across
        lassign [group $leaves $spec [expr {$column_right - $across}] $y] found box
        lappend requests {*}$found
        set column_right [expr {max($column_right, [lindex $box 2])}]
        set y [expr {[lindex $box 3] + $group_gap}]
    }
    set column_top $y

    # channel lines
    set lines {}
    set x [expr {$column_right + $channel_gap}]
    foreach net [dict get $plan channel] {
        set width [expr {[dict exists $line_width $net] ? [dict get $line_width $net] : $line_default}]
        dict set lines $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $line_space}]
    }
    set channel_right [expr {$x - $line_space}]

    # capacitor array right of the channel
    set right [dict get $plan right]
    lassign [mim $sizing $leaves [lindex $right 1] [dict get [lrange $right 2 end] rows] \
        [expr {$channel_right + $mim_gap}] $mim_lift left] buses box
    lappend mim_buses {*}$buses

    # tracks into the channel
    set spans {}
    foreach request $requests {
        lassign $request net y start size
        if {$size eq ""} {set size 220}
        if {![dict exists $lines $net]} {
            ::germid::fail [dict get $design path] "net $net has no channel line"
        }
        lassign [dict get $lines $net] left right
        set half [expr {$size / 2}]
        rect m3 [expr {$start - 200}] [expr {$y - $half}] $right [expr {$y + $half}]
        cut via3 [expr {($left + $right) / 2}] $y 200
        dict lappend spans $net $y
    }

    # capacitor buses to the channel
    set ports [dict get $sizing ports]
    foreach bus $mim_buses {
        lassign $bus net layer y left right
        if {![dict exists $lines $net]} {
            if {$net in $ports && $layer eq "m3"} {
                label $net m3 $left [expr {$y - 250}] [expr {$left + 1000}] [expr {$y + 250}] 1
                continue
            }
            ::germid::fail [dict get $design path] "net $net of a capacitor array has no channel line"
        }
        lassign [dict get $lines $net] line_left line_right
        set centre [expr {($line_left + $line_right) / 2}]
        switch -- $layer {
            m3 {
                rect m3 [expr {min($centre, $left)}] [expr {$y - 250}] [expr {max($line_right, $right)}] [expr {$y + 250}]
                cut via3 $centre $y 200
            }
            m3tie {
                rect m3 [expr {min($centre - 250, $left - 300)}] [expr {$y - 300}] [expr {max($line_right, $left + 300)}] [expr {$y + 300}]
                cut via3 $centre $y 200
            }
            m6 {
                rect m6 [expr {min($centre - 1000, $left)}] [expr {$y - 1000}] [expr {max($centre + 1000, $right)}] [expr {$y + 1000}]
                cut via5 $centre $y 620
                cut via4 $centre $y 200
            }
        }
        dict lappend spans $net $y
    }

    # lines and their labels
    dict for {net span} $lines {
        lassign $span left right
        if {![dict exists $spans $net]} {
            ::germid::fail [dict get $design path] "channel line $net has no connection"
        }
        set low [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] - 1000}]
        set high [expr {[tcl::mathfunc::max {*}[dict get $spans $net]] + 1000}]
        rect m4 $left $low $right $high
        label $net m4 $left [expr {$high - 1000}] $right $high [expr {$net in $ports}]
    }
    foreach net $ports {
        set found 0
        foreach item $labels {
            if {[lindex $item 0] eq $net} {set found 1}
        }
        if {!$found} {
            ::germid::fail [dict get $design path] "port $net is on no channel line or bus"
        }
    }
}

# MIRRORED BLOCK
# Two sides, mirror images about the channel between them. The floorplan
# gives the P side; each device, capacitor and side net of the N side is the
# P name with its last P turned into N. Below both sides lies the base, a
# shared array under the P side and a column of shared groups under the N side.
proc ::germid::layout::counterpart {name} {
    if {![regsub {P$} $name N mirrored]} {
        ::germid::fail floorplan "$name has no N counterpart, as it does not end in P"
    }
    return $mirrored
}

proc ::germid::layout::mirror_group {group} {
    switch -- [lindex $group 0] {
        pair {
            set mirrored [lreplace $group 1 2 [counterpart [lindex $group 1]] [counterpart [lindex $group 2]]]
        }
        chains {
            set names {}
            foreach name [lindex $group 1] {
                lappend names [counterpart $name]
            }
            set mirrored [lreplace $group 1 1 $names]
        }
        default {
            ::germid::fail floorplan "unknown group kind [lindex $group 0]"
        }
    }
    return $mirrored
}

proc ::germid::layout::group_names {group} {
    switch -- [lindex $group 0] {
        pair {return [lrange $group 1 2]}
        chains {return [lsort -unique [lindex $group 1]]}
    }
    return {}
}

proc ::germid::layout::mim_width {sizing leaves name rows} {
    lassign [dict get [leaf $leaves cmim_unit mim] pitch] step
    if {![dict exists $sizing capacitors $name]} {
        ::germid::fail floorplan "no capacitor $name in the sizing"
    }
    set units [dict get $sizing capacitors $name units]
    return [expr {(($units + $rows - 1) / $rows + 2) * $step}]
}

# Horizontal Metal3 of different nets closer than M3.b
proc ::germid::layout::crossings {wires} {
    set count [llength $wires]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $wires $first] net x0 y0 x1 y1
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $wires $second] other u0 v0 u1 v1
            if {$net eq $other} continue
            if {$u0 < $x1 + 210 && $x0 < $u1 + 210 && $v0 < $y1 + 210 && $y0 < $v1 + 210} {
                ::germid::fail floorplan "Metal3 of $net and $other meet at [um [expr {max($x0, $u0)}]] [um [expr {max($y0, $v0)}]] um"
            }
        }
    }
}

proc ::germid::layout::build_mirrored {sizing design leaves} {
    variable group_gap
    variable channel_gap
    variable line_width
    variable line_default
    variable line_space
    variable labels
    variable boosted {}
    set path [dict get $design path]
    set plan [dict get $design floorplan]
    foreach key {base side centre boosted} {
        if {![dict exists $plan $key]} {
            ::germid::fail $path "the floorplan has no $key"
        }
    }
    set side [dict get $plan side]
    foreach key {mim column channel} {
        if {![dict exists $side $key]} {
            ::germid::fail $path "the floorplan's side has no $key"
        }
    }
    set side_nets [dict get $side channel]

    # every device and capacitor placed exactly once, each N device wired
    # as the mirror of its P device
    set placed {}
    foreach group [dict get $side column] {
        foreach name [group_names $group] {
            set mirrored [counterpart $name]
            lappend placed $name $mirrored
            set one [device $sizing $name]
            set two [device $sizing $mirrored]
            foreach key {cell npar nser} {
                if {[dict get $one $key] ne [dict get $two $key]} {
                    ::germid::fail $path "$mirrored has $key [dict get $two $key], not [dict get $one $key] as $name"
                }
            }
            foreach key {d g s b} {
                set net [dict get $one $key]
                set wanted [expr {$net in $side_nets ? [counterpart $net] : $net}]
                if {[dict get $two $key] ne $wanted} {
                    ::germid::fail $path "$mirrored has its $key on [dict get $two $key], not on $wanted as the mirror of $name"
                }
            }
        }
    }
    set base [dict get $plan base]
    foreach key {mim column} {
        if {![dict exists $base $key]} {
            ::germid::fail $path "the floorplan's base has no $key"
        }
    }
    foreach group [dict get $base column] {
        lappend placed {*}[group_names $group]
    }
    foreach item [dict get $side mim] {
        set name [lindex $item 0]
        set mirrored [counterpart $name]
        lappend placed $name $mirrored
        foreach capacitor [list $name $mirrored] {
            if {![dict exists $sizing capacitors $capacitor]} {
                ::germid::fail $path "no capacitor $capacitor in the sizing"
            }
        }
        set one [dict get $sizing capacitors $name]
        set two [dict get $sizing capacitors $mirrored]
        foreach key {cell units top bottom} {
            set value [dict get $one $key]
            if {$key in {top bottom} && $value in $side_nets} {
                set value [counterpart $value]
            }
            if {[dict get $two $key] ne $value} {
                ::germid::fail $path "$mirrored has $key [dict get $two $key], not $value as the mirror of $name"
            }
        }
    }
    lappend placed [lindex [dict get $base mim] 0]
    foreach name [concat [dict keys [dict get $sizing devices]] [dict keys [dict get $sizing capacitors]]] {
        set times [llength [lsearch -all -exact $placed $name]]
        if {$times != 1} {
            ::germid::fail $path "the floorplan places $name $times times"
        }
    }

    # levels of the two columns, bottom first: {P spec, N spec}
    set levels {}
    foreach group [dict get $side column] {
        lappend levels [list [group_rows $sizing $leaves $group] [group_rows $sizing $leaves [mirror_group $group]]]
    }
    set shared {}
    foreach group [dict get $base column] {
        lappend shared [group_rows $sizing $leaves $group]
    }

    # the P column's right edge, clear of everything on its left
    set column_right 0
    foreach level $levels {
        lassign [ring_size $leaves [lindex $level 0]] columns levels_up step
        set column_right [expr {max($column_right, $columns * $step)}]
    }
    set mims [list [dict get $base mim] {*}[dict get $side mim]]
    foreach item $mims {
        set options [lrange $item 1 end]
        set width [mim_width $sizing $leaves [lindex $item 0] [dict get $options rows]]
        set column_right [expr {max($column_right, $width)}]
    }

    # channel lines, the N half the mirror of the P half
    set lines {}
    set x [expr {$column_right + $channel_gap}]
    set order [concat $side_nets [dict get $plan centre]]
    foreach net [lreverse $side_nets] {
        lappend order [counterpart $net]
    }
    foreach net $order {
        if {[dict exists $lines $net]} {
            ::germid::fail $path "channel line $net given twice"
        }
        set width [expr {[dict exists $line_width $net] ? [dict get $line_width $net] : $line_default}]
        dict set lines $net [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $line_space}]
    }
    set channel_right [expr {$x - $line_space}]
    set right_column [expr {$channel_right + $channel_gap}]
    set sum [expr {$column_right + $right_column}]

    # base: its array under the P side, its groups under the N side. An
    # array's box reaches 5 um under its y0, where its lower buses run.
    set buses {}
    set requests {}
    set y 6000
    set name [lindex [dict get $base mim] 0]
    set rows [dict get [lrange [dict get $base mim] 1 end] rows]
    set width [mim_width $sizing $leaves $name $rows]
    lassign [mim $sizing $leaves [list $name] $rows [expr {$column_right - $width}] $y right] found box
    lappend buses {*}$found
    set top [lindex $box 3]
    set y [lindex $box 1]
    foreach spec $shared {
        lassign [group $leaves $spec $right_column $y 1] found box
        foreach request $found {
            lappend requests [list right {*}$request]
        }
        set top [expr {max($top, [lindex $box 3])}]
        set y [expr {[lindex $box 3] + $group_gap}]
    }
    set y [expr {$top + $group_gap + 5000}]
    foreach item [dict get $side mim] {
        set name [lindex $item 0]
        set options [lrange $item 1 end]
        set rows [dict get $options rows]
        set rise [expr {[dict exists $options rise] ? [dict get $options rise] : 0}]
        set width [mim_width $sizing $leaves $name $rows]
        lassign [mim $sizing $leaves [list $name] $rows [expr {$column_right - $width}] $y right 0 $rise] found box
        lappend buses {*}$found
        lassign [mim $sizing $leaves [list [counterpart $name]] $rows [expr {$sum - $column_right}] $y left 1 $rise] found
        lappend buses {*}$found
        set y [expr {[lindex $box 3] + $group_gap + 5000}]
    }
    set y [expr {$y - 5000}]

    # columns, each N group the mirror of its P group
    foreach level $levels {
        lassign $level left right
        lassign [ring_size $leaves $left] columns levels_up step
        lassign [group $leaves $left [expr {$column_right - $columns * $step}] $y] found
        foreach request $found {
            lappend requests [list left {*}$request]
        }
        lassign [group $leaves $right $right_column $y 1] found box
        foreach request $found {
            lappend requests [list right {*}$request]
        }
        set y [expr {[lindex $box 3] + $group_gap}]
    }

    # tracks into the channel
    set spans {}
    set wires {}
    foreach request $requests {
        lassign $request way net y start size
        if {$size eq ""} {set size 220}
        if {![dict exists $lines $net]} {
            ::germid::fail $path "net $net has no channel line"
        }
        lassign [dict get $lines $net] left right
        set half [expr {$size / 2}]
        if {$way eq "left"} {
            set wire [list $net [expr {$start - 200}] [expr {$y - $half}] $right [expr {$y + $half}]]
        } else {
            set wire [list $net $left [expr {$y - $half}] [expr {$start + 200}] [expr {$y + $half}]]
        }
        rect m3 {*}[lrange $wire 1 end]
        lappend wires $wire
        cut via3 [expr {($left + $right) / 2}] $y 200
        dict lappend spans $net $y
    }

    # capacitor buses to the channel
    set ports [dict get $sizing ports]
    set length {}
    foreach bus $buses {
        lassign $bus net layer y left right
        if {![dict exists $lines $net]} {
            ::germid::fail $path "net $net of a capacitor array has no channel line"
        }
        lassign [dict get $lines $net] line_left line_right
        set centre [expr {($line_left + $line_right) / 2}]
        switch -- $layer {
            m3 {
                set wire [list $net [expr {min($line_left, $left)}] [expr {$y - 250}] [expr {max($line_right, $right)}] [expr {$y + 250}]]
                rect m3 {*}[lrange $wire 1 end]
                lappend wires $wire
                cut via3 $centre $y 200
            }
            m3tie {
                set wire [list $net [expr {min($centre - 250, $left - 300)}] [expr {$y - 300}] [expr {max($line_right, $left + 300)}] [expr {$y + 300}]]
                rect m3 {*}[lrange $wire 1 end]
                lappend wires $wire
                cut via3 $centre $y 200
            }
            m6 {
                set x0 [expr {min($centre - 1000, $left)}]
                set x1 [expr {max($centre + 1000, $right)}]
                rect m6 $x0 [expr {$y - 1000}] $x1 [expr {$y + 1000}]
                cut via5 $centre $y 620
                cut via4 $centre $y 200
                lappend length $net [expr {$x1 - $x0}]
            }
        }
        dict lappend spans $net $y
    }
    crossings $wires

    # lines and their labels
    dict for {net span} $lines {
        lassign $span left right
        if {![dict exists $spans $net]} {
            ::germid::fail $path "channel line $net has no connection"
        }
        set low [expr {[tcl::mathfunc::min {*}[dict get $spans $net]] - 1000}]
        set high [expr {[tcl::mathfunc::max {*}[dict get $spans $net]] + 1000}]
        rect m4 $left $low $right $high
        label $net m4 $left [expr {$high - 1000}] $right $high [expr {$net in $ports}]
        lappend length $net [expr {$high - $low}]
    }
    foreach net $ports {
        set found 0
        foreach item $labels {
            if {[lindex $item 0] eq $net} {set found 1}
        }
        if {!$found} {
            ::germid::fail $path "port $net is on no channel line or bus"
        }
    }

    # boosted nets: every track, bus and line of the net
    foreach wire $wires {
        lassign $wire net x0 y0 x1
        lappend length $net [expr {$x1 - $x0}]
    }
    set limit [nm [dict get $plan boosted length]]
    foreach name [dict get $plan boosted nets] {
        foreach net [list $name [counterpart $name]] {
            set total 0
            foreach {which part} $length {
                if {$which eq $net} {
                    incr total $part
                }
            }
            dict set boosted $net $total
            if {$total > $limit} {
                ::germid::fail $path "boosted net $net is [um $total] um long, over the [um $limit] um that the floorplan allows"
            }
        }
    }
}

# MAGIC SCRIPT
proc ::germid::layout::script {sizing} {
    variable uses
    variable shapes
    variable labels
    set block [dict get $sizing block]
    set text "# Generated by germid layout $block from [dict get $sizing source]; do not edit\n"
    append text "drc off\nsnap internal\naddpath cells\nload $block -silent\n\n"
    append text "proc place {cell x y {name {}}} {\n    box values \$x \$y \$x \$y\n    getcell \$cell child 0 0 parent \$x \$y\n"
    append text "    if {\$name ne {}} {\n        identify \$name\n    }\n}\n\n"
    append text "proc rect {layer x0 y0 x1 y1} {\n    box values \$x0 \$y0 \$x1 \$y1\n    paint \$layer\n}\n\n"
    append text "proc pin {name layer x0 y0 x1 y1 index} {\n    box values \$x0 \$y0 \$x1 \$y1\n    label \$name c \$layer\n"
    append text "    if {\$index > 0} {\n        port make \$index\n    }\n}\n\n"

    append text "# LEAF CELLS\n"
    foreach item $uses {
        lassign $item cell x y name
        append text [string trimright "place $cell [um $x] [um $y] $name"]\n
    }
    append text "\n# WIRING\n"
    foreach item $shapes {
        lassign $item layer x0 y0 x1 y1
        append text "rect $layer [um $x0] [um $y0] [um $x1] [um $y1]\n"
    }
    append text "\n# LABELS\n"
    set ports [dict get $sizing ports]
    foreach item $labels {
        lassign $item name layer x0 y0 x1 y1 port
        set index [expr {$port ? [lsearch -exact $ports $name] + 1 : 0}]
        append text "pin $name $layer [um $x0] [um $y0] [um $x1] [um $y1] $index\n"
    }
    append text "\nproperty generated \"by layout/$block.tcl, do not edit\"\n"
    append text "select top cell\ncellname timestamp $block 1\nsave build/$block/$block\nquit -noprompt\n"
    return $text
}

proc ::germid::layout::write {root block folder} {
    set sizing [::germid::netlist::read_sizing [file join $root build $block sizing.tcl] $block]
    set design [::germid::size::design $root $block]
    set leaves [leaves $root]
    build $sizing $design $leaves
    return [::germid::netlist::write_file [file join $folder $block.tcl] [script $sizing]]
}
