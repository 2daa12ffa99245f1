namespace eval ::germid::wiring {
    variable grounds {0 gnd}
    variable scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# READING
# Statements of a netlist as {line fields}, with continuation lines joined
# to the statement above them. Comment lines between the two are passed over,
# as ngspice does.
proc ::germid::wiring::statements {path lastName} {
    upvar 1 $lastName last
    if {![file isfile $path] || ![file readable $path]} {
        ::germid::fail $path "no such netlist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set statements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "*"} {
            continue
        }
        if {[string index [lindex $fields 0] 0] eq "+"} {
            if {![llength $statements]} {
                ::germid::fail $path:$number "continuation line with no statement above it"
            }
            lset fields 0 [string range [lindex $fields 0] 1 end]
            if {[lindex $fields 0] eq ""} {
                set fields [lrange $fields 1 end]
            }
            lset statements end 1 [concat [lindex $statements end 1] $fields]
            continue
        }
        lappend statements [list $number $fields]
    }
    set last [expr {max(1, [llength [split [string trimright $text \n] \n]])}]
    return $statements
}

# A SPICE number in its own unit. Letters after the scale factor are a unit
# and ignored, as in SPICE, so 2fF and 2f are both 2e-15.
proc ::germid::wiring::value {text where} {
    variable scales
    if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?} $text number]} {
        ::germid::fail $where "value {$text} is not a number"
    }
    set rest [string tolower [string range $text [string length $number] end]]
    set factor 1
    if {[string match meg* $rest]} {
        set factor 1e6
        set rest [string range $rest 3 end]
    } elseif {[string match mil* $rest]} {
        set factor 25.4e-6
        set rest [string range $rest 3 end]
    } elseif {[dict exists $scales [string index $rest 0]]} {
        set factor [dict get $scales [string index $rest 0]]
        set rest [string range $rest 1 end]
    }
    if {![regexp {^[a-z]*$} $rest]} {
        ::germid::fail $where "value {$text} is not a number"
    }
    set result [expr {[scan $number %g] * $factor}]
    if {!($result > -Inf && $result < Inf)} {
        ::germid::fail $where "value {$text} is out of range"
    }
    return $result
}

# Ports, resistors {line name a b} and capacitors {line name a b farads} of a
# netlist, read from one .subckt or from the top level
proc ::germid::wiring::elements {path} {
    variable grounds
    set ports {}
    set resistors {}
    set capacitors {}
    set elements 0
    set place top
    set cell ""
    foreach statement [statements $path last] {
        lassign $statement number fields
        set where $path:$number
        set name [lindex $fields 0]
        switch -- [string tolower [string index $name 0]] {
            . {
                switch -- [string tolower $name] {
                    .subckt {
                        if {$place ne "top"} {
                            ::germid::fail $where "a second .subckt, where the netlist must hold one flat cell"
                        }
                        if {[llength $resistors] || [llength $capacitors]} {
                            ::germid::fail $where ".subckt after resistors or capacitors outside it"
                        }
                        if {[llength $fields] < 2} {
                            ::germid::fail $where ".subckt without a name"
                        }
                        set cell [lindex $fields 1]
                        set ports [lsearch -all -inline -not [lrange $fields 2 end] *=*]
                        set ports [lsearch -all -inline -not -exact $ports params:]
                        set place inside
                    }
                    .ends {
                        if {$place ne "inside"} {
                            ::germid::fail $where ".ends without .subckt"
                        }
                        set place after
                    }
                    .end {
                        break
                    }
                    default {
                        ::germid::fail $where "unknown control line $name"
                    }
                }
            }
            r - c {
                set kind [expr {[string match -nocase r* $name] ? "resistor" : "capacitor"}]
                if {$place eq "after"} {
                    ::germid::fail $where "$kind $name after .ends"
                }
                if {[llength $fields] < 3} {
                    ::germid::fail $where "$kind $name: not two nodes and a value"
                }
                if {[llength $fields] == 3} {
                    ::germid::fail $where "$kind $name: no value"
                }
                if {[llength $fields] > 4} {
                    ::germid::fail $where "$kind $name: unexpected field {[lindex $fields 4]} after the value"
                }
                lassign $fields name a b text
                set amount [value $text "$where: $kind $name"]
                if {$kind eq "resistor"} {
                    if {[string tolower $a] in $grounds || [string tolower $b] in $grounds} {
                        ::germid::fail $where "resistor $name to ground"
                    }
                    lappend resistors [list $number $name $a $b]
                } else {
                    if {$amount < 0} {
                        ::germid::fail $where "capacitor $name: value {$text} is negative"
                    }
                    lappend capacitors [list $number $name $a $b $amount]
                }
                incr elements
            }
            x {
                incr elements
            }
            default {
                ::germid::fail $where "unknown element $name (wiring reads R, C and X lines)"
            }
        }
    }

    if {$place eq "inside"} {
        ::germid::fail $path:$last "no .ends for .subckt $cell"
    }
    if {!$elements} {
        ::germid::fail $path:$last "empty netlist, no element"
    }
    if {![llength $capacitors]} {
        ::germid::fail $path:$last "no capacitor"
    }
    return [list $ports $resistors $capacitors]
}

# NETS
# Wiring capacitance of every net as net -> farads. Nodes joined by resistors
# are one net, named by its node without __, or by the text before the first
# __ of its nodes where it has no such node. Nodes are compared without case.
proc ::germid::wiring::nets {path} {
    variable grounds
    lassign [joined $path] names parent capacitors

    # sum the capacitors
    set farads [dict create]
    dict for {top name} $names {
        dict set farads $top 0.0
    }
    foreach capacitor $capacitors {
        lassign $capacitor number name a b value
        set ends {}
        foreach node [list [string tolower $a] [string tolower $b]] {
            if {$node ni $grounds} {
                lappend ends [root parent $node]
            }
        }
        if {[llength $ends] == 2 && [lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        foreach top $ends {
            dict set farads $top [expr {[dict get $farads $top] + $value}]
        }
    }

    set result [dict create]
    foreach name [lsort -dictionary [dict values $names]] {
        dict set result $name 0.0
    }
    dict for {top name} $names {
        dict set result $name [dict get $farads $top]
    }
    return $result
}

# The nets of a netlist as {names parent capacitors}: names maps the top node
# of each net to the net's name, parent leads each node to its top node
# through root, and capacitors are those of elements
proc ::germid::wiring::joined {path} {
    variable grounds
    lassign [elements $path] ports resistors capacitors

    # nodes in order of appearance
    set spellings [dict create]
    set lines [dict create]
    foreach port $ports {
        set node [string tolower $port]
        if {$node ni $grounds && ![dict exists $spellings $node]} {
            dict set spellings $node $port
            dict set lines $node 0
        }
    }
    foreach element [lsort -integer -index 0 [concat $resistors $capacitors]] {
        foreach spelling [lrange $element 2 3] {
            set node [string tolower $spelling]
            if {$node ni $grounds && ![dict exists $spellings $node]} {
                dict set spellings $node $spelling
                dict set lines $node [lindex $element 0]
            }
        }
    }

    # join by resistors
    set parent [dict create]
    set main [dict create]
    dict for {node spelling} $spellings {
        dict set parent $node $node
        if {[string first __ $node] < 0} {
            dict set main $node $spelling
        }
    }
    foreach resistor $resistors {
        lassign $resistor number name a b
        set first [root parent [string tolower $a]]
        set second [root parent [string tolower $b]]
        if {$first eq $second} {
            continue
        }
        if {[dict exists $main $first] && [dict exists $main $second]} {
            ::germid::fail $path:$number "resistor $name joins nets [dict get $main $first] and [dict get $main $second]"
        }
        dict set parent $first $second
        if {[dict exists $main $first]} {
            dict set main $second [dict get $main $first]
        }
    }

    # name each net
    set names [dict create]
    set pieces [dict create]
    dict for {node number} $lines {
        set top [root parent $node]
        if {[dict exists $main $top]} {
            dict set names $top [dict get $main $top]
            continue
        }
        set spelling [dict get $spellings $node]
        set prefix [string range $spelling 0 [string first __ $spelling]-1]
        if {![dict exists $names $top]} {
            dict set names $top $prefix
            dict set pieces $top $spelling
        } elseif {![string equal -nocase [dict get $names $top] $prefix]} {
            ::germid::fail $path:$number "pieces [dict get $pieces $top] and $spelling are joined by resistors, and no node names their net"
        }
    }
    set owners [dict create]
    dict for {node number} $lines {
        set top [root parent $node]
        set key [string tolower [dict get $names $top]]
        if {![dict exists $owners $key]} {
            dict set owners $key [list $top [dict get $spellings $node]]
        } elseif {[lindex [dict get $owners $key] 0] ne $top} {
            ::germid::fail $path:$number "net [dict get $names $top] is in two parts that no resistor joins\
                (nodes [lindex [dict get $owners $key] 1] and [dict get $spellings $node])"
        }
    }

    return [list $names $parent $capacitors]
}

proc ::germid::wiring::root {parentName node} {
    upvar 1 $parentName parent
    set top $node
    while {[dict get $parent $top] ne $top} {
        set top [dict get $parent $top]
    }
    while {$node ne $top} {
        set next [dict get $parent $node]
        dict set parent $node $top
        set node $next
    }
    return $top
}

# The nets of NAMES, compared without case; an unknown name fails
proc ::germid::wiring::pick {nets names where} {
    if {![llength $names]} {
        return $nets
    }
    set spellings [dict create]
    dict for {net farads} $nets {
        dict set spellings [string tolower $net] $net
    }
    set picked [dict create]
    foreach name $names {
        if {![dict exists $spellings [string tolower $name]]} {
            ::germid::fail $where "no net $name"
        }
        set net [dict get $spellings [string tolower $name]]
        dict set picked $net [dict get $nets $net]
    }
    set result [dict create]
    dict for {net farads} $nets {
        if {[dict exists $picked $net]} {
            dict set result $net $farads
        }
    }
    return $result
}

# COUPLINGS
# Wiring capacitance between each two nets as net -> other net -> farads,
# held both ways round, with ground as the net 0. Nets are joined and named
# as in nets, and a net on no capacitor has no couplings.
proc ::germid::wiring::couplings {path} {
    variable grounds
    lassign [joined $path] names parent capacitors

    set pairs [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor number name a b value
        set ends {}
        foreach node [list [string tolower $a] [string tolower $b]] {
            lappend ends [expr {$node in $grounds ? "0" : [dict get $names [root parent $node]]}]
        }
        lassign $ends first second
        if {$first eq $second} {
            continue
        }
        foreach {net other} [list $first $second $second $first] {
            if {$net eq "0"} continue
            set sum [expr {[dict exists $pairs $net $other] ? [dict get $pairs $net $other] : 0.0}]
            dict set pairs $net $other [expr {$sum + $value}]
        }
    }

    set result [dict create]
    foreach net [lsort -dictionary [dict values $names]] {
        set others [dict create]
        if {[dict exists $pairs $net]} {
            foreach other [lsort -dictionary [dict keys [dict get $pairs $net]]] {
                dict set others $other [dict get $pairs $net $other]
            }
        }
        dict set result $net $others
    }
    return $result
}

# Wiring of a net from its couplings, apart from those to the nets of APART.
# Names are compared without case, and one that names no net fails.
proc ::germid::wiring::total {couplings net {apart {}} {where wiring}} {
    set spellings [dict create 0 0]
    dict for {name others} $couplings {
        dict set spellings [string tolower $name] $name
    }
    set left {}
    foreach name [list $net {*}$apart] {
        if {![dict exists $spellings [string tolower $name]]} {
            ::germid::fail $where "no net $name"
        }
        lappend left [dict get $spellings [string tolower $name]]
    }
    set net [lindex $left 0]
    if {$net eq "0"} {
        ::germid::fail $where "ground has no total of its own"
    }

    set farads 0.0
    dict for {other value} [dict get $couplings $net] {
        if {$other ni [lrange $left 1 end]} {
            set farads [expr {$farads + $value}]
        }
    }
    return $farads
}

# One line a net in fF, in the order of the dict
proc ::germid::wiring::text {nets} {
    set width 0
    set digits 0
    dict for {net farads} $nets {
        set width [expr {max($width, [string length $net])}]
        set digits [expr {max($digits, [string length [format %.2f [expr {$farads * 1e15}]]])}]
    }
    set lines {}
    dict for {net farads} $nets {
        lappend lines [format "%-*s  %*.2f fF" $width $net $digits [expr {$farads * 1e15}]]
    }
    return [join $lines \n]
}
