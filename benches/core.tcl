# Figures of the CBSC core, from the per-cycle samples that the core deck writes.
#
# One line a cycle:
#   cycle K SWAP BS VHIGH VLOW VO_START VX_START VO_HELD VX_HELD VX_END VCM_END TAIL_HELD TAIL_CROSS
# VO_START and VX_START are taken just after phi1 begins, SWAP, BS, VHIGH, VLOW, VO_HELD, VX_HELD
# and TAIL_HELD at the end of phi1, VX_END and VCM_END at the end of phi2, TAIL_CROSS at the final
# crossing. Voltages in V.

source [file join [file dirname [file normalize [info script]]] samples.tcl]

namespace eval core {
    variable unit 40e-15          ;# Cu
    variable integrating 80e-15   ;# C_I = 2 Cu
    variable alpha 6.0
}

proc core::fail {message} {
    return -code error -errorcode {CORE INPUT} $message
}

proc core::read_samples {path} {
    set lines [samples::read $path [dict create cycle [lrepeat 13 number]]]
    set cycles {}
    foreach line $lines {
        set fields [lrange $line 1 end]
        lassign $fields k swap bs
        if {$swap ni {0 1} || $bs ni {0 1}} {
            fail "cycle $k: swap and bs are 0 or 1"
        }
        lappend cycles $fields
    }
    set cycles [lsort -real -index 0 $cycles]
    foreach this [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        if {[lindex $next 0] != [lindex $this 0] + 1} {
            fail "cycle [lindex $this 0] is not followed by the next cycle"
        }
    }
    if {[llength $cycles] < 2} {
        fail "$path has fewer than two cycles"
    }
    return $cycles
}

proc core::worst {values} {
    set found 0.0
    foreach value $values {
        if {abs($value) > abs($found)} { set found $value }
    }
    return $found
}

proc core::mean {values} {
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# CHARGE ERROR
# The state is vo - vx at the end of phi1, while vx is held. A cycle's transfer moves it by
# Cu/C_I times VBE on a one and by -alpha Cu/C_I times dVBE on a zero. Each transfer belongs to
# the swap state of its own cycle, and the chopped error is the mean of the two states' means.
proc core::figures {cycles} {
    variable unit
    variable integrating
    variable alpha

    set errors {}
    set by_state {0 {} 1 {}}
    foreach this [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        lassign $this k swap bs high low vo_start vx_start vo_held vx_held
        set state [expr {$vo_held - $vx_held}]
        set next_state [expr {[lindex $next 7] - [lindex $next 8]}]
        set ideal [expr {$bs ? $unit / $integrating * $high : -$alpha * $unit / $integrating * ($high - $low)}]
        set error [expr {$integrating * ($next_state - $state - $ideal)}]
        lappend errors $error
        dict lappend by_state $swap $error
    }
    foreach swap {0 1} name {low high} {
        if {[llength [dict get $by_state $swap]] == 0} {
            fail "no transfer with swap $name"
        }
    }
    set low_mean [mean [dict get $by_state 0]]
    set high_mean [mean [dict get $by_state 1]]

    set residues {}
    set held {}
    set tails {}
    set vcm {}
    foreach this $cycles {
        lassign $this k swap bs high low vo_start vx_start vo_held vx_held vx_end vcm_end tail_held tail_cross
        lappend residues [expr {$vx_end - $vcm_end}]
        lappend held [expr {$integrating * (($vo_held - $vx_held) - ($vo_start - $vx_start))}]
        lappend tails [expr {$tail_cross - $tail_held}]
        lappend vcm $vcm_end
    }

    return [dict create \
        charge_error_fc [expr {1e15 * ($low_mean + $high_mean) / 2}] \
        charge_error_swap_low_fc [expr {1e15 * $low_mean}] \
        charge_error_swap_high_fc [expr {1e15 * $high_mean}] \
        charge_error_worst_fc [expr {1e15 * [worst $errors]}] \
        transfers_swap_low [llength [dict get $by_state 0]] \
        transfers_swap_high [llength [dict get $by_state 1]] \
        vx_residue_mv [expr {1e3 * [worst $residues]}] \
        vo_phi1_charge_fc [expr {1e15 * [worst $held]}] \
        zcd_tail_shift_mv [expr {1e3 * [worst $tails]}] \
        vcm_v [mean $vcm]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set path [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] core.txt]
    }
    if {[catch {
        dict for {name value} [core::figures [core::read_samples $path]] {
            puts [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr "core.tcl: $message"
        exit 1
    }
}
