package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches core.tcl]

proc figures_of {name} {
    core::figures [core::read_samples [file join $::here cases $name]]
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
# Each transfer in swap low is 3.75 mV long on 80 fF (0.3 fC), each in swap high 1.25 mV short
# (-0.1 fC).
test charge-error-states {each state's own mean} -body {
    set figures [figures_of core_known.txt]
    list [near [dict get $figures charge_error_swap_low_fc] 0.3] \
         [near [dict get $figures charge_error_swap_high_fc] -0.1]
} -result {1 1}

test charge-error-chopped {the chopped error is the mean of the two states} -body {
    near [dict get [figures_of core_known.txt] charge_error_fc] 0.1
} -result 1

test transfers-counted {eight transfers in each state} -body {
    set figures [figures_of core_known.txt]
    list [dict get $figures transfers_swap_low] [dict get $figures transfers_swap_high]
} -result {8 8}

test held-charge {vo moving 1 mV across C_I while vx is held is 0.08 fC} -body {
    near [dict get [figures_of core_known.txt] vo_phi1_charge_fc] 0.08
} -result 1

test vcm-mean {vcm is the mean at the end of phi2} -body {
    near [dict get [figures_of core_known.txt] vcm_v] 1.0
} -result 1

# BOTH ORDERS
# The second file starts in swap high and carries the same errors cycle by cycle, so the states'
# figures trade places, and its residues and tail shifts have the opposite signs.
test charge-error-states-reversed {swap high first} -body {
    set figures [figures_of core_known_reversed_signs.txt]
    list [near [dict get $figures charge_error_swap_low_fc] -0.1] \
         [near [dict get $figures charge_error_swap_high_fc] 0.3] \
         [near [dict get $figures charge_error_worst_fc] 0.3]
} -result {1 1 1}

test residue-low-first {-0.8 mV beats +0.5 mV} -body {
    near [dict get [figures_of core_known.txt] vx_residue_mv] -0.8
} -result 1

test residue-high-first {+0.8 mV beats -0.5 mV} -body {
    near [dict get [figures_of core_known_reversed_signs.txt] vx_residue_mv] 0.8
} -result 1

test tail-sign {the tail shift is the crossing less the held value} -body {
    list [near [dict get [figures_of core_known.txt] zcd_tail_shift_mv] 1.0] \
         [near [dict get [figures_of core_known_reversed_signs.txt] zcd_tail_shift_mv] -1.0]
} -result {1 1}

# BAD INPUT
test one-state {a record in one swap state has no chopped error} -body {
    figures_of core_one_state.txt
} -returnCodes error -result {no transfer with swap high}

test garbled {a short line fails} -body {
    core::read_samples [file join $here cases core_garbled.txt]
} -returnCodes error -match glob -result {line 1: cannot read*}

test missing {a missing file fails with its message, and the command exits non-zero} -body {
    set path [file join $here cases none.txt]
    list [catch {exec tclsh [file join $here .. benches core.tcl] $path} message] $message
} -match glob -result {1 {core.tcl: no sample file *none.txt}}

cleanupTests
