# Reader of the sample files that the decks write, shared by every bench script.

namespace eval samples {}

# Each line is a keyword and its fields. shapes maps each keyword to the kinds of its fields, in
# order: number, or name for a bare word such as a record name (for example {cycle {name number}}).
# Returns the lines in file order, each as a list of keyword and fields, and fails on a missing or
# empty file, an unknown keyword, a wrong count of fields or a field of the wrong kind.
proc samples::read {path shapes} {
    if {![file readable $path]} {
        return -code error -errorcode {SAMPLES INPUT} "no sample file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set lines {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set keyword [lindex $words 0]
        if {![dict exists $shapes $keyword] || [llength $words] != [llength [dict get $shapes $keyword]] + 1} {
            return -code error -errorcode {SAMPLES INPUT} "line $line_number: cannot read '$line'"
        }
        foreach kind [dict get $shapes $keyword] word [lrange $words 1 end] {
            switch -- $kind {
                number {
                    if {![string is double -strict $word]} {
                        return -code error -errorcode {SAMPLES INPUT} "line $line_number: '$word' is not a number"
                    }
                }
                name {
                    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                        return -code error -errorcode {SAMPLES INPUT} "line $line_number: '$word' is not a name"
                    }
                }
                default {
                    return -code error -errorcode {SAMPLES SHAPE} "unknown field kind '$kind' for '$keyword'"
                }
            }
        }
        lappend lines $words
    }
    if {[llength $lines] == 0} {
        return -code error -errorcode {SAMPLES INPUT} "$path holds no sample"
    }
    return $lines
}
