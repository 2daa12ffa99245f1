namespace eval ::germid::worst {
    variable predictionColumns {condition corner vdd temp}
    variable signoffColumns {row where value unit netlist}
}

# The worst condition of every spec row that the file holds, in the order of
# the limits file. A row whose figure the file lacks is left out. A row of
# predictions is judged only at its own conditions, wherever the limits file
# gives them.
proc ::germid::worst::report {path limitsPath} {
    set limits [::germid::limits::read $limitsPath]
    set rows {}
    foreach row [expr {[dict exists $limits spec] ? [dict get $limits spec] : {}}] {
        ::germid::limits::figure [dict get $row figure] "$limitsPath: row [dict get $row name]"
        if {[dict exists $limits corner] || [dict exists $row at] || [dict exists $row corners]} {
            dict set row own [::germid::limits::conditions $limits $row $limitsPath]
        }
        lappend rows $row
    }
    set values [values $path $rows]
    if {[dict size $values] == 0} {
        ::germid::fail $path "holds no spec row of $limitsPath"
    }

    set results {}
    foreach row $rows {
        set name [dict get $row name]
        if {[dict exists $values $name]} {
            lappend results [worst_of $row [dict get $values $name] $limitsPath]
        }
    }
    return $results
}

proc ::germid::worst::format_report {results} {
    set lines {}
    set missed 0
    foreach result $results {
        set line "[dict get $result row]  worst [dict get $result worst] at [dict get $result where]"
        append line "  [dict get $result bound] [dict get $result limit]"
        append line "  margin [format %g [dict get $result margin]]"
        if {[dict get $result normalised] ne ""} {
            append line " ([format %g [dict get $result normalised]])"
        }
        append line "  [dict get $result status]"
        lappend lines $line
        if {[dict get $result status] eq "miss"} {
            incr missed
        }
    }
    lappend lines "[llength $results] rows, $missed missed"
    return [join $lines \n]
}

# READING
# Both formats give a dict from spec row name to a list of {where text value},
# in file order
proc ::germid::worst::values {path rows} {
    variable predictionColumns
    variable signoffColumns
    set lines [lines $path]
    set header [split [lindex $lines 0] ,]
    if {$header eq $signoffColumns} {
        return [signoff_values $path $lines $rows]
    }
    if {[lrange $header 0 3] eq $predictionColumns} {
        return [prediction_values $path $lines $rows]
    }
    ::germid::fail $path:1 "unknown header (neither [join $predictionColumns ,],... nor [join $signoffColumns ,]): [lindex $lines 0]"
}

# signoff ends its lines with CR LF. One carriage return at a line's end is
# dropped, and one anywhere else is refused.
proc ::germid::worst::lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        ::germid::fail $path "no such file"
    }
    set channel [open $path r]
    fconfigure $channel -translation lf -encoding utf-8
    set text [read $channel]
    close $channel
    if {$text eq ""} {
        ::germid::fail $path "empty file"
    }

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set number 0
    set result {}
    foreach line $lines {
        incr number
        if {[string index $line end] eq "\r"} {
            set line [string range $line 0 end-1]
        }
        if {[string first \r $line] >= 0} {
            ::germid::fail $path:$number "carriage return inside the line"
        }
        lappend result $line
    }
    return $result
}

proc ::germid::worst::prediction_values {path lines rows} {
    set header [split [lindex $lines 0] ,]

    # spec rows of each figure column
    set named [dict create]
    set owns [dict create]
    foreach row $rows {
        set name [dict get $row name]
        dict lappend named [lindex [::germid::limits::figure [dict get $row figure] "row $name"] 1] $name
        if {[dict exists $row own]} {
            dict set owns $name [dict get $row own]
        }
    }
    set wanted [dict create]
    set seenColumns [dict create]
    for {set index 4} {$index < [llength $header]} {incr index} {
        set column [lindex $header $index]
        if {[dict exists $seenColumns $column]} {
            ::germid::fail $path:1 "column $column is named twice"
        }
        dict set seenColumns $column 1
        if {[dict exists $named $column]} {
            dict set wanted $index [dict get $named $column]
        }
    }

    set values [dict create]
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            ::germid::fail $path:$number "[llength $fields] fields, not [llength $header]"
        }
        lassign $fields condition corner vdd temp
        if {$condition eq ""} {
            ::germid::fail $path:$number "no condition"
        }
        if {[dict exists $seen $condition]} {
            ::germid::fail $path:$number "condition $condition is given twice (first on line [dict get $seen $condition])"
        }
        dict set seen $condition $number
        set key [::germid::limits::key $corner [number $vdd $path:$number vdd] [number $temp $path:$number temp] $path:$number]

        dict for {index names} $wanted {
            set text [lindex $fields $index]
            set value [number $text $path:$number [lindex $header $index]]
            foreach name $names {
                if {[dict exists $owns $name] && ![dict exists $owns $name $key]} continue
                dict lappend values $name [list $condition $text $value]
            }
        }
    }

    dict for {index names} $wanted {
        foreach name $names {
            if {![dict exists $values $name]} {
                ::germid::fail $path "no line at the conditions of row $name"
            }
        }
    }
    return $values
}

proc ::germid::worst::signoff_values {path lines rows} {
    set names {}
    foreach row $rows {
        lappend names [dict get $row name]
    }

    set values [dict create]
    set seen [dict create]
    set number 1
    package require csv
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields]} {
            ::germid::fail $path:$number "not a CSV line: $line"
        }
        if {[llength $fields] != 5} {
            ::germid::fail $path:$number "[llength $fields] fields, not 5"
        }
        lassign $fields name where text
        if {$name ni $names} {
            continue
        }
        if {$where eq ""} {
            ::germid::fail $path:$number "row $name has no condition"
        }
        if {[dict exists $seen $name,$where]} {
            ::germid::fail $path:$number "row $name at $where is given twice (first on line [dict get $seen $name,$where])"
        }
        dict set seen $name,$where $number
        set value [number $text $path:$number "row $name"]
        dict lappend values $name [list $where $text $value]
    }
    return $values
}

# A finite decimal number as a double. scan reads it, not expr, because expr
# takes a leading zero for octal.
proc ::germid::worst::number {text where what} {
    if {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        set value [scan $text %f]
        if {abs($value) <= 1.7976931348623157e308} {
            return $value
        }
    }
    if {$text eq ""} {
        set text (empty)
    }
    ::germid::fail $where "$what is not a finite number: $text"
}

# JUDGING
# Each value is judged against the bound nearer to it. A one-sided row is
# ranked on the value itself, a two-sided row on the margin, and the first
# of equals in file order is kept.
proc ::germid::worst::worst_of {row entries limitsPath} {
    set name [dict get $row name]
    set bounds {}
    foreach bound {min max} {
        if {[dict exists $row $bound]} {
            set limit [dict get $row $bound]
            if {![string is double -strict $limit]} {
                ::germid::fail $limitsPath "spec row $name: $bound is not a number: $limit"
            }
            lappend bounds $bound
        }
    }
    if {$bounds eq ""} {
        ::germid::fail $limitsPath "spec row $name has neither min nor max"
    }

    set worst {}
    foreach entry $entries {
        lassign $entry where text value
        lassign [nearer $row $bounds $value] bound margin
        switch -- $bounds {
            min {set rank $value}
            max {set rank [expr {-$value}]}
            default {set rank $margin}
        }
        if {$worst eq "" || $rank < [dict get $worst rank]} {
            set worst [dict create rank $rank where $where text $text bound $bound margin $margin]
        }
    }

    set bound [dict get $worst bound]
    set limit [dict get $row $bound]
    set margin [dict get $worst margin]
    set normalised [expr {$limit == 0 ? "" : $margin / abs(double($limit))}]
    return [dict create \
        row $name \
        figure [dict get $row figure] \
        worst [dict get $worst text] \
        where [dict get $worst where] \
        bound $bound \
        limit $limit \
        margin $margin \
        normalised $normalised \
        status [expr {$margin >= 0 ? "met" : "miss"}] \
        count [llength $entries]]
}

# The bound with the smaller margin, min on a tie: {bound margin}
proc ::germid::worst::nearer {row bounds value} {
    set nearest {}
    foreach bound $bounds {
        set limit [dict get $row $bound]
        set margin [expr {$bound eq "min" ? $value - $limit : $limit - $value}]
        if {$nearest eq "" || $margin < [lindex $nearest 1]} {
            set nearest [list $bound $margin]
        }
    }
    return $nearest
}
