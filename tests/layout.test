package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases layout]
set leaves [germid::layout::leaves $root]

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Variables of a sizing case, without the checks of read_sizing
proc caseSizing {path} {
    set child [interp create -safe]
    try {
        interp eval $child [readFile $path]
        set sizing {}
        foreach name {block source ports devices capacitors} {
            dict set sizing $name [interp eval $child [list set $name]]
        }
    } finally {
        interp delete $child
    }
    return $sizing
}

# Tiling pitch of a leaf cell in microns, x then y
proc leafPitch {cell} {
    global root
    set child [interp create -safe]
    try {
        interp eval $child [readFile [file join $root cells pitch.tcl]]
        set pitch [interp eval $child {set pitch}]
    } finally {
        interp delete $child
    }
    return [dict get $pitch $cell]
}

# PLACEMENT PATTERN
# Rows of letters, bottom first: A for a finger of the first device, B for
# one of the second, D for a dummy
proc slotLetters {spec first second} {
    set rows {}
    foreach row [dict get $spec rows] {
        set line {}
        foreach slot $row {
            if {![dict exists $slot name]} {
                lappend line [expr {[string match *_dummy [dict get $slot cell]] ? "D" : "?"}]
                continue
            }
            regexp {^(.+)_\d+_\d+$} [dict get $slot name] -> device
            if {$device eq $first} {
                lappend line A
            } elseif {$device eq $second} {
                lappend line B
            } else {
                lappend line ?$device
            }
        }
        lappend rows $line
    }
    return $rows
}

proc readPattern {path} {
    set rows {}
    foreach line [split [readFile $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend rows $line
    }
    return $rows
}

# First place where two patterns differ, or same
proc patternDifference {rows expected} {
    for {set index 0} {$index < min([llength $rows], [llength $expected])} {incr index} {
        set row [lindex $rows $index]
        set wanted [lindex $expected $index]
        set number [expr {$index + 1}]
        if {[llength $row] != [llength $wanted]} {
            return "row $number has [llength $row] slots, not [llength $wanted]"
        }
        for {set slot 0} {$slot < [llength $row]} {incr slot} {
            if {[lindex $row $slot] ne [lindex $wanted $slot]} {
                return "row $number slot [expr {$slot + 1}] is [lindex $row $slot], not [lindex $wanted $slot]"
            }
        }
    }
    if {[llength $rows] != [llength $expected]} {
        return "row count [llength $rows], not [llength $expected]"
    }
    return same
}

set pair4 [germid::netlist::read_sizing [file join $cases pair4.tcl]]
set expected [readPattern [file join $cases pair4.expected]]

# Two rows of 6 slots (8.9 by 6.5 um) are squarer than one row of 10
# (14.9 by 3.3 um), so pair_rows picks two when no row count is given.
test layout-pair4 "a pair of 4 and 4 fingers is placed as its typed pattern" -body {
    set spec [germid::layout::group_rows $pair4 $leaves {pair MA MB}]
    patternDifference [slotLetters $spec MA MB] $expected
} -result same

test layout-pair4-nets "every finger of the pair carries its own device's nets" -body {
    set spec [germid::layout::group_rows $pair4 $leaves {pair MA MB}]
    set found {}
    foreach row [dict get $spec rows] {
        foreach slot $row {
            if {[dict exists $slot name]} {
                regexp {^(.+)_\d+_\d+$} [dict get $slot name] -> device
                set nets {}
                foreach key {s d g bridge} {
                    lappend nets [dict get $slot $key]
                }
                lappend found [list $device {*}$nets]
            }
        }
    }
    lsort -unique $found
} -result {{MA TAIL OUTA INA 0} {MB TAIL OUTB INB 0}}

test layout-pair4-reversed "the pair named the other way round is caught as a swap" -body {
    set spec [germid::layout::group_rows $pair4 $leaves {pair MB MA}]
    patternDifference [slotLetters $spec MA MB] $expected
} -result "row 1 slot 2 is B, not A"

# COMPARISON
test layout-pattern-same "the typed pattern equals itself" -body {
    patternDifference $expected $expected
} -result same

test layout-pattern-swapped "an A and a B swapped in the top row are caught" -body {
    patternDifference {{D A B B A D} {D B A B A D}} $expected
} -result "row 2 slot 4 is B, not A"

test layout-pattern-dummy "a row without its right dummy is caught" -body {
    patternDifference {{D A B B A} {D B A A B D}} $expected
} -result "row 1 has 5 slots, not 6"

test layout-pattern-row "a missing row is caught" -body {
    patternDifference [lrange $expected 0 0] $expected
} -result "row count 1, not 2"

# CENTROID
# Every place line as {cell x y name}, name empty for dummies, taps and dummy MIM units
proc placements {path} {
    set places {}
    set number 0
    foreach line [split [readFile $path] \n] {
        incr number
        if {![regexp {^place\M} $line]} continue
        if {![regexp {^place (\S+) (-?\d+\.\d+) (-?\d+\.\d+)(?: (\S+))?$} $line -> cell x y name]} {
            error "$path:$number: not a place line of cell, x, y and name: $line"
        }
        lappend places [list $cell $x $y $name]
    }
    return $places
}

# Cell, mean x and mean y of the fingers of one device
proc centroid {places device} {
    set cells {}
    set xs {}
    set ys {}
    foreach place $places {
        lassign $place cell x y name
        if {[regexp "^${device}_\\d+_\\d+\$" $name]} {
            lappend cells $cell
            lappend xs $x
            lappend ys $y
        }
    }
    if {![llength $xs]} {
        error "no fingers of $device"
    }
    if {[llength [lsort -unique $cells]] != 1} {
        error "fingers of $device on [join [lsort -unique $cells] { and }]"
    }
    set count [llength $xs]
    return [list [lindex $cells 0] [expr {[tcl::mathop::+ {*}$xs] / $count}] [expr {[tcl::mathop::+ {*}$ys] / $count}]]
}

# Distances between the M1 and M2 centroids that exceed the finger pitch
proc centroidProblems {path} {
    set places [placements $path]
    lassign [centroid $places M1] cell x1 y1
    lassign [centroid $places M2] other x2 y2
    if {$other ne $cell} {
        error "M1 is on $cell, M2 on $other"
    }
    set problems {}
    foreach axis {x y} apart [list [expr {abs($x1 - $x2)}] [expr {abs($y1 - $y2)}]] pitch [leafPitch $cell] {
        if {$apart > $pitch} {
            lappend problems [format "%s centroids %.3f um apart, over the %s um pitch" $axis $apart $pitch]
        }
    }
    return $problems
}

test layout-centroid "M1 and M2 have their centroids within one finger pitch in x and y" -body {
    centroidProblems [file join $root layout cmut_amp.tcl]
} -result {}

test layout-centroid-shifted "M2 two rows above M1 is caught" -body {
    centroidProblems [file join $cases shifted_pair.tcl]
} -result {{y centroids 6.520 um apart, over the 3.26 um pitch}}

test layout-places-garbled "a place line with a garbled number fails with its line" -body {
    placements [file join $cases garbled_place.tcl]
} -returnCodes error -match glob -result "*/garbled_place.tcl:4: not a place line of cell, x, y and name: place hvn_finger 4.66O 81.480 M2_1_1"

test layout-centroid-absent "a script without M1 fingers has no M1 centroid" -body {
    centroid [placements [file join $cases without_m1.tcl]] M1
} -returnCodes error -result "no fingers of M1"

test layout-centroid-found "the same script has an M2 centroid" -body {
    centroid [placements [file join $cases without_m1.tcl]] M2
} -result {hvn_finger 5.405 81.48}

# MISSING LEAF CELL
# read_sizing refuses a cell outside its own list before the layout sees it,
# so the case goes to the build without those checks.
set nocellDesign {
    path nocell
    floorplan {
        below {mim {C1 C2} rows 2}
        column {{chains {MW} rows 1}}
        right {mim {C3 C4} rows 2}
        channel {VSS IN OUT}
    }
}

proc buildError {sizing design} {
    global leaves
    if {![catch {germid::layout::build $sizing $design $leaves} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "GERMID"} {
        return "not a germid error: $message"
    }
    return $message
}

test layout-nocell "a device on a cell that cells/ lacks fails, naming the cell and cells/" -body {
    buildError [caseSizing [file join $cases nocell.tcl]] $nocellDesign
} -result "MW: no leaf cell hvn_wide in cells/ (needs hvn_wide.mag, a pitch and its pins)"

test layout-nocell-control "the same case on hvn_finger passes read_sizing's checks and builds" -body {
    set sizing [string map {hvn_wide hvn_finger} [caseSizing [file join $cases nocell.tcl]]]
    germid::netlist::check $sizing nocell
    buildError $sizing $nocellDesign
} -result "no error"

test layout-nocell-sizing "read_sizing refuses the case first, naming the cell" -body {
    catch {germid::netlist::read_sizing [file join $cases nocell.tcl]} message options
    list [dict get $options -errorcode] [string map [list $cases/ {}] $message]
} -result {GERMID {nocell.tcl: device MW: unknown cell {hvn_wide}, not one of hvn_finger, hvp_finger}}

# WRITTEN SCRIPT
# Differences between the fingers placed per device and npar * nser
proc fingerCounts {text sizing} {
    set counts {}
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^place \S+ \S+ \S+ ((\S+)_\d+_\d+)$} $line -> name device]} {
            dict incr counts $device
            lappend names $name
        }
    }
    set problems {}
    dict for {device description} [dict get $sizing devices] {
        set wanted [expr {[dict get $description npar] * [dict get $description nser]}]
        set found [expr {[dict exists $counts $device] ? [dict get $counts $device] : 0}]
        if {$found != $wanted} {
            lappend problems "$device has $found fingers, not $wanted"
        }
    }
    dict for {device found} $counts {
        if {![dict exists $sizing devices $device]} {
            lappend problems "$device is placed but not in the sizing"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        lappend problems "[expr {[llength $names] - [llength [lsort -unique $names]]}] finger names placed twice"
    }
    return $problems
}

# The sizing of candidate 963, as germid size wrote it, so that the test
# needs no sizing run
test layout-script "germid layout writes a generated script with npar * nser fingers of every device" -body {
    set sizing [germid::netlist::read_sizing [file join $root tests fixtures cmut_amp_sizing.tcl] cmut_amp]
    germid::layout::build $sizing [germid::size::design $root cmut_amp] $leaves
    set text [germid::layout::script $sizing]
    set first [lindex [split $text \n] 0]
    list [expr {[regexp {^# Generated by germid layout cmut_amp .*; do not edit$} $first] ? "generated" : $first}] \
        [fingerCounts $text $sizing]
} -result {generated {}}

test layout-script-counts "the finger count check catches a missing, a foreign and a repeated finger" -body {
    set sizing [germid::netlist::read_sizing [file join $cases pair4.tcl]]
    set text ""
    foreach name {MA_1_1 MA_2_1 MA_2_1 MB_1_1 MB_2_1 MB_3_1 MB_4_1 MC_1_1} {
        append text "place hvn_finger 0.000 0.000 $name\n"
    }
    fingerCounts $text $sizing
} -result {{MA has 3 fingers, not 4} {MC is placed but not in the sizing} {1 finger names placed twice}}

# UNEVEN SPLITS
foreach {total rows expected} {
    30 3 {10 10 10}
    38 3 {13 12 13}
    26 6 {5 4 4 4 4 5}
    7 3 {2 3 2}
    6 4 {2 1 1 2}
    5 2 {3 2}
} {
    test layout-spread-$total-$rows "$total over $rows rows, the longer rows outermost" -body {
        germid::layout::spread $total $rows
    } -result $expected
}

test layout-spread-few "fewer than one a row fails" -body {
    germid::layout::spread 2 3
} -returnCodes error -result "rows: 2 cannot fill 3 rows"

test layout-chains-uneven "38 tail chains in 3 rows keep MB in the middle of the middle row" -body {
    set rows [germid::layout::chain_rows {M5 MB M5} {M5 36 MB 2} 3]
    list [llength [lindex $rows 0]] [lindex $rows 1] [llength [lindex $rows 2]]
} -result {13 {M5 M5 M5 M5 M5 MB MB M5 M5 M5 M5 M5} 13}

test layout-pair-uneven "26 ABBA units in 6 rows give the outer rows one more" -body {
    set lengths {}
    foreach line [germid::layout::pair_rows 104 6 1490 3260] {
        lappend lengths [expr {([llength $line] - 2) / 4}]
    }
    set lengths
} -result {5 4 4 4 4 5}

# Five units each in columns of two: three columns a capacitor, the last
# unit of each left as a dummy
test layout-mim-short "columns short of full hold dummies, and every unit is placed once" -body {
    set sizing [dict create capacitors [dict create \
        C1 {cell cmim_unit units 5 top TA bottom BA} C2 {cell cmim_unit units 5 top TB bottom BB}]]
    germid::layout::clear
    germid::layout::mim $sizing $leaves {C1 C2} 2 0 0 left
    set counts {}
    foreach item $::germid::layout::uses {
        lassign $item cell x y name
        dict incr counts [expr {$name eq "" ? "dummy" : [regsub {_\d+$} $name ""]}]
    }
    dict get $counts
} -result {dummy 22 C1 5 C2 5}

cleanupTests

# TRACKS OF A ROW
proc slot {d g s} {
    dict create d $d g $g s $s
}

test layout-tracks-pair "a pair row keeps a free track on each side of both outputs, the tail above and the gates over the fingers" -body {
    germid::layout::row_tracks [list [slot OUTN G1 TAIL] [slot OUTP G2 TAIL] [slot OUTP G2 TAIL] [slot OUTN G1 TAIL]] VSS
} -result {G1 TG G2 T5 OUTN T0 OUTP T2 TAIL T4}

test layout-tracks-mirrored "the mirrored row gives its first drain and first gate the same tracks" -body {
    germid::layout::row_tracks [list [slot OUTP G2 TAIL] [slot OUTN G1 TAIL]] VSS
} -result {G2 TG G1 T5 OUTP T0 OUTN T2 TAIL T4}

test layout-tracks-diodes "two diodes of one well put their gate-drain nets on T4 and T2 and leave the bulk source to the rail" -body {
    germid::layout::row_tracks [list [slot G1 G1 OUTN] [slot G3 G3 OUTN]] OUTN
} -result {G1 T4 G3 T2}

test layout-tracks-source "a row of one drain puts its source on T2, away from the gate's track" -body {
    germid::layout::row_tracks [list [slot OUTP VSS OUTN]] VDD
} -result {VSS TG OUTP T0 OUTN T2}

test layout-tracks-three-gates "three gate nets in one row fail" -body {
    germid::layout::row_tracks [list [slot A G1 VSS] [slot B G2 VSS] [slot C G3 VSS]] VSS
} -returnCodes error -result {row: three gate nets in one row: G1 G2 G3}

test layout-tracks-full "six source and drain nets in one row fail" -body {
    germid::layout::row_tracks [list [slot A G VSS1] [slot B G VSS2] [slot C G VSS3]] VSS
} -returnCodes error -match glob -result {row: more source and drain nets in one row than its five tracks}

# GROUPS ON THE CHANNEL
test layout-groups-aligned "the guard rings of the column start at several edges and all end at one on the channel's side" -body {
    set sizing [germid::netlist::read_sizing [file join $root tests fixtures cmut_amp_sizing.tcl] cmut_amp]
    germid::layout::build $sizing [germid::size::design $root cmut_amp] $leaves
    set edges {}
    set starts {}
    foreach item $::germid::layout::uses {
        lassign $item cell x y name
        if {$cell in {ptap_ring ntap_ring}} {
            set right [expr {$x + 680}]
            if {![dict exists $edges $y] || $right > [dict get $edges $y]} {
                dict set edges $y $right
            }
            if {![dict exists $starts $y] || $x < [dict get $starts $y]} {
                dict set starts $y $x
            }
        }
    }
    list [llength [lsort -unique -integer [dict values $edges]]] [expr {[llength [lsort -unique -integer [dict values $starts]]] > 3}]
} -result {1 1}

# MIRRORED SIDES
set shSizing [germid::netlist::read_sizing [file join $root tests fixtures bootstrap_sh_sizing.tcl] bootstrap_sh]
set shDesign [germid::size::design $root bootstrap_sh]

# P names of the floorplan's side, each with its N counterpart
proc sidePairs {design} {
    set side [dict get $design floorplan side]
    set names {}
    foreach group [dict get $side column] {
        lappend names {*}[germid::layout::group_names $group]
    }
    foreach item [dict get $side mim] {
        lappend names [lindex $item 0]
    }
    set pairs {}
    foreach name $names {
        lappend pairs $name [germid::layout::counterpart $name]
    }
    return $pairs
}

# Fingers and units of each P device that stand off the mirror of its N
# counterpart by more than one grid step. The axis lies halfway between the
# left edge of the P side and the right edge of the N side, each cell taken
# at its pitch.
proc mirrorProblems {text design} {
    set pairs [sidePairs $design]
    set places {}
    foreach line [split $text \n] {
        if {[regexp {^place (\S+) (-?\d+\.\d+) (-?\d+\.\d+) ([A-Z0-9]+)_\d+(?:_\d+)?$} $line -> cell x y device]} {
            set width [expr {round([lindex [leafPitch $cell] 0] * 1000)}]
            dict lappend places $device [list $cell [expr {round($x * 1000)}] [expr {round($y * 1000)}] $width]
        }
    }
    set left ""
    set right ""
    dict for {first second} $pairs {
        foreach device [list $first $second] {
            if {![dict exists $places $device]} {
                return [list "no places of $device"]
            }
        }
        foreach place [dict get $places $first] {
            set x [lindex $place 1]
            if {$left eq "" || $x < $left} {set left $x}
        }
        foreach place [dict get $places $second] {
            lassign $place cell x y width
            if {$right eq "" || $x + $width > $right} {set right [expr {$x + $width}]}
        }
    }
    set sum [expr {$left + $right}]
    set problems {}
    dict for {first second} $pairs {
        set mirrored {}
        foreach place [dict get $places $first] {
            lassign $place cell x y width
            lappend mirrored [list $cell [expr {$sum - $x - $width}] $y]
        }
        set own {}
        foreach place [dict get $places $second] {
            lappend own [lrange $place 0 2]
        }
        set mirrored [lsort -integer -index 1 [lsort -integer -index 2 $mirrored]]
        set own [lsort -integer -index 1 [lsort -integer -index 2 $own]]
        if {[llength $mirrored] != [llength $own]} {
            lappend problems "$second has [llength $own] places, $first [llength $mirrored]"
            continue
        }
        foreach want $mirrored have $own {
            lassign $want cell x y
            lassign $have other u v
            if {$cell ne $other || abs($x - $u) > 5 || abs($y - $v) > 5} {
                lappend problems [format "%s %s at %.3f %.3f um, not at %.3f %.3f um as the mirror of %s" \
                    $second $other [expr {$u / 1000.0}] [expr {$v / 1000.0}] [expr {$x / 1000.0}] [expr {$y / 1000.0}] $first]
            }
        }
    }
    return $problems
}

# The committed script with one finger of MWN moved right
proc movedSwitch {nanometres} {
    global root
    set text [readFile [file join $root layout bootstrap_sh.tcl]]
    if {![regexp -line {^place hvn_finger (\S+) (\S+) MWN_1_1$} $text line x y]} {
        error "no MWN_1_1 in the script"
    }
    set moved [format "place hvn_finger %.3f %s MWN_1_1" [expr {$x + $nanometres / 1000.0}] $y]
    return [string map [list $line $moved] $text]
}

test layout-mirror "the committed bootstrap_sh script places the N side as the mirror of the P side" -body {
    mirrorProblems [readFile [file join $root layout bootstrap_sh.tcl]] $shDesign
} -result {}

test layout-mirror-step "a switch finger one grid step off its mirror place passes" -body {
    mirrorProblems [movedSwitch 5] $shDesign
} -result {}

test layout-mirror-two-steps "a switch finger two grid steps off its mirror place is caught" -body {
    llength [mirrorProblems [movedSwitch 10] $shDesign]
} -result 1

test layout-mirror-missing "a script without the N switch is caught" -body {
    mirrorProblems [regsub -all -line {^place \S+ \S+ \S+ MWN_\d+_\d+$} [readFile [file join $root layout bootstrap_sh.tcl]] ""] $shDesign
} -result {{no places of MWN}}

test layout-sh-script "germid layout writes a generated bootstrap_sh script with npar * nser fingers of every device" -body {
    germid::layout::build $shSizing $shDesign $leaves
    set text [germid::layout::script $shSizing]
    list [expr {[regexp {^# Generated by germid layout bootstrap_sh .*; do not edit$} [lindex [split $text \n] 0]] ? "generated" : "not generated"}] \
        [fingerCounts $text $shSizing] [expr {$text eq [readFile [file join $root layout bootstrap_sh.tcl]]}]
} -result {generated {} 1}

# BOOSTED NETS
proc longestBoosted {} {
    set longest ""
    dict for {net length} $::germid::layout::boosted {
        if {$longest eq "" || $length > [lindex $longest 1]} {
            set longest [list $net $length]
        }
    }
    return $longest
}

proc boostedLimit {design microns} {
    set plan [dict get $design floorplan]
    dict set plan boosted length $microns
    dict set design floorplan $plan
    return $design
}

test layout-boosted-over "a boosted net 5 nm over the floorplan's limit fails, naming the net and its length" -body {
    germid::layout::build $shSizing $shDesign $leaves
    lassign [longestBoosted] net length
    set limit [format %.3f [expr {($length - 5) / 1000.0}]]
    set message [buildError $shSizing [boostedLimit $shDesign $limit]]
    expr {$message eq "[dict get $shDesign path]: boosted net $net is [germid::layout::um $length] um long, over the $limit um that the floorplan allows" ? "named" : $message}
} -result named

test layout-boosted-at "a boosted net exactly at the floorplan's limit passes" -body {
    germid::layout::build $shSizing $shDesign $leaves
    lassign [longestBoosted] net length
    buildError $shSizing [boostedLimit $shDesign [germid::layout::um $length]]
} -result "no error"

test layout-boosted-both "every boosted net of both sides is measured" -body {
    germid::layout::build $shSizing $shDesign $leaves
    lsort [dict keys $::germid::layout::boosted]
} -result {BN BP GN GP TN TP XN XP}

# MIRROR CHECKS OF THE FLOORPLAN
test layout-counterpart "an N counterpart needs a P name" -body {
    list [germid::layout::counterpart MKCP] [catch {germid::layout::counterpart VDD} message] $message
} -result {MKCN 1 {floorplan: VDD has no N counterpart, as it does not end in P}}

test layout-mirror-wiring "an N device not wired as the mirror of its P device fails" -body {
    set sizing $shSizing
    dict set sizing devices MSN s FP
    buildError $sizing $shDesign
} -match glob -result {*: MSN has its s on FP, not on FN as the mirror of MSP}

test layout-crossings-apart "Metal3 of two nets 210 nm apart passes" -body {
    germid::layout::crossings {{A 0 0 1000 220} {B 500 430 1500 650}}
} -result {}

test layout-crossings-close "Metal3 of two nets 205 nm apart fails in either order" -body {
    list [catch {germid::layout::crossings {{A 0 0 1000 220} {B 500 425 1500 645}}} one] $one \
        [catch {germid::layout::crossings {{B 500 425 1500 645} {A 0 0 1000 220}}} two] $two
} -result {1 {floorplan: Metal3 of A and B meet at 0.500 0.425 um} 1 {floorplan: Metal3 of B and A meet at 0.500 0.425 um}}

test layout-crossings-same "Metal3 of one net may overlap itself" -body {
    germid::layout::crossings {{A 0 0 1000 220} {A 500 100 1500 320}}
} -result {}

test layout-mirror-row "a mirrored row reverses its chains and dummies but keeps each chain's own order" -body {
    set row [list [dict create cell hvn_dummy] \
        [dict create name A_1_1 bridge 1] [dict create name A_1_2 bridge 0] \
        [dict create name B_1_1 bridge 0] [dict create cell hvn_dummy name end]]
    set names {}
    foreach slot [germid::layout::mirror_row $row] {
        lappend names [expr {[dict exists $slot name] ? [dict get $slot name] : "D"}]
    }
    set names
} -result {end B_1_1 A_1_1 A_1_2 D}

# Seven units in columns of two: four columns, one dummy at the top of an
# outer column, the left one unflipped and the right one flipped
foreach {flip column} {0 1 1 4} {
    test layout-mim-single-$flip "one capacitor fills its columns and a flip of $flip leaves column $column short" -body {
        set sizing [dict create capacitors [dict create C1 {cell cmim_unit units 7 top TA bottom BA}]]
        germid::layout::clear
        germid::layout::mim $sizing $leaves {C1} 2 0 0 left $flip
        set named 0
        set short {}
        foreach item $::germid::layout::uses {
            lassign $item cell x y name
            if {$name ne ""} {
                incr named
            } elseif {$x > 0 && $x < 5 * 11800 && $y == 2 * 11800} {
                lappend short [expr {$x / 11800}]
            }
        }
        list $named $short
    } -result [list 7 $column]
}

test layout-mirror-capacitor "an N capacitor not wired as the mirror of its P capacitor fails" -body {
    set sizing $shSizing
    dict set sizing capacitors CBN top TP
    buildError $sizing $shDesign
} -match glob -result {*: CBN has top TP, not TN as the mirror of CBP}

test layout-boosted-absent "a mirrored floorplan without its boosted limit fails" -body {
    set design $shDesign
    dict set design floorplan [dict remove [dict get $design floorplan] boosted]
    buildError $shSizing $design
} -match glob -result {*: the floorplan has no boosted}
