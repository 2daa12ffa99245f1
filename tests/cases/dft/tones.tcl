# Writes records of two tones at 10 MHz and 30 MHz, 64 points a period, in
# the layout of wrdata with wr_singlescale and wr_vecnames:
#   tones.txt    1.0 cos(w t) + 0.01 cos(3 w t + 0.7), 8 periods, closed
#   swapped.txt  0.01 cos(w t) + 1.0 cos(3 w t + 0.7), 8 periods, open
#   half.txt     the tones of tones.txt over 7.5 periods, closed
set f0 10e6
set step [expr {1 / (64 * $f0)}]
set omega [expr {2 * acos(-1) * $f0}]

proc record {name first third points} {
    global step omega
    set channel [open [file join [file dirname [info script]] $name] w]
    puts $channel "# written by tests/cases/dft/tones.tcl"
    puts $channel "time v(out)"
    for {set index 0} {$index < $points} {incr index} {
        set time [expr {$index * $step}]
        set value [expr {$first * cos($omega * $time) + $third * cos(3 * $omega * $time + 0.7)}]
        puts $channel [format "%.15e %.15e" $time $value]
    }
    close $channel
}

record tones.txt 1.0 0.01 [expr {8 * 64 + 1}]
record swapped.txt 0.01 1.0 [expr {8 * 64}]
record half.txt 1.0 0.01 [expr {15 * 32 + 1}]
