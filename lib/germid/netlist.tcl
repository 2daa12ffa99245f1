namespace eval ::germid::netlist {
    variable variables {block source ports devices capacitors}
    variable kinds {
        devices {label device cells {hvn_finger hvp_finger} counts {npar nser} terminals {d g s b}}
        capacitors {label capacitor cells {cmim_unit} counts {units} terminals {top bottom}}
    }
}

# READING
# The sizing runs in a safe interpreter of its own, so that it sets its
# variables without reaching our files or commands.
proc ::germid::netlist::read_sizing {path {block ""}} {
    variable variables
    if {![file readable $path]} {
        ::germid::fail $path "no such sizing file; [join [list germid size {*}$block] { }] writes it"
    }
    set channel [open $path r]
    set script [read $channel]
    close $channel

    set child [interp create -safe]
    try {
        interp eval $child [list namespace eval ::germid [list variable script $script]]
        set code [interp eval $child {catch $::germid::script ::germid::message ::germid::options}]
        if {$code == 1} {
            set message [join [split [string trim [interp eval $child {set ::germid::message}]] \n] " "]
            if {[interp eval $child {dict exists $::germid::options -errorline}]} {
                ::germid::fail $path:[interp eval $child {dict get $::germid::options -errorline}] $message
            }
            ::germid::fail $path $message
        }
        if {$code == 3 || $code == 4} {
            ::germid::fail $path "break or continue outside a loop"
        }

        set sizing {}
        foreach name $variables {
            if {![interp eval $child [list info exists ::$name]]} {
                ::germid::fail $path "no variable $name"
            }
            if {[interp eval $child [list array exists ::$name]]} {
                ::germid::fail $path "$name is an array, not a value"
            }
            dict set sizing $name [interp eval $child [list set ::$name]]
        }
        foreach name {nodeset candidate} {
            if {[interp eval $child [list info exists ::$name]]} {
                dict set sizing $name [interp eval $child [list set ::$name]]
            }
        }
    } finally {
        interp delete $child
    }

    check $sizing $path
    return $sizing
}

proc ::germid::netlist::identifier {name} {
    return [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]
}

# CHECKS
proc ::germid::netlist::check {sizing where} {
    variable variables
    variable kinds
    foreach name $variables {
        if {![dict exists $sizing $name]} {
            ::germid::fail $where "no variable $name"
        }
    }

    # block and source
    set block [dict get $sizing block]
    if {![identifier $block]} {
        ::germid::fail $where "block name {$block} is not a plain identifier"
    }
    if {[string first \n [dict get $sizing source]] >= 0} {
        ::germid::fail $where "the source text runs over more than one line"
    }

    # ports
    set ports [dict get $sizing ports]
    if {![string is list $ports]} {
        ::germid::fail $where "ports is not a list of port names"
    }
    if {[llength $ports] == 0} {
        ::germid::fail $where "no ports"
    }
    set seen {}
    foreach port $ports {
        if {![identifier $port]} {
            ::germid::fail $where "port name {$port} is not a plain identifier"
        }
        if {[dict exists $seen $port]} {
            ::germid::fail $where "port $port is given twice"
        }
        dict set seen $port 1
    }

    # devices and capacitors
    set uses {}
    set names {}
    set internal {}
    dict for {kind rules} $kinds {
        set label [dict get $rules label]
        set entries [dict get $sizing $kind]
        if {![string is list $entries] || [llength $entries] % 2} {
            ::germid::fail $where "$kind is not a list of names and descriptions"
        }
        foreach {name description} $entries {
            if {![identifier $name]} {
                ::germid::fail $where "$label name {$name} is not a plain identifier"
            }
            if {[dict exists $names [string tolower $name]]} {
                ::germid::fail $where "$label $name: the name is given twice"
            }
            dict set names [string tolower $name] 1
            if {![string is list $description] || [llength $description] % 2} {
                ::germid::fail $where "$label $name: not a list of keys and values"
            }
            foreach key [list cell {*}[dict get $rules counts]] {
                if {![dict exists $description $key]} {
                    ::germid::fail $where "$label $name: no $key"
                }
            }
            foreach terminal [dict get $rules terminals] {
                if {![dict exists $description $terminal]} {
                    ::germid::fail $where "$label $name: no terminal $terminal"
                }
            }
            set cell [dict get $description cell]
            if {$cell ni [dict get $rules cells]} {
                ::germid::fail $where "$label $name: unknown cell {$cell}, not one of [join [dict get $rules cells] {, }]"
            }
            foreach key [dict get $rules counts] {
                set count [dict get $description $key]
                if {![regexp {^[1-9][0-9]*$} $count]} {
                    ::germid::fail $where "$label $name: $key {$count} is not a positive integer"
                }
            }
            foreach terminal [dict get $rules terminals] {
                set net [dict get $description $terminal]
                if {![identifier $net]} {
                    ::germid::fail $where "$label $name: net name {$net} on $terminal is not a plain identifier"
                }
                dict lappend uses $net "$terminal of $name"
            }
            if {$kind eq "devices"} {
                for {set chain 1} {$chain <= [dict get $description npar]} {incr chain} {
                    for {set finger 1} {$finger < [dict get $description nser]} {incr finger} {
                        dict set internal [string tolower ${name}_${chain}_$finger] $name
                    }
                }
            }
        }
    }

    # net names
    # ngspice folds names to lower case, so nets that differ only in case
    # would be joined there and kept apart here.
    set spellings {}
    foreach net [list {*}$ports {*}[dict keys $uses]] {
        set folded [string tolower $net]
        if {[dict exists $internal $folded]} {
            ::germid::fail $where "net $net is also an internal node of [dict get $internal $folded]"
        }
        if {[dict exists $spellings $folded] && [dict get $spellings $folded] ne $net} {
            ::germid::fail $where "nets [dict get $spellings $folded] and $net differ only in case"
        }
        dict set spellings $folded $net
    }

    # floating nets and unused ports
    # A net counts as connected when two different terminals of the sizing
    # reach it. The fingers of one device share their gate, so a gate that
    # nothing else reaches still floats however many fingers it has.
    dict for {net terminals} $uses {
        set terminals [lsort -unique $terminals]
        if {$net ni $ports && [llength $terminals] < 2} {
            ::germid::fail $where "net $net floats, on the [lindex $terminals 0] only and on no port"
        }
    }
    foreach port $ports {
        if {![dict exists $uses $port]} {
            ::germid::fail $where "port $port is on no terminal"
        }
    }

    # instance names
    set seen {}
    foreach instance [instances $sizing] {
        set folded [string tolower [lindex $instance 0]]
        if {[dict exists $seen $folded]} {
            ::germid::fail $where "instance name [lindex $instance 0] is written twice"
        }
        dict set seen $folded 1
    }
}

# INSTANCES
# One entry a leaf cell, as name, nets in the cell's port order, and cell
proc ::germid::netlist::instances {sizing} {
    set instances {}
    foreach {name description} [dict get $sizing devices] {
        set cell [dict get $description cell]
        set nser [dict get $description nser]
        for {set chain 1} {$chain <= [dict get $description npar]} {incr chain} {
            for {set finger 1} {$finger <= $nser} {incr finger} {
                set source [expr {$finger == 1 ? [dict get $description s] : "${name}_${chain}_[expr {$finger - 1}]"}]
                set drain [expr {$finger == $nser ? [dict get $description d] : "${name}_${chain}_$finger"}]
                set nets [list $drain [dict get $description g] $source [dict get $description b]]
                lappend instances [list X${name}_${chain}_$finger $nets $cell]
            }
        }
    }
    foreach {name description} [dict get $sizing capacitors] {
        set nets [list [dict get $description top] [dict get $description bottom]]
        for {set unit 1} {$unit <= [dict get $description units]} {incr unit} {
            lappend instances [list X${name}_$unit $nets [dict get $description cell]]
        }
    }
    return $instances
}

# WRITING
proc ::germid::netlist::text {sizing} {
    set where netlist
    if {[dict exists $sizing block]} {
        set where "netlist [dict get $sizing block]"
    }
    check $sizing $where

    set block [dict get $sizing block]
    set lines [list "* Generated by germid netlist $block from [dict get $sizing source]; do not edit"]
    lappend lines ".subckt $block [join [dict get $sizing ports] { }]"
    foreach instance [instances $sizing] {
        lassign $instance name nets cell
        lappend lines "$name [join $nets { }] $cell"
    }
    lappend lines ".ends $block"
    return [join $lines \n]\n
}

# NODESET
# The predicted DC point as .nodeset lines, each node an offset from {vdd},
# and the same nodes at 0 V as .ic lines for a ramp under uic, which would
# otherwise start from the nodesets. The bench names the block XDUT and its
# port nets as the ports.
proc ::germid::netlist::nodeset_nodes {sizing} {
    set block [dict get $sizing block]
    if {![dict exists $sizing nodeset]} {
        ::germid::fail "netlist $block" "the sizing holds no nodeset"
    }
    set nodeset [dict get $sizing nodeset]
    foreach key {condition vdd nodes} {
        if {![dict exists $nodeset $key]} {
            ::germid::fail "netlist $block" "the nodeset has no $key"
        }
    }
    set nodes {}
    dict for {node volts} [dict get $nodeset nodes] {
        if {![identifier $node] || ![string is double -strict $volts]} {
            ::germid::fail "netlist $block" "nodeset entry $node $volts is not a node and a voltage"
        }
        lappend nodes [bench_name $sizing $node] $volts
    }
    return $nodes
}

# A node as the bench names it: a port net, or a node inside XDUT
proc ::germid::netlist::bench_name {sizing node} {
    if {$node in [dict get $sizing ports]} {
        return [string tolower $node]
    }
    return xdut.[string tolower $node]
}

# The nodeset nodes, as named in the bench, that are given from VSS
proc ::germid::netlist::grounded {sizing} {
    set nodeset [dict get $sizing nodeset]
    if {![dict exists $nodeset ground]} {
        return {}
    }
    set names {}
    foreach node [dict get $nodeset ground] {
        if {![dict exists [dict get $nodeset nodes] $node]} {
            ::germid::fail "netlist [dict get $sizing block]" "nodeset ground node $node is not a nodeset node"
        }
        lappend names [bench_name $sizing $node]
    }
    return $names
}

# The inner nodes of each single-chain series stack, at the voltage of the
# stack's source end: VSS, VDD or a nodeset node. Without them the op of a
# long stack leaves direct Newton for gmin stepping (doc/cmut_amp.md,
# Extraction). Parallel chains are interchangeable, so an extracted netlist
# does not name their inner nodes, and they are left out.
proc ::germid::netlist::stack_nodes {sizing nodes} {
    set ends [dict create VSS 0 VDD {{vdd}}]
    foreach {name volts} $nodes {
        dict set ends $name $volts
    }
    set inner {}
    foreach {name description} [dict get $sizing devices] {
        set nser [dict get $description nser]
        set source [dict get $description s]
        set key [expr {$source in {VSS VDD} ? $source : [bench_name $sizing $source]}]
        if {$nser < 2 || [dict get $description npar] != 1 || ![dict exists $ends $key]} {
            continue
        }
        for {set finger 1} {$finger < $nser} {incr finger} {
            lappend inner xdut.[string tolower ${name}_1_$finger] [dict get $ends $key]
        }
    }
    return $inner
}

proc ::germid::netlist::nodeset_text {sizing} {
    set nodes [nodeset_nodes $sizing]
    set nodeset [dict get $sizing nodeset]
    set vdd [dict get $nodeset vdd]
    set lines [list "* Generated by germid netlist [dict get $sizing block] from [dict get $sizing source]; do not edit" \
        "* Predicted DC point at [dict get $nodeset condition] for XDUT, from VSS where a gate-source drop holds the node and otherwise as offsets from VDD"]
    set ground [grounded $sizing]
    set values {}
    foreach {name volts} $nodes {
        if {$name in $ground} {
            set value [format %.4f $volts]
        } else {
            set value [format "{vdd-%.4f}" [expr {$vdd - $volts}]]
        }
        lappend lines ".nodeset v($name)=$value"
        lappend values $name $value
    }
    set inner [stack_nodes $sizing $values]
    if {[llength $inner]} {
        lappend lines "* Inner nodes of each single-chain stack at its source end"
    }
    foreach {name value} $inner {
        lappend lines ".nodeset v($name)=$value"
    }
    return [join $lines \n]\n
}

proc ::germid::netlist::ic_text {sizing} {
    set nodes [nodeset_nodes $sizing]
    set lines [list "* Generated by germid netlist [dict get $sizing block] from [dict get $sizing source]; do not edit" \
        "* Every nodeset node at 0 V, for a transient under uic"]
    foreach {name volts} [concat $nodes [stack_nodes $sizing $nodes]] {
        lappend lines ".ic v($name)=0"
    }
    return [join $lines \n]\n
}

# The netlist, and its nodeset and .ic files where the sizing holds a nodeset
proc ::germid::netlist::write_all {sizing folder cells} {
    set block [dict get $sizing block]
    write $sizing [file join $folder $block.spice] $cells
    if {[dict exists $sizing nodeset]} {
        write_file [file join $folder $block.nodeset] [nodeset_text $sizing]
        write_file [file join $folder $block.ic] [ic_text $sizing]
    }
}

# Writes through a temporary file, so that no half netlist is left
proc ::germid::netlist::write {sizing path {cells ""}} {
    set netlist [text $sizing]
    if {$cells ne ""} {
        append netlist [leaves $sizing $cells]
    }
    return [write_file $path $netlist]
}

# The leaf cells that the block uses, copied from their schematics, so that
# the netlist stands alone for simulation and LVS
proc ::germid::netlist::leaves {sizing folder} {
    set used {}
    foreach instance [instances $sizing] {
        set cell [lindex $instance 2]
        if {$cell ni $used} {lappend used $cell}
    }
    set text ""
    foreach cell [lsort $used] {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            ::germid::fail $path "no schematic of leaf cell $cell"
        }
        set channel [open $path r]
        set body [string trimright [read $channel] \n]
        close $channel
        if {![regexp -line "^\\.subckt $cell " $body]} {
            ::germid::fail $path "no .subckt $cell"
        }
        append text "\n* leaf cell $cell, from cells/$cell.spice\n$body\n"
    }
    return $text
}

# A file is left alone where its text is unchanged, so that runs cached on
# it stay current
proc ::germid::netlist::write_file {path text} {
    if {[file exists $path]} {
        set channel [open $path r]
        fconfigure $channel -translation lf
        set old [read $channel]
        close $channel
        if {$old eq $text} {
            return $path
        }
    }
    file mkdir [file dirname $path]
    set temporary $path.part
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}
