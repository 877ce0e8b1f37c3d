# Figures of the CBSC core, from the per-cycle samples that the core deck writes.
#
# One line a counted cycle:
#   cycle K BS VHIGH VLOW VO_START VX_START VO_HELD VX_HELD VX_END VCM_END TAIL_HELD TAIL_CROSS
# VO_START and VX_START are taken just after phi1 begins, VO_HELD, VX_HELD, VHIGH, VLOW and
# TAIL_HELD at the end of phi1, VX_END and VCM_END at the end of phi2, TAIL_CROSS at the final
# crossing. Voltages in V.

namespace eval core {
    variable unit 40e-15          ;# Cu
    variable integrating 80e-15   ;# C_I = 2 Cu
    variable alpha 6.0
}

proc core::fail {message} {
    return -code error -errorcode {CORE INPUT} $message
}

proc core::read_samples {path} {
    if {![file readable $path]} {
        fail "no sample file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set cycles {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] ne "cycle" || [llength $words] != 13} {
            fail "line $line_number: cannot read '$line'"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                fail "line $line_number: '$word' is not a number"
            }
        }
        lappend cycles [lrange $words 1 end]
    }
    if {[llength $cycles] < 2} {
        fail "$path has fewer than two cycles"
    }
    return [lsort -integer -index 0 $cycles]
}

proc core::worst {values} {
    set found 0.0
    foreach value $values {
        if {abs($value) > abs($found)} { set found $value }
    }
    return $found
}

# The state is vo - vx at the end of phi1, while vx is held. A cycle's transfer moves it by
# Cu/C_I times VBE on a one and by -alpha Cu/C_I times dVBE on a zero.
proc core::figures {cycles} {
    variable unit
    variable integrating
    variable alpha

    set errors {}
    set residues {}
    set held {}
    set tails {}
    set vcm 0.0
    foreach this [lrange $cycles 0 end-1] next [lrange $cycles 1 end] {
        lassign $this k bs high low vo_start vx_start vo_held vx_held vx_end vcm_end tail_held tail_cross
        set state [expr {$vo_held - $vx_held}]
        set next_state [expr {[lindex $next 6] - [lindex $next 7]}]
        set ideal [expr {$bs ? $unit / $integrating * $high : -$alpha * $unit / $integrating * ($high - $low)}]
        lappend errors [expr {$integrating * ($next_state - $state - $ideal)}]
    }
    foreach this $cycles {
        lassign $this k bs high low vo_start vx_start vo_held vx_held vx_end vcm_end tail_held tail_cross
        lappend residues [expr {$vx_end - $vcm_end}]
        lappend held [expr {$integrating * (($vo_held - $vx_held) - ($vo_start - $vx_start))}]
        lappend tails [expr {$tail_cross - $tail_held}]
        set vcm [expr {$vcm + $vcm_end}]
    }
    set mean 0.0
    foreach error $errors { set mean [expr {$mean + $error}] }
    set mean [expr {$mean / [llength $errors]}]

    return [dict create \
        charge_error_fc [expr {1e15 * $mean}] \
        charge_error_worst_fc [expr {1e15 * [worst $errors]}] \
        vx_residue_mv [expr {1e3 * [worst $residues]}] \
        vo_phi1_charge_fc [expr {1e15 * [worst $held]}] \
        zcd_tail_shift_mv [expr {1e3 * [worst $tails]}] \
        vcm_v [expr {$vcm / [llength $cycles]}]]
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
