# Settling time of a sampled node voltage after a release, from the samples that a deck writes.
#
# Sample file, one record per line:
#   release T          time of the release (s)
#   sample T V         the node sampled once a cycle (s, V)
#   tolerance V        band around the final value (V)
# The final value is the last sample. The settling time runs from the release to the first
# sample after which every sample stays inside the band.

namespace eval settle {}

proc settle::fail {message} {
    return -code error -errorcode {SETTLE INPUT} $message
}

proc settle::read_samples {path} {
    if {![file readable $path]} {
        fail "no sample file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set data [dict create samples {}]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                fail "line $line_number: '$word' is not a number"
            }
        }
        switch -- [lindex $words 0]/[llength $words] {
            release/2   { dict set data release [lindex $words 1] }
            tolerance/2 { dict set data tolerance [lindex $words 1] }
            sample/3    { dict lappend data samples [lrange $words 1 2] }
            default     { fail "line $line_number: cannot read '$line'" }
        }
    }
    foreach key {release tolerance} {
        if {![dict exists $data $key]} { fail "$path has no $key line" }
    }
    if {[llength [dict get $data samples]] < 2} {
        fail "$path has fewer than two samples"
    }
    return $data
}

proc settle::time {data} {
    set samples [lsort -real -index 0 [dict get $data samples]]
    set release [dict get $data release]
    set band [dict get $data tolerance]
    set final [lindex $samples end 1]
    if {[lindex $samples 0 0] < $release} {
        fail "a sample lies before the release"
    }

    # Walk back from the end to the last sample outside the band.
    set settled [lindex $samples end 0]
    for {set index [expr {[llength $samples] - 1}]} {$index >= 0} {incr index -1} {
        lassign [lindex $samples $index] when value
        if {abs($value - $final) > $band} break
        set settled $when
    }
    return [list [expr {$settled - $release}] $final]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set path [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] settle.txt]
    }
    if {[catch {
        lassign [settle::time [settle::read_samples $path]] seconds final
        puts [format "settle_us = %.4g" [expr {$seconds * 1e6}]]
        puts [format "final_mv = %.6g" [expr {$final * 1e3}]]
    } message]} {
        puts stderr "settle.tcl: $message"
        exit 1
    }
}
