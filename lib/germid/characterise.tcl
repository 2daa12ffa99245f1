namespace eval ::germid::characterise {
    variable devices {
        sg13_hv_nmos {sign 1 l 0.6 w 2.0}
        sg13_hv_pmos {sign -1 l 0.5 w 2.0}
    }
    variable corners {tt ss ff sf fs}
    variable temps {-40 27 125}
    variable nser {1 2 4 8 16}
    variable vds {0.05 0.1 0.2 0.35 0.5 0.7 1.0 1.3 1.65 2.0 2.5 3.0 3.6}
    variable vsb {0 0.6 1.2 1.8 2.4}
    variable steps {vgs 0.001 vds 0.01 vsb 0.001}   ;# forward-difference steps of the composites
    variable coldTolerance 1e-5   ;# vntol of the weak-inversion sweeps below 0 C

    # Columns of a table, with units
    variable columns {
        nser 1 vgs V vds V vsb V id A gm S gds S gmb S cgg F cgs F cgd F cdb F vth V
        sid A^2/Hz sfl A^2/Hz ef 1 gm_id 1/V gm_gds 1 ft Hz id_w A/m
    }
}

# VGS grid: 25 mV steps to 1.2 V, 50 mV steps above, to 3.6 V
proc ::germid::characterise::vgs {} {
    set values {}
    for {set index 0} {$index <= 48} {incr index} {
        lappend values [format %.3f [expr {$index * 0.025}]]
    }
    for {set index 1} {$index <= 48} {incr index} {
        lappend values [format %.3f [expr {1.2 + $index * 0.05}]]
    }
    return $values
}

proc ::germid::characterise::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        ::germid::fail $name "unknown device, not one of [join [dict keys $devices] {, }]"
    }
    return [dict get $devices $name]
}

proc ::germid::characterise::check_condition {corner temp} {
    variable corners
    variable temps
    if {$corner ni $corners} {
        ::germid::fail $corner "unknown corner, not one of [join $corners {, }]"
    }
    if {$temp ni $temps} {
        ::germid::fail $temp "unknown temperature, not one of [join $temps {, }]"
    }
}

# Instance path of finger k of a composite copy, as ngspice names the PSP device
proc ::germid::characterise::psp {device copy finger} {
    return "@n.x${copy}.xf${finger}.n$device"
}

# DECK
# The single finger gives its PSP operating point. Each composite is built
# four times, at the bias itself and with VGS, VDS and VSB each moved up by a
# small step, so that gm, gds and gmb are forward differences of the sweep.
# The sweeps run down from strong inversion, where the stacks converge at once.
#
# Below 0 C the weak sweeps run with vntol 10 uV instead of the default 1 uV.
# Deep in weak inversion the inner nodes of the stacks carry femtoamperes, and
# Newton seldom settles all of them to 1 uV at once. ngspice then goes on to
# source stepping, which leaves 1/gmin from every inner node to ground for the
# rest of the run.
proc ::germid::characterise::deck {device corner temp} {
    variable nser
    variable vds
    variable vsb
    variable steps
    variable coldTolerance
    set info [device $device]
    check_condition $corner $temp
    set sign [dict get $info sign]
    set l [dict get $info l]
    set w [dict get $info w]

    lappend lines "characterise $device $corner $temp"
    lappend lines ".lib cornerMOShv.lib mos_$corner"
    lappend lines ".temp $temp"
    lappend lines ".options reltol=1e-5 abstol=1e-15"
    lappend lines "VG g 0 dc 0" "VD d 0 dc 0" "VB b 0 dc 0"

    # single finger
    lappend lines "VM1 d1 d dc 0" "XF1 d1 g 0 b $device w=${w}u l=${l}u"
    set op "@n.xf1.n$device"
    set saves [list vm1#branch]
    set columns [list vm1#branch]
    foreach name {gm gds gmb cgg cgsol cgdol cgs cgd cjd cbd vth sid sfl} {
        lappend saves "$op\[$name\]"
    }
    lappend columns "$op\[gm\]" "$op\[gds\]" "$op\[gmb\]" \
        "$op\[cgg\]+$op\[cgsol\]+$op\[cgdol\]" "$op\[cgs\]+$op\[cgsol\]" \
        "$op\[cgd\]+$op\[cgdol\]" "$op\[cjd\]+$op\[cbd\]" "$op\[vth\]" "$op\[sid\]" "$op\[sfl\]"

    # composites
    set offsets [list nom {0 0 0} gp [list [dict get $steps vgs] 0 0] \
        dp [list 0 [dict get $steps vds] 0] bp [list 0 0 [dict get $steps vsb]]]
    foreach count [lrange $nser 1 end] {
        lappend lines ".subckt stack$count d g s b"
        for {set finger 1} {$finger <= $count} {incr finger} {
            set lower [expr {$finger == 1 ? "s" : "n[expr {$finger - 1}]"}]
            set upper [expr {$finger == $count ? "d" : "n$finger"}]
            lappend lines "XF$finger $upper g $lower b $device w=${w}u l=${l}u"
        }
        lappend lines ".ends stack$count"
        dict for {tag offset} $offsets {
            lassign $offset dg dd db
            set copy s${count}$tag
            lappend lines "VG$copy g$copy g dc [expr {$sign * $dg}]"
            lappend lines "VD$copy d$copy d dc [expr {$sign * $dd}]"
            lappend lines "VB$copy b b$copy dc [expr {$sign * $db}]"
            lappend lines "X$copy d$copy g$copy 0 b$copy stack$count"
            lappend saves "vd$copy#branch"
        }
        set copy s${count}nom
        set cgg {}
        for {set finger 1} {$finger <= $count} {incr finger} {
            set path "@n.x$copy.xf$finger.n$device"
            lappend saves "$path\[cgg\]" "$path\[cgsol\]" "$path\[cgdol\]"
            lappend cgg "$path\[cgg\]+$path\[cgsol\]+$path\[cgdol\]"
        }
        set bottom "@n.x$copy.xf1.n$device"
        set top "@n.x$copy.xf$count.n$device"
        lappend saves "$bottom\[cgs\]" "$bottom\[vth\]" "$top\[cgd\]" "$top\[cjd\]" "$top\[cbd\]"
        foreach tag {nom gp dp bp} {
            lappend columns "vds${count}$tag#branch"
        }
        lappend columns [join $cgg +] "$bottom\[cgs\]+$bottom\[cgsol\]" "$top\[cgd\]+$top\[cgdol\]" \
            "$top\[cjd\]+$top\[cbd\]" "$bottom\[vth\]"
    }

    # sweeps
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set appendwrite" "set noaskquit"
    lappend lines "save [join $saves { }]"
    set names {}
    for {set index 1} {$index <= [llength $columns]} {incr index} {
        lappend names c$index
    }
    lappend lines "foreach vds_value [join $vds { }]" "foreach vsb_value [join $vsb { }]"
    lappend lines "alter VD dc = [expr {$sign > 0 ? {$vds_value} : {-$vds_value}}]"
    lappend lines "let vb_value = [expr {$sign > 0 ? {-$vsb_value} : {$vsb_value}}]"
    lappend lines "alter VB dc = \$&vb_value"
    set weakTolerance [expr {$temp < 0 ? $coldTolerance : ""}]
    foreach {range tolerance} [list {3.6 1.25 -0.05} {} {1.2 0 -0.025} $weakTolerance] {
        lassign $range from to by
        if {$tolerance ne ""} {
            lappend lines "option vntol=$tolerance"
        }
        lappend lines "dc VG [expr {$sign * $from}] [expr {$sign * $to}] [expr {$sign * $by}]"
        set index 0
        foreach column $columns {
            incr index
            lappend lines "let c$index = $column"
        }
        lappend lines "wrdata sweep.txt [join $names { }]"
        if {$tolerance ne ""} {
            lappend lines "option vntol=1e-6"
        }
    }
    lappend lines "end" "end"
    lappend lines "show n.xf1.n$device : lp_ef"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Where the tables live
proc ::germid::characterise::table_path {root device corner temp} {
    return [file join $root build tables $device ${corner}_$temp.csv]
}

proc ::germid::characterise::run_folder {root device corner temp} {
    return [file join $root build characterise $device ${corner}_$temp]
}

# COLLECTION
# sweep.txt holds one block a (VDS, VSB) pair in the order of the deck's
# loops, each block the strong-inversion sweep then the weak one, and in each
# line the VGS value and the deck's columns.
proc ::germid::characterise::collect {device sweep log} {
    variable nser
    variable vds
    variable vsb
    variable steps
    set info [device $device]
    set sign [dict get $info sign]
    set width [expr {[dict get $info w] * 1e-6}]
    set composites [expr {[llength $nser] - 1}]
    set expected [expr {1 + 11 + 9 * $composites}]
    set grid [vgs]
    set perBlock [llength $grid]

    set ef [flicker_exponent $log]

    if {![file readable $sweep]} {
        ::germid::fail $sweep "no such sweep output"
    }
    set channel [open $sweep r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $expected} {
            ::germid::fail $sweep:$number "[llength $fields] fields, not $expected"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                ::germid::fail $sweep:$number "not a number: $field"
            }
        }
    }
    set blocks [expr {[llength $vds] * [llength $vsb]}]
    if {[llength $lines] != $blocks * $perBlock} {
        ::germid::fail $sweep "[llength $lines] lines, not the $blocks times $perBlock of the sweep"
    }

    set rows {}
    set number 0
    foreach vdsValue $vds {
        foreach vsbValue $vsb {
            set block {}
            for {set index 0} {$index < $perBlock} {incr index} {
                set fields [regexp -all -inline {\S+} [lindex $lines $number]]
                incr number
                set vgsValue [format %.3f [expr {abs([lindex $fields 0])}]]
                dict set block $vgsValue [lrange $fields 1 end]
            }
            foreach vgsValue $grid {
                if {![dict exists $block $vgsValue]} {
                    ::germid::fail $sweep "no line at VGS $vgsValue, VDS $vdsValue, VSB $vsbValue"
                }
                set values [dict get $block $vgsValue]

                # single finger
                lassign [lrange $values 0 9] current gm gds gmb cgg cgs cgd cdb vth sid
                set sfl [lindex $values 10]
                set id [expr {-$sign * $current}]
                lappend rows [row 1 $vgsValue $vdsValue $vsbValue $id $gm $gds $gmb \
                    $cgg $cgs $cgd $cdb $vth $sid $sfl $ef $width]

                # composites
                set offset 11
                foreach count [lrange $nser 1 end] {
                    lassign [lrange $values $offset [expr {$offset + 8}]] \
                        nominal gateUp drainUp bulkUp cgg cgs cgd cdb vth
                    incr offset 9
                    set id [expr {-$sign * $nominal}]
                    set gm [expr {(-$sign * $gateUp - $id) / [dict get $steps vgs]}]
                    set gds [expr {(-$sign * $drainUp - $id) / [dict get $steps vds]}]
                    set gmb [expr {-(-$sign * $bulkUp - $id) / [dict get $steps vsb]}]
                    lappend rows [row $count $vgsValue $vdsValue $vsbValue $id $gm $gds $gmb \
                        $cgg $cgs $cgd $cdb $vth nan nan nan $width]
                }
            }
        }
    }
    return [lsort -command compare_rows $rows]
}

proc ::germid::characterise::compare_rows {a b} {
    foreach index {0 3 2 1} {
        set difference [expr {[lindex $a $index] - [lindex $b $index]}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

# One table row, derived columns included
proc ::germid::characterise::row {count vgs vds vsb id gm gds gmb cgg cgs cgd cdb vth sid sfl ef width} {
    set pi [expr {acos(-1)}]
    set gmId [ratio $gm $id]
    set gmGds [ratio $gm $gds]
    set ft [ratio $gm [expr {2 * $pi * $cgg}]]
    set idW [expr {$id / $width}]
    return [list $count $vgs $vds $vsb $id $gm $gds $gmb $cgg $cgs $cgd $cdb $vth $sid $sfl $ef $gmId $gmGds $ft $idW]
}

# A quotient, or nan where the divisor is zero
proc ::germid::characterise::ratio {numerator denominator} {
    if {$denominator == 0} {
        return nan
    }
    return [expr {$numerator / $denominator}]
}

# Reads the instance's clipped exponent lp_ef. The model parameter ef is
# unused in PSP's geometrical model, which takes efo (1.152 in the hv PMOS).
proc ::germid::characterise::flicker_exponent {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s+lp_ef\s+(\S+)\s*$} $text -> ef] || ![string is double -strict $ef]} {
        ::germid::fail $log "no flicker exponent lp_ef in the device listing"
    }
    return $ef
}

# Writes a table through a temporary file, so that no half table is left
proc ::germid::characterise::write_table {path rows title} {
    variable columns
    file mkdir [file dirname $path]
    set header {}
    dict for {name unit} $columns {
        lappend header "$name \[$unit\]"
    }
    set temporary $path.part
    set channel [open $temporary w]
    puts $channel "# $title"
    puts $channel [join $header ,]
    foreach row $rows {
        set fields [list [lindex $row 0] [lindex $row 1] [lindex $row 2] [lindex $row 3]]
        foreach value [lrange $row 4 end] {
            if {[string equal $value nan]} {
                lappend fields nan
            } else {
                lappend fields [format %.6e $value]
            }
        }
        puts $channel [join $fields ,]
    }
    close $channel
    file rename -force $temporary $path
}

# Source stepping leaves 1/gmin from every inner node to ground for the rest
# of the run, so a sweep that needed it spoils every sweep after it
proc ::germid::characterise::check_stepping {log} {
    set channel [open $log r]
    fconfigure $channel -translation lf
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string match "*Starting source stepping*" $line]} {
            close $channel
            ::germid::fail $log:$number "ngspice needed source stepping, which spoils the later sweeps of the run"
        }
    }
    close $channel
}

# One table job: deck, ngspice, collection
proc ::germid::characterise::table {root device corner temp {kit ihp-sg13g2}} {
    ::germid::kit::root $kit
    device $device
    check_condition $corner $temp
    set folder [run_folder $root $device $corner $temp]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder characterise.sp]
    set channel [open $deck w]
    puts -nonewline $channel [deck $device $corner $temp]
    close $channel
    set log [::germid::ngspice::run $deck $folder $kit]
    check_stepping $log
    set rows [collect $device [file join $folder sweep.txt] $log]
    set path [table_path $root $device $corner $temp]
    write_table $path $rows "$device $corner $temp C, written by germid characterise"
    return $path
}

# WHOLENESS
# A table is whole when it holds one row for each grid point and ends on the
# grid's last point, the longest chain at the highest VGS, VDS and VSB.
proc ::germid::characterise::grid_rows {} {
    variable nser
    variable vds
    variable vsb
    return [expr {[llength $nser] * [llength [vgs]] * [llength $vds] * [llength $vsb]}]
}

proc ::germid::characterise::last_key {} {
    variable nser
    variable vds
    variable vsb
    return [join [list [lindex $nser end] [lindex [vgs] end] [lindex $vds end] [lindex $vsb end]] ,]
}

# Why a table is not whole, or nothing when it is
proc ::germid::characterise::unwhole {path} {
    variable columns
    if {![file isfile $path]} {
        return "no such table"
    }
    set channel [open $path r]
    set rows 0
    set last ""
    set heading 0
    while {[gets $channel line] >= 0} {
        if {[string match #* $line]} continue
        if {!$heading} {
            set heading 1
            continue
        }
        incr rows
        set last $line
    }
    close $channel
    set expected [grid_rows]
    if {$rows != $expected} {
        return "$rows rows, not the $expected of a whole table"
    }
    set fields [split $last ,]
    set key [join [lrange $fields 0 3] ,]
    if {$key ne [last_key] || [llength $fields] != [dict size $columns]} {
        return "its last row is not the grid's last point [last_key] with [dict size $columns] fields"
    }
    return ""
}

# SELECTION
# Every table, or those named as DEVICE/CORNER_TEMP or DEVICE: {device corner temp} each
proc ::germid::characterise::selection {words} {
    variable devices
    variable corners
    variable temps
    set all {}
    foreach device [dict keys $devices] {
        foreach corner $corners {
            foreach temp $temps {
                lappend all [list $device $corner $temp]
            }
        }
    }
    if {![llength $words]} {
        return $all
    }
    set chosen {}
    foreach word $words {
        set found 0
        foreach entry $all {
            lassign $entry device corner temp
            if {$word eq $device || $word eq "$device/${corner}_$temp"} {
                if {$entry ni $chosen} {lappend chosen $entry}
                set found 1
            }
        }
        if {!$found} {
            ::germid::fail $word "no such table, not DEVICE or DEVICE/CORNER_TEMP of [join [dict keys $devices] {, }]"
        }
    }
    return $chosen
}

# Tables of a selection that are not whole, each with its reason; stale part
# files go first
proc ::germid::characterise::stale {root entries} {
    set stale {}
    foreach entry $entries {
        set path [table_path $root {*}$entry]
        file delete -force $path.part
        if {[file exists $path]} {
            set reason [unwhole $path]
            if {$reason ne ""} {
                lappend stale $path $reason
            }
        }
    }
    return $stale
}

# JOBS
# The selected tables, as a job list that make runs on every core. make runs
# in a process group of its own, so that an interrupt of germid stops it and
# every ngspice job under it; a written table is precious to make.
proc ::germid::characterise::all {root {jobs 0} {kit ihp-sg13g2} {words {}}} {
    ::germid::kit::root $kit
    if {![string is integer -strict $jobs] || $jobs < 0} {
        ::germid::fail $jobs "not a job count"
    }
    if {$jobs == 0} {
        set jobs [exec nproc]
    }
    set entries [selection $words]
    set folder [file join $root build characterise]
    file mkdir $folder
    foreach {path reason} [stale $root $entries] {
        puts "characterise: $path is not whole ($reason); building it again"
        file delete $path
    }
    set targets {}
    set rules {}
    set germid [file join $root bin germid]
    set sources [list [file join $root lib germid characterise.tcl] [file join $root lib germid ngspice.tcl]]
    foreach entry $entries {
        lassign $entry device corner temp
        set path [table_path $root $device $corner $temp]
        lappend targets $path
        lappend rules "$path: $germid [join $sources { }]" \
            "\t@$germid table $device $corner $temp $kit && echo 'table done $device $corner $temp'"
    }
    set jobList [file join $folder jobs.mk]
    set channel [open $jobList w]
    puts $channel "all: [join $targets { }]"
    puts $channel ".PRECIOUS: [join $targets { }]"
    puts $channel [join $rules \n]
    close $channel

    set total [llength $targets]
    set pending [regexp -all -line {germid table } [exec make --no-print-directory -n -f $jobList]]
    variable done [expr {$total - $pending}]
    if {$pending == 0} {
        puts "characterise: $total of $total tables, all current"
        return $targets
    }
    variable failures {}
    variable finished 0
    variable signal ""
    package require Tclx
    signal trap {SIGINT SIGTERM SIGHUP} {set ::germid::characterise::signal %S; set ::germid::characterise::finished 1}
    set pipe [open |[list setsid make --no-print-directory -k -j $jobs -f $jobList 2>@1] r]
    set group [pid $pipe]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list ::germid::characterise::progress $pipe $total]
    while {!$finished && $signal eq ""} {
        vwait ::germid::characterise::finished
    }
    if {$signal ne ""} {
        stop $group
        catch {close $pipe}
        stale $root $entries
        set whole 0
        foreach path $targets {
            if {[file exists $path] && [unwhole $path] eq ""} {incr whole}
        }
        ::germid::fail characterise "interrupted by $signal; $whole of $total tables whole, germid characterise builds the rest"
    }
    fconfigure $pipe -blocking 1
    signal default {SIGINT SIGTERM SIGHUP}
    if {[catch {close $pipe}] || [llength $failures]} {
        ::germid::fail $jobList "[llength $failures] job(s) failed, first: [lindex $failures 0]"
    }
    return $targets
}

proc ::germid::characterise::progress {pipe total} {
    variable done
    variable failures
    variable finished
    while {[gets $pipe line] >= 0} {
        if {[string match "table done *" $line]} {
            incr done
            puts "characterise: $done of $total tables"
            flush stdout
        } elseif {[string match "germid: *" $line]} {
            lappend failures [string range $line 8 end]
        } elseif {[regexp {^make(\[\d+\])?: (\*\*\*|Nothing to be done)} $line]} {
            continue
        } elseif {$line ne ""} {
            lappend failures $line
        }
    }
    if {[eof $pipe]} {
        fileevent $pipe readable {}
        set finished 1
    }
}

# Ends make's process group: TERM, then KILL for what is left after 50 looks
proc ::germid::characterise::stop {group} {
    catch {exec kill -TERM -- -$group}
    for {set look 0} {$look < 50} {incr look} {
        catch {wait -nohang $group}
        if {[catch {exec kill -0 -- -$group}]} {
            return
        }
        after 100
    }
    catch {exec kill -KILL -- -$group}
}
