namespace eval ::germid::size {
    variable most 10000
}

# A design description as a dict of the variables it sets
proc ::germid::size::design {root block} {
    set path [file join $root designs $block.tcl]
    if {![file readable $path]} {
        ::germid::fail $path "no such design"
    }
    set child [interp create]
    set startup [$child eval {info vars}]
    if {[catch {$child eval [list source $path]} message options]} {
        interp delete $child
        set where $path
        foreach {match file line} [regexp -all -inline {\(file "([^"]*)" line (\d+)\)} [dict get $options -errorinfo]] {
            if {$file eq $path} {
                set where $path:$line
            }
        }
        ::germid::fail $where $message
    }
    set design [dict create path $path]
    foreach name [$child eval {info vars}] {
        if {$name in $startup || [$child eval [list array exists $name]]} continue
        dict set design $name [$child eval [list set $name]]
    }
    interp delete $child
    set required {block limits space devices capacitors ports}
    foreach name $required {
        if {![dict exists $design $name]} {
            ::germid::fail $path "no $name"
        }
    }
    if {[dict get $design block] ne $block} {
        ::germid::fail $path "block [dict get $design block], not $block as its file name says"
    }
    equations $path $block

    # The equations open the design into the scope of their own arguments
    # and namespace variables, so a design variable of one of those names
    # would replace it there
    set clashing {}
    foreach name [equation_names $block] {
        if {$name ni $required && [dict exists $design $name]} {
            lappend clashing $name
        }
    }
    if {$clashing ne ""} {
        ::germid::fail $path "[join $clashing {, }]: named like the $block equations' own variables; rename them"
    }
    leaf_cells $design
    return $design
}

# Argument names of the equations that take the design, and the variables
# of the block's namespace
proc ::germid::size::equation_names {block} {
    set names {}
    foreach name {point capacitors figures schematic} {
        lappend names {*}[info args ::germid::${block}::$name]
    }
    foreach variable [info vars ::germid::${block}::*] {
        lappend names [namespace tail $variable]
    }
    return [lsort -unique $names]
}

# Every device and capacitor names a leaf cell that germid netlist takes
proc ::germid::size::leaf_cells {design} {
    set path [dict get $design path]
    dict for {kind rules} $::germid::netlist::kinds {
        set label [dict get $rules label]
        set entries [dict get $design $kind]
        if {![string is list $entries] || [llength $entries] % 2} {
            ::germid::fail $path "$kind is not a list of names and descriptions"
        }
        foreach {name description} $entries {
            if {![string is list $description] || [llength $description] % 2 || ![dict exists $description cell]} {
                ::germid::fail $path "$label $name has no cell"
            }
            set cell [dict get $description cell]
            if {$cell ni [dict get $rules cells]} {
                ::germid::fail $path "$label $name: no leaf cell $cell, not one of [join [dict get $rules cells] {, }]"
            }
        }
    }
}

# The schematic of every leaf cell that the design names, in folder
proc ::germid::size::schematics {design folder} {
    foreach kind {devices capacitors} {
        foreach {name description} [dict get $design $kind] {
            set cell [dict get $description cell]
            set path [file join $folder $cell.spice]
            if {![file readable $path]} {
                ::germid::fail $path "no schematic of leaf cell $cell, which $name uses"
            }
        }
    }
}

# A block's design equations, lib/germid/BLOCK.tcl
proc ::germid::size::equations {where block} {
    set missing {}
    set names {point capacitors figures constraints unpredicted schematic}
    foreach name $names {
        if {[namespace which ::germid::${block}::$name] eq ""} {
            lappend missing $name
        }
    }
    if {[llength $missing] == [llength $names]} {
        ::germid::fail $where "block $block has no design equations (no lib/germid/$block.tcl)"
    }
    if {[llength $missing]} {
        ::germid::fail $where "block $block has no [join $missing {, }] in lib/germid/$block.tcl"
    }
}

# Rows whose figure the block does not predict, and why; the rest it must
proc ::germid::size::split_rows {block rows} {
    set unpredicted [::germid::${block}::unpredicted]
    set predicted {}
    set left {}
    foreach row $rows {
        set short [dict get $row short]
        if {[dict exists $unpredicted $short]} {
            lappend left [dict get $row name] [dict get $unpredicted $short]
        } else {
            lappend predicted $row
        }
    }
    if {![llength $predicted]} {
        ::germid::fail $block "the block predicts no binding row"
    }
    return [list $predicted $left]
}

# Binding rows of a limits file, each with its figure's name (short) and
# the conditions it is judged at (own)
proc ::germid::size::rows {limits path} {
    set rows {}
    foreach row [dict get $limits spec] {
        if {[dict exists $row stretch] && [dict get $row stretch]} continue
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                ::germid::fail $path "a spec row has no $key"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            ::germid::fail $path "row [dict get $row name] has neither min nor max"
        }
        set figure [lindex [::germid::limits::figure [dict get $row figure] "$path: row [dict get $row name]"] 1]
        set own [::germid::limits::conditions $limits $row $path]
        lappend rows [dict merge $row [dict create short $figure own $own]]
    }
    if {![llength $rows]} {
        ::germid::fail $path "no binding row"
    }
    return $rows
}

# The conditions of all rows together, by corner, supply and temperature
proc ::germid::size::conditions {limits rows path} {
    if {![dict exists $limits corner]} {
        ::germid::fail $path "no corner"
    }
    set vdds {}
    set temps {}
    set wanted [dict create]
    foreach row $rows {
        if {![dict exists $row at]} {
            ::germid::fail $path "row [dict get $row name] has no at table"
        }
        foreach vdd [dict get $row at vdd] {
            if {[lsearch -real $vdds $vdd] < 0} {lappend vdds $vdd}
        }
        foreach temp [dict get $row at temp] {
            if {[lsearch -real $temps $temp] < 0} {lappend temps $temp}
        }
        set wanted [dict merge $wanted [dict get $row own]]
    }
    set conditions {}
    set processes {}
    foreach corner [dict get $limits corner] {
        set process [dict get $corner process]
        if {$process in $processes} continue
        lappend processes $process
        foreach vdd $vdds {
            foreach temp $temps {
                if {![dict exists $wanted [::germid::limits::key $process $vdd $temp $path]]} continue
                lappend conditions [dict create name [format %s_%.1f_%s $process $vdd $temp] \
                    corner $process vdd $vdd temp $temp]
            }
        }
    }
    return $conditions
}

# Whether a row is judged at a condition
proc ::germid::size::judged {row condition} {
    set key [::germid::limits::key [dict get $condition corner] [dict get $condition vdd] [dict get $condition temp] [dict get $condition name]]
    return [dict exists [dict get $row own] $key]
}

proc ::germid::size::candidates {space} {
    variable most
    set all [list {}]
    dict for {name values} $space {
        set next {}
        foreach partial $all {
            foreach value $values {
                lappend next [dict merge $partial [dict create $name $value]]
            }
        }
        set all $next
    }
    if {[llength $all] > $most} {
        ::germid::fail space "[llength $all] candidates, more than $most"
    }
    return $all
}

# Normalised margin of a figure against a row: the margin over the limit's size
proc ::germid::size::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        set limit [dict get $row min]
        lappend margins [expr {($value - $limit) / max(abs($limit), 1e-30)}]
    }
    if {[dict exists $row max]} {
        set limit [dict get $row max]
        lappend margins [expr {($limit - $value) / max(abs($limit), 1e-30)}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# One candidate at every condition: {score figures-by-condition caps}
proc ::germid::size::evaluate {design rows conditions candidate} {
    set block [dict get $design block]
    set points {}
    set failed {}
    foreach condition $conditions {
        if {[catch {::germid::${block}::point $design $candidate $condition} point options]} {
            if {[dict get $options -errorcode] ne "GERMID"} {
                return -options $options $point
            }
            lappend failed [dict get $condition name] $point
            lappend points {}
        } else {
            lappend points $point
        }
    }
    set good {}
    foreach point $points {
        if {$point ne ""} {lappend good $point}
    }
    if {![llength $good]} {
        return [list -1e9 {} {1 1} $failed]
    }
    set caps [::germid::${block}::capacitors $design $good]
    set score 1e9
    set figures {}
    set constraints [::germid::${block}::constraints]
    foreach condition $conditions point $points {
        set name [dict get $condition name]
        if {$point eq ""} {
            set score -1e9
            continue
        }
        if {[catch {::germid::${block}::figures $design $point {*}$caps} values options]} {
            if {[dict get $options -errorcode] ne "GERMID"} {
                return -options $options $values
            }
            lappend failed $name $values
            set score -1e9
            continue
        }
        foreach row $rows {
            if {![dict exists $values [dict get $row short]]} {
                ::germid::fail $block "the figures give no [dict get $row short] for row [dict get $row name], and ::germid::${block}::unpredicted does not name it"
            }
            if {![judged $row $condition]} continue
            set score [expr {min($score, [margin $row [dict get $values [dict get $row short]]])}]
        }
        foreach constraint $constraints {
            set score [expr {min($score, [dict get $values $constraint] / 0.1)}]
        }
        dict set figures $name $values
    }
    return [list $score $figures $caps $failed]
}

proc ::germid::size::open_tables {root conditions} {
    set handles {}
    foreach condition $conditions {
        set key "[dict get $condition corner] [dict get $condition temp]"
        if {![dict exists $handles $key]} {
            dict set handles $key [list \
                [::germid::tables::open $root sg13_hv_nmos {*}$key] \
                [::germid::tables::open $root sg13_hv_pmos {*}$key]]
        }
    }
    set result {}
    foreach condition $conditions {
        lassign [dict get $handles "[dict get $condition corner] [dict get $condition temp]"] n p
        lappend result [dict merge $condition [dict create nmos $n pmos $p]]
    }
    return $result
}

# SIZING
# The design, its rows and conditions with their tables, and the candidates
proc ::germid::size::setup {root block} {
    set design [design $root $block]
    set limitsPath [file join $root [dict get $design limits]]
    set limits [::germid::limits::read $limitsPath]
    lassign [split_rows $block [rows $limits $limitsPath]] rows unpredicted
    set conditions [open_tables $root [conditions $limits $rows $limitsPath]]
    schematics $design [file join $root cells]
    set candidates [candidates [dict get $design space]]
    return [list $design $rows $unpredicted $conditions $candidates]
}

# Scores of the first-th of jobs equal runs of candidates, one "index score"
# a line; a worker process of run. Neighbouring candidates share most of
# their lookups, so each worker takes a run rather than every jobs-th.
proc ::germid::size::part {root block first jobs} {
    lassign [setup $root $block] design rows unpredicted conditions candidates
    set total [llength $candidates]
    set last [expr {$first * $total / $jobs}]
    for {set index [expr {($first - 1) * $total / $jobs + 1}]} {$index <= $last} {incr index} {
        set result [evaluate $design $rows $conditions [lindex $candidates [expr {$index - 1}]]]
        puts "$index [lindex $result 0]"
    }
    flush stdout
}

# Scores of all candidates from the workers' outputs
proc ::germid::size::scores {block outputs total} {
    set scores {}
    foreach output $outputs {
        foreach line [split [string trim $output] \n] {
            if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
                    || ![string is double -strict [lindex $line 1]]} {
                ::germid::fail $block "unparsed line from a sizing worker: $line"
            }
            dict set scores {*}$line
        }
    }
    for {set index 1} {$index <= $total} {incr index} {
        if {![dict exists $scores $index]} {
            ::germid::fail $block "no sizing worker scored candidate $index of $total"
        }
    }
    return $scores
}

# The index of the greatest score, the earliest of equal ones
proc ::germid::size::best {scores} {
    set chosen 0
    set bestScore -1e99
    foreach index [lsort -integer [dict keys $scores]] {
        if {[dict get $scores $index] > $bestScore} {
            set bestScore [dict get $scores $index]
            set chosen $index
        }
    }
    return $chosen
}

# The candidates are scored by jobs worker processes; the best score wins,
# the earliest candidate among equal ones, whatever the job count
proc ::germid::size::run {root block {jobs 1}} {
    lassign [setup $root $block] design rows unpredicted conditions candidates
    set total [llength $candidates]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        ::germid::fail $jobs "not a job count"
    }
    set jobs [expr {min($jobs, $total)}]
    puts "size $block: $total candidates at [llength $conditions] conditions, $jobs jobs"
    flush stdout

    # workers
    set command [file join $root bin germid]
    set pipes {}
    for {set first 1} {$first <= $jobs} {incr first} {
        lappend pipes [open |[list [info nameofexecutable] $command size-part $block $first $jobs 2>@1] r]
    }
    set outputs {}
    set problems {}
    foreach pipe $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            lappend problems [string trim "$output $message"]
            continue
        }
        lappend outputs $output
    }
    if {[llength $problems]} {
        ::germid::fail $block [join $problems "; "]
    }
    set chosen [best [scores $block $outputs $total]]
    set candidate [lindex $candidates [expr {$chosen - 1}]]
    set best [list $chosen $candidate {*}[evaluate $design $rows $conditions $candidate]]
    puts "size $block: candidate $chosen of $total chosen"
    lassign $best chosen candidate score figures caps failed
    foreach {name message} $failed {
        ::germid::fail $name "the chosen candidate has no DC point: $message"
    }
    if {[namespace which ::germid::${block}::refuse] ne ""} {
        dict for {name values} $figures {
            ::germid::${block}::refuse $name $values
        }
    }

    set nodeset [nodeset $design $candidate $conditions]
    set folder [file join $root build $block]
    file mkdir $folder
    write_sizing [file join $folder sizing.tcl] $design $candidate $caps "candidate $chosen of $total" $nodeset
    write_predictions [file join $folder predicted.csv] $rows $conditions $figures
    return [list $design $rows $conditions $candidate $caps $figures $score $chosen $total $unpredicted]
}

# Counts of a device or capacitor, with the search variables filled in
proc ::germid::size::resolve {expression values} {
    set product 1
    foreach word $expression {
        if {[string is integer -strict $word]} {
            set product [expr {$product * $word}]
        } elseif {[dict exists $values $word]} {
            set product [expr {$product * [dict get $values $word]}]
        } else {
            ::germid::fail $expression "no value for $word"
        }
    }
    return $product
}

# Predicted node voltages at tt, 3.3 V, 27 C, where the block gives them
proc ::germid::size::nodeset {design candidate conditions} {
    set block [dict get $design block]
    if {[namespace which ::germid::${block}::nodes] eq ""} {
        return {}
    }
    foreach condition $conditions {
        if {[dict get $condition name] eq "tt_3.3_27"} {
            set point [::germid::${block}::point $design $candidate $condition]
            set nodeset [dict create condition tt_3.3_27 vdd 3.3 nodes [::germid::${block}::nodes $point 3.3]]
            if {[namespace which ::germid::${block}::grounded] ne ""} {
                dict set nodeset ground [::germid::${block}::grounded]
            }
            return $nodeset
        }
    }
    ::germid::fail $block "no condition tt_3.3_27 for the nodeset"
}

proc ::germid::size::write_sizing {path design candidate caps source {nodeset {}}} {
    set values $candidate
    foreach name [::germid::[dict get $design block]::capacitor_units] units $caps {
        dict set values $name $units
    }
    set devices {}
    dict for {name device} [dict get $design devices] {
        dict set device npar [resolve [dict get $device npar] $values]
        dict set device nser [resolve [dict get $device nser] $values]
        lappend devices $name $device
    }
    set capacitors {}
    dict for {name capacitor} [dict get $design capacitors] {
        dict set capacitor units [resolve [dict get $capacitor units] $values]
        lappend capacitors $name $capacitor
    }
    set channel [open $path.part w]
    puts $channel "# Written by germid size [dict get $design block]"
    puts $channel [list set block [dict get $design block]]
    puts $channel [list set source "germid size [dict get $design block], $source"]
    puts $channel [list set ports [dict get $design ports]]
    puts $channel [list set candidate $values]
    puts $channel "set devices \{"
    foreach {name device} $devices {
        puts $channel "    [list $name $device]"
    }
    puts $channel "\}"
    puts $channel "set capacitors \{"
    foreach {name capacitor} $capacitors {
        puts $channel "    [list $name $capacitor]"
    }
    puts $channel "\}"
    if {[llength $nodeset]} {
        puts $channel [list set nodeset $nodeset]
    }
    close $channel
    file rename -force $path.part $path
}

proc ::germid::size::write_predictions {path rows conditions figures} {
    set first [dict get $figures [dict get [lindex $conditions 0] name]]
    set columns {}
    foreach row $rows {
        lappend columns [dict get $row short]
    }
    foreach name [dict keys $first] {
        if {$name ni $columns} {lappend columns $name}
    }
    set channel [open $path.part w]
    puts $channel [join [list condition corner vdd temp {*}$columns] ,]
    foreach condition $conditions {
        set values [dict get $figures [dict get $condition name]]
        set line [list [dict get $condition name] [dict get $condition corner] [dict get $condition vdd] [dict get $condition temp]]
        foreach column $columns {
            lappend line [format %.6g [dict get $values $column]]
        }
        puts $channel [join $line ,]
    }
    close $channel
    file rename -force $path.part $path
}

# REPORT
# Prints the sizing, the worst condition of every row, the input-pair fault's
# gain, and the misses, which must each stand in signoff/pending
proc ::germid::size::report {root result} {
    lassign $result design rows conditions candidate caps figures score chosen total unpredicted
    set block [dict get $design block]
    set folder [file join $root build $block]
    puts "size $block: chose candidate $chosen of $total, worst normalised margin [format %.3f $score]"
    dict for {name value} $candidate {
        puts "  $name $value"
    }
    foreach name [::germid::${block}::capacitor_units] units $caps {
        puts "  $name $units"
    }

    set predictions [file join $folder predicted.csv]
    set limitsPath [file join $root [dict get $design limits]]
    puts [::germid::worst::format_report [::germid::worst::report $predictions $limitsPath]]
    foreach {name reason} $unpredicted {
        puts "$name  not predicted: $reason"
    }

    # headroom rows
    set constraints [::germid::${block}::constraints]
    foreach constraint $constraints {
        set least 1e99
        foreach condition $conditions {
            set name [dict get $condition name]
            set value [dict get $figures $name $constraint]
            if {$value < $least} {
                set least $value
                set where $name
            }
        }
        set unit [expr {[string match *_ua $constraint] ? " uA" : [string match *_v $constraint] ? " V" : ""}]
        puts "$constraint  least [format %.4g $least]$unit at $where"
    }

    # input-pair fault, for a block with an input pair
    if {[dict exists $candidate input_fingers]} {
        set limits [::germid::limits::read $limitsPath]
        set row [::germid::limits::spec $limits gain_10mhz $limitsPath]
        dict set row own [::germid::limits::conditions $limits $row $limitsPath]
        set quartered [dict replace $candidate input_fingers [expr {[dict get $candidate input_fingers] / 4}]]
        set least 1e99
        foreach condition $conditions {
            if {![judged $row $condition]} continue
            if {[catch {::germid::${block}::point $design $quartered $condition} point options]} {
                if {[dict get $options -errorcode] ne "GERMID"} {
                    return -options $options $point
                }
                puts "input_pair fault: [dict get $quartered input_fingers] fingers have no DC point at [dict get $condition name]: $point"
                set least -1e99
                set where [dict get $condition name]
                break
            }
            set gain [dict get [::germid::${block}::figures $design $point {*}$caps] gain_10mhz_db]
            if {$gain < $least} {
                set least $gain
                set where [dict get $condition name]
            }
        }
        if {![info exists where]} {
            ::germid::fail $limitsPath "row gain_10mhz is judged at none of the sizing's conditions"
        }
        set verdict [expr {$least < [dict get $row min] ? "fails the row, so the fault is caught" : "still meets the row, so the fault would pass"}]
        puts "input_pair fault: [dict get $quartered input_fingers] fingers give [format %.2f $least] dB at $where, which $verdict"
    }

    # misses
    set misses [misses $rows $conditions $figures $constraints]
    set listed [pending_rows [file join $root signoff pending]]
    set unlisted 0
    foreach {key value} $misses {
        if {"germid:size:$key" in $listed} {
            puts "listed miss: germid:size:$key, best [format %.4g $value]"
        } else {
            puts "miss not in signoff/pending: germid:size:$key, best [format %.4g $value]"
            incr unlisted
        }
    }
    foreach key $listed {
        if {[string match germid:size:* $key] && [string first * $key] < 0
                && [lsearch -exact [dict keys $misses] [string range $key 12 end]] < 0} {
            puts "listed in signoff/pending but met: $key"
            incr unlisted
        }
    }
    return $unlisted
}

# Every row and condition with a negative margin, as ROW/CONDITION and the figure
proc ::germid::size::misses {rows conditions figures constraints} {
    set misses {}
    foreach condition $conditions {
        set name [dict get $condition name]
        set values [dict get $figures $name]
        foreach row $rows {
            if {![judged $row $condition]} continue
            set value [dict get $values [dict get $row short]]
            if {[margin $row $value] < 0} {
                lappend misses [dict get $row name]/$name $value
            }
        }
        foreach constraint $constraints {
            if {[dict get $values $constraint] < 0} {
                lappend misses $constraint/$name [dict get $values $constraint]
            }
        }
    }
    return $misses
}

proc ::germid::size::pending_rows {path} {
    if {![file readable $path]} {
        ::germid::fail $path "no pending list"
    }
    set channel [open $path r]
    set keys {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+)} $line -> key] && ![string match #* $key]} {
            lappend keys $key
        }
    }
    close $channel
    return $keys
}
