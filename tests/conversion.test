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
proc records {} {
    conversion::read_samples [case conversion_records.txt]
}

test shift-known {one more one in four cycles under 100 mV is 64/256, two fewer under 200 mV is 128/256} -body {
    set figures [conversion::report [records] {quiet ripple100 ripple200}]
    list [near [dict get $figures shift_100mv_lsb] 64.0] [near [dict get $figures shift_200mv_lsb] 128.0]
} -result {1 1}

test shift-sign {a shift down is reported as its size, as a shift up is} -body {
    set quiet [dict get [records] quiet]
    set down [lindex [conversion::shift $quiet [dict get [records] ripple200]] 0]
    set up [lindex [conversion::shift [dict get [records] ripple200] $quiet] 0]
    list [near $down 128.0] [near $up 128.0]
} -result {1 1}

test shift-residue {a residue that follows the extra one takes it back out of the corrected shift} -body {
    set figures [conversion::report [records] {quiet ripple100 ripple200}]
    list [near [dict get $figures shift_100mv_corr_lsb] 0.0 1e-9] [near [dict get $figures shift_200mv_corr_lsb] 128.0]
} -result {1 1}

test shift-quiet-figures {the quiet record gives the error and the current} -body {
    set figures [conversion::report [records] {quiet ripple100}]
    list [near [dict get $figures error_lsb] 22.23474178] [near [dict get $figures idda_avg_ua] 39.82025747] \
        [dict exists $figures shift_200mv_lsb]
} -result {1 1 0}

test printed {the merged command prints error_lsb, idda_avg_ua and the shifts} -body {
    set output [exec tclsh [file join $here .. benches conversion.tcl] merged [case conversion_records.txt] quiet ripple100 ripple200]
    lmap name {error_lsb idda_avg_ua shift_100mv_lsb shift_200mv_lsb} {
        lindex [regexp -line -inline "^$name = \\S+\$" $output] 0
    }
} -result {{error_lsb = 22.2347} {idda_avg_ua = 39.8203} {shift_100mv_lsb = 64} {shift_200mv_lsb = 128}}

test missing-ripple {a rippled record that is not in the file fails} -body {
    conversion::report [conversion::read_samples [case conversion_quiet_only.txt]] {quiet ripple100}
} -returnCodes error -match glob -result {no record ripple100}

test missing-ripple-exit {the command exits non-zero on a missing rippled record} -body {
    set status [catch {exec tclsh [file join $here .. benches conversion.tcl] merged [case conversion_quiet_only.txt] quiet ripple100} output]
    list $status $output
} -result {1 {conversion.tcl: no record ripple100}}

test wrong-ripple {a record whose VDDA does not swing by its stated ripple fails} -body {
    set all [records]
    dict set all ripple100 supply {3.4 3.2}
    conversion::report $all {quiet ripple100}
} -returnCodes error -match glob -result {record ripple100: VDDA swings 0.2 V pp, not 0.1 V}

test no-supply {a record without its supply line fails} -body {
    set all [records]
    dict unset all ripple100 supply
    conversion::report $all {quiet ripple100}
} -returnCodes error -result {record ripple100 has no supply line}

test quiet-first {the first record must be the quiet one} -body {
    conversion::report [records] {ripple100 quiet}
} -returnCodes error -match glob -result {the first record must be the quiet one*}

test different-lengths {records of different lengths are not compared} -body {
    set all [records]
    dict set all ripple100 count {8 3}
    conversion::shift [dict get $all quiet] [dict get $all ripple100]
} -returnCodes error -result {the quiet and the rippled record count different cycles}

test unknown-record {a record with no known ripple fails before any simulation} -body {
    set status [catch {exec tclsh [file join $here .. benches conversion.tcl] records quiet ripple150} output]
    list $status $output
} -result {1 {conversion.tcl: no ripple is known for record ripple150}}

test cpu-seconds {the shell's times line of its children gives user and system seconds} -body {
    conversion::cpu_seconds [case conversion_times.txt]
} -result {62.5 0.3}

# DECK OF A RECORD
test deck-record {each record's deck carries its name, its ripple and the control beside it} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /nowhere/header.spice
    set ::env(SIGNOFF_NETLIST) /nowhere/cells.spice
} -body {
    set text [conversion::deck [file normalize [file join $here ..]] ripple100]
    list [lindex [split $text \n] 0] \
        [regexp -all -line {^set record = ripple100$} $text] \
        [regexp -all -line {^\.param ripple_pp=0\.1 } $text] \
        [regexp -all {sim_args=\["\./hackle_ctrl\.vvp"\]} $text] \
        [regexp -all -line -inline {^\s*\.inc\S*\s+\S+} $text]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {{hackle-therm conversion record ripple100} 1 1 1 {{.include /nowhere/header.spice} {.include /nowhere/cells.spice}}}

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
