source [file join [file dirname [info script]] samples.tcl]

namespace eval conversion {
    variable alpha 6.0          ;# dVBE caps over the VBE cap
    variable gain 0.5           ;# Cu over C_I
    variable full_cycles 4096   ;# a full conversion
    variable overhead_cycles 21 ;# wake-up and reset
    variable period 1e-6

    # Sample lines, each tagged with its record: front-end nodes at the end of phi1 and the
    # mid-cycle bit (cycle 0 is reset), vo and vcm after the last transfer, the counted cycles and
    # the control's count, the VDDA charge of wake-up and of the counted cycles, and VDDA's
    # highest and lowest value over ten counted cycles.
    variable shapes {
        cycle  {name number number number number number}
        final  {name number number}
        count  {name number number}
        charge {name number number}
        supply {name number number}
    }

    # Ripple of each record, V peak to peak
    variable amplitudes {main 0 quiet 0 ripple100 0.1 ripple200 0.2}
}

proc conversion::fail {message} {
    return -code error -errorcode {CONVERSION INPUT} $message
}

# READ
proc conversion::read_samples {path} {
    variable shapes
    set records [dict create]
    foreach line [samples::read $path $shapes] {
        set values [lassign $line kind record]
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                fail "record $record: $kind holds '$value'"
            }
        }
        if {$kind eq "cycle"} {
            set cycles {}
            if {[dict exists $records $record cycles]} { set cycles [dict get $records $record cycles] }
            dict set records $record cycles [lappend cycles $values]
            continue
        }
        if {[dict exists $records $record $kind]} {
            fail "record $record has two $kind lines"
        }
        dict set records $record $kind $values
    }
    return $records
}

# Every part of a record, and one cycle line for each of cycles 0 to N.
proc conversion::complete {name record} {
    foreach part {cycles final count} {
        if {![dict exists $record $part]} { fail "record $name has no $part line" }
    }
    lassign [dict get $record count] cycles
    if {![string is integer -strict $cycles] || $cycles < 2} {
        fail "record $name counts '$cycles' cycles"
    }
    set seen [dict create]
    foreach sample [dict get $record cycles] {
        set cycle [lindex $sample 0]
        if {![string is integer -strict $cycle] || $cycle < 0 || $cycle > $cycles} {
            fail "record $name: no cycle $cycle in a record of $cycles"
        }
        if {[dict exists $seen $cycle]} { fail "record $name samples cycle $cycle twice" }
        dict set seen $cycle 1
    }
    if {[dict size $seen] != $cycles + 1} {
        fail "record $name samples [dict size $seen] of its [expr {$cycles + 1}] cycles"
    }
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
        if {$swap ni {0 1} || $bs ni {0 1}} { fail "cycle $cycle: swap and bs are 0 or 1" }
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

# A record must carry the ripple that its name states: within 10% and 10 mV peak to peak.
proc conversion::check_supply {name record} {
    variable amplitudes
    if {![dict exists $amplitudes $name]} { fail "no ripple is known for record $name" }
    if {![dict exists $record supply]} { fail "record $name has no supply line" }
    lassign [dict get $record supply] high low
    set swing [expr {$high - $low}]
    set amplitude [dict get $amplitudes $name]
    if {abs($swing - $amplitude) > 0.01 + 0.1 * $amplitude} {
        fail [format "record %s: VDDA swings %.4g V pp, not %g V" $name $swing $amplitude]
    }
}

# Change of the mean between a quiet record and a rippled one, plain and residue-corrected.
proc conversion::shift {quiet rippled} {
    set scale [expr {256.0 / [lindex [dict get $quiet count] 0]}]
    if {[lindex [dict get $rippled count] 0] != [lindex [dict get $quiet count] 0]} {
        fail "the quiet and the rippled record count different cycles"
    }
    set a [figures $quiet]
    set b [figures $rippled]
    set plain [expr {abs([dict get $b count] - [dict get $a count]) * $scale}]
    set corrected [expr {abs(([dict get $b count] - [dict get $b residue_lsb] / $scale) \
                            - ([dict get $a count] - [dict get $a residue_lsb] / $scale)) * $scale}]
    return [list $plain $corrected]
}

# The quiet record's figures, then the shift of each rippled one. Nothing is returned unless
# every record named is complete.
proc conversion::report {records names} {
    if {[lindex $names 0] ni {main quiet}} {
        fail "the first record must be the quiet one, not '[lindex $names 0]'"
    }
    foreach name $names {
        if {![dict exists $records $name]} { fail "no record $name" }
        set record [dict get $records $name]
        complete $name $record
        check_supply $name $record
    }

    set quiet [dict get $records [lindex $names 0]]
    set figures [figures $quiet]
    foreach name [lrange $names 1 end] {
        if {![regexp {^ripple(\d+)$} $name -> millivolts]} { fail "'$name' is no ripple record" }
        lassign [shift $quiet [dict get $records $name]] plain corrected
        dict set figures shift_${millivolts}mv_lsb $plain
        dict set figures shift_${millivolts}mv_corr_lsb $corrected
        dict set figures count_$name [lindex [dict get $records $name count] 1]
    }
    return $figures
}

proc conversion::show {figures} {
    dict for {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# RECORDS SIDE BY SIDE
proc conversion::slurp {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# The deck with its .include files in place, as signoff reads a deck.
proc conversion::inline {path root} {
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] [slurp $path]] \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> name]} {
            set near [file join [file dirname $path] $name]
            lappend lines [inline [expr {[file exists $near] ? $near : [file join $root $name]}] $root]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Icarus is handed a short relative path, because ngspice lowers the case of the one in sim_args.
proc conversion::deck {root name} {
    variable amplitudes
    set text [inline [file join $root benches conversion.sp] $root]
    set text [regsub {sim_args=\["[^"]*hackle_ctrl.vvp"\]} $text {sim_args=["./hackle_ctrl.vvp"]}]
    set body [join [lrange [split $text \n] 1 end] \n]
    if {![regsub {(?n)^set record = main$} $body "set record = $name" body]} {
        fail "the conversion deck has no record name to set"
    }
    if {![regsub {(?n)^\.param ripple_pp=0 } $body ".param ripple_pp=[dict get $amplitudes $name] " body]} {
        fail "the conversion deck has no ripple parameter to set"
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    return "hackle-therm conversion record $name\n.include $header\n.include $netlist\n$body\n"
}

proc conversion::finished {name channel} {
    variable status
    ::read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        dict set status $name [catch {close $channel}]
    }
}

# Each record is one single-thread ngspice process in a folder of its own. The shell around it
# writes the process's CPU seconds (user and system) to cpu.txt, and stops it on a TERM. A rippled
# record costs about 40% more CPU than the quiet one and is the longest process of a CI run, so the
# quiet record runs at nice 5: on a full machine the rippled one keeps its core and the quiet one
# takes what is left (a lower priority changes no figure).
proc conversion::run {names} {
    variable amplitudes
    variable status
    if {[llength $names] == 0} { fail "no record is named" }
    foreach name $names {
        if {![dict exists $amplitudes $name]} { fail "no ripple is known for record $name" }
    }
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "SIGNOFF_DIR is not set: run the bench through signoff" }
    set root [pwd]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    set control [file join $root build hackle_ctrl.vvp]
    if {![file exists $control]} { fail "no $control: make build/hackle_ctrl.vvp" }

    set status [dict create]
    set shells [dict create]
    foreach name $names {
        set place [file join $folder $name]
        file delete -force $place
        file mkdir $place
        set channel [open [file join $place run.sp] w]
        puts $channel [deck $root $name]
        close $channel
        file link -symbolic [file join $place hackle_ctrl.vvp] $control
        set nice [expr {[dict get $amplitudes $name] == 0 ? 5 : 0}]
        set script "trap 'kill \$child 2>/dev/null' TERM; nice -n $nice ngspice -b run.sp > run.log 2>&1 & child=\$!; wait \$child; code=\$?; times > cpu.txt; exit \$code"
        set pipe [open |[list sh -c "cd [list $place] && { $script; }"] r]
        dict set shells $name [pid $pipe]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list conversion::finished $name $pipe]
    }

    # A record that stops ends the others, since the run has failed.
    set problem ""
    while {[dict size $status] < [llength $names]} {
        vwait ::conversion::status
        dict for {name code} $status {
            if {$problem eq ""} { set problem [stopped $folder $name $code] }
        }
        if {$problem ne ""} {
            dict for {name shell} $shells {
                if {![dict exists $status $name]} { catch {exec kill $shell} }
            }
        }
    }
    if {$problem ne ""} { fail $problem }

    set merged [open [file join $folder samples.txt] w]
    set cpu [open [file join $folder cpu.txt] w]
    foreach name $names {
        puts -nonewline $merged [slurp [file join $folder $name samples.txt]]
        puts $cpu "$name [cpu_seconds [file join $folder $name cpu.txt]]"
    }
    close $merged
    close $cpu
    return [file join $folder samples.txt]
}

# Why a finished record failed, or nothing.
proc conversion::stopped {folder name code} {
    set log [file join $folder $name run.log]
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    if {[regexp -line {^Error.*$} $text line] ||
        [regexp -nocase -line {^.*(timestep too small|simulation\(s\) aborted).*$} $text line]} {
        return "record $name: [string trim $line]"
    }
    if {$code} { return "ngspice ended with an error on record $name; see $name/run.log" }
    return ""
}

# The shell's times prints its own line, then its children's: 1m2.50s 0m0.30s
proc conversion::cpu_seconds {path} {
    if {![file exists $path] ||
        ![regexp {(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} [slurp $path] -> user_m user_s system_m system_s]} {
        return "- -"
    }
    return [format "%.1f %.1f" [expr {60 * $user_m + $user_s}] [expr {60 * $system_m + $system_s}]]
}

# COMMAND
proc conversion::main {arguments} {
    set names [lassign $arguments mode]
    switch -- $mode {
        conversion {
            set path [lindex $names 0]
            if {$path eq ""} {
                set path [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}] samples.txt]
            }
            show [report [read_samples $path] main]
        }
        records {
            show [report [read_samples [run $names]] $names]
        }
        merged {
            set names [lassign $names path]
            show [report [read_samples $path] $names]
        }
        default {
            fail "usage: conversion.tcl conversion ?SAMPLES? | records NAME... | merged SAMPLES NAME..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {conversion::main $argv} message]} {
        puts stderr "conversion.tcl: $message"
        exit 1
    }
}
