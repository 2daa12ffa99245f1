package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases worst]
if {[info commands ::germid::worst::report] eq ""} {
    source [file join $root lib germid worst.tcl]
}

proc report {name} {
    global cases
    germid::worst::report [file join $cases $name] [file join $cases limits.toml]
}

proc worstOf {name row} {
    foreach result [report $name] {
        if {[dict get $result row] eq $row} {
            return [list [dict get $result where] [dict get $result worst] [dict get $result bound] \
                [format %g [dict get $result margin]] [dict get $result status]]
        }
    }
    return "no row $row"
}

proc wheres {name} {
    set pairs {}
    foreach result [report $name] {
        lappend pairs [dict get $result row] [dict get $result where]
    }
    return $pairs
}

# WORST CONDITION
test worst-first "the worst condition is found on the first line" -body {
    wheres worst_first.csv
} -result {gain_10mhz ss_3.0_-40 idd ss_3.0_-40 hd3 ss_3.0_-40}

test worst-last "the same values with the worst on the last line" -body {
    wheres worst_last.csv
} -result {gain_10mhz ss_3.0_-40 idd ss_3.0_-40 hd3 ss_3.0_-40}

test worst-tie "of two equal values the first in the file is kept" -body {
    worstOf tie.csv gain_10mhz
} -result {tt_3.3_27 21.0 min 1 met}

test worst-count "every value of a row is counted" -body {
    dict get [lindex [report worst_first.csv] 0] count
} -result 3

# LIMITS
test worst-past-min "a value just under the minimum misses" -body {
    worstOf past.csv gain_10mhz
} -result {ss_3.0_-40 19.999 min -0.001 miss}

test worst-past-max "a value just over the maximum misses" -body {
    worstOf past.csv idd
} -result {ff_3.6_125 220.001 max -0.001 miss}

test worst-at-min "a value exactly at the minimum is met" -body {
    worstOf at_limit.csv gain_10mhz
} -result {ss_3.0_-40 20 min 0 met}

test worst-at-max "a value exactly at the maximum is met" -body {
    worstOf at_limit.csv idd
} -result {ff_3.6_125 220.0 max 0 met}

test worst-two-sided-min "a two-sided row near its minimum is judged on the minimum" -body {
    set result [lindex [report two_sided.csv] 0]
    list {*}[worstOf two_sided.csv hd3] [format %g [dict get $result normalised]]
} -result {ss_3.0_-40 -192.0 min 8 met 0.04}

test worst-two-sided-max "a two-sided row near its maximum is judged on the maximum" -body {
    worstOf worst_first.csv hd3
} -result {ss_3.0_-40 -36.5 max 6.5 met}

# OWN CONDITIONS
test worst-own "each row is judged at its own at table and corners only" -body {
    set found {}
    foreach result [germid::worst::report [file join $cases own.csv] [file join $cases own.toml]] {
        lappend found [dict get $result row] [dict get $result where] [dict get $result worst] \
            [dict get $result status] [dict get $result count]
    }
    set found
} -result {gain_10mhz tt_3.3_27 21.0 met 2 idd tt_3.0_-40 210.0 met 2 hd3 ss_3.0_-40 -40.0 met 1}

test worst-own-absent "a row whose column has no line at its own conditions fails" -body {
    germid::worst::report [file join $cases own_absent.csv] [file join $cases own.toml]
} -returnCodes error -match glob -result "*own_absent.csv: no line at the conditions of row gain_10mhz"

test worst-unknown-corner "a row that names a corner the limits file lacks fails" -body {
    germid::worst::report [file join $cases own.csv] [file join $cases unknown_corner.toml]
} -returnCodes error -match glob -result "*unknown_corner.toml: row idd names no corner ss_cold"

# SIGNOFF VALUES
test worst-values "signoff's values with two rows interleaved" -body {
    set found {}
    foreach result [report values.csv] {
        lappend found [dict get $result row] [dict get $result where] [dict get $result worst] \
            [dict get $result status] [dict get $result count]
    }
    set found
} -result {gain_10mhz ss 21.3 met 3 idd ff 226.0 miss 3}

# PRINTED REPORT
test worst-format "one line a row and a closing count" -body {
    germid::worst::format_report [report worst_first.csv]
} -result {gain_10mhz  worst 21.3 at ss_3.0_-40  min 20  margin 1.3 (0.065)  met
idd  worst 212.4 at ss_3.0_-40  max 220  margin 7.6 (0.0345455)  met
hd3  worst -36.5 at ss_3.0_-40  max -30  margin 6.5 (0.216667)  met
3 rows, 0 missed}

test worst-format-missed "the closing line counts the misses" -body {
    lindex [split [germid::worst::format_report [report past.csv]] \n] end
} -result {2 rows, 2 missed}

# BAD INPUT
test worst-absent "a file that does not exist fails" -body {
    report absent.csv
} -returnCodes error -match glob -result "*absent.csv: no such file"

test worst-empty "an empty file fails" -body {
    report empty.csv
} -returnCodes error -match glob -result "*empty.csv: empty file"

test worst-unknown-header "a header of neither format fails" -body {
    report unknown_header.csv
} -returnCodes error -match glob -result "*unknown_header.csv:1: unknown header *"

test worst-fields "a line with a field missing fails with its line" -body {
    report fields.csv
} -returnCodes error -match glob -result "*fields.csv:4: 5 fields, not 6"

test worst-garbled-number "a garbled number fails with its line" -body {
    report garbled_number.csv
} -returnCodes error -match glob -result "*garbled_number.csv:3: gain_10mhz_db is not a finite number: 2l.3"

test worst-nan "a value of nan fails with its line" -body {
    report nan.csv
} -returnCodes error -match glob -result "*nan.csv:3: row idd is not a finite number: nan"

test worst-inf "a value of inf fails with its line" -body {
    report inf.csv
} -returnCodes error -match glob -result "*inf.csv:2: idd_ua is not a finite number: inf"

test worst-empty-value "an empty value fails with its line" -body {
    report empty_value.csv
} -returnCodes error -match glob -result "*empty_value.csv:2: row gain_10mhz is not a finite number: (empty)"

test worst-duplicate "a condition given twice fails with its line" -body {
    report duplicate.csv
} -returnCodes error -match glob -result "*duplicate.csv:4: condition ss_3.0_-40 is given twice (first on line 2)"

test worst-duplicate-values "a row given twice at one condition fails with its line" -body {
    report duplicate_values.csv
} -returnCodes error -match glob -result "*duplicate_values.csv:4: row gain_10mhz at ss is given twice (first on line 2)"

test worst-no-row "a file that holds no spec row fails" -body {
    report no_row.csv
} -returnCodes error -match glob -result "*no_row.csv: holds no spec row of *limits.toml"

test worst-quoted "a quoted condition with a comma, as signoff writes a sample row, is one field" -body {
    worstOf quoted.csv offset
} -result {{tt, sigma of 40 samples} 3.1 max 11.9 met}

test worst-open-quote "a quote that is not closed fails with its line" -body {
    report open_quote.csv
} -returnCodes error -match glob -result "*open_quote.csv:2: *"

test worst-crlf "signoff's CR LF line ends are read" -body {
    dict get [lindex [report crlf.csv] 0] worst
} -result 21.3

test worst-inner-cr "a carriage return inside a line fails" -body {
    report inner_cr.csv
} -returnCodes error -match glob -result "*inner_cr.csv:2: carriage return inside the line"

cleanupTests
