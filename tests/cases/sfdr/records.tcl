# Writes coherent records of 1024 samples at 40 MS/s with the carrier in bin
# 257, in the layout of wrdata with wr_singlescale and wr_vecnames, and the
# clock.txt files of the sfdr deck. Run with tclsh from any folder.
set here [file dirname [file normalize [info script]]]
set count 1024
set period 25e-9
set first 4.2e-7
set stop [expr {$first + ($count - 1) * $period}]
set turn [expr {2 * acos(-1) / $count}]

# TONES
# Each tone is {bin amplitude phase}; bin 0 is the DC level.
proc record {name tones {points 1024} {garble -1}} {
    global here period first turn
    set channel [open [file join $here $name] w]
    puts $channel "# written by tests/cases/sfdr/records.tcl"
    puts $channel "time held"
    for {set index 0} {$index < $points} {incr index} {
        set value 0.0
        foreach tone $tones {
            lassign $tone bin amplitude phase
            set value [expr {$value + $amplitude * cos($turn * $bin * $index + $phase)}]
        }
        set line [format "%.15e %.15e" [expr {$first + $index * $period}] $value]
        if {$index == $garble} {
            set line [regsub {\d(e[-+]\d+)$} $line {O\1}]
        }
        puts $channel $line
    }
    close $channel
}

proc clock {name figures} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel "# written by tests/cases/sfdr/records.tcl"
    foreach {figure value} $figures {
        puts $channel [format "%s = %.15e" $figure $value]
    }
    close $channel
}

# 0.5 V at 257 and 0.5 mV, 60 dB down, at 253, where the third harmonic of
# 257 folds, over 100 mV of DC
set hand {{0 0.1 0} {257 0.5 0.3} {253 0.0005 1.1}}
record hand.txt $hand
record short.txt $hand 1023
record garbled.txt $hand 1024 7

# Spurs 60 and 70 dB down at the lowest and highest spur bins, then swapped
set low [expr {0.5e-3}]
set lower [expr {0.5 * 10 ** (-70 / 20.0)}]
record spurs_low.txt [list {257 0.5 0.3} [list 1 $low 0.4] [list 511 $lower 2.0]]
record spurs_high.txt [list {257 0.5 0.3} [list 1 $lower 0.4] [list 511 $low 2.0]]

# RUN FOLDER
# 0.45 V at 257 with the largest spur 72 dB down at 511, a smaller one at 1
file mkdir [file join $here run]
record [file join run sfdr.txt] [list {0 0.05 0} {257 0.45 1.3} [list 511 [expr {0.45 * 10 ** (-72 / 20.0)}] 0.2] [list 1 [expr {0.45 * 10 ** (-80 / 20.0)}] 0.9]]
set figures [list period $period first $first stop $stop count $count bin 257]
clock [file join run clock.txt] $figures

# CLOCK VARIANTS
# Steps 0.9 and 1.1 parts in 10^6 off the period, a first sample 0.9 and
# 1.1 parts in 10^9 of stop early, a stop 1.1 parts late, and no bin
clock clock_step_in.txt [dict replace $figures period [expr {$period * (1 + 0.9e-6)}]]
clock clock_step_out.txt [dict replace $figures period [expr {$period * (1 + 1.1e-6)}]]
clock clock_first_in.txt [dict replace $figures first [expr {$first - 0.9e-9 * $stop}]]
clock clock_first_out.txt [dict replace $figures first [expr {$first - 1.1e-9 * $stop}]]
clock clock_stop_out.txt [dict replace $figures stop [expr {$stop + 1.1e-9 * $stop}]]
clock clock_no_bin.txt [dict remove $figures bin]
