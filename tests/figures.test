package require tcltest
namespace import ::tcltest::*
package require germid

set cases [file join [file dirname [file normalize [info script]]] cases figures]
set names {hvn_id_ratio hvp_id_ratio cmim_c_ratio}

proc figuresOf {name} {
    global cases names
    set path [file join $cases $name]
    germid::figures::require [germid::figures::parse $path] $names $path
}

test figures-good "every figure is read with its value" -body {
    figuresOf good.out
} -result {hvn_id_ratio 1.0 hvp_id_ratio 0.999 cmim_c_ratio 1.03}

test figures-nan "a figure printed as nan fails with its line" -body {
    figuresOf garbled_nan.out
} -returnCodes error -match glob -result "*garbled_nan.out:6: figure hvp_id_ratio has no numeric value: nan"

test figures-garbled-number "a malformed number fails with its line" -body {
    figuresOf garbled_number.out
} -returnCodes error -match glob -result "*garbled_number.out:7: figure cmim_c_ratio *"

test figures-cut "a log cut inside a number fails" -body {
    figuresOf cut.out
} -returnCodes error -match glob -result "*cut.out:6: figure hvp_id_ratio *"

test figures-missing "a figure that is not printed fails" -body {
    figuresOf missing_figure.out
} -returnCodes error -match glob -result "*missing_figure.out: no figure cmim_c_ratio"

test figures-twice "a figure printed twice fails" -body {
    figuresOf twice.out
} -returnCodes error -match glob -result "*twice.out:7: figure hvp_id_ratio is printed twice"

test figures-no-log "a log that does not exist fails" -body {
    figuresOf absent.out
} -returnCodes error -match glob -result "*absent.out: no such output"

test figures-measure "a measure's at= and from= to= parts are read past" -body {
    germid::figures::parse [file join $cases measure.out]
} -result {peak 18.06054 band 25000000.0}

test figures-measure-garbled "a measure whose at= part is not a number fails" -body {
    germid::figures::parse [file join $cases measure_garbled.out]
} -returnCodes error -match glob -result "*measure_garbled.out:1: figure peak has no numeric value: 1.806054e+01 at=  many"

cleanupTests
