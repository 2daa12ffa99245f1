package require tcltest
namespace import ::tcltest::*
package require germid

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases settle]
set runs [file join $root build tests runs]

proc settleOf {name {dc 2.5} {band 0.02}} {
    global cases
    format %.4f [germid::bench::settle [file join $cases $name] $dc $band]
}

# A run folder made of a dc case, a figures case and a wave case
proc startupFolder {name dc figures wave} {
    global cases runs
    set folder [file join $runs settle_$name]
    file delete -force $folder
    file mkdir $folder
    foreach {case target} [list $dc dc.txt $figures figures.txt $wave startup.txt] {
        if {$case ne ""} {
            file copy [file join $cases $case] [file join $folder $target]
        }
    }
    return $folder
}

proc startupPost {name dc figures wave {band 0.02}} {
    global runs
    if {[catch {germid::bench::post [startupFolder $name $dc $figures $wave] settle $band} message]} {
        return [string map [list [file join $runs settle_$name]/ {}] $message]
    }
    return $message
}

# HAND CALCULATION
# Every case settles on 2.5 V within 20 mV, so the band edges are 2.48 V and
# 2.52 V. below.txt goes from 2.40 V at 10 us to 2.50 V at 20 us, and crosses
# 2.48 V at 10 + 10 * 0.08 / 0.10 = 18 us.
test settle-below "an approach from below settles where it crosses the lower edge" -body {
    settleOf below.txt
} -result 18.0000

# above.txt comes down from 2.60 V at 10 us to 2.50 V at 15 us, through
# 2.52 V at 10 + 5 * 0.08 / 0.10 = 14 us.
test settle-above "an overshoot from above settles where it crosses the upper edge" -body {
    settleOf above.txt
} -result 14.0000

# releave.txt enters at 18 us, leaves at 2.53 V at 40 us and comes back at
# 2.51 V at 50 us, through 2.52 V at 40 + 10 * 0.01 / 0.02 = 45 us.
test settle-releave "a record that leaves the band again settles at its last crossing" -body {
    settleOf releave.txt
} -result 45.0000

# inside.txt falls from 2.5399 V at 10 us to end at 2.5199 V, 19.9 mV from
# DC, and crosses 2.52 V at 10 + 10 * 0.0199 / 0.0200 = 19.95 us.
test settle-inside "a record that ends 19.9 mV from DC has settled" -body {
    settleOf inside.txt
} -result 19.9500

test settle-past "a record that ends 20.1 mV from DC has not settled" -body {
    settleOf past.txt
} -returnCodes error -match glob -result "*past.txt: not settled by 30 us, ending 20.1 mV from 2.5 V"

# below.txt about 2.49 V crosses 2.47 V at 10 + 10 * 0.07 / 0.10 = 17 us, and
# above.txt in a 50 mV band crosses 2.55 V at 10 + 5 * 0.05 / 0.10 = 12.5 us.
test settle-band "the band edges follow the DC value and the band" -body {
    list [settleOf below.txt 2.49] [settleOf above.txt 2.5 0.05]
} -result {17.0000 12.5000}

# BAD RECORDS
test settle-never "a record that never leaves the band fails" -body {
    settleOf never.txt
} -returnCodes error -match glob -result "*never.txt: never leaves the band of 0.02 V around 2.5 V, so it holds no start-up"

test settle-missing "a missing file fails" -body {
    settleOf absent.txt
} -returnCodes error -match glob -result "*absent.txt: no such wave"

test settle-empty "an empty file fails" -body {
    settleOf empty.txt
} -returnCodes error -match glob -result "*empty.txt: empty wave"

test settle-garbled "a value that is not a number fails with its line" -body {
    settleOf garbled.txt
} -returnCodes error -match glob -result "*garbled.txt:4: not a number: 2.5x00"

test settle-backwards "a time that does not rise fails with its line" -body {
    settleOf backwards.txt
} -returnCodes error -match glob -result "*backwards.txt:5: time 2e-5 s is not after 2e-5 s"

test settle-band-zero "a band that is not a positive number fails" -body {
    list [catch {settleOf below.txt 2.5 0} zero] $zero [catch {settleOf below.txt 2.5 20mV} unit] $unit
} -match glob -result {1 {*below.txt: settle band 0 is not a positive number of volts} 1 {*below.txt: settle band 20mV is not a positive number of volts}}

# AFTER THE DECK
test settle-post "post prints settle_us from startup.txt and vcm_dc" -body {
    startupPost pass dc_vcm.txt figures_empty.txt below.txt
} -result "settle_us = 18"

test settle-post-dc-first "the DC check fails the run before the wave is read" -body {
    startupPost dc79 dc_79.txt figures_empty.txt ""
} -result "dc.txt: wrong DC point: vsg_mf5 is 0.0790 V, under 0.08 V, so no figure is printed"

test settle-post-no-vcm "a dc.txt without vcm_dc fails" -body {
    startupPost novcm dc_novcm.txt figures_empty.txt below.txt
} -result "dc.txt: no figure vcm_dc"

test settle-post-no-wave "a run without startup.txt fails" -body {
    startupPost nowave dc_vcm.txt figures_empty.txt ""
} -result "startup.txt: no such wave"

# NGSPICE RC
# A 3 V ramp over T = 10 us into R C = 20 us leaves the output
# 3 * (RC / T) * (1 - exp(-T / RC)) = 2.3608 V short at T, which then decays
# with RC, so it is within 20 mV from T + RC * ln(2.3608 / 0.02) = 105.42 us.
# The nodeset at 2.9 V would start the ramp there, and settle it near 78 us,
# without the .ic that the bench uses too.
test settle-rc "settle time of a ramped RC within 2 % of its closed form" -body {
    set folder [file join $runs settle_rc]
    file delete -force $folder
    file mkdir $folder
    set deck [file join $folder rc.sp]
    set channel [open $deck w]
    puts $channel {RC ramped like the start-up bench
.nodeset v(out)=2.9
.ic v(out)=0
.option reltol=1e-4
V1 in 0 dc 3 pwl(0 0 10u 3)
R1 in out 20k
C1 out 0 1n
.control
set num_threads=1
tran 10n 250u 0 100n uic
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata startup.txt v(out)
.endc
.end}
    close $channel
    germid::ngspice::run $deck $folder

    set ramp 10e-6
    set tau 20e-6
    set short [expr {3.0 * $tau / $ramp * (1 - exp(-$ramp / $tau))}]
    set expected [expr {($ramp + $tau * log($short / 0.02)) * 1e6}]
    set ours [germid::bench::settle [file join $folder startup.txt] 3.0 0.02]
    list [format %.2f $expected] [expr {abs($ours / $expected - 1) <= 0.02 ? "within" : "$ours against $expected"}]
} -result {105.42 within}

cleanupTests
