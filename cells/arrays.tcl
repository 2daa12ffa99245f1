source paint.tcl
source pitch.tcl

source pins.tcl

proc place {leaf x y} {
    box values $x $y $x $y
    getcell $leaf child 0 0 parent $x $y
}

proc pin_at {name shape x y} {
    lassign $shape type x0 y0 x1 y1
    rect $type [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    pin $name $type [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

# TWO BY TWO ARRAYS
foreach leaf {hvn_finger hvp_finger hvn_dummy hvp_dummy cmim_unit} {
    lassign [dict get $pitch $leaf] dx dy
    start ${leaf}_2x2
    set index 0
    foreach row {0 1} {
        foreach column {0 1} {
            incr index
            set x [expr {$column * $dx}]
            set y [expr {$row * $dy}]
            place $leaf $x $y
            dict for {name shape} [dict get $pins $leaf] {
                if {$name ne "B"} {
                    pin_at $name$index $shape $x $y
                }
            }
        }
        if {[dict exists $pins $leaf B]} {
            pin_at B [dict get $pins $leaf B] 0 [expr {$row * $dy}]
        }
    }
    finish ${leaf}_2x2 cells/arrays.tcl
}

# CLOSED RINGS OF SEGMENTS
foreach leaf {ptap_ring ntap_ring} {
    lassign [dict get $pitch $leaf] dx dy
    start ${leaf}_loop
    foreach row {0 1 2} {
        foreach column {0 1 2} {
            if {$row == 1 && $column == 1} continue
            place $leaf [expr {$column * $dx}] [expr {$row * $dy}]
        }
    }
    pin_at B [dict get $pins $leaf B] 0 0
    finish ${leaf}_loop cells/arrays.tcl
}
quit -noprompt
