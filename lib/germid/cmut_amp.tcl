namespace eval ::germid::cmut_amp {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]
}

# One table value of a device at a bias. Candidates share most biases, so
# every lookup is kept.
proc ::germid::cmut_amp::at {handle column nser vgs vds vsb} {
    variable memo
    set key "$handle $column $nser $vgs $vds $vsb"
    if {![info exists memo($key)]} {
        set memo($key) [::germid::tables::value $handle $column $nser $vgs $vds $vsb]
    }
    return $memo($key)
}

proc ::germid::cmut_amp::inverse {handle column target nser vds vsb} {
    variable memo
    set key "inverse $handle $column $target $nser $vds $vsb"
    if {![info exists memo($key)]} {
        set memo($key) [::germid::tables::vgs_for $handle $column $target $nser $vds $vsb]
    }
    return $memo($key)
}

proc ::germid::cmut_amp::forget {} {
    variable memo
    array unset memo
}

# VGS of a diode-connected chain carrying a current
proc ::germid::cmut_amp::diode {handle nser current vsb} {
    set vgs 1.0
    for {set pass 0} {$pass < 4} {incr pass} {
        set last $vgs
        set vgs [inverse $handle id $current $nser [expr {max($vgs, 0.05)}] $vsb]
        if {abs($vgs - $last) < 1e-6} break
    }
    return $vgs
}

proc ::germid::cmut_amp::vdsat {handle nser vgs vds vsb} {
    return [expr {2.0 / [at $handle gm_id $nser $vgs $vds $vsb]}]
}

# Drain and gate capacitance of diode fingers to their well, which sits on
# the output
proc ::germid::cmut_amp::well {handle fingers vsg} {
    set cgb [expr {[at $handle cgg 1 $vsg $vsg 0] - [at $handle cgs 1 $vsg $vsg 0] - [at $handle cgd 1 $vsg $vsg 0]}]
    return [expr {$fingers * ([at $handle cdb 1 $vsg $vsg 0] + $cgb)}]
}

# Thermal noise factor of a chain, from the single finger at the same gate
# bias and its share of the drain voltage
proc ::germid::cmut_amp::gamma {handle nser vgs vds vsb temp} {
    variable boltzmann
    set share [expr {max($vds / $nser, 0.05)}]
    set sid [at $handle sid 1 $vgs $share $vsb]
    set gm [at $handle gm 1 $vgs $share $vsb]
    return [expr {$sid / (4 * $boltzmann * ($temp + 273.15) * $gm)}]
}

# Flicker drain current density of a device at 1 Hz and its exponent. Its
# gate-referred flicker is that of one finger over its npar times nser fingers.
proc ::germid::cmut_amp::flicker {handle npar nser vgs vds vsb gm} {
    set share [expr {max($vds / $nser, 0.05)}]
    set sfl [at $handle sfl 1 $vgs $share $vsb]
    set gmFinger [at $handle gm 1 $vgs $share $vsb]
    set ef [at $handle ef 1 $vgs $share $vsb]
    return [list [expr {$sfl / ($gmFinger * $gmFinger) / ($npar * $nser) * $gm * $gm}] $ef]
}

# DC POINT
# Everything that does not depend on CIN and CC, at one condition
proc ::germid::cmut_amp::point {design candidate condition} {
    dict with design {}
    dict with candidate {}
    dict with condition {}
    set n $nmos
    set p $pmos
    set result [dict create]

    # bias and reference chain
    set vgsBias [diode $n 2 [expr {$ibias / 2.0}] 0]
    set vdsReference 1.5
    set vgsSink 0.8
    for {set pass 0} {$pass < 3} {incr pass} {
        set firstCurrent [at $n id 16 $vgsBias $vdsReference 0]
        set vsgReference [diode $p 1 [expr {$firstCurrent / 4.0}] 0]
        set vdsReference [expr {$vdd - $vsgReference}]
        set referenceCurrent [at $p id 16 $vsgReference [expr {$vdd - $vgsSink}] 0]
        set vgsSink [diode $n 16 $referenceCurrent 0]
    }

    # tail current at the solved tail voltage, which sets the pair, the
    # loads and the gates, which in turn set the tail voltage
    set vtail 0.5
    for {set outer 0} {$outer < 5} {incr outer} {
        set lastTail $vtail
        set tail [expr {$tail_fingers * [at $n id 2 $vgsBias [expr {min(max($vtail, 0.05), 3.6)}] 0]}]
        set pair [expr {$tail / 2.0}]

        # sinks, diodes and loads
        set vgate 1.8
        set vload 2.0
        for {set pass 0} {$pass < 3} {incr pass} {
            set sinkInput [at $n id 16 $vgsSink $vgate 0]
            set sinkLoad [at $n id 16 $vgsSink $vload 0]
            set vsgInputDiode [diode $p 1 [expr {$sinkInput / $diode_fingers}] 0]
            set vsgLoadDiode [diode $p 1 [expr {$sinkLoad / $diode_fingers}] 0]
            set loadCurrent [expr {$pair + $sinkInput + $sinkLoad}]
            set vsd3 0.5
            for {set inner 0} {$inner < 3} {incr inner} {
                set vsg3 [inverse $p id [expr {$loadCurrent / $load_fingers}] $load_nser $vsd3 0]
                set vsd3 [expr {max($vsg3 - $vsgLoadDiode, 0.05)}]
            }
            set vout [expr {$vdd - $vsg3 + $vsgLoadDiode}]
            set vload [expr {$vout - $vsgLoadDiode}]
            set vgate [expr {$vout - $vsgInputDiode}]
        }

        # input pair on the tail node, with its body effect
        for {set pass 0} {$pass < 4} {incr pass} {
            set previous $vtail
            set vgs1 [inverse $n id [expr {$pair / $input_fingers}] 1 \
                [expr {max($vout - $vtail, 0.05)}] [expr {max($vtail, 0)}]]
            set vtail [expr {$vgate - $vgs1}]
            if {$vtail < 0.05} {
                ::germid::fail [dict get $condition name] "the tail node falls to [format %.3f $vtail] V, so M5 cannot carry [format %.1f [expr {$tail * 1e6}]] uA"
            }
            if {abs($vtail - $previous) < 1e-6} break
        }
        if {abs($vtail - $lastTail) < 1e-6} break
    }
    set vds1 [expr {$vout - $vtail}]
    foreach name {vgsBias vgsSink vsgReference firstCurrent referenceCurrent sinkInput sinkLoad
            vsgInputDiode vsgLoadDiode tail pair loadCurrent vsg3 vsd3 vout vload vgate vgs1 vtail vds1} {
        dict set result $name [set $name]
    }

    # headroom
    set vdsat5 [vdsat $n 2 $vgsBias $vtail 0]
    set vdsat3 [vdsat $p $load_nser $vsg3 $vsd3 0]
    set vdsat1 [vdsat $n 1 $vgs1 $vds1 $vtail]
    set vtp3 [at $p vth $load_nser $vsg3 $vsd3 0]
    dict set result vdsat1 $vdsat1
    dict set result vdsat3 $vdsat3
    dict set result vdsat5 $vdsat5
    dict set result headroom_tail [expr {$vtail - $vdsat5 - 0.05}]
    dict set result headroom_load [expr {$vsd3 - $vdsat3 - 0.1}]
    dict set result headroom_pair [expr {$vds1 - $vdsat1 - 0.1}]
    dict set result headroom_diode [expr {$vtp3 - 0.1 - $vsgLoadDiode}]

    # small signal
    foreach name {gm gds cgs cgd cdb} {
        set ${name}1 [expr {$input_fingers * [at $n $name 1 $vgs1 $vds1 $vtail]}]
        set ${name}3 [expr {$load_fingers * [at $p $name $load_nser $vsg3 $vsd3 0]}]
    }
    set gmId1 [at $n gm_id 1 $vgs1 $vds1 $vtail]
    set gmInputDiode [expr {$diode_fingers * ([at $p gm 1 $vsgInputDiode $vsgInputDiode 0] \
        + [at $p gds 1 $vsgInputDiode $vsgInputDiode 0])}]
    set gmLoadDiode [expr {$diode_fingers * ([at $p gm 1 $vsgLoadDiode $vsgLoadDiode 0] \
        + [at $p gds 1 $vsgLoadDiode $vsgLoadDiode 0])}]
    set gdsInputDiode [expr {$diode_fingers * [at $p gds 1 $vsgInputDiode $vsgInputDiode 0]}]
    set gdsLoadDiode [expr {$diode_fingers * [at $p gds 1 $vsgLoadDiode $vsgLoadDiode 0]}]
    set gdsSink [at $n gds 16 $vgsSink $vgate 0]
    set nutLoadDiode [expr {1.0 / [at $p gm_id 1 $vsgLoadDiode $vsgLoadDiode 0]}]

    # output resistor; its channel is distributed between the outputs, so
    # each output sees a quarter of the gate capacitance
    set vsbResistor [expr {$vdd - $vout}]
    set resistor [expr {$resistor_chain / [at $p gds $resistor_nser $vout 0.05 $vsbResistor]}]
    set resistorCap [expr {$resistor_chain * [at $p cgg $resistor_nser $vout 0.05 $vsbResistor] / 4.0}]

    set rout [expr {1.0 / ($gds1 + $gds3 + $gdsInputDiode + $gdsLoadDiode + 2.0 / $resistor)}]
    set a0 [expr {$gm1 * $rout}]

    # capacitance at the nodes, CIN and CC aside
    set cDiodeInput [expr {$diode_fingers * [at $p cgs 1 $vsgInputDiode $vsgInputDiode 0]}]
    set cDiodeLoad [expr {$diode_fingers * [at $p cgs 1 $vsgLoadDiode $vsgLoadDiode 0]}]
    set cSinkDrain [at $n cdb 16 $vgsSink $vgate 0]
    set cWellInput [well $p $diode_fingers $vsgInputDiode]
    set cWellLoad [well $p $diode_fingers $vsgLoadDiode]

    # the diodes' gate, drain and well capacitance ties each gate to its output
    set miller [expr {$cgd1 + $cDiodeInput + $cWellInput}]
    set loadCouple [expr {$cgd3 + $cDiodeLoad + $cWellLoad}]
    set gateOwn [expr {$cgs1 + $miller + $input_gate_wiring + $cSinkDrain}]
    set gateRest [expr {$cgs1 + (1 + $a0) * $miller + $input_gate_wiring + $cSinkDrain}]
    set loadGateRest [expr {$cgs3 + $loadCouple + $load_gate_wiring + $cSinkDrain}]
    set wiring [expr {$output_wiring + ($input_fingers + $load_fingers) * $drain_wiring}]
    set cout [expr {$load + $cdb1 + $cdb3 + $miller + $loadCouple + 2 * $well_cap + $resistorCap + $wiring}]

    foreach name {gm1 gds1 cgs1 cgd1 cdb1 gm3 gds3 cgs3 cgd3 cdb3 gmId1 gmInputDiode gmLoadDiode
            gdsInputDiode gdsLoadDiode gdsSink nutLoadDiode resistor resistorCap rout a0 miller gateRest
            loadGateRest cout gateOwn loadCouple cWellInput cWellLoad} {
        dict set result $name [set $name]
    }

    # load current around its bias, for the outputs' third harmonic
    set loadCurve {}
    foreach offset {-0.4 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.7 0.8} {
        set vsd [expr {min(max($vsd3 + $offset, 0.05), 3.6)}]
        lappend loadCurve $offset [expr {$load_fingers * [at $p id $load_nser $vsg3 $vsd 0]}]
    }
    dict set result loadCurve $loadCurve

    # noise densities that do not depend on the capacitors, at the gates
    variable boltzmann
    set kt [expr {$boltzmann * ($temp + 273.15)}]
    set gamma1 [gamma $n 1 $vgs1 $vds1 $vtail $temp]
    set gamma3 [gamma $p $load_nser $vsg3 $vsd3 0 $temp]
    dict set result gamma1 $gamma1
    dict set result gamma3 $gamma3
    dict set result thermal [expr {8 * $kt * ($gamma1 / $gm1 + $gamma3 * $gm3 / ($gm1 * $gm1)) \
        + 16 * $kt / ($resistor * $gm1 * $gm1)}]
    lassign [flicker $n $input_fingers 1 $vgs1 $vds1 $vtail $gm1] flicker1 ef1
    lassign [flicker $p $load_fingers $load_nser $vsg3 $vsd3 0 $gm3] flicker3 ef3
    dict set result flicker_pair [list [expr {2 * $flicker1 / ($gm1 * $gm1)}] $ef1 [expr {2 * $flicker3 / ($gm1 * $gm1)}] $ef3]
    dict set result feedback_input [feedback_current $n $p $diode_fingers $vsgInputDiode $vgsSink $vgate $temp]
    dict set result feedback_load [feedback_current $n $p $diode_fingers $vsgLoadDiode $vgsSink $vload $temp]

    # supply
    dict set result idd [expr {$ibias + $tail + 2 * $sinkInput + 2 * $sinkLoad + $firstCurrent + $referenceCurrent}]
    return $result
}

# Current noise into one gate node from its diode and its sink: {white flicker ef}
proc ::germid::cmut_amp::feedback_current {n p fingers vsgDiode vgsSink vdsSink temp} {
    set diodeSid [expr {$fingers * [at $p sid 1 $vsgDiode $vsgDiode 0]}]
    set diodeGm [expr {$fingers * [at $p gm 1 $vsgDiode $vsgDiode 0]}]
    lassign [flicker $p $fingers 1 $vsgDiode $vsgDiode 0 $diodeGm] diodeFlicker ef
    set sinkGm [at $n gm 16 $vgsSink $vdsSink 0]
    variable boltzmann
    set sinkSid [expr {4 * $boltzmann * ($temp + 273.15) * [gamma $n 16 $vgsSink $vdsSink 0 $temp] * $sinkGm}]
    lassign [flicker $n 1 16 $vgsSink $vdsSink 0 $sinkGm] sinkFlicker sinkEf
    return [list [expr {$diodeSid + $sinkSid}] $diodeFlicker $ef $sinkFlicker $sinkEf]
}

# CLOSED-FORM CAPACITORS
# CIN: the larger of what the divider needs and what keeps the input loop's
# corner at the section budget. CC: what keeps the load loop's corner there.
proc ::germid::cmut_amp::capacitors {design points} {
    dict with design {}
    variable pi
    set cin 0
    set cc 0
    foreach point $points {
        dict with point {}
        set forDivider [expr {$divider / (1 - $divider) * $gateRest}]
        set forCorner [expr {($gmInputDiode * (1 + $a0) + $gdsSink) / (2 * $pi * $section_corner) - $gateRest}]
        set cin [expr {max($cin, $forDivider, $forCorner)}]
        set twice [expr {$gmLoadDiode * (1 + $gm3 * $rout) / (2 * $pi * $section_corner) - $loadGateRest}]
        set cc [expr {max($cc, $twice / 2.0)}]
    }
    set cinUnits [expr {max(1, int(ceil($cin / $unit_cap - 1e-9)))}]
    set ccUnits [expr {max(1, int(ceil($cc / 2.0 / $unit_cap - 1e-9)))}]
    return [list $cinUnits $ccUnits]
}

# FIGURES
proc ::germid::cmut_amp::figures {design point cinUnits ccUnits} {
    dict with design {}
    dict with point {}
    variable pi
    set cin [expr {$cinUnits * $unit_cap}]
    set cc [expr {2 * $ccUnits * $unit_cap}]

    set gateTotal [expr {$cin + $gateRest}]
    set divide [expr {$cin / $gateTotal}]

    # the Miller feedback divides noise at the gate as it divides the signal,
    # so noise at the gate reaches the input through the gate's own load
    set noiseDivide [expr {$cin / ($cin + $gateOwn)}]
    # above the lower corner the gates follow the outputs through their
    # coupling capacitance, and the pair and loads answer with a conductance;
    # the divider holds the pair's share as its Miller term, so the gain
    # takes only the loads' share
    set loadFeedback [expr {$gm3 * $loadCouple / (2 * $cc + $loadGateRest)}]
    set feedback [expr {$gm1 * $miller / ($cin + $gateOwn) + $loadFeedback}]
    set mid [expr {$a0 * $divide / (1 + $rout * $loadFeedback)}]
    set fh [expr {(1.0 / $rout + $feedback) / (2 * $pi * $cout)}]
    set fin [expr {($gmInputDiode * (1 + $a0) + $gdsSink) / (2 * $pi * $gateTotal)}]
    set loadGate [expr {2 * $cc + $loadGateRest}]
    set fload [expr {$gmLoadDiode * (1 + $gm3 * $rout) / (2 * $pi * $loadGate)}]
    set fzero [expr {$fload / (1 + $gm3 * $rout)}]
    set fl [lower_corner $fin $fzero $fload]
    set at10 [expr {$mid * [low_response 10e6 $fin $fzero $fload] / sqrt(1 + pow(10e6 / $fh, 2))}]
    set gainDb [expr {20 * log10($at10)}]

    # noise from 1 to 15 MHz, referred to the inputs
    lassign $band from to
    lassign $flicker_pair pairFlicker pairEf loadFlicker loadEf
    lassign $feedback_input inputWhite inputFlicker inputEf inputSinkFlicker inputSinkEf
    lassign $feedback_load loadWhite loadDiodeFlicker loadDiodeEf loadSinkFlicker loadSinkEf
    set steps 200
    set total 0
    set previous {}
    for {set index 0} {$index <= $steps} {incr index} {
        set f [expr {$from * pow($to / $from, double($index) / $steps)}]
        set omega [expr {2 * $pi * $f}]
        set atGate [expr {$thermal + $pairFlicker / pow($f, $pairEf) + $loadFlicker / pow($f, $loadEf)}]
        set inputCurrent [expr {$inputWhite + $inputFlicker / pow($f, $inputEf) + $inputSinkFlicker / pow($f, $inputSinkEf)}]
        set loadCurrent [expr {$loadWhite + $loadDiodeFlicker / pow($f, $loadDiodeEf) + $loadSinkFlicker / pow($f, $loadSinkEf)}]
        set density [expr {$atGate / ($noiseDivide * $noiseDivide) \
            + 2 * $inputCurrent / pow($omega * $cin, 2) \
            + 2 * pow($gm3 / $gm1, 2) * $loadCurrent / pow($omega * ($loadGate - $cgd3), 2) / ($noiseDivide * $noiseDivide)}]
        if {$previous ne ""} {
            lassign $previous lastF lastDensity
            set total [expr {$total + 0.5 * ($density + $lastDensity) * ($f - $lastF)}]
        }
        set previous [list $f $density]
    }
    set noise [expr {sqrt($total) * 1e6}]

    # HD3: third-harmonic currents of the pair and of the loads, whose drains
    # swing towards the knee, into the output at 30 MHz
    set amplitude [expr {$swing * $at10 / 2.0}]
    set gateSwing [expr {$swing * $divide}]
    set x [expr {$amplitude / $nutLoadDiode}]
    set shift [expr {$nutLoadDiode * [log_bessel_i0 $x]}]
    set conductance [expr {1.0 / $rout + $feedback}]
    set fundamental [expr {$amplitude * hypot($conductance, 2 * $pi * 10e6 * $cout)}]
    set pairHarmonic [expr {-pow($gateSwing * $gmId1, 2) / 96.0 * $fundamental}]
    set loadHarmonic [third_harmonic $loadCurve $shift $amplitude]
    set toOutput [expr {1.0 / hypot($conductance, 2 * $pi * 30e6 * $cout) / $amplitude}]
    set hd3 [expr {20 * log10(abs($pairHarmonic + $loadHarmonic) * $toOutput)}]
    set roomUp [expr {$vsd3 - $vdsat3 - ($amplitude - $shift)}]
    set roomDown [expr {$vds1 - $shift - $vdsat1 - $amplitude}]

    return [dict create gain_10mhz_db $gainDb f_upper_mhz [expr {$fh / 1e6}] f_lower_mhz [expr {$fl / 1e6}] \
        noise_uv $noise hd3_dbc $hd3 idd_ua [expr {$idd * 1e6}] supply_room_ua [expr {($supply_target - $idd) * 1e6}] \
        hd3_pair_dbc [expr {20 * log10(abs($pairHarmonic) * $toOutput)}] \
        hd3_load_dbc [expr {20 * log10(max(abs($loadHarmonic), 1e-30) * $toOutput)}] \
        a0 $a0 divider $divide noise_divider $noiseDivide feedback_us [expr {$feedback * 1e6}] fin_mhz [expr {$fin / 1e6}] fload_mhz [expr {$fload / 1e6}] \
        cin_pf [expr {$cin * 1e12}] cc_pf [expr {$cc * 1e12}] \
        swing_v $amplitude shift_v $shift room_up_v $roomUp room_down_v $roomDown \
        headroom_tail_v $headroom_tail headroom_load_v $headroom_load headroom_pair_v $headroom_pair \
        headroom_diode_v $headroom_diode vout_v $vout vtail_v $vtail vgate_v $vgate \
        sink_na [expr {$sinkInput * 1e9}] tail_ua [expr {$tail * 1e6}] gm1_ms [expr {$gm1 * 1e3}] \
        rout_kohm [expr {$rout / 1e3}] resistor_kohm [expr {$resistor / 1e3}] \
        diode_vsg_v [expr {min($vsgInputDiode, $vsgLoadDiode)}]]
}

# Third-harmonic current of a load whose current follows a curve of
# {offset current} pairs in its drain voltage, when the diodes' rectification
# has moved the drain voltage by shift and the output swings by amplitude
proc ::germid::cmut_amp::third_harmonic {curve shift amplitude} {
    variable pi
    set offsets {}
    set currents {}
    foreach {offset current} $curve {
        lappend offsets $offset
        lappend currents $current
    }
    set last [expr {[llength $offsets] - 1}]
    if {$shift + $amplitude > [lindex $offsets end] || $shift - $amplitude < [lindex $offsets 0]} {
        ::germid::fail cmut_amp "an output swing of [format %.3f $amplitude] V runs past the load's curve"
    }
    set steps 32
    set sum 0.0
    for {set step 0} {$step < $steps} {incr step} {
        set angle [expr {2 * $pi * $step / $steps}]
        set x [expr {$shift - $amplitude * cos($angle)}]
        set position 0
        while {$position < $last - 1 && [lindex $offsets $position+1] <= $x} {
            incr position
        }
        set points {}
        foreach at [list [expr {$position - 1}] $position [expr {$position + 1}] [expr {$position + 2}]] {
            if {$at < 0 || $at > $last} {
                lappend points {} {}
            } else {
                lappend points [lindex $offsets $at] [lindex $currents $at]
            }
        }
        set sum [expr {$sum + [::germid::tables::cubic {*}$points $x] * cos(3 * $angle)}]
    }
    return [expr {2.0 * $sum / $steps}]
}

# Response of both high-pass sections, relative to mid-band
proc ::germid::cmut_amp::low_response {f fin fzero fload} {
    return [expr {$f / hypot($f, $fin) * hypot($f, $fzero) / hypot($f, $fload)}]
}

proc ::germid::cmut_amp::lower_corner {fin fzero fload} {
    set low 0.0
    set high 9.0
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {($low + $high) / 2}]
        if {[low_response [expr {pow(10, $middle)}] $fin $fzero $fload] < sqrt(0.5)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {pow(10, ($low + $high) / 2)}]
}

# ln I0(x), the modified Bessel function of order zero
proc ::germid::cmut_amp::log_bessel_i0 {x} {
    if {$x < 15} {
        set sum 1.0
        set term 1.0
        for {set k 1} {$k < 80} {incr k} {
            set term [expr {$term * ($x / 2.0) * ($x / 2.0) / ($k * $k)}]
            set sum [expr {$sum + $term}]
        }
        return [expr {log($sum)}]
    }
    return [expr {$x - 0.5 * log(2 * acos(-1) * $x) + log(1 + 1 / (8.0 * $x) + 9 / (128.0 * $x * $x))}]
}

# Extra rows that the sizing holds besides the specification: headroom in volts
# and the supply's room in µA
proc ::germid::cmut_amp::constraints {} {
    return {headroom_tail_v headroom_load_v headroom_pair_v headroom_diode_v room_up_v room_down_v supply_room_ua}
}

# Names of the capacitor units that ::germid::cmut_amp::capacitors solves
proc ::germid::cmut_amp::capacitor_units {} {
    return {cin_units cc_units}
}

# The design without the layout's wiring and wells, as the schematic stands
proc ::germid::cmut_amp::schematic {design} {
    foreach name {input_gate_wiring load_gate_wiring output_wiring drain_wiring well_cap} {
        dict set design $name 0.0
    }
    return $design
}

# Figures of the specification that these equations do not give, and why
proc ::germid::cmut_amp::unpredicted {} {
    return {settle_us "no model of the start-up transient; the start-up bench measures it"}
}

# The nodes that a gate-source drop holds above VSS, which the nodeset gives
# from VSS; the others follow VDD
proc ::germid::cmut_amp::grounded {} {
    return {IBIAS NW}
}

# Node voltages of a DC point, for the benches' nodesets
proc ::germid::cmut_amp::nodes {point vdd} {
    dict with point {}
    return [dict create OUTP $vout OUTN $vout G1 $vgate G2 $vgate G3 $vload G4 $vload \
        TAIL $vtail IBIAS $vgsBias NW $vgsSink NP [expr {$vdd - $vsgReference}]]
}
