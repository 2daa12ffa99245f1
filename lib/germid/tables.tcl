namespace eval ::germid::tables {
    # Columns that span decades; they are interpolated in their logarithm
    variable logColumns {id id_w gm gds gmb sid sfl}
    # Surface potential term of the VSB axis, in V
    variable phi 0.9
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
        if {$axis eq "vgs"} {
            foreach value $table(grid,vgs) {
                set table(at,$value) 1
            }
        }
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
# Along VGS a value is interpolated linearly between the two neighbouring grid
# points. Along VDS it is a monotone cubic (Fritsch and Carlson) in log VDS
# through the four nearest grid points, which follows the linear rise of id in
# triode and its flat top in saturation. Along VSB the device is compared at
# equal VGS - VTH: vth is a monotone cubic in sqrt(VSB + phi) over the VSB grid,
# each VSB neighbour is read at VGS moved by its own vth, and the two results
# are mixed linearly. Columns in logColumns are interpolated in their
# logarithm wherever the values are positive. A point on the grid returns the
# stored value itself. nser must be one of the grid's.
proc ::germid::tables::value {handle column nser vgs vds vsb} {
    upvar #0 $handle table
    set index [column_index $handle $column $nser]
    bracket $handle vgs $vgs
    set stencil [stencil $handle $vds]
    lassign [bracket $handle vsb $vsb] low high fraction
    variable logColumns
    set logarithmic [expr {$column in $logColumns}]
    if {$fraction == 0} {
        return [plane $handle $index $nser $vgs $stencil $low $logarithmic $column]
    }
    lassign [shifts $handle $nser $vgs $vds $stencil $vsb] lowShift highShift
    set lowValue [plane $handle $index $nser [expr {$vgs + $lowShift}] $stencil $low $logarithmic $column]
    set highValue [plane $handle $index $nser [expr {$vgs + $highShift}] $stencil $high $logarithmic $column]
    return [mix $lowValue $highValue $fraction $logarithmic]
}

# VGS moves that bring the two VSB neighbours to the point's VGS - VTH. The
# step of vth between VSB grid points changes by under 4 mV for 1 V of VGS,
# so vth is read at the point's VGS rounded to 0.5 V and at the nearer of the
# two VDS grid points around it, and the moves are kept for reuse.
proc ::germid::tables::shifts {handle nser vgs vds stencil vsb} {
    upvar #0 $handle table
    set near [expr {min(max(round($vgs * 2) / 2.0, 0.5), 3.5)}]
    lassign $stencil position fraction
    if {$fraction > 0.5} {
        incr position
    }
    set key $nser,$near,$position,$vsb
    if {[info exists table(shift,$key)]} {
        return $table(shift,$key)
    }
    set near [lindex [bracket $handle vgs $near] 0]
    set drain [lindex $table(grid,vds) $position]
    variable phi
    set index [column_index $handle vth $nser]
    set grid $table(grid,vsb)
    set last [expr {[llength $grid] - 1}]
    set below [locate $grid $vsb]
    set points {}
    foreach offset {-1 0 1 2} {
        set at [expr {$below + $offset}]
        if {$at < 0 || $at > $last} {
            lappend points {} {}
        } else {
            set value [lindex $grid $at]
            lappend points [expr {sqrt($value + $phi)}] \
                [cell $handle $index $nser $near $drain $value vth]
        }
    }
    set target [cubic {*}$points [expr {sqrt($vsb + $phi)}]]
    set shifts [list [expr {[lindex $points 3] - $target}] [expr {[lindex $points 5] - $target}]]
    set table(shift,$key) $shifts
    return $shifts
}

# The VDS grid points around a point: {position fraction} on the grid, or
# {position 0.0} on a grid point
proc ::germid::tables::stencil {handle vds} {
    upvar #0 $handle table
    lassign [bracket $handle vds $vds] low high fraction
    set position [lsearch -exact -real $table(grid,vds) $low]
    if {$fraction == 0} {
        return [list $position 0.0 0.0]
    }
    return [list $position $fraction [expr {log($vds)}]]
}

# A value at a grid VSB, cubic over VDS around the stencil
proc ::germid::tables::plane {handle index nser vgs stencil vsb logarithmic column} {
    upvar #0 $handle table
    lassign $stencil position fraction abscissa
    set grid $table(grid,vds)
    if {$fraction == 0} {
        return [line $handle $index $nser $vgs [lindex $grid $position] $vsb $logarithmic $column]
    }
    set last [expr {[llength $grid] - 1}]
    set points {}
    set positive 1
    foreach offset {-1 0 1 2} {
        set at [expr {$position + $offset}]
        if {$at < 0 || $at > $last} {
            lappend points {} {}
            continue
        }
        set value [line $handle $index $nser $vgs [lindex $grid $at] $vsb $logarithmic $column]
        if {$value <= 0} {
            set positive 0
        }
        lappend points [expr {log([lindex $grid $at])}] $value
    }
    if {!($logarithmic && $positive)} {
        return [cubic {*}$points $abscissa]
    }
    set logs {}
    foreach {x y} $points {
        lappend logs $x [expr {$y eq "" ? "" : log($y)}]
    }
    return [expr {exp([cubic {*}$logs $abscissa])}]
}

# A value at grid VDS and VSB, between the VGS neighbours; VGS moved by a
# VSB shift is held to the grid
proc ::germid::tables::line {handle index nser vgs vds vsb logarithmic column} {
    upvar #0 $handle table
    if {[info exists table(at,$vgs)]} {
        return [cell $handle $index $nser $vgs $vds $vsb $column]
    }
    set grid $table(grid,vgs)
    if {$vgs <= [lindex $grid 0]} {
        return [cell $handle $index $nser [lindex $grid 0] $vds $vsb $column]
    }
    if {$vgs >= [lindex $grid end]} {
        return [cell $handle $index $nser [lindex $grid end] $vds $vsb $column]
    }
    set low [locate $grid $vgs]
    set lowVgs [lindex $grid $low]
    set highVgs [lindex $grid $low+1]
    set fraction [expr {($vgs - $lowVgs) / ($highVgs - $lowVgs)}]
    return [mix [cell $handle $index $nser $lowVgs $vds $vsb $column] \
        [cell $handle $index $nser $highVgs $vds $vsb $column] $fraction $logarithmic]
}

proc ::germid::tables::cell {handle index nser vgs vds vsb column} {
    upvar #0 $handle table
    set value [lindex $table(row,$nser,$vgs,$vds,$vsb) $index]
    if {$value eq "nan"} {
        ::germid::fail "$table(name)" "$column is not characterised for n_ser $nser"
    }
    return $value
}

# Monotone cubic through x0 < x1 with outer neighbours xm and xp where the
# grid has them; the slope at an end of the grid is the secant
proc ::germid::tables::cubic {xm ym x0 y0 x1 y1 xp yp x} {
    set h [expr {$x1 - $x0}]
    set secant [expr {($y1 - $y0) / $h}]
    set slopes {}
    foreach {xa ya xb yb xc yc} [list $xm $ym $x0 $y0 $x1 $y1 $x0 $y0 $x1 $y1 $xp $yp] {
        if {$xa eq "" || $xc eq ""} {
            lappend slopes $secant
            continue
        }
        set ha [expr {$xb - $xa}]
        set hc [expr {$xc - $xb}]
        set da [expr {($yb - $ya) / $ha}]
        set dc [expr {($yc - $yb) / $hc}]
        if {$da * $dc <= 0} {
            lappend slopes 0.0
        } else {
            set wa [expr {2 * $hc + $ha}]
            set wc [expr {$hc + 2 * $ha}]
            lappend slopes [expr {($wa + $wc) / ($wa / $da + $wc / $dc)}]
        }
    }
    lassign $slopes m0 m1
    set t [expr {($x - $x0) / $h}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2 * $t3 - 3 * $t2 + 1) * $y0 + ($t3 - 2 * $t2 + $t) * $h * $m0 \
        + (3 * $t2 - 2 * $t3) * $y1 + ($t3 - $t2) * $h * $m1}]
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
    set low [locate $grid $point]
    set lowValue [lindex $grid $low]
    set highValue [lindex $grid [expr {min($low + 1, [llength $grid] - 1)}]]
    if {abs($point - $lowValue) <= $tolerance} {
        return [list $lowValue $lowValue 0.0]
    }
    if {abs($point - $highValue) <= $tolerance} {
        return [list $highValue $highValue 0.0]
    }
    return [list $lowValue $highValue [expr {($point - $lowValue) / ($highValue - $lowValue)}]]
}

# Index of the grid point at or below a point inside the grid, short of the
# last, by halving
proc ::germid::tables::locate {grid point} {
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
    return $low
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
# VGS at which a column reaches a target, at given n_ser, VDS and VSB. id and
# id_w rise with VGS: the pair of VGS grid points that holds the target is
# found by halving on a quick trilinear reading of the table, then moved
# until the column, read there as in value, holds the target. Any other
# column is read as in value down from the top of the grid, and the first
# pair of neighbours that holds the target is taken, so gm_id is solved on
# its strong-inversion side. Between the neighbours the column is
# interpolated linearly, in its logarithm for logColumns.
proc ::germid::tables::vgs_for {handle column target nser vds vsb} {
    upvar #0 $handle table
    variable logColumns
    set index [column_index $handle $column $nser]
    set logarithmic [expr {$column in $logColumns}]
    set vdsAxis [bracket $handle vds $vds]
    set vsbAxis [bracket $handle vsb $vsb]
    set grid $table(grid,vgs)
    set last [expr {[llength $grid] - 1}]

    if {$column in {id id_w}} {
        set low 0
        set high $last
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[quick $handle $index $nser [lindex $grid $middle] $vdsAxis $vsbAxis $logarithmic $column] <= $target} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set lowValue [along $handle $column $nser [lindex $grid $low] $vds $vsb]
        set highValue [along $handle $column $nser [lindex $grid $high] $vds $vsb]
        while {$target < $lowValue && $low > 0} {
            incr low -1
            incr high -1
            set highValue $lowValue
            set lowValue [along $handle $column $nser [lindex $grid $low] $vds $vsb]
        }
        while {$target > $highValue && $high < $last} {
            incr low
            incr high
            set lowValue $highValue
            set highValue [along $handle $column $nser [lindex $grid $high] $vds $vsb]
        }
        if {$target < $lowValue || $target > $highValue} {
            nowhere $handle $column $target $nser $vds $vsb
        }
        return [between [lindex $grid $low] [lindex $grid $high] $lowValue $highValue $target $logarithmic]
    }

    set upper [lindex $grid $last]
    set upperValue [along $handle $column $nser $upper $vds $vsb]
    for {set position [expr {$last - 1}]} {$position >= 0} {incr position -1} {
        set lower [lindex $grid $position]
        set lowerValue [along $handle $column $nser $lower $vds $vsb]
        if {($target - $lowerValue) * ($target - $upperValue) <= 0} {
            return [between $lower $upper $lowerValue $upperValue $target $logarithmic]
        }
        set upper $lower
        set upperValue $lowerValue
    }
    nowhere $handle $column $target $nser $vds $vsb
}

# Trilinear reading at a grid VGS over the VDS and VSB neighbours, to find
# where to look
proc ::germid::tables::quick {handle index nser vgs vdsAxis vsbAxis logarithmic column} {
    lassign $vdsAxis vdsLow vdsHigh vdsFraction
    lassign $vsbAxis vsbLow vsbHigh vsbFraction
    set lows {}
    foreach drain [list $vdsLow $vdsHigh] {
        lappend lows [mix [cell $handle $index $nser $vgs $drain $vsbLow $column] \
            [cell $handle $index $nser $vgs $drain $vsbHigh $column] $vsbFraction $logarithmic]
    }
    return [mix {*}$lows $vdsFraction $logarithmic]
}

proc ::germid::tables::nowhere {handle column target nser vds vsb} {
    upvar #0 $handle table
    ::germid::fail "$table(name)" "no VGS on the grid gives $column = $target at n_ser $nser, VDS $vds V, VSB $vsb V"
}

# Column at a grid VGS, over VDS and VSB as in value
proc ::germid::tables::along {handle column nser vgs vds vsb} {
    return [value $handle $column $nser $vgs $vds $vsb]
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
