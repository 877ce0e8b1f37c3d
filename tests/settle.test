package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches settle.tcl]

proc settled {name} {
    lindex [settle::time [settle::read_samples [file join $::here cases $name]]] 0
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-12}
}

# KNOWN ANSWERS
test exponential {inside 0.5 mV of 88 mV from the 8 us sample, 6 us after release} -body {
    near [settled settle_exponential.txt] 6e-6
} -result 1

test printed {the command prints the settling time in us and the final value in mV} -body {
    exec tclsh [file join $here .. benches settle.tcl] [file join $here cases settle_exponential.txt]
} -result "settle_us = 6\nfinal_mv = 88"

test unsorted {samples out of time order give the same answer} -body {
    near [settled settle_unsorted.txt] 6e-6
} -result 1

# EXCURSIONS OF BOTH SIGNS
test late-low {a late excursion below the band sets the time} -body {
    near [settled settle_late_excursion.txt] 5e-6
} -result 1

test late-high {a late excursion above the band sets the time} -body {
    near [settled settle_late_excursion_high.txt] 3e-6
} -result 1

# BAD INPUT
test no-release {a file with no release fails} -body {
    settle::read_samples [file join $here cases settle_no_release.txt]
} -returnCodes error -match glob -result {*no release line}

test garbled {a number with a comma fails} -body {
    settle::read_samples [file join $here cases settle_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test two-releases {a second release line fails} -body {
    settle::read_samples [file join $here cases settle_two_releases.txt]
} -returnCodes error -match glob -result {*has two release lines}

test missing {a missing file fails} -body {
    settle::read_samples [file join $here cases none.txt]
} -returnCodes error -match glob -result {no sample file *none.txt}

test missing-exit {the command exits non-zero and names the missing file} -body {
    set status [catch {exec tclsh [file join $here .. benches settle.tcl] [file join $here cases none.txt]} output]
    list $status [string match {settle.tcl: no sample file *none.txt*} $output]
} -result {1 1}

cleanupTests
