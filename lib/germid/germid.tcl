package provide germid 0.1

namespace eval ::germid {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# One-line error that names the place, as FILE:LINE: text or FILE: text
proc ::germid::fail {where text} {
    return -code error -errorcode GERMID "$where: $text"
}

foreach part {kit figures ngspice bench sample limits cells characterise tables offgrid cmut_amp bootstrap_sh size worst netlist dft predict layout wiring mc} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
unset part
