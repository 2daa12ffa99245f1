namespace eval ::germid::cells {}

proc ::germid::cells::magic {script folder {kit ihp-sg13g2}} {
    set rc [file join [::germid::kit::root $kit] libs.tech magic $kit.magicrc]
    file mkdir $folder
    set path [file join $folder run.tcl]
    set channel [open $path w]
    puts $channel $script
    puts $channel "quit -noprompt"
    close $channel
    set log [file join $folder magic.log]
    if {[catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" run.tcl > magic.log 2>&1} \
            sh $folder $rc} output]} {
        ::germid::fail $log "magic ended with an error"
    }
    return $log
}

# Flat LVS netlist of a cell, extracted by Magic from its .mag
proc ::germid::cells::extract {cell folders work {kit ihp-sg13g2}} {
    foreach folder $folders {
        if {[file exists [file join $folder $cell.mag]]} {
            set found 1
        }
    }
    if {![info exists found]} {
        ::germid::fail $cell.mag "no such layout in [join $folders {, }]"
    }
    set script {}
    foreach folder $folders {
        append script "addpath [file normalize $folder]\n"
    }
    append script "load $cell -silent\nflatten ${cell}_flat\nload ${cell}_flat\n"
    append script "extract no all\nextract all\next2spice lvs\next2spice -o ${cell}.spice\n"
    file delete -force $work
    set log [magic $script $work $kit]
    set netlist [file join $work $cell.spice]
    if {![file exists $netlist]} {
        ::germid::fail $log "magic wrote no netlist for $cell"
    }
    return $netlist
}

# Stand-in for LVS of a tap cell: no device and one port, named as expected
proc ::germid::cells::tap_check {netlist ports} {
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel

    set found {}
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $line -> names]} {
            set found [lsort $names]
        } elseif {[regexp -nocase {^\s*[a-z]} $line] && ![regexp -nocase {^\s*\.} $line]} {
            ::germid::fail $netlist:$number "a tap cell holds a device: [string trim $line]"
        }
    }
    if {$found ne [lsort $ports]} {
        ::germid::fail $netlist "ports are {$found}, not {[lsort $ports]}"
    }
    return $found
}

# Every net name of a flat netlist, ports and device terminals alike
proc ::germid::cells::nets {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set nets {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+\S+\s*(.*)$} $line -> names]} {
            lappend nets {*}$names
        } elseif {[regexp -nocase {^\s*x\S*\s+(.*)$} $line -> rest]} {
            set terminals {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend terminals $word
            }
            lappend nets {*}[lrange $terminals 0 end-1]
        } elseif {[regexp -nocase {^\s*[a-wyz]} $line]} {
            ::germid::fail $netlist "unread device line: [string trim $line]"
        }
    }
    return [lsort -unique $nets]
}
