package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches conversion.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

proc figures_of {name {record main}} {
    return [conversion::figures [dict get [conversion::read_samples [case $name]] $record]]
}

# KNOWN ANSWERS
test ratio-known {alpha*dVBE/(VBE+alpha*dVBE) at 0.75 V and 88 mV} -body {
    near [conversion::ratio 0.75 0.088] 0.41314554
} -result 1

test error-known {count 3 of 8 against 8*mu = 3.30516} -body {
    near [dict get [figures_of conversion_equal_halves.txt] error_lsb] 9.76525822
} -result 1

test residue-known {the final vo accounts for exactly what the count owes} -body {
    near [dict get [figures_of conversion_equal_halves.txt] error_corr_lsb] 0.0 1e-3
} -result 1

test residue-sign {a residue of the other sign doubles the error instead of cancelling it} -body {
    set record [dict get [conversion::read_samples [case conversion_equal_halves.txt]] main]
    dict set record final {1.45898 1.0}
    expr {[dict get [conversion::figures $record] error_corr_lsb] > 15.0}
} -result 1

test current-known {40 uA throughout gives 40 uA composed} -body {
    near [dict get [figures_of conversion_equal_halves.txt] idda_avg_ua] 40.0 1e-3
} -result 1

test first-decisions {reset cycle and first counted cycle are reported as sampled} -body {
    set figures [figures_of conversion_equal_halves.txt]
    list [dict get $figures bs_reset] [dict get $figures bs_first]
} -result {0 1}

# HALVES IN BOTH ORDERS
test halves-mean {unequal halves give the mean of the two ratios} -body {
    near [dict get [figures_of conversion_unequal_halves.txt] mu_pred] 0.41310632
} -result 1

test halves-order {the order of the swap states does not change the prediction} -body {
    set a [dict get [figures_of conversion_unequal_halves.txt] mu_pred]
    set b [dict get [figures_of conversion_unequal_halves_reversed.txt] mu_pred]
    near $a $b 1e-12
} -result 1

test dvbe-sign {dVBE is the high node less the low node} -body {
    near [dict get [figures_of conversion_unequal_halves.txt] dvbe_mv] 88.0 1e-6
} -result 1

# RIPPLE SHIFT
test ripple-shift {one extra one in four cycles is 64/256, one fewer is 64/256 too} -body {
    set records [conversion::read_samples [case ripple_counts.txt]]
    set up [lindex [conversion::shift [dict get $records quiet] [dict get $records ripple100]] 0]
    set down [lindex [conversion::shift [dict get $records quiet] [dict get $records ripple200]] 0]
    list [near $up 64.0] [near $down 64.0]
} -result {1 1}

# BAD INPUT
test missing-file {a missing sample file fails} -body {
    conversion::read_samples [case no_such_file.txt]
} -returnCodes error -match glob -result {no sample file*}

test garbled-line {a line that is not a number fails} -body {
    conversion::read_samples [case conversion_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test short-count {fewer sampled cycles than counted fails} -body {
    figures_of conversion_short_count.txt
} -returnCodes error -match glob -result {*cycles were sampled*}

test main-exit {the command exits non-zero on a missing file} -body {
    set status [catch {exec tclsh [file join $here .. benches conversion.tcl] conversion [case no_such_file.txt]} output]
    list $status [string match *no\ sample\ file* $output]
} -result {1 1}

cleanupTests
