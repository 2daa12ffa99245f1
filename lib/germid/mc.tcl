namespace eval ::germid::mc {
    variable row offset
    variable bench offset
    variable figure offset_mv
    variable unit mV
    variable least 10
}

# READING
# signoff's values.csv holds only the statistic of a sampled row, as
# "offset,CORNER, sigma of N samples,VALUE,mV,NETLIST". The samples' own
# figures are in the run folders beside it, BENCH/CORNER_sample_SEED, each
# with the post script's output in post.log.
proc ::germid::mc::collect {path} {
    variable row
    variable bench
    variable unit
    variable least

    set lines [::germid::worst::lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        ::germid::fail $path:1 "not signoff's values.csv header: [lindex $lines 0]"
    }
    package require csv
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {::csv::split $line} fields] || [llength $fields] != 5} {
            ::germid::fail $path:$number "not a line of 5 fields: $line"
        }
        if {[lindex $fields 0] ne $row} {
            continue
        }
        if {$found ne ""} {
            ::germid::fail $path:$number "row $row is given twice"
        }
        set found [list $number {*}$fields]
    }
    if {$found eq ""} {
        ::germid::fail $path "no row $row"
    }

    lassign $found number - where - rowUnit
    if {![regexp {^(.+), \S+ of (\d+) samples$} $where -> condition count]} {
        ::germid::fail $path:$number "row $row is not a statistic over samples: $where"
    }
    if {$rowUnit ne $unit} {
        ::germid::fail $path:$number "row $row is in '$rowUnit', not $unit"
    }
    set count [scan $count %d]

    # Run folders are named as signoff names them: every character outside
    # letters, digits and ".+-" of "CONDITION sample SEED" becomes "_".
    set prefix [regsub -all {[^\w.+-]} "$condition sample " _]
    set runs {}
    foreach folder [glob -nocomplain -type d -directory [file join [file dirname $path] $bench] -- *] {
        set name [file tail $folder]
        if {[string first $prefix $name] == 0 && [regexp {^\d+$} [string range $name [string length $prefix] end]]} {
            lappend runs [list [scan [string range $name [string length $prefix] end] %d] $folder]
        }
    }
    if {[llength $runs] != $count} {
        ::germid::fail $path:$number "row $row is over $count samples, but [file join [file dirname $path] $bench] holds [llength $runs] run folders ${prefix}SEED"
    }
    if {$count < $least} {
        ::germid::fail $path:$number "$count samples, fewer than $least"
    }

    set seeds {}
    set values {}
    foreach run [lsort -integer -index 0 $runs] {
        lassign $run seed folder
        lappend seeds $seed
        lappend values [sample [file join $folder post.log]]
    }
    dict create path $path condition $condition seeds $seeds values $values
}

# One sample's figure. Every line of post.log must be "name = number",
# because the post script prints nothing else.
proc ::germid::mc::sample {path} {
    variable figure
    if {![file isfile $path] || ![file readable $path]} {
        ::germid::fail $path "no such file"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set value ""
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$} $line -> name text]} {
            ::germid::fail $path:$number "not a 'name = number' line: $line"
        }
        if {$name ne $figure} {
            continue
        }
        if {$value ne ""} {
            ::germid::fail $path:$number "$figure is printed twice"
        }
        set value [::germid::worst::number $text $path:$number $figure]
    }
    if {$value eq ""} {
        ::germid::fail $path "no figure $figure"
    }
    return $value
}

# STATISTICS
# Mean and sample sigma (n - 1), each with its 95 % confidence interval:
# Student's t for the mean, chi-square for sigma
proc ::germid::mc::summary {values} {
    variable least
    set count [llength $values]
    if {$count < $least} {
        ::germid::fail mc "$count values, fewer than $least"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set freedom [expr {$count - 1}]
    set sigma [expr {sqrt($squares / $freedom)}]

    set half [expr {[t_quantile 0.975 $freedom] * $sigma / sqrt($count)}]
    dict create \
        n $count \
        mean $mean \
        mean_low [expr {$mean - $half}] \
        mean_high [expr {$mean + $half}] \
        sigma $sigma \
        sigma_low [expr {$sigma * sqrt($freedom / [chi2_quantile 0.975 $freedom])}] \
        sigma_high [expr {$sigma * sqrt($freedom / [chi2_quantile 0.025 $freedom])}]
}

# QUANTILES
# Acklam's rational approximation, with a relative error under 1.2e-9
proc ::germid::mc::normal_quantile {p} {
    if {!($p > 0.0 && $p < 1.0)} {
        ::germid::fail mc "normal quantile of $p, outside (0, 1)"
    }
    lassign {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02
        1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00} a1 a2 a3 a4 a5 a6
    lassign {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02
        6.680131188771972e+01 -1.328068155288572e+01} b1 b2 b3 b4 b5
    lassign {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00
        -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00} c1 c2 c3 c4 c5 c6
    lassign {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00
        3.754408661907416e+00} d1 d2 d3 d4
    set low 0.02425

    if {$p < $low || $p > 1.0 - $low} {
        set q [expr {sqrt(-2.0 * log($p < 0.5 ? $p : 1.0 - $p))}]
        set x [expr {((((($c1*$q + $c2)*$q + $c3)*$q + $c4)*$q + $c5)*$q + $c6)
            / (((($d1*$q + $d2)*$q + $d3)*$q + $d4)*$q + 1.0)}]
        return [expr {$p < 0.5 ? $x : -$x}]
    }
    set q [expr {$p - 0.5}]
    set r [expr {$q * $q}]
    expr {((((($a1*$r + $a2)*$r + $a3)*$r + $a4)*$r + $a5)*$r + $a6) * $q
        / ((((($b1*$r + $b2)*$r + $b3)*$r + $b4)*$r + $b5)*$r + 1.0)}
}

# Wilson-Hilferty. At 9 degrees of freedom the 2.5 % point reads 0.94 % low
# (2.675 against 2.700), which is why fewer than 10 values are refused.
proc ::germid::mc::chi2_quantile {p freedom} {
    if {$freedom < 1} {
        ::germid::fail mc "chi-square with $freedom degrees of freedom"
    }
    set z [normal_quantile $p]
    set spread [expr {2.0 / (9.0 * $freedom)}]
    expr {$freedom * (1.0 - $spread + $z * sqrt($spread)) ** 3}
}

# Cornish-Fisher expansion to 1/k^4, within 0.001 of the tables from 9
# degrees of freedom up
proc ::germid::mc::t_quantile {p freedom} {
    if {$freedom < 1} {
        ::germid::fail mc "Student's t with $freedom degrees of freedom"
    }
    set z [normal_quantile $p]
    set k [expr {double($freedom)}]
    set g1 [expr {($z**3 + $z) / 4.0}]
    set g2 [expr {(5*$z**5 + 16*$z**3 + 3*$z) / 96.0}]
    set g3 [expr {(3*$z**7 + 19*$z**5 + 17*$z**3 - 15*$z) / 384.0}]
    set g4 [expr {(79*$z**9 + 776*$z**7 + 1482*$z**5 - 1920*$z**3 - 945*$z) / 92160.0}]
    expr {$z + $g1/$k + $g2/$k**2 + $g3/$k**3 + $g4/$k**4}
}

# REPORT
proc ::germid::mc::text {run statistics} {
    variable figure
    variable unit
    set seeds [dict get $run seeds]
    set lines [list "$figure at [dict get $run condition], seeds [lindex $seeds 0] to [lindex $seeds end] ([dict get $run path])"]
    lappend lines [format "n      %d" [dict get $statistics n]]
    foreach name {mean sigma} {
        lappend lines [format "%-6s %.4g %s, 95 %% bounds %.4g to %.4g %s" $name \
            [dict get $statistics $name] $unit [dict get $statistics ${name}_low] [dict get $statistics ${name}_high] $unit]
    }
    join $lines \n
}

# A table that make mc extends with the run's own rows
proc ::germid::mc::markdown {run statistics} {
    variable figure
    variable unit
    set seeds [dict get $run seeds]
    set lines [list "| Item | Value | 95 % bounds |" "|---|---|---|"]
    lappend lines "| Samples | [dict get $statistics n], [dict get $run condition], ngspice seeds [lindex $seeds 0] to [lindex $seeds end] | |"
    foreach {name label} [list mean "Mean of $figure" sigma "Sigma of $figure"] {
        lappend lines [format "| %s | %.3f %s | %.3f to %.3f %s |" $label \
            [dict get $statistics $name] $unit [dict get $statistics ${name}_low] [dict get $statistics ${name}_high] $unit]
    }
    join $lines \n
}
