# Figures of a transistor-level conversion, from the samples that its deck writes.
#
# Sample file, one record per line:
#   cycle RECORD K SWAP VHIGH VLOW BS   front-end nodes at the end of phi1, bs mid-cycle (K = 0 is reset)
#   final RECORD VO VCM                  integrator state after the last transfer
#   count RECORD N COUNT                 counted cycles and the control's count of ones
#   charge RECORD QWAKE QCYCLES          VDDA charge (C) of wake-up with reset, and of the counted cycles

namespace eval conversion {
    variable alpha 6.0          ;# dVBE caps over the VBE cap
    variable gain 0.5           ;# Cu over C_I
    variable full_cycles 4096   ;# a full conversion
    variable overhead_cycles 21 ;# wake-up and reset
    variable period 1e-6
}

proc conversion::fail {message} {
    return -code error -errorcode {CONVERSION INPUT} $message
}

proc conversion::number {word what} {
    if {![string is double -strict $word]} {
        fail "$what is not a number: '$word'"
    }
    return $word
}

# READ
proc conversion::read_samples {path} {
    if {![file readable $path]} {
        fail "no sample file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set records [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [lindex $words 0]
        set record [lindex $words 1]
        set where "line $line_number"
        switch -- $kind {
            cycle {
                if {[llength $words] != 7} { fail "$where: a cycle line has 7 words" }
                lassign [lrange $words 2 end] cycle swap high low bs
                foreach word [list $cycle $swap $high $low $bs] { number $word $where }
                if {$swap ni {0 1} || $bs ni {0 1}} { fail "$where: swap and bs are 0 or 1" }
                set cycles {}
                if {[dict exists $records $record cycles]} {
                    set cycles [dict get $records $record cycles]
                }
                lappend cycles [list $cycle $swap $high $low $bs]
                dict set records $record cycles $cycles
            }
            final {
                if {[llength $words] != 4} { fail "$where: a final line has 4 words" }
                dict set records $record final [list [number [lindex $words 2] $where] [number [lindex $words 3] $where]]
            }
            count {
                if {[llength $words] != 4} { fail "$where: a count line has 4 words" }
                dict set records $record count [list [number [lindex $words 2] $where] [number [lindex $words 3] $where]]
            }
            charge {
                if {[llength $words] != 4} { fail "$where: a charge line has 4 words" }
                dict set records $record charge [list [number [lindex $words 2] $where] [number [lindex $words 3] $where]]
            }
            default {
                fail "$where: unknown record '$kind'"
            }
        }
    }
    if {[dict size $records] == 0} {
        fail "$path holds no record"
    }
    return $records
}

# PREDICTION
proc conversion::ratio {vbe dvbe} {
    variable alpha
    return [expr {$alpha * $dvbe / ($vbe + $alpha * $dvbe)}]
}

# Counted cycles only: the reset cycle's decision is forced.
proc conversion::halves {record} {
    array set n {0 0 1 0}
    array set vbe {0 0.0 1 0.0}
    array set dvbe {0 0.0 1 0.0}
    foreach sample [dict get $record cycles] {
        lassign $sample cycle swap high low bs
        if {$cycle < 1} continue
        incr n($swap)
        set vbe($swap) [expr {$vbe($swap) + $high}]
        set dvbe($swap) [expr {$dvbe($swap) + $high - $low}]
    }
    set halves {}
    foreach swap {0 1} {
        if {$n($swap) == 0} {
            fail "no counted cycle with swap $swap"
        }
        lappend halves [list $n($swap) [expr {$vbe($swap) / $n($swap)}] [expr {$dvbe($swap) / $n($swap)}]]
    }
    return $halves
}

proc conversion::predicted {halves} {
    set weighted 0.0
    set cycles 0
    foreach half $halves {
        lassign $half n vbe dvbe
        set weighted [expr {$weighted + $n * [ratio $vbe $dvbe]}]
        incr cycles $n
    }
    return [expr {$weighted / $cycles}]
}

# FIGURES
proc conversion::figures {record} {
    variable alpha
    variable gain
    variable full_cycles
    variable overhead_cycles
    variable period

    foreach part {cycles final count} {
        if {![dict exists $record $part]} { fail "the record has no $part line" }
    }
    lassign [dict get $record count] cycles count
    set halves [halves $record]
    set counted [expr {[lindex $halves 0 0] + [lindex $halves 1 0]}]
    if {$counted != $cycles} {
        fail "$counted cycles were sampled, the control counted $cycles"
    }
    set mu [predicted $halves]

    # Residue: vo moves by gain*VBE on a one and by -gain*alpha*dVBE on a zero, and the reset
    # cycle makes one dVBE step, so (vo_end - vcm) in steps is what the count still owes.
    lassign [dict get $record final] vo vcm
    lassign [lindex $halves 0] - vbe_first dvbe_first
    lassign [lindex $halves 1] - vbe_last dvbe_last
    set step [expr {$gain * ($vbe_last + $alpha * $dvbe_last)}]
    set owed [expr {($vo - $vcm + $gain * $alpha * $dvbe_first) / $step}]

    set bits {}
    foreach sample [dict get $record cycles] {
        lassign $sample cycle - - - bs
        if {$cycle in {0 1}} { dict set bits $cycle $bs }
    }

    set scale [expr {256.0 / $cycles}]
    set result [dict create \
        count $count \
        mu_pred [expr {$mu}] \
        error_lsb [expr {abs($count - $cycles * $mu) * $scale}] \
        error_corr_lsb [expr {abs($count - $owed - $cycles * $mu) * $scale}] \
        vbe_mv [expr {1e3 * ([lindex $halves 0 1] + [lindex $halves 1 1]) / 2}] \
        dvbe_mv [expr {1e3 * ([lindex $halves 0 2] + [lindex $halves 1 2]) / 2}] \
        residue_lsb [expr {$owed * $scale}]]
    foreach cycle {0 1} name {bs_reset bs_first} {
        if {[dict exists $bits $cycle]} { dict set result $name [dict get $bits $cycle] }
    }
    if {[dict exists $record charge]} {
        lassign [dict get $record charge] wake counted_charge
        set total [expr {$wake + $counted_charge * double($full_cycles) / $cycles}]
        dict set result idda_avg_ua [expr {1e6 * $total / (($overhead_cycles + $full_cycles) * $period)}]
    }
    return $result
}

# Change of the mean between a quiet record and a rippled one, plain and residue-corrected.
proc conversion::shift {quiet rippled} {
    set scale [expr {256.0 / [lindex [dict get $quiet count] 0]}]
    set a [figures $quiet]
    set b [figures $rippled]
    set plain [expr {abs([dict get $b count] - [dict get $a count]) * $scale}]
    set corrected [expr {abs(([dict get $b count] - [dict get $b residue_lsb] / $scale) \
                            - ([dict get $a count] - [dict get $a residue_lsb] / $scale)) * $scale}]
    return [list $plain $corrected]
}

proc conversion::show {name value} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}

proc conversion::main {arguments} {
    lassign $arguments mode path
    if {$path eq ""} {
        set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] samples.txt]
    }
    set records [read_samples $path]
    switch -- $mode {
        conversion {
            dict for {name value} [figures [dict get $records main]] {
                show $name $value
            }
        }
        ripple {
            foreach amplitude {100 200} {
                if {![dict exists $records ripple$amplitude]} { fail "no ripple$amplitude record" }
                lassign [shift [dict get $records quiet] [dict get $records ripple$amplitude]] plain corrected
                show shift_${amplitude}mv_lsb $plain
                show shift_${amplitude}mv_corr_lsb $corrected
            }
            show count_quiet [dict get [figures [dict get $records quiet]] count]
        }
        default {
            fail "usage: conversion.tcl conversion|ripple ?SAMPLES?"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {conversion::main $argv} message]} {
        puts stderr "conversion.tcl: $message"
        exit 1
    }
}
