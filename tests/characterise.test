package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set runs [file join $root build tests runs]

proc table {device} {
    global root
    germid::tables::open $root $device tt 27
}

proc runDeck {name text} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    germid::figures::parse [germid::ngspice::run [file join $folder $name.sp] $folder]
}

# WEAK INVERSION
# SG13G2 Process Specification, sections 2.4 and 2.5: the hv devices' typical
# subthreshold slope is 84 mV/dec (NMOS) and 92 mV/dec (PMOS), so the largest
# gm/ID is near ln(10)/S.
foreach {device slope} {sg13_hv_nmos 0.084 sg13_hv_pmos 0.092} {
    test characterise-weak-$device "largest gm/ID of $device within 20 % of ln(10)/S" -body {
        set handle [table $device]
        set largest 0
        foreach vgs [germid::tables::grid $handle vgs] {
            set largest [expr {max($largest, [germid::tables::value $handle gm_id 1 $vgs 1.0 0])}]
        }
        set expected [expr {log(10) / $slope}]
        expr {abs($largest / $expected - 1) <= 0.2 ? "within" : "$largest against $expected"}
    } -result within
}

# TRANSIT FREQUENCY
# A second simulation: the short-circuit current gain of one finger, driven at
# the gate with the drain held, falls to one at fT.
test characterise-ft "fT of the table within 15 % of the unity current gain" -body {
    set figures [runDeck ft {ft of one hv nmos finger
.lib cornerMOShv.lib mos_tt
VG g 0 dc 1.0 ac 1
VD d 0 dc 1.0
XM1 d g 0 0 sg13_hv_nmos w=2u l=0.6u
.control
set num_threads=1
ac dec 50 1e8 1e11
let h21 = abs(i(VD) / i(VG))
meas ac ft_ac when h21=1
.endc
.end}]
    set table [germid::tables::value [table sg13_hv_nmos] ft 1 1.0 1.0 0]
    set ratio [expr {$table / [dict get $figures ft_ac]}]
    expr {abs($ratio - 1) <= 0.15 ? "within" : "ratio $ratio"}
} -result within

# COMPOSITE
# A stack of four fingers run on its own: id from the operating point, gm from
# a small-signal run at 1 kHz.
foreach vgs {0.450 0.800} {
    test characterise-composite-$vgs "n_ser 4 at VGS $vgs V: id within 1 %, gm within 5 %" -body {
        set figures [runDeck stack_$vgs "stack of four hv nmos fingers
.lib cornerMOShv.lib mos_tt
.options reltol=1e-6 abstol=1e-16
VG g 0 dc $vgs ac 1
VD d 0 dc 1.0
XF1 n1 g 0 0 sg13_hv_nmos w=2u l=0.6u
XF2 n2 g n1 0 sg13_hv_nmos w=2u l=0.6u
XF3 n3 g n2 0 sg13_hv_nmos w=2u l=0.6u
XF4 d g n3 0 sg13_hv_nmos w=2u l=0.6u
.control
set num_threads=1
op
let id_op = -i(VD)
print id_op
ac lin 1 1e3 1e3
let gm_ac = abs(i(VD))
print gm_ac
.endc
.end"]
        set handle [table sg13_hv_nmos]
        set id [germid::tables::value $handle id 4 $vgs 1.0 0]
        set gm [germid::tables::value $handle gm 4 $vgs 1.0 0]
        list [expr {abs($id / [dict get $figures id_op] - 1) <= 0.01}] \
            [expr {abs($gm / [dict get $figures gm_ac] - 1) <= 0.05}]
    } -result {1 1}
}

# FLICKER
# ngspice's own noise analysis of one finger at VGS 0.8 V and VDS 1.0 V, where
# the flicker corner lies near 2 MHz. The slope from 10 Hz to 100 Hz gives the
# exponent, and the density at 1 kHz checks sfl.
foreach device {sg13_hv_nmos sg13_hv_pmos} {
    test characterise-flicker-$device "ef of $device within 0.02 of the noise slope, sfl/f^ef within 10 % at 1 kHz" -body {
        set info [germid::characterise::device $device]
        set sign [dict get $info sign]
        set figures [runDeck flicker_$device "flicker of one $device finger
.lib cornerMOShv.lib mos_tt
VG g 0 dc [expr {$sign * 0.8}] ac 1
VD d 0 dc [expr {$sign * 1.0}]
VM d drain dc 0
HM out 0 VM 1
XF1 drain g 0 0 $device w=[dict get $info w]u l=[dict get $info l]u
.control
set num_threads=1
noise v(out) VG dec 1 10 1e3
setplot noise1
let s10 = onoise_spectrum\[0\]^2
let s100 = onoise_spectrum\[1\]^2
let s1k = onoise_spectrum\[2\]^2
print s10 s100 s1k
.endc
.end"]
        set handle [table $device]
        set ef [germid::tables::value $handle ef 1 0.8 1.0 0]
        set sfl [germid::tables::value $handle sfl 1 0.8 1.0 0]
        set slope [expr {log10([dict get $figures s10] / [dict get $figures s100])}]
        set ratio [expr {$sfl / pow(1e3, $ef) / [dict get $figures s1k]}]
        list [expr {abs($ef - $slope) <= 0.02 ? "within" : "ef $ef against $slope"}] \
            [expr {abs($ratio - 1) <= 0.1 ? "within" : "ratio $ratio"}]
    } -result {within within}
}

# OPERATING POINTS OF THE SWEEPS
# ngspice goes on with its transient op where gmin and source stepping both
# fail, and germid::ngspice::run does not stop it; no sweep should need it
test characterise-no-transient-op "no characterisation sweep starts from a transient op after gmin and source stepping failed" -body {
    set logs [lsort [glob -nocomplain [file join $root build characterise * * characterise.log]]]
    if {[llength $logs] != 30} {
        error "[llength $logs] characterisation logs, not 30"
    }
    set found {}
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[string match "*source stepping failed*" $text]} {
            lappend found [file tail [file dirname [file dirname $log]]]/[file tail [file dirname $log]]
        }
    }
    return $found
} -result {}

test characterise-source-stepping "a log in which a sweep needed source stepping fails with its line" -body {
    germid::characterise::check_stepping [file join $cases ngspice source_stepping.out]
} -returnCodes error -match glob -result "*source_stepping.out:16: ngspice needed source stepping, which spoils the later sweeps of the run"

test characterise-gmin-stepping "a log in which gmin stepping found every point passes" -body {
    germid::characterise::check_stepping [file join $cases ngspice gmin_rescued.out]
} -result {}

# LOOKUPS ON A SMALL TABLE
set small [germid::tables::load [file join $cases tables small.csv] small]

test tables-grid "a grid point returns the stored value" -body {
    germid::tables::value $small id 1 0.5 1.0 1.2
} -result 8.360000e-06

test tables-log "id between VGS points is interpolated in its logarithm" -body {
    # 1e-6 * 10^(2 * 0.25) * 1.1
    format %.6e [germid::tables::value $small id 1 0.25 1.0 0]
} -result 3.478505e-06

test tables-linear "cgg is linear in VGS and VSB and, between two VDS points, in log VDS" -body {
    # 1e-15 * (1 + 0.75 + 0.5 * (0.05 + 0.95 * ln(10) / ln(20)) + 0.25 * 0.6)
    format %.6e [germid::tables::value $small cgg 4 0.75 0.5 0.6]
} -result [format %.6e [expr {1e-15 * (1 + 0.75 + 0.5 * (0.05 + 0.95 * log(10) / log(20)) + 0.25 * 0.6)}]]

test tables-composite "a composite reads its own rows" -body {
    format %.6e [germid::tables::value $small id 4 1.0 0.05 0]
} -result [format %.6e [expr {1e-4 * 1.005 / 4}]]

# shift.csv: vth = 0.3 + 0.2 (sqrt(vsb + 0.9) - sqrt(0.9)),
# id = 1e-6 * 10^(2 (vgs - vth)) * vds
set shift [germid::tables::load [file join $cases tables shift.csv] shift]
proc shiftVth {vsb} {
    expr {0.3 + 0.2 * (sqrt($vsb + 0.9) - sqrt(0.9))}
}
proc shiftId {vgs vds vsb} {
    expr {1e-6 * pow(10, 2 * ($vgs - [shiftVth $vsb])) * $vds}
}

test tables-vsb-shift "between VSB points id is read at equal VGS - VTH" -body {
    format %.6e [germid::tables::value $shift id 1 0.6 0.5 0.9]
} -result [format %.6e [shiftId 0.6 0.5 0.9]]

test tables-vsb-first "between the first two VSB points, where vth bends most" -body {
    format %.6e [germid::tables::value $shift id 1 0.6 1.0 0.15]
} -result [format %.6e [shiftId 0.6 1.0 0.15]]

test tables-vds-triode "between VDS points a current linear in VDS is read exactly" -body {
    format %.6e [germid::tables::value $shift id 1 0.5 0.1 0]
} -result [format %.6e [shiftId 0.5 0.1 0]]

test tables-off-every-axis "off the grid on every axis at once" -body {
    format %.6e [germid::tables::value $shift id 1 0.61 0.3 1.5]
} -result [format %.6e [shiftId 0.61 0.3 1.5]]

test tables-cgg-bounded "a linear column between VDS points stays between its neighbours" -body {
    set values {}
    foreach vds {0.2 0.3 0.5} {
        lappend values [germid::tables::value $shift cgg 1 0.5 $vds 0]
    }
    lassign $values low middle high
    expr {$middle >= $low && $middle <= $high}
} -result 1

test tables-inverse-shift "VGS for a current at an off-grid VSB" -body {
    format %.6f [germid::tables::vgs_for $shift id [shiftId 0.55 0.5 0.9] 1 0.5 0.9]
} -result 0.550000

foreach {name arguments message} {
    vgs-high {id 1 1.05 1.0 0} "VGS 1.05 V is off the grid (0.0 to 1.0 V)"
    vgs-low {id 1 -0.01 1.0 0} "VGS -0.01 V is off the grid (0.0 to 1.0 V)"
    vds-low {id 1 0.5 0.04 0} "VDS 0.04 V is off the grid (0.05 to 1.0 V)"
    vsb-high {id 1 0.5 1.0 1.25} "VSB 1.25 V is off the grid (0.0 to 1.2 V)"
    nser {id 2 0.5 1.0 0} "n_ser 2 is not characterised (one of 1, 4)"
    noise {sid 4 0.5 1.0 0} "sid is not characterised for n_ser 4"
} {
    test tables-off-$name "an off-grid lookup fails: $name" -body {
        germid::tables::value $small {*}$arguments
    } -returnCodes error -result "small: $message"
}

test tables-no-column "an unknown column fails" -body {
    germid::tables::value $small idd 1 0.5 1.0 0
} -returnCodes error -match glob -result "*small.csv: no column idd"

test tables-inverse-rising "VGS for a current density on rising neighbours" -body {
    # id_w = 0.5 * 10^(2 vgs) * 1.1, so 2.0 A/m lies at vgs = log10(4 / 1.1) / 2
    format %.6f [germid::tables::vgs_for $small id_w 2.0 1 1.0 0]
} -result [format %.6f [expr {log10(4 / 1.1) / 2}]]

test tables-inverse-falling "VGS for a gm/ID on falling neighbours" -body {
    format %.6f [germid::tables::vgs_for $small gm_id 12.5 1 1.0 0]
} -result 0.750000

test tables-inverse-exact "VGS for a value that a grid point holds" -body {
    germid::tables::vgs_for $small gm_id 15 1 1.0 0
} -result 0.5

test tables-inverse-none "a target that no VGS reaches fails" -body {
    germid::tables::vgs_for $small gm_id 25 1 1.0 0
} -returnCodes error -result "small: no VGS on the grid gives gm_id = 25 at n_ser 1, VDS 1.0 V, VSB 0 V"

# BAD INPUTS
test tables-missing "a missing table fails" -body {
    germid::tables::open [file join $cases tables] sg13_hv_nmos tt 27
} -returnCodes error -match glob -result "*sg13_hv_nmos/tt_27.csv: no such table; germid characterise (make characterise) writes it"

test tables-garbled "a garbled table fails with its line" -body {
    germid::tables::load [file join $cases tables garbled.csv] garbled
} -returnCodes error -match glob -result "*garbled.csv:6: not a number: 8.36x000e-07"

test characterise-garbled-sweep "a garbled ngspice sweep fails with its line" -body {
    germid::characterise::collect sg13_hv_nmos [file join $cases characterise garbled_sweep.txt] \
        [file join $cases characterise model.out]
} -returnCodes error -match glob -result "*garbled_sweep.txt:2: not a number: 1.2.3e-05"

test characterise-short-sweep "a sweep that stops early fails" -body {
    germid::characterise::collect sg13_hv_nmos [file join $root tests fixtures characterise sweep_head.txt] \
        [file join $cases characterise model.out]
} -returnCodes error -match glob -result "*sweep_head.txt: 3 lines, not the 65 times 97 of the sweep"

test characterise-no-exponent "a log without the flicker exponent fails" -body {
    germid::characterise::collect sg13_hv_nmos [file join $root tests fixtures characterise sweep_head.txt] \
        [file join $cases characterise no_model.out]
} -returnCodes error -match glob -result "*no_model.out: no flicker exponent lp_ef in the device listing"

test characterise-nokit "a table on a kit that is not installed fails" -body {
    exec [file join $root bin germid] table sg13_hv_nmos tt 27 nokit
} -returnCodes error -match glob -result "germid: nokit: no such kit under *"

test characterise-unknown-corner "an unknown corner fails" -body {
    exec [file join $root bin germid] table sg13_hv_nmos xx 27
} -returnCodes error -result "germid: xx: unknown corner, not one of tt, ss, ff, sf, fs"

test characterise-unknown-device "an unknown device fails" -body {
    exec [file join $root bin germid] table sg13_lv_nmos tt 27
} -returnCodes error -result "germid: sg13_lv_nmos: unknown device, not one of sg13_hv_nmos, sg13_hv_pmos"

test characterise-table-whole "a written table leaves no part file and names each column with its unit" -body {
    set path [file join $runs write_table t.csv]
    file delete -force [file dirname $path]
    germid::characterise::write_table $path [list [germid::characterise::row 1 0.5 1.0 0 1e-6 2e-5 1e-7 4e-6 1e-15 7e-16 2e-16 5e-16 0.65 1e-24 1e-18 1.0 2e-6]] test
    set channel [open $path r]
    gets $channel
    gets $channel header
    close $channel
    list [file exists $path.part] [llength [regexp -all -inline {\w+ \[[^\]]+\]} $header]]
} -result {0 20}

# WHOLENESS
# Copies of a real table: cut after 7760 rows, and whole in count but ending
# off the grid's last point
proc copy_table {folder lines} {
    set path [germid::characterise::table_path $folder sg13_hv_nmos tt 27]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc real_lines {} {
    global root
    set channel [open [germid::characterise::table_path $root sg13_hv_nmos tt 27] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

test characterise-whole-real "a written table is whole: 31525 rows ending on 16,3.600,3.6,2.4" -body {
    list [germid::characterise::grid_rows] [germid::characterise::last_key] \
        [germid::characterise::unwhole [germid::characterise::table_path $root sg13_hv_nmos tt 27]]
} -result {31525 16,3.600,3.6,2.4 {}}

test characterise-whole-cut "a table cut after 7760 rows is not whole" -body {
    set folder [file join $runs whole_cut]
    file delete -force $folder
    germid::characterise::unwhole [copy_table $folder [lrange [real_lines] 0 7761]]
} -result "7760 rows, not the 31525 of a whole table"

test characterise-whole-one-short "a table one row short is not whole" -body {
    set folder [file join $runs whole_short]
    file delete -force $folder
    germid::characterise::unwhole [copy_table $folder [lrange [real_lines] 0 end-1]]
} -result "31524 rows, not the 31525 of a whole table"

test characterise-whole-last "a table of 31525 rows that ends off the last grid point is not whole" -body {
    set folder [file join $runs whole_last]
    file delete -force $folder
    set lines [real_lines]
    set lines [list {*}[lrange $lines 0 1] [lindex $lines end] {*}[lrange $lines 2 end-1]]
    germid::characterise::unwhole [copy_table $folder $lines]
} -result "its last row is not the grid's last point 16,3.600,3.6,2.4 with 20 fields"

test characterise-whole-fields "a last row cut inside its fields is not whole" -body {
    set folder [file join $runs whole_fields]
    file delete -force $folder
    set lines [real_lines]
    lset lines end [join [lrange [split [lindex $lines end] ,] 0 10] ,]
    germid::characterise::unwhole [copy_table $folder $lines]
} -result "its last row is not the grid's last point 16,3.600,3.6,2.4 with 20 fields"

test characterise-stale "characterise rebuilds a cut table and drops part files, and keeps a whole one" -body {
    set folder [file join $runs stale]
    file delete -force $folder
    set cut [copy_table $folder [lrange [real_lines] 0 7761]]
    set whole [germid::characterise::table_path $folder sg13_hv_nmos tt -40]
    file copy [germid::characterise::table_path $root sg13_hv_nmos tt -40] $whole
    close [open $whole.part w]
    set stale [germid::characterise::stale $folder {{sg13_hv_nmos tt 27} {sg13_hv_nmos tt -40}}]
    list [expr {[lindex $stale 0] eq $cut}] [llength $stale] [file exists $whole.part]
} -result {1 2 0}

test tables-open-cut "opening a cut table names it and the step to rerun" -body {
    set folder [file join $runs open_cut]
    file delete -force $folder
    copy_table $folder [lrange [real_lines] 0 7761]
    germid::tables::open $folder sg13_hv_nmos tt 27
} -returnCodes error -match glob -result "*open_cut/build/tables/sg13_hv_nmos/tt_27.csv: not a whole table: 7760 rows, not the 31525 of a whole table; rerun germid characterise (make characterise)"

test characterise-selection "tables are chosen by device or by DEVICE/CORNER_TEMP" -body {
    list [llength [germid::characterise::selection {}]] [llength [germid::characterise::selection sg13_hv_pmos]] \
        [germid::characterise::selection {sg13_hv_nmos/ss_125 sg13_hv_nmos/ss_125}]
} -result {30 15 {{sg13_hv_nmos ss 125}}}

cleanupTests
