namespace eval ::germid::predict {
    # Figures held to a tolerance: how each is compared, and the bound
    variable checks {
        gain_10mhz_db {difference 1.5}
        noise_uv {ratio 0.25}
        f_lower_mhz {factor 1.5}
    }
    # Figures whose differences are printed without a tolerance
    variable shown {f_upper_mhz hd3_dbc idd_ua}
    # Held in the comparison with signoff's run of the extracted layout only
    variable extractedChecks {f_upper_mhz {ratio 0.2}}
    # Benches run on the sizing cases, which leave hd3 to the committed sizing
    variable benches {small}
    # Conditions of the sizing cases
    variable caseConditions {vdd 3.3 temp 27}
    # Nets of the wiring comparison and what each is estimated as
    variable wiringNets {G1 input_gate G2 input_gate G3 load_gate G4 load_gate OUTN output OUTP output}
    # Factor a wiring estimate may be off from the extraction, either way
    variable wiringFactor 1.5
}

# COMPARISON
# 1 where a prediction lies within its tolerance of the simulation
proc ::germid::predict::within {kind bound predicted simulated} {
    set predicted [expr {double($predicted)}]
    set simulated [expr {double($simulated)}]
    switch -- $kind {
        difference {
            return [expr {abs($predicted - $simulated) <= $bound}]
        }
        ratio {
            return [expr {abs($predicted / $simulated - 1) <= $bound}]
        }
        factor {
            if {$predicted <= 0 || $simulated <= 0} {
                return 0
            }
            return [expr {max($predicted / $simulated, $simulated / $predicted) <= $bound}]
        }
    }
    ::germid::fail predict "unknown comparison $kind"
}

# Difference as printed: dB and dBc absolute, the rest relative in percent
proc ::germid::predict::difference {figure predicted simulated} {
    if {[string match *_db* $figure]} {
        return [format "%+.2f dB" [expr {$predicted - $simulated}]]
    }
    return [format "%+.1f %%" [expr {100.0 * (double($predicted) / $simulated - 1)}]]
}

# Every checked and shown figure of a sizing at every condition that was
# simulated, as dicts with sizing, figure, condition, predicted, simulated
# and status (within, miss or shown). A simulated condition without one of
# the figures fails, and so do simulations at none of the conditions.
proc ::germid::predict::judge {sizing predictions simulations where {shown ""} {checks ""}} {
    if {$shown eq ""} {
        set shown $::germid::predict::shown
    }
    if {$checks eq ""} {
        set checks $::germid::predict::checks
    }
    set results {}
    dict for {condition figures} $predictions {
        if {![dict exists $simulations $condition]} continue
        foreach figure [list {*}[dict keys $checks] {*}$shown] {
            if {![dict exists $figures $figure]} {
                ::germid::fail $sizing "no predicted $figure at $condition"
            }
            if {![dict exists $simulations $condition $figure]} {
                ::germid::fail $where "no simulated $figure at $condition"
            }
            set predicted [dict get $figures $figure]
            set simulated [dict get $simulations $condition $figure]
            if {[dict exists $checks $figure]} {
                lassign [dict get $checks $figure] kind bound
                set status [expr {[within $kind $bound $predicted $simulated] ? "within" : "miss"}]
            } else {
                set status shown
            }
            lappend results [dict create sizing $sizing figure $figure condition $condition \
                predicted $predicted simulated $simulated status $status]
        }
    }
    if {![llength $results]} {
        ::germid::fail $where "no simulation at any condition that $sizing is predicted at"
    }
    return $results
}

# The committed sizing against signoff's runs of the extracted layout, given
# as path and limits pairs, a later run's figure kept where two have it. The
# comparison is named extracted, and f_upper is held to a tolerance in it.
proc ::germid::predict::extracted {predictions runs} {
    variable checks
    variable shown
    variable extractedChecks
    set simulations [dict create]
    foreach {path limits} $runs {
        set simulations [merge $simulations [simulated $path $limits layout]]
        set where $path
    }
    set held [dict merge $checks $extractedChecks]
    set printed [lmap figure $shown {
        if {[dict exists $held $figure]} continue
        set figure
    }]
    return [judge extracted $predictions $simulations $where $printed $held]
}

# Least and greatest difference of each figure, with their conditions:
# figure -> {least where greatest where}, the first of equals kept
proc ::germid::predict::ranges {results} {
    set ranges [dict create]
    foreach result $results {
        dict with result {}
        set value [expr {[string match *_db* $figure] ? $predicted - $simulated : double($predicted) / $simulated - 1}]
        if {![dict exists $ranges $figure]} {
            dict set ranges $figure [list $value $condition $value $condition]
            continue
        }
        lassign [dict get $ranges $figure] least low greatest high
        if {$value < $least} {
            set least $value
            set low $condition
        }
        if {$value > $greatest} {
            set greatest $value
            set high $condition
        }
        dict set ranges $figure [list $least $low $greatest $high]
    }
    return $ranges
}

# SIMULATIONS
# signoff's values.csv as condition -> figure -> value, where limits is the
# limits file of the run. Its conditions read "tt temp=27.0 vdd=3.3" where a
# row has an at table, or only the corner's name, and each row is named
# after its figure here. Where netlist is given, every row of the file must
# name it in its netlist column.
proc ::germid::predict::simulated {path limits {netlist ""}} {
    variable checks
    variable shown
    set rows {}
    set figures [dict create]
    foreach row [dict get $limits spec] {
        set figure [lindex [::germid::limits::figure [dict get $row figure] $path] 1]
        if {[dict exists $checks $figure] || $figure in $shown} {
            lappend rows $row
            dict set figures [dict get $row name] $figure
        }
    }
    set values [::germid::worst::values $path $rows]
    if {$netlist ne ""} {
        check_netlist $path $netlist
    }
    set result [dict create]
    dict for {name entries} $values {
        foreach entry $entries {
            lassign $entry where text value
            dict set result [condition $where $path $limits] [dict get $figures $name] $value
        }
    }
    return $result
}

# Each row of a values file must be of the given netlist. worst::values has
# read the file first, so every line after the header has five fields.
proc ::germid::predict::check_netlist {path netlist} {
    package require csv
    set lines [::germid::worst::lines $path]
    if {[split [lindex $lines 0] ,] ne $::germid::worst::signoffColumns} {
        ::germid::fail $path:1 "not signoff's values, so no netlist column"
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [::csv::split $line] name where text unit kind
        if {$kind ne $netlist} {
            ::germid::fail $path:$number "row $name at $where is of the '$kind' netlist, not the $netlist"
        }
    }
}

# Simulations of two runs as one, the second's figure kept where both have it
proc ::germid::predict::merge {simulations more} {
    dict for {condition figures} $more {
        dict for {figure value} $figures {
            dict set simulations $condition $figure $value
        }
    }
    return $simulations
}

# A condition as PROCESS_VDD_TEMP, from a corner of the limits
proc ::germid::predict::condition {where path limits} {
    set number {[-+]?[0-9]+(?:\.[0-9]*)?}
    if {[regexp "^(\\w+) temp=($number) vdd=($number)\$" $where -> name temp vdd]} {
        set given 1
    } elseif {[regexp {^\w+$} $where]} {
        set name $where
        set given 0
    } else {
        ::germid::fail $path "condition '$where' is neither 'CORNER temp=T vdd=V' nor 'CORNER'"
    }
    foreach corner [expr {[dict exists $limits corner] ? [dict get $limits corner] : {}}] {
        if {[dict get $corner name] ne $name} continue
        if {!$given} {
            set vdd [dict get $corner vdd]
            set temp [dict get $corner temp]
        }
        return [format %s_%.1f_%g [dict get $corner process] $vdd $temp]
    }
    ::germid::fail $path "condition '$where' names no corner of the limits"
}

# PREDICTIONS
# The figures of a candidate, its capacitor counts given, at each condition
proc ::germid::predict::predictions {design candidate caps conditions} {
    set block [dict get $design block]
    set result [dict create]
    foreach condition $conditions {
        set point [::germid::${block}::point $design $candidate $condition]
        dict set result [dict get $condition name] [::germid::${block}::figures $design $point {*}$caps]
    }
    return $result
}

# A sizing's candidate split into the search values and the capacitor counts
proc ::germid::predict::candidate {sizing where} {
    if {![dict exists $sizing candidate]} {
        ::germid::fail $where "no candidate"
    }
    set values [dict get $sizing candidate]
    foreach name {cin_units cc_units} {
        if {![dict exists $values $name]} {
            ::germid::fail $where "the candidate has no $name"
        }
    }
    set caps [list [dict get $values cin_units] [dict get $values cc_units]]
    return [list [dict remove $values cin_units cc_units] $caps]
}

# SIZING CASES
# A case in tests/cases/predict sets candidate: the search values with
# cin_units and cc_units
proc ::germid::predict::read_case {path} {
    if {![file readable $path]} {
        ::germid::fail $path "no such case"
    }
    set child [interp create -safe]
    set channel [open $path r]
    set script [read $channel]
    close $channel
    set code [catch {interp eval $child $script} message]
    set found [interp eval $child {info exists ::candidate}]
    if {$found} {
        set candidate [interp eval $child {set ::candidate}]
    }
    interp delete $child
    if {$code} {
        ::germid::fail $path $message
    }
    if {!$found} {
        ::germid::fail $path "no candidate"
    }
    return [dict create candidate $candidate]
}

# A project root of its own for a case: its netlist and nodeset, and links to
# the benches, lib and signoff of the project, so that signoff runs the same
# decks on the case
proc ::germid::predict::case_root {root folder sizing} {
    file mkdir [file join $folder netlists]
    foreach part {benches lib signoff} {
        set link [file join $folder $part]
        if {![file exists $link]} {
            file link -symbolic $link [file join $root $part]
        }
    }
    ::germid::netlist::write_all $sizing [file join $folder netlists] [file join $root cells]
    return $folder
}

# signoff sim of each bench in a root, at the case conditions; a bench whose
# values are newer than every file it reads is not run again
proc ::germid::predict::simulate {folder block} {
    variable benches
    variable caseConditions
    set config [file join signoff ${block}_full.toml]
    set inputs [list [file join $folder netlists $block.spice] [file join $folder netlists $block.nodeset]]
    set paths {}
    foreach bench $benches {
        set values [file join $folder build signoff ${block}_full.sim.$bench spec values.csv]
        set current [file exists $values]
        foreach input [list {*}$inputs {*}[glob -directory [file join $folder benches] ${block}_*]] {
            if {$current && [file mtime $input] >= [file mtime $values]} {
                set current 0
            }
        }
        if {!$current} {
            file delete $values
            set at {}
            dict for {name value} $caseConditions {
                lappend at --at $name=$value
            }
            set command [list signoff sim $config $bench --schematic {*}$at]
            # signoff sim ends with 1 where a row misses, which a case may
            if {[catch {exec sh -c {cd "$1" && shift && exec "$@"} sh $folder {*}$command 2>@1} output options]} {
                set code [lindex [dict get $options -errorcode] 0]
                if {$code ne "CHILDSTATUS" || [lindex [dict get $options -errorcode] 2] != 1} {
                    ::germid::fail $folder "signoff sim of $bench failed: [lindex [split [string trim $output] \n] end]"
                }
            }
        }
        if {![file exists $values]} {
            ::germid::fail $values "signoff sim of $bench wrote no values"
        }
        lappend paths $values
    }
    return $paths
}

# WIRING
# The design's wiring estimates against an extracted netlist, net by net, as
# results named wiring: condition estimate holds each estimate within a
# factor of the extraction, condition budget each output within the design's
# output_budget. An input gate is measured apart from its coupling to the
# other plate of its CIN, which the estimate leaves to CIN.
proc ::germid::predict::wiring {root block design sizing netlist} {
    variable wiringNets
    variable wiringFactor
    set designPath [expr {[dict exists $design path] ? [dict get $design path] : [file join $root designs $block.tcl]}]
    set sizingPath [file join $root build $block sizing.tcl]
    foreach name {input_gate_wiring load_gate_wiring output_wiring drain_wiring output_budget} {
        if {![dict exists $design $name]} {
            ::germid::fail $designPath "no $name"
        }
    }
    foreach name {input_fingers load_fingers} {
        if {![dict exists $sizing candidate $name]} {
            ::germid::fail $sizingPath "the candidate has no $name"
        }
    }
    if {![file exists $netlist]} {
        ::germid::fail $netlist "no such netlist; signoff run signoff/$block.toml writes it"
    }
    set couplings [::germid::wiring::couplings $netlist]

    set fingers [expr {[dict get $sizing candidate input_fingers] + [dict get $sizing candidate load_fingers]}]
    set results {}
    foreach {net kind} $wiringNets {
        set apart {}
        switch -- $kind {
            input_gate {
                set estimate [dict get $design input_gate_wiring]
                set apart [cin_plates $sizing $net $sizingPath]
            }
            load_gate {
                set estimate [dict get $design load_gate_wiring]
            }
            output {
                set estimate [expr {[dict get $design output_wiring] + $fingers * [dict get $design drain_wiring]}]
            }
        }
        set extracted [::germid::wiring::total $couplings $net $apart $netlist]
        set status [expr {[within factor $wiringFactor $estimate $extracted] ? "within" : "miss"}]
        lappend results [dict create sizing wiring figure $net condition estimate \
            predicted $estimate simulated $extracted status $status]
        if {$kind eq "output"} {
            set budget [dict get $design output_budget]
            lappend results [dict create sizing wiring figure $net condition budget \
                predicted $budget simulated $extracted status [expr {$extracted <= $budget ? "within" : "miss"}]]
        }
    }
    return $results
}

# The nets on the other plate of each CIN capacitor of the sizing that has
# a plate on gate; a gate on no CIN fails
proc ::germid::predict::cin_plates {sizing gate where} {
    set plates {}
    dict for {name capacitor} [dict get $sizing capacitors] {
        if {![string match -nocase CIN* $name]} continue
        set top [dict get $capacitor top]
        set bottom [dict get $capacitor bottom]
        if {[string equal -nocase $top $gate]} {
            lappend plates $bottom
        } elseif {[string equal -nocase $bottom $gate]} {
            lappend plates $top
        }
    }
    if {![llength $plates]} {
        ::germid::fail $where "$gate is on no CIN capacitor"
    }
    return $plates
}

# RUN
# The committed sizing, unless scope is cases, and each sizing case at the
# five corners, 3.3 V and 27 C, against signoff sim
proc ::germid::predict::run {root block {scope all}} {
    variable caseConditions
    set design [::germid::size::design $root $block]
    set limitsPath [file join $root [dict get $design limits]]
    set limits [::germid::limits::read $limitsPath]
    lassign [::germid::size::split_rows $block [::germid::size::rows $limits $limitsPath]] rows
    set conditions [::germid::size::open_tables $root [::germid::size::conditions $limits $rows $limitsPath]]

    # committed sizing
    set results {}
    if {$scope eq "all"} {
        set results [committed $root $block $design $limits $conditions]
    }

    # sizing cases
    set caseConditionsList {}
    foreach condition $conditions {
        if {[dict get $condition vdd] == [dict get $caseConditions vdd]
                && [dict get $condition temp] == [dict get $caseConditions temp]} {
            lappend caseConditionsList $condition
        }
    }
    # the cases run on the schematic, which holds no wiring
    set schematic [::germid::${block}::schematic $design]
    foreach path [lsort [glob -nocomplain -directory [file join $root tests cases predict] *.tcl]] {
        set name [file rootname [file tail $path]]
        if {$name in {extracted wiring}} {
            ::germid::fail $path "a sizing case may not be named $name, a comparison with signoff's run"
        }
        lassign [candidate [read_case $path] $path] candidate caps
        set folder [file join $root build predict $name]
        file mkdir $folder
        set nodeset [::germid::size::nodeset $design $candidate $caseConditionsList]
        ::germid::size::write_sizing [file join $folder sizing.tcl] $design $candidate $caps \
            "the sizing case $name of germid predict" $nodeset
        set sizing [::germid::netlist::read_sizing [file join $folder sizing.tcl] $block]
        set simulations [dict create]
        foreach values [simulate [case_root $root [file join $folder root] $sizing] $block] {
            set simulations [merge $simulations [simulated $values $limits]]
        }
        lappend results {*}[judge $name [predictions $schematic $candidate $caps $caseConditionsList] \
            $simulations $folder {f_upper_mhz idd_ua}]
    }
    write [file join $root build $block prediction.csv] $results
    return $results
}

# signoff's run of a configuration (the block's own by default) must be of
# the committed netlist, nodeset and layout now in place: its report holds
# the sha256 of every file it read
proc ::germid::predict::fresh {root block {configuration ""}} {
    package require json
    package require sha256
    if {$configuration eq ""} {
        set configuration $block
    }
    set report [file join $root build signoff $configuration report.json]
    if {![file readable $report]} {
        ::germid::fail $report "no report of signoff's run; run signoff run signoff/$configuration.toml again"
    }
    set channel [open $report r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} parsed] || ![dict exists $parsed inputs]} {
        ::germid::fail $report "no inputs in signoff's report"
    }
    set inputs [dict get $parsed inputs]
    set netlist netlists/$block.spice
    if {![dict exists $inputs $netlist]} {
        ::germid::fail $report "signoff's run read no $netlist"
    }
    foreach name [list $netlist netlists/$block.nodeset build/$block/$block.mag] {
        if {![dict exists $inputs $name]} continue
        set path [file join $root $name]
        if {![file exists $path] || [::sha2::sha256 -hex -file $path] ne [dict get $inputs $name]} {
            ::germid::fail $report "signoff ran another $name than the one now in place; run signoff run signoff/$configuration.toml again"
        }
    }
}

proc ::germid::predict::write {path results} {
    set lines [list sizing,figure,condition,predicted,simulated,status]
    foreach result $results {
        dict with result {}
        lappend lines [join [list $sizing $figure $condition [format %.6g $predicted] [format %.6g $simulated] $status] ,]
    }
    ::germid::netlist::write_file $path [join $lines \n]\n
}

# REPORT
# The range of each difference, then every miss; an unlisted miss, or a
# listed one of a sizing run here that no longer misses, counts against the run
proc ::germid::predict::report {root results} {
    set bySizing [dict create]
    foreach result $results {
        dict lappend bySizing [dict get $result sizing] $result
    }
    dict for {sizing entries} $bySizing {
        if {$sizing eq "wiring"} {
            foreach result $entries {
                if {[dict get $result condition] ne "estimate"} continue
                puts "wiring [dict get $result figure]: [wiring_text $result]"
            }
            continue
        }
        dict for {figure range} [ranges $entries] {
            lassign $range least low greatest high
            set unit [expr {[string match *_db* $figure] ? "dB" : "%"}]
            set scale [expr {$unit eq "%" ? 100.0 : 1.0}]
            puts [format "%s %s: prediction minus simulation from %+.2f %s at %s to %+.2f %s at %s" \
                $sizing $figure [expr {$least * $scale}] $unit $low [expr {$greatest * $scale}] $unit $high]
        }
    }
    set listed [::germid::size::pending_rows [file join $root signoff pending]]
    set keys {}
    set unlisted 0
    foreach result $results {
        dict with result {}
        if {$status ne "miss"} continue
        set key [key $result]
        lappend keys $key
        if {$sizing eq "wiring"} {
            set line "$key, [wiring_text $result]"
        } else {
            set line "$key, predicted [format %.4g $predicted], simulated [format %.4g $simulated] ([difference $figure $predicted $simulated])"
        }
        if {$key in $listed} {
            puts "listed miss: $line"
        } else {
            puts "miss not in signoff/pending: $line"
            incr unlisted
        }
    }
    foreach key $listed {
        set sizing [lindex [split $key :] 2]
        if {[string match germid:predict:* $key] && [string first * $key] < 0 && $key ni $keys
                && [dict exists $bySizing $sizing]} {
            puts "listed in signoff/pending but within its tolerance: $key"
            incr unlisted
        }
    }
    puts "predict: [llength $results] comparisons, [llength $keys] misses, $unlisted not as listed"
    return $unlisted
}

# A result's name in signoff/pending
proc ::germid::predict::key {result} {
    dict with result {}
    if {$sizing ne "wiring"} {
        return germid:predict:$sizing:$figure:$condition
    }
    if {$condition eq "budget"} {
        return germid:predict:wiring:budget:$figure
    }
    return germid:predict:wiring:$figure
}

# A wiring result in fF, the difference relative to the extraction
proc ::germid::predict::wiring_text {result} {
    dict with result {}
    set extracted [format %.2f [expr {$simulated * 1e15}]]
    if {$condition eq "budget"} {
        return "extracted $extracted fF, budget [format %.2f [expr {$predicted * 1e15}]] fF"
    }
    return "estimate [format %.2f [expr {$predicted * 1e15}]] fF, extracted $extracted fF\
        ([difference $figure $predicted $simulated])"
}

# The committed sizing at every condition, against signoff's run of the
# short form, which must be of the views in place, and against the full
# grid where its run is of them too; limits is the design's, the full grid's.
# Both runs must be of the extracted layout. The wiring estimates are held
# against the short form's extracted netlist.
proc ::germid::predict::committed {root block design limits conditions} {
    set sizingPath [file join $root build $block sizing.tcl]
    set sizing [::germid::netlist::read_sizing $sizingPath $block]
    lassign [candidate $sizing $sizingPath] candidate caps
    set values [file join $root build signoff $block spec values.csv]
    if {![file exists $values]} {
        ::germid::fail $values "no such file; signoff run signoff/$block.toml (make signoff-amp) writes it"
    }
    fresh $root $block
    set runs [list $values [::germid::limits::read [file join $root signoff $block.limits.toml]]]

    # FULL GRID
    set full ${block}_full
    set fullValues [file join $root build signoff $full spec values.csv]
    if {![file exists $fullValues]} {
        puts "note: no run of signoff/$full.toml, so only the short form's conditions are compared"
    } elseif {[catch {fresh $root $block $full} message]} {
        puts "note: the run of signoff/$full.toml is not compared: $message"
    } else {
        lappend runs $fullValues $limits
    }
    set results [extracted [predictions $design $candidate $caps $conditions] $runs]
    set netlist [file join $root build signoff $block netlists $block.spice]
    return [list {*}$results {*}[wiring $root $block $design $sizing $netlist]]
}
