# Draws the datasheet plots of doc/cmut_amp.md with gnuplot from a full-grid
# run: tclsh doc/cmut_amp_plots.tcl RUN_FOLDER
# make signoff-full calls it after each run, once the table is written.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require germid

proc fail {message} {
    puts stderr "cmut_amp_plots: $message"
    exit 1
}

if {$argc != 1} {
    puts stderr "usage: tclsh doc/cmut_amp_plots.tcl RUN_FOLDER"
    exit 2
}
set run [file normalize [lindex $argv 0]]
set limits [file join $root signoff cmut_amp_full.limits.toml]
set table [file join $root doc signoff cmut_amp_full.md]
set nominal "tt temp=27 vdd=3.3"

# RUN LABEL
if {[catch {open $table r} channel]} {
    fail "$table: $channel"
}
set text [read $channel]
close $channel
if {![regexp {on commit ([0-9a-f]+)[^,]*, (\d{4}-\d\d-\d\d \d\d:\d\d) UTC} $text -> commit stamp]} {
    fail "$table: no commit and time of the run"
}
set label "make signoff-full, commit $commit, $stamp UTC"

# WORST CONDITIONS
if {[catch {::germid::worst::report [file join $run spec values.csv] $limits} results]} {
    fail $results
}
foreach result $results {
    dict set worst [dict get $result row] [dict get $result where]
}
foreach row {gain_10mhz f_upper f_lower noise} {
    if {![dict exists $worst $row]} {
        fail "[file join $run spec values.csv]: no value of $row"
    }
}

# signoff names a condition "ff temp=125 vdd=3.6" and its folder ff_temp_125_vdd_3.6
proc record {run where name} {
    set path [file join $run spec small [string map {" " _ = _} $where] $name]
    if {![file readable $path] || [file size $path] == 0} {
        fail "$path: missing or empty"
    }
    return $path
}

proc words {where} {
    if {![regexp {^(\w+) temp=(-?[0-9.]+) vdd=([0-9.]+)$} $where -> corner temp vdd]} {
        fail "unknown condition: $where"
    }
    return "$corner, $vdd V, $temp °C"
}

# GAIN
set curves {}
foreach {row what} {gain_10mhz "least gain at 10 MHz" f_upper "lowest upper corner" f_lower "highest lower corner"} {
    set where [dict get $worst $row]
    lappend curves "'[record $run $where response.txt]' using 1:(20*log10(\$2)) every ::1 with lines title '[words $where], $what'"
}
lappend curves "'[record $run $nominal response.txt]' using 1:(20*log10(\$2)) every ::1 with lines dashtype 2 title '[words $nominal]'"

set gain [file join $root doc cmut_amp_gain.png]
set script "set terminal pngcairo size 720,440 font ',9' noenhanced
set output '$gain'
set title \"cmut_amp differential gain, 100 fF on each output, RC extraction\\n$label\"
set logscale x
set xrange \[1e4:1e9\]
set yrange \[-10:30\]
set xtics ('10k' 1e4, '100k' 1e5, '1M' 1e6, '10M' 1e7, '100M' 1e8, '1G' 1e9)
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set grid
set key bottom center
set arrow from 1e6, graph 0 to 1e6, graph 1 nohead dashtype 3
set arrow from 25e6, graph 0 to 25e6, graph 1 nohead dashtype 3
plot 20 with lines dashtype 3 lc 'black' title '20 dB', [join $curves {, }]
"

# NOISE
set where [dict get $worst noise]
set flat [expr {40e-6 / sqrt(14e6) * 1e9}]
set noise [file join $root doc cmut_amp_noise.png]
append script "
set output '$noise'
set title \"cmut_amp input-referred noise density, RC extraction\\n$label\"
unset logscale
unset arrow
set logscale x
set xrange \[1e6:16e6\]
set yrange \[0:14\]
set xtics ('1' 1e6, '2' 2e6, '4' 4e6, '6' 6e6, '8' 8e6, '10' 10e6, '15' 15e6)
set xlabel 'Frequency (MHz)'
set ylabel 'Noise density (nV/sqrt(Hz))'
set key top right
plot '[record $run $where noise.txt]' using 1:(\$2*1e9) every ::1 with lines title '[words $where], highest noise', \\
    '[record $run $nominal noise.txt]' using 1:(\$2*1e9) every ::1 with lines dashtype 2 title '[words $nominal]', \\
    [format %.3f $flat] with lines dashtype 3 lc 'black' title 'flat density of 40 uV over 1 to 15 MHz'
"

# DRAW
file delete -force $gain $noise
if {[catch {exec gnuplot << $script 2>@1} message]} {
    fail "gnuplot: $message"
}
foreach path [list $gain $noise] {
    if {![file exists $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    puts "cmut_amp_plots: wrote $path"
}
