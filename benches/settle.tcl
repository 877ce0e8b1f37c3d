source [file join [file dirname [info script]] samples.tcl]

namespace eval settle {}

proc settle::fail {message} {
    return -code error -errorcode {SETTLE INPUT} $message
}

# Lines: release T, tolerance V (the band around the last sample) and sample T V, once a cycle.
proc settle::read_samples {path} {
    set data [dict create samples {}]
    foreach line [samples::read $path {release number tolerance number sample {number number}}] {
        set values [lassign $line keyword]
        if {$keyword eq "sample"} {
            dict lappend data samples $values
            continue
        }
        if {[dict exists $data $keyword]} { fail "$path has two $keyword lines" }
        dict set data $keyword [lindex $values 0]
    }
    foreach key {release tolerance} {
        if {![dict exists $data $key]} { fail "$path has no $key line" }
    }
    if {[llength [dict get $data samples]] < 2} {
        fail "$path has fewer than two samples"
    }
    return $data
}

# From the release to the first sample after which every sample stays inside the band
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
