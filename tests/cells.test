package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cells [file join $root cells]
set runs [file join $root build tests runs]

proc magicScript {folder script} {
    germid::cells::magic "cd [file normalize $folder]\nsource $script" [file join $folder log_[file rootname $script]]
}

proc readFile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# REDRAWN CELLS
test cells-current "every committed .mag equals a fresh run of its drawing script" -body {
    set folder [file join $runs redraw]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob [file join $cells *.tcl]] {
        file copy $path $folder
    }
    foreach leaf {hvn_finger hvp_finger hvn_dummy hvp_dummy ptap_ring ntap_ring cmim_unit} {
        magicScript $folder $leaf.tcl
    }
    magicScript $folder arrays.tcl
    set differ {}
    foreach path [lsort [glob [file join $cells *.mag]]] {
        set fresh [file join $folder [file tail $path]]
        if {![file exists $fresh] || [readFile $fresh] ne [readFile $path]} {
            lappend differ [file tail $path]
        }
    }
    foreach path [glob [file join $folder *.mag]] {
        if {![file exists [file join $cells [file tail $path]]]} {
            lappend differ [file tail $path]
        }
    }
    set differ
} -result {}

# TAP CELLS
# signoff's lvs refuses a schematic without a device, so this check stands in
# for the tap cells: no device, and B the only port.
foreach cell {ptap_ring ntap_ring ptap_ring_loop ntap_ring_loop} {
    test tap-lvs-$cell "$cell extracts to no device and the one port B" -body {
        germid::cells::tap_check [germid::cells::extract $cell [list $cells] [file join $runs tap_$cell]] B
    } -result B
}

set tapCases [file join $runs tap_cases]
proc drawTapCases {} {
    global cells tapCases root
    file delete -force $tapCases
    file mkdir $tapCases
    foreach name {paint.tcl hvn_finger.mag} {
        file copy [file join $cells $name] $tapCases
    }
    file copy [file join $root tests cases tap_lvs draw.tcl] $tapCases
    magicScript $tapCases draw.tcl
}

test tap-lvs-device "a tap cell that holds a finger fails" -setup drawTapCases -body {
    germid::cells::tap_check [germid::cells::extract ptap_with_finger [list $tapCases] [file join $runs tap_device]] B
} -returnCodes error -match glob -result "*ptap_with_finger.spice:*: a tap cell holds a device: * sg13_hv_nmos *"

test tap-lvs-two-pins "a tap cell with a second port fails" -body {
    germid::cells::tap_check [germid::cells::extract ntap_two_pins [list $tapCases] [file join $runs tap_pins]] B
} -returnCodes error -match glob -result "*ntap_two_pins.spice: ports are {B X}, not {B}"

test tap-lvs-missing "a cell without a layout fails" -body {
    germid::cells::extract ptap_absent [list $cells] [file join $runs tap_absent]
} -returnCodes error -match glob -result "ptap_absent.mag: no such layout in *"

# NMOS DUMMIES
# signoff's pex fails a cell with no wiring capacitance. Every net of an NMOS
# dummy is the substrate, so this check stands in: B is its only net.
foreach cell {hvn_dummy hvn_dummy_2x2} {
    test dummy-nets-$cell "$cell extracts to the one net B" -body {
        germid::cells::nets [germid::cells::extract $cell [list $cells] [file join $runs nets_$cell]]
    } -result B
}

test dummy-nets-finger "a finger extracts to four nets" -body {
    germid::cells::nets [germid::cells::extract hvn_finger [list $cells] [file join $runs nets_finger]]
} -result {B D G S}

test dummy-nets-unread "a netlist with a line it cannot read fails" -body {
    germid::cells::nets [file join $root tests cases tap_lvs resistor.spice]
} -returnCodes error -match glob -result "*resistor.spice: unread device line: R1 B X 1k"

cleanupTests
