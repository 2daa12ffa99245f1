namespace eval ::germid::bootstrap_sh {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}

# The table lookups are cmut_amp's, with one memo for both blocks
foreach name {at inverse diode} {
    interp alias {} ::germid::bootstrap_sh::$name {} ::germid::cmut_amp::$name
}

# FOLLOWER
# Output of fingers NMOS followers from VDD into chains of two sink fingers
# at vgsBias, for an input vin: {vout current}
proc ::germid::bootstrap_sh::follower {n fingers chains vgsBias vdd vin} {
    # the tables end at VSB 2.4 V, above the level range
    set low 0.05
    set high [expr {min($vin - 0.05, 2.4)}]
    if {$high <= $low} {
        ::germid::fail follower "input $vin V leaves the follower no room"
    }
    for {set pass 0} {$pass < 40} {incr pass} {
        set vout [expr {($low + $high) / 2.0}]
        set source [expr {$fingers * [at $n id 1 [expr {$vin - $vout}] [expr {max($vdd - $vout, 0.05)}] $vout]}]
        set sink [expr {$chains * [at $n id 2 $vgsBias $vout 0]}]
        if {$source > $sink} {
            set low $vout
        } else {
            set high $vout
        }
    }
    return [list $vout $sink]
}

# DC POINT
# Everything that does not depend on CB and CH, at one condition
proc ::germid::bootstrap_sh::point {design candidate condition} {
    dict with design {}
    dict with candidate {}
    dict with condition {}
    set n $nmos
    set p $pmos
    set result [dict create]

    # bias, reference and rail at DC
    set vgsBias [diode $n 2 [expr {$ibias / 2.0}] 0]
    set vsgReference 1.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set reference [at $n id 2 $vgsBias [expr {$vdd - $vsgReference}] 0]
        set vsgReference [diode $p 4 $reference 0]
    }
    set rail [expr {2 * $reference}]
    set vlDc [diode $n 1 [expr {$rail / 4.0}] 0]

    # follower levels: at rest, and over full scale about each level
    set levels {}
    foreach {level under shift} [list restTyp $level_typical 0 restHigh $level_high 0 restLow $level_low 0 \
            top $level_high $swing bottom $level_low [expr {-$swing}]] {
        lassign [follower $n $follower_fingers $sink_chains $vgsBias $vdd [expr {$vdd - $under + $shift}]] vout sink
        dict set levels $level $vout
        if {$level eq "restTyp"} {
            set isink $sink
        }
    }
    dict with levels {}
    set vinTyp [expr {$vdd - $level_typical}]
    set vgsFollower [expr {$vinTyp - $restTyp}]
    set vdsFollower [expr {$vdd - $restTyp}]
    set gmFollower [expr {$follower_fingers * [at $n gm 1 $vgsFollower $vdsFollower $restTyp]}]
    set gmbFollower [expr {$follower_fingers * [at $n gmb 1 $vgsFollower $vdsFollower $restTyp]}]
    set gdsFollower [expr {$follower_fingers * [at $n gds 1 $vgsFollower $vdsFollower $restTyp]}]
    set gdsSink [expr {$sink_chains * [at $n gds 2 $vgsBias $restTyp 0]}]
    set gain [expr {$gmFollower / ($gmFollower + $gmbFollower + $gdsFollower + $gdsSink)}]
    set rFollower [expr {1.0 / ($gmFollower + $gmbFollower)}]
    set cgsFollower [expr {$follower_fingers * [at $n cgs 1 $vgsFollower $vdsFollower $restTyp]}]
    set cgdFollower [expr {$follower_fingers * [at $n cgd 1 $vgsFollower $vdsFollower $restTyp]}]
    set cin [expr {$cgdFollower + $cgsFollower * (1 - $gain)}]

    # gate load of the switch while tracking, at a boost guess
    set guess [expr {0.8 * ($vdd - $vlDc)}]
    set onGate [at $n cgg 1 $guess 0.05 $restTyp]
    set offCharge [at $p cgg 1 0 0.5 0]
    set cp [expr {($switch_fingers + 2 + 1) * $onGate + $charge_fingers * ($offCharge + [at $p cdb 1 0 0.5 0])
        + 2 * [at $n cdb 1 0 1.0 0] + 2 * [at $n cgd 1 0 1.0 0] + $gate_wiring}]

    foreach key {vgsBias vsgReference reference rail vlDc isink restTyp restHigh restLow top bottom
            gmFollower gain rFollower cin cp} {
        dict set result $key [set $key]
    }
    dict set result vdd $vdd
    dict set result temp $temp
    dict set result nmos $n
    dict set result switch_fingers $switch_fingers
    dict set result boost_ratio $boost_ratio
    return $result
}

# CB charged to VDD - VL shares its charge with the switch gate's load
proc ::germid::bootstrap_sh::boost {vdd vl cb cp} {
    return [expr {($vdd - $vl) * $cb / ($cb + $cp)}]
}

# The greatest of {value name} pairs, the first of equals
proc ::germid::bootstrap_sh::greatest {pairs} {
    set best {}
    foreach pair $pairs {
        if {$best eq "" || [lindex $pair 0] > [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# Predicted stress with MIM at its high corner, as {volts term}: the switch's
# gate over its drain as it turns on after a hold step, on the first edge
# after a pause (1); MC in hold (2); MC with the top plate above VDD (3)
proc ::germid::bootstrap_sh::stress {vdd vlDc cbHigh cp top holdStep} {
    set first [boost $vdd $vlDc $cbHigh $cp]
    return [greatest [list \
        [list [expr {$first + $holdStep}] 1] \
        [list [expr {$vdd - $vlDc}] 2] \
        [list [expr {$top + $first - $vdd}] 3]]]
}

# A sizing whose predicted stress passes the rating at a condition is
# refused, naming the device, its terminals and the condition
proc ::germid::bootstrap_sh::refuse {name values} {
    set stress [dict get $values gate_stress_v]
    if {$stress > 3.3} {
        set device [lindex {{} "MW gate-drain" "MC gate-source" "MC drain-source"} [dict get $values stress_term]]
        ::germid::fail $name "predicted stress [format %.3f $stress] V on $device, over the 3.3 V rating"
    }
}

# CAPACITORS
# CH from kT/C at 125 C. CB is boost_ratio times the largest switch-gate load,
# but never more than keeps the boost of the first edge after a pause, with
# MIM at its high corner, plus the hold step under the stress target at
# every condition.
proc ::germid::bootstrap_sh::capacitors {design points} {
    dict with design {}
    variable boltzmann
    set hold [expr {2 * $boltzmann * (125 + 273.15) / ($ktc_noise * $ktc_noise)}]
    set chUnits [expr {max(1, int(ceil(($hold - $hold_wiring) / $unit_cap)))}]

    set largest 1
    for {set units 1} {$units <= 40} {incr units} {
        set fits 1
        foreach point $points {
            set cb [expr {$units * $unit_cap * $mim_high}]
            set boost [boost [dict get $point vdd] [dict get $point vlDc] $cb [dict get $point cp]]
            if {$boost + $hold_step > $stress_target} {
                set fits 0
                break
            }
        }
        if {!$fits} break
        set largest $units
    }
    set cp 0
    foreach point $points {
        set cp [expr {max($cp, [dict get $point cp])}]
    }
    set ratio [dict get [lindex $points 0] boost_ratio]
    set cbUnits [expr {min($largest, int(ceil($ratio * $cp / $unit_cap)))}]
    return [list $cbUnits $chUnits]
}

# FIGURES
proc ::germid::bootstrap_sh::figures {design point cbUnits chUnits} {
    dict with design {}
    dict with point {}
    variable pi
    set n $nmos
    set cb [expr {$cbUnits * $unit_cap}]
    set ch [expr {$chUnits * $unit_cap + $hold_wiring}]

    # the rail while clocking takes back each hold's charge of CB's bottom
    # plate and the switch gate, on both sides
    set vl $vlDc
    for {set pass 0} {$pass < 4} {incr pass} {
        set boost [boost $vdd $vl $cb $cp]
        set charge [expr {$cb * ($restTyp - $vl) + $cp * ($restTyp + $boost - $vl)}]
        set dumped [expr {2 * $charge / $period}]
        set vl [diode $n 1 [expr {($rail + $dumped) / 4.0}] 0]
    }
    set boost [boost $vdd $vl $cb $cp]

    # switch on-resistance over the input range, at the clocked boost
    set ron {}
    foreach level [list $bottom $top] {
        set conductance [expr {$switch_fingers * [at $n id 1 [expr {min($boost, 3.6)}] 0.05 [expr {min($level, 2.4)}]] / 0.05}]
        lappend ron [expr {1.0 / $conductance}]
    }
    set ronMax [tcl::mathfunc::max {*}$ron]
    set track [expr {1.0 / (2 * $pi * ($rFollower + $ronMax) * $ch)}]

    set cbHigh [expr {$cb * $mim_high}]
    set first [boost $vdd $vlDc $cbHigh $cp]
    lassign [stress $vdd $vlDc $cbHigh $cp $top $hold_step] stress term

    # supply: bias branches, the follower sinks, and each cycle's charge of
    # CB, the switch gates, CH and the clock drivers
    set static [expr {$ibias + 2 * $isink + $reference + $rail}]
    set cycle [expr {2 * ($cb * ($restTyp - $vl) + $cp * ($restTyp + $boost - $vl) + $ch * $fall / 2)
        + 2 * $clock_load * $vdd}]
    set idd [expr {$static + $cycle / $period}]

    # rows and constraints
    set need [expr {$ch * $fall / ($period / 8.0)}]
    return [dict create \
        gate_stress_v $stress \
        stress_term $term \
        cin_ff [expr {$cin * 1e15}] \
        idd_ua [expr {$idd * 1e6}] \
        level_low_v [expr {$restLow - [lindex $level_range 0]}] \
        level_high_v [expr {[lindex $level_range 1] - $restHigh}] \
        track_room [expr {$track / ($track_factor * $band_edge) - 1}] \
        slew_room [expr {$isink / $need - 1}] \
        boost_v $boost \
        first_boost_v $first \
        vl_v $vl \
        ron_ohm $ronMax \
        track_mhz [expr {$track / 1e6}]]
}

proc ::germid::bootstrap_sh::constraints {} {
    return {level_low_v level_high_v track_room slew_room}
}

proc ::germid::bootstrap_sh::capacitor_units {} {
    return {cb_units ch_units}
}

proc ::germid::bootstrap_sh::schematic {design} {
    foreach name {gate_wiring hold_wiring} {
        dict set design $name 0.0
    }
    return $design
}

proc ::germid::bootstrap_sh::unpredicted {} {
    return {sfdr_db "no model of the held samples' spurs; the sfdr bench is not built yet"}
}

proc ::germid::bootstrap_sh::grounded {} {
    return {IBIAS VL FP FN OUTP OUTN GP GN BP BN CLKD DP DN}
}

# Node voltages of the DC point with CLK low, for the benches' nodesets
proc ::germid::bootstrap_sh::nodes {point vdd} {
    dict with point {}
    return [dict create IBIAS $vgsBias VL $vlDc PR [expr {$vdd - $vsgReference}] FP $restTyp FN $restTyp \
        OUTP $vlDc OUTN $vlDc GP $vlDc GN $vlDc BP $vlDc BN $vlDc TP $vdd TN $vdd XP $vdd XN $vdd \
        CLKB $vdd CLKD $vlDc DP $vlDc DN $vlDc]
}
