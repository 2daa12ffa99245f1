namespace eval ::germid::tables {
    # Columns that span decades; they are interpolated in their logarithm
    variable logColumns {id id_w gm gds gmb sid sfl}
    variable count 0
}

# LOADING
# A table is read once and kept. Its grid is the one the file holds.
proc ::germid::tables::open {root device corner temp} {
    variable cache
    set path [::germid::characterise::table_path $root $device $corner $temp]
    if {[info exists cache($path)]} {
        return $cache($path)
    }
    if {![file exists $path]} {
        ::germid::fail $path "no such table; germid characterise (make characterise) writes it"
    }
    set reason [::germid::characterise::unwhole $path]
    if {$reason ne ""} {
        ::germid::fail $path "not a whole table: $reason; rerun germid characterise (make characterise)"
    }
    set cache($path) [load $path "$device $corner [format %g $temp] C"]
    return $cache($path)
}

proc ::germid::tables::load {path name} {
    variable count
    if {![file readable $path]} {
        ::germid::fail $path "no such table"
    }
    set handle ::germid::tables::t[incr count]
    upvar #0 $handle table
    set channel [::open $path r]
    set number 0
    while {[gets $channel header] >= 0} {
        incr number
        if {![string match "#*" $header]} break
    }
    set columns {}
    foreach field [split $header ,] {
        if {![regexp {^(\w+) \[[^\]]*\]$} $field -> column]} {
            close $channel
            ::germid::fail $path:$number "column heading without a unit: $field"
        }
        lappend columns $column
    }
    if {[lrange $columns 0 3] ne {nser vgs vds vsb}} {
        close $channel
        ::germid::fail $path:$number "the first columns are not nser, vgs, vds and vsb"
    }
    set heading $number
    set table(name) $name
    set table(path) $path
    set table(columns) [lrange $columns 4 end]
    foreach axis {nser vgs vds vsb} {
        set seen($axis) {}
    }
    while {[gets $channel line] >= 0} {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            close $channel
            ::germid::fail $path:$number "[llength $fields] fields, not [llength $columns]"
        }
        foreach field $fields {
            if {$field ne "nan" && ![string is double -strict $field]} {
                close $channel
                ::germid::fail $path:$number "not a number: $field"
            }
        }
        lassign $fields nser vgs vds vsb
        set key [list [expr {int($nser)}] [expr {double($vgs)}] [expr {double($vds)}] [expr {double($vsb)}]]
        foreach axis {nser vgs vds vsb} value $key {
            dict set seen($axis) $value 1
        }
        set table(row,[join $key ,]) [lrange $fields 4 end]
    }
    close $channel
    foreach axis {nser vgs vds vsb} {
        set table(grid,$axis) [lsort -real [dict keys $seen($axis)]]
        if {[llength $table(grid,$axis)] == 0} {
            ::germid::fail $path "the table holds no rows"
        }
    }
    set expected 1
    foreach axis {nser vgs vds vsb} {
        set expected [expr {$expected * [llength $table(grid,$axis)]}]
    }
    if {$expected != $number - $heading} {
        ::germid::fail $path "[expr {$number - $heading}] rows do not fill the grid of $expected"
    }
    return $handle
}

# LOOKUP
# Along VGS, VDS and VSB in turn the value is interpolated between the two
# neighbouring grid points, linearly, or in its logarithm for the columns in
# logColumns where both neighbours are positive. A point on the grid returns
# the stored value itself. nser must be one of the grid's.
proc ::germid::tables::value {handle column nser vgs vds vsb} {
    upvar #0 $handle table
    set index [column_index $handle $column $nser]
    set weights {}
    foreach axis {vgs vds vsb} point [list $vgs $vds $vsb] {
        lappend weights [bracket $handle $axis $point]
    }
    variable logColumns
    set logarithmic [expr {$column in $logColumns}]
    return [blend $handle $index $nser $weights $logarithmic $column [list $vgs $vds $vsb]]
}

proc ::germid::tables::column_index {handle column nser} {
    upvar #0 $handle table
    if {![info exists table(index,$column)]} {
        set index [lsearch -exact $table(columns) $column]
        if {$index < 0} {
            ::germid::fail $table(path) "no column $column"
        }
        set table(index,$column) $index
    }
    if {![info exists table(nser,$nser)]} {
        if {[lsearch -exact $table(grid,nser) $nser] < 0} {
            ::germid::fail "$table(name)" "n_ser $nser is not characterised (one of [join $table(grid,nser) {, }])"
        }
        set table(nser,$nser) 1
    }
    return $table(index,$column)
}

# Grid neighbours of a point on one axis: {low high fraction}
proc ::germid::tables::bracket {handle axis point} {
    upvar #0 $handle table
    set grid $table(grid,$axis)
    set first [lindex $grid 0]
    set last [lindex $grid end]
    set tolerance 1e-9
    if {![string is double -strict $point] || $point < $first - $tolerance || $point > $last + $tolerance} {
        ::germid::fail "$table(name)" "[string toupper $axis] $point V is off the grid ($first to $last V)"
    }
    set low 0
    set high [expr {[llength $grid] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $point} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set lowValue [lindex $grid $low]
    set highValue [lindex $grid $high]
    if {abs($point - $lowValue) <= $tolerance} {
        return [list $lowValue $lowValue 0.0]
    }
    if {abs($point - $highValue) <= $tolerance} {
        return [list $highValue $highValue 0.0]
    }
    return [list $lowValue $highValue [expr {($point - $lowValue) / ($highValue - $lowValue)}]]
}

proc ::germid::tables::blend {handle index nser weights logarithmic column point} {
    upvar #0 $handle table
    lassign $weights vgsAxis vdsAxis vsbAxis
    set corners {}
    foreach vgs [lrange $vgsAxis 0 1] {
        foreach vds [lrange $vdsAxis 0 1] {
            foreach vsb [lrange $vsbAxis 0 1] {
                set value [lindex $table(row,$nser,$vgs,$vds,$vsb) $index]
                if {$value eq "nan"} {
                    ::germid::fail "$table(name)" "$column is not characterised for n_ser $nser"
                }
                lappend corners $value
            }
        }
    }
    # reduce VSB, then VDS, then VGS
    foreach axis [list $vsbAxis $vdsAxis $vgsAxis] {
        set fraction [lindex $axis 2]
        set reduced {}
        foreach {low high} $corners {
            lappend reduced [mix $low $high $fraction $logarithmic]
        }
        set corners $reduced
    }
    return [lindex $corners 0]
}

proc ::germid::tables::mix {low high fraction logarithmic} {
    if {$fraction == 0} {
        return $low
    }
    if {$fraction == 1} {
        return $high
    }
    if {$logarithmic && $low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

# INVERSE LOOKUP
# VGS at which a column reaches a target, at given n_ser, VDS and VSB. The
# column is taken at the grid's VGS points and the same VDS and VSB weights as
# in value. id and id_w rise with VGS and are searched by halving. Any other
# column is searched down from the top of the grid, and the first pair of
# neighbours that holds the target is taken, so gm_id is solved on its
# strong-inversion side. Between the neighbours the column is interpolated as
# in value.
proc ::germid::tables::vgs_for {handle column target nser vds vsb} {
    upvar #0 $handle table
    variable logColumns
    set index [column_index $handle $column $nser]
    set logarithmic [expr {$column in $logColumns}]
    set weights [list [bracket $handle vds $vds] [bracket $handle vsb $vsb]]
    set grid $table(grid,vgs)
    set last [expr {[llength $grid] - 1}]

    if {$column in {id id_w}} {
        set low 0
        set high $last
        set lowValue [along $handle $index $nser [lindex $grid $low] $weights $logarithmic $column]
        set highValue [along $handle $index $nser [lindex $grid $high] $weights $logarithmic $column]
        if {$target < $lowValue || $target > $highValue} {
            nowhere $handle $column $target $nser $vds $vsb
        }
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            set value [along $handle $index $nser [lindex $grid $middle] $weights $logarithmic $column]
            if {$value <= $target} {
                set low $middle
                set lowValue $value
            } else {
                set high $middle
                set highValue $value
            }
        }
        return [between [lindex $grid $low] [lindex $grid $high] $lowValue $highValue $target $logarithmic]
    }

    set upper [lindex $grid $last]
    set upperValue [along $handle $index $nser $upper $weights $logarithmic $column]
    for {set position [expr {$last - 1}]} {$position >= 0} {incr position -1} {
        set lower [lindex $grid $position]
        set lowerValue [along $handle $index $nser $lower $weights $logarithmic $column]
        if {($target - $lowerValue) * ($target - $upperValue) <= 0} {
            return [between $lower $upper $lowerValue $upperValue $target $logarithmic]
        }
        set upper $lower
        set upperValue $lowerValue
    }
    nowhere $handle $column $target $nser $vds $vsb
}

proc ::germid::tables::nowhere {handle column target nser vds vsb} {
    upvar #0 $handle table
    ::germid::fail "$table(name)" "no VGS on the grid gives $column = $target at n_ser $nser, VDS $vds V, VSB $vsb V"
}

# Column at a grid VGS, blended over VDS and VSB
proc ::germid::tables::along {handle index nser vgs weights logarithmic column} {
    return [blend $handle $index $nser [list [list $vgs $vgs 0.0] {*}$weights] $logarithmic $column {}]
}

proc ::germid::tables::between {lower upper lowerValue upperValue target logarithmic} {
    if {$target == $lowerValue} {
        return $lower
    }
    if {$target == $upperValue} {
        return $upper
    }
    if {$logarithmic && $lowerValue > 0 && $upperValue > 0 && $target > 0} {
        set fraction [expr {(log($target) - log($lowerValue)) / (log($upperValue) - log($lowerValue))}]
    } else {
        set fraction [expr {($target - $lowerValue) / ($upperValue - $lowerValue)}]
    }
    return [expr {$lower + $fraction * ($upper - $lower)}]
}

proc ::germid::tables::grid {handle axis} {
    upvar #0 $handle table
    return $table(grid,$axis)
}
