# Draws the held-sample spectrum of doc/bootstrap_sh.md with gnuplot from the
# sfdr bench's spectrum.txt: tclsh doc/bootstrap_sh_plots.tcl SPECTRUM LABEL
# make sfdr-plot calls it on the short form's run at tt.
set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "bootstrap_sh_plots: $message"
    exit 1
}

if {$argc != 2} {
    puts stderr "usage: tclsh doc/bootstrap_sh_plots.tcl SPECTRUM LABEL"
    exit 2
}
lassign $argv spectrum label
set spectrum [file normalize $spectrum]

# LARGEST SPUR
if {[catch {open $spectrum r} channel]} {
    fail "$spectrum: $channel"
}
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "bin frequency_hz level_dbc"} {
    fail "$spectrum: no header \"bin frequency_hz level_dbc\""
}
set spur -Inf
set count 0
foreach line [lrange $lines 1 end] {
    if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
        fail "$spectrum: not a bin, a frequency and a level: $line"
    }
    lassign $line bin frequency level
    incr count
    if {$level < 0 && $level > $spur} {
        set spur $level
        set spurFrequency $frequency
    }
}
if {$count != 511} {
    fail "$spectrum: $count bins where 1024 samples give 511"
}

# DRAW
set plot [file join $root doc bootstrap_sh_spectrum.png]
set script "set terminal pngcairo size 720,400 font ',9' noenhanced
set output '$plot'
set title \"bootstrap_sh held differential output, 1024 samples at 40 MS/s, tt, 3.3 V, 27 °C\\n$label\"
set xrange \[0:20\]
set yrange \[-160:10\]
set xlabel 'Frequency (MHz)'
set ylabel 'Level (dBc)'
set grid
set key top right
set label 1 sprintf('SFDR %.1f dB', [expr {-$spur}]) at [expr {$spurFrequency / 1e6 + 0.5}], [expr {$spur + 6}]
plot '$spectrum' using (\$2/1e6):(-160):(0):(\$3+160) skip 1 with vectors nohead title 'bins 1 to 511, carrier at 0 dBc', \\
    -60 with lines dashtype 3 lc 'black' title '60 dB row'
"
file delete -force $plot
if {[catch {exec gnuplot << $script 2>@1} message]} {
    fail "gnuplot: $message"
}
if {![file exists $plot] || [file size $plot] == 0} {
    fail "gnuplot wrote no $plot"
}
puts "bootstrap_sh_plots: wrote $plot"
