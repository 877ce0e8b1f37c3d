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
test charge-error {each transfer 2.5 mV long on 80 fF is 0.2 fC} -body {
    near [dict get [figures_of core_known.txt] charge_error_fc] 0.2
} -result 1

test held-charge {vo moving 1 mV across C_I while vx is held is 0.08 fC} -body {
    near [dict get [figures_of core_known.txt] vo_phi1_charge_fc] 0.08
} -result 1

test vcm-mean {vcm is the mean at the end of phi2} -body {
    near [dict get [figures_of core_known.txt] vcm_v] 1.0
} -result 1

# WORST OF BOTH SIGNS, IN BOTH ORDERS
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
test garbled {a short line fails} -body {
    core::read_samples [file join $here cases core_garbled.txt]
} -returnCodes error -match glob -result {line 1: cannot read*}

test missing {a missing file fails, and the command exits non-zero} -body {
    catch {exec tclsh [file join $here .. benches core.tcl] [file join $here cases none.txt]}
} -result 1

cleanupTests
