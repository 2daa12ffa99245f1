package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require germid

set cases [file join $root tests cases mc]

# The ten offsets in seed order, 2.5 -3.5 5.5 0.5 -2.5 3.5 1.5 -0.5 5.5 2.5 mV,
# sum to 15, so the mean is 1.5 mV. Their deviations 1 -5 4 -1 -4 2 0 -2 4 1
# square to 84, so s = sqrt(84 / 9) = 3.05505 mV.
# With the table quantiles t(0.975, 9) = 2.262, chi2(0.975, 9) = 19.023 and
# chi2(0.025, 9) = 2.700:
#   mean 1.5 -/+ 2.262 * 3.05505 / sqrt(10) = 1.5 -/+ 2.1853, so -0.6853 to 3.6853 mV
#   sigma 3.05505 * sqrt(9 / 19.023) = 2.1014 to 3.05505 * sqrt(9 / 2.700) = 5.5777 mV
set offsets {2.5 -3.5 5.5 0.5 -2.5 3.5 1.5 -0.5 5.5 2.5}

# A run folder as signoff sim leaves it: values.csv from a case file, and
# offset/tt_sample_SEED/post.log for seeds 1 to N. A sample listed in
# swapped takes its post.log from that case file in place of its offset.
proc runFolder {name csv offsets {swapped {}}} {
    global cases
    set folder [file join [temporaryDirectory] mc_runs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases $csv] [file join $folder values.csv]
    set seed 0
    foreach offset $offsets {
        incr seed
        set run [file join $folder offset tt_sample_$seed]
        file mkdir $run
        if {[dict exists $swapped $seed]} {
            file copy [file join $cases [dict get $swapped $seed]] [file join $run post.log]
        } else {
            set channel [open [file join $run post.log] w]
            puts $channel "offset_mv = $offset"
            close $channel
        }
    }
    file join $folder values.csv
}

proc summaryOf {path} {
    germid::mc::summary [dict get [germid::mc::collect $path] values]
}

proc near {got want tolerance} {
    expr {abs($got - $want) <= $tolerance * abs($want)}
}

# QUANTILES
test mc-normal "normal quantiles in the centre and in both tails" -body {
    list [near [germid::mc::normal_quantile 0.975] 1.959964 1e-6] \
        [near [germid::mc::normal_quantile 0.01] -2.326348 1e-6] \
        [near [germid::mc::normal_quantile 0.999] 3.090232 1e-6]
} -result {1 1 1}

test mc-chi2-39 "chi-square quantiles at 39 degrees of freedom, to 0.1 %" -body {
    list [near [germid::mc::chi2_quantile 0.975 39] 58.12 1e-3] [near [germid::mc::chi2_quantile 0.025 39] 23.65 1e-3]
} -result {1 1}

test mc-chi2-199 "chi-square quantiles at 199 degrees of freedom, to 0.1 %" -body {
    list [near [germid::mc::chi2_quantile 0.975 199] 239.96 1e-3] [near [germid::mc::chi2_quantile 0.025 199] 161.83 1e-3]
} -result {1 1}

test mc-chi2-9 "chi-square quantiles at 9 degrees of freedom, to 1 %" -body {
    list [near [germid::mc::chi2_quantile 0.975 9] 19.023 1e-2] [near [germid::mc::chi2_quantile 0.025 9] 2.700 1e-2]
} -result {1 1}

test mc-t "t quantiles at 9, 39 and 199 degrees of freedom, to 0.1 %" -body {
    list [near [germid::mc::t_quantile 0.975 9] 2.262 1e-3] \
        [near [germid::mc::t_quantile 0.975 39] 2.023 1e-3] \
        [near [germid::mc::t_quantile 0.975 199] 1.972 1e-3]
} -result {1 1 1}

test mc-normal-outside "a probability of 1 has no quantile" -body {
    germid::mc::normal_quantile 1.0
} -returnCodes error -result "mc: normal quantile of 1.0, outside (0, 1)"

# TEN HAND-WRITTEN SAMPLES
test mc-ten-mean-sigma "mean and sigma of the ten samples" -body {
    set statistics [summaryOf [runFolder ten ten.csv $offsets]]
    list [dict get $statistics n] [near [dict get $statistics mean] 1.5 1e-9] [near [dict get $statistics sigma] 3.05505 1e-5]
} -result {10 1 1}

test mc-ten-bounds "bounds of the ten samples against the table quantiles, to 1 %" -body {
    set statistics [summaryOf [runFolder ten ten.csv $offsets]]
    set result {}
    foreach {name want} {mean_low -0.6853 mean_high 3.6853 sigma_low 2.1014 sigma_high 5.5777} {
        lappend result $name [near [dict get $statistics $name] $want 1e-2]
    }
    set result
} -result {mean_low 1 mean_high 1 sigma_low 1 sigma_high 1}

test mc-ten-seeds "seeds are in numeric order, 10 after 9" -body {
    dict get [germid::mc::collect [runFolder ten ten.csv $offsets]] seeds
} -result {1 2 3 4 5 6 7 8 9 10}

test mc-ten-text "germid mc prints n, mean and sigma with their bounds" -body {
    exec tclsh [file join $root bin germid] mc [runFolder ten ten.csv $offsets]
} -match glob -result "offset_mv at tt, seeds 1 to 10 (*values.csv)
n      10
mean   1.5 mV, 95 % bounds -0.685* to 3.685* mV
sigma  3.055 mV, 95 % bounds 2.10* to 5.60* mV"

test mc-ten-markdown "the markdown table holds the samples, mean and sigma" -body {
    exec tclsh [file join $root bin germid] mc [runFolder ten ten.csv $offsets] --markdown
} -match glob -result "| Item | Value | 95 % bounds |
|---|---|---|
| Samples | 10, tt, ngspice seeds 1 to 10 | |
| Mean of offset_mv | 1.500 mV | -0.68* to 3.68* mV |
| Sigma of offset_mv | 3.055 mV | 2.10* to 5.60* mV |"

# INPUTS THAT FAIL
test mc-missing "a values.csv that does not exist fails" -body {
    germid::mc::collect [file join $cases absent.csv]
} -returnCodes error -match glob -result "*absent.csv: no such file"

test mc-empty "an empty values.csv fails" -body {
    germid::mc::collect [file join $cases empty.csv]
} -returnCodes error -match glob -result "*empty.csv: empty file"

test mc-garbled "a values.csv line with an open quote fails with its line" -body {
    germid::mc::collect [runFolder garbled garbled.csv $offsets]
} -returnCodes error -match glob -result "*values.csv:2: not a line of 5 fields: *"

test mc-no-offset "a values.csv without the offset row fails" -body {
    germid::mc::collect [file join $cases no_offset.csv]
} -returnCodes error -match glob -result "*no_offset.csv: no row offset"

test mc-per-sample "an offset row that is not a statistic over samples fails" -body {
    germid::mc::collect [file join $cases per_sample.csv]
} -returnCodes error -match glob -result "*per_sample.csv:2: row offset is not a statistic over samples: tt sample 1"

test mc-volts "an offset row in V fails" -body {
    germid::mc::collect [file join $cases volts.csv]
} -returnCodes error -match glob -result "*volts.csv:2: row offset is in 'V', not mV"

test mc-nine "nine samples are too few" -body {
    germid::mc::collect [runFolder nine nine.csv [lrange $offsets 0 8]]
} -returnCodes error -match glob -result "*values.csv:2: 9 samples, fewer than 10"

test mc-run-lost "a run folder fewer than the samples of the row fails" -body {
    set path [runFolder lost ten.csv $offsets]
    file delete -force [file join [file dirname $path] offset tt_sample_4]
    germid::mc::collect $path
} -returnCodes error -match glob -result "*values.csv:2: row offset is over 10 samples, but */offset holds 9 run folders tt_sample_SEED"

test mc-no-post "a run folder without post.log fails" -body {
    set path [runFolder no_post ten.csv $offsets]
    file delete [file join [file dirname $path] offset tt_sample_7 post.log]
    germid::mc::collect $path
} -returnCodes error -match glob -result "*tt_sample_7/post.log: no such file"

test mc-post-no-offset "a sample without the offset figure fails" -body {
    germid::mc::collect [runFolder post_no_offset ten.csv $offsets {3 post_no_offset.txt}]
} -returnCodes error -match glob -result "*tt_sample_3/post.log: no figure offset_mv"

test mc-post-nan "a sample whose offset is nan fails" -body {
    germid::mc::collect [runFolder post_nan ten.csv $offsets {10 post_nan.txt}]
} -returnCodes error -match glob -result "*tt_sample_10/post.log:1: offset_mv is not a finite number: nan"

test mc-post-number "a sample whose offset is cut inside its exponent fails" -body {
    germid::mc::collect [runFolder post_number ten.csv $offsets {1 post_number.txt}]
} -returnCodes error -match glob -result "*tt_sample_1/post.log:1: offset_mv is not a finite number: 1.2e"

test mc-post-garbled "a sample with a line that is no figure fails" -body {
    germid::mc::collect [runFolder post_garbled ten.csv $offsets {5 post_garbled.txt}]
} -returnCodes error -match glob -result "*tt_sample_5/post.log:2: not a 'name = number' line: wrong DC point"

test mc-post-twice "a sample that prints the offset twice fails" -body {
    germid::mc::collect [runFolder post_twice ten.csv $offsets {2 post_twice.txt}]
} -returnCodes error -match glob -result "*tt_sample_2/post.log:2: offset_mv is printed twice"

test mc-summary-nine "the statistics refuse nine values" -body {
    germid::mc::summary [lrange $offsets 0 8]
} -returnCodes error -result "mc: 9 values, fewer than 10"

# exec adds its own last line when the child exits non-zero
test mc-fails-silently "a failing germid mc prints its error alone and exits 1" -body {
    set path [runFolder cli_nan ten.csv $offsets {6 post_nan.txt}]
    set status [catch {exec tclsh [file join $root bin germid] mc $path 2>@1} output options]
    list $status [dict get $options -errorcode] [string match "germid: *tt_sample_6/post.log:1: offset_mv is not a finite number: nan\nchild process exited abnormally" $output]
} -match glob -result {1 {CHILDSTATUS * 1} 1}

file delete -force [file join [temporaryDirectory] mc_runs]
cleanupTests
