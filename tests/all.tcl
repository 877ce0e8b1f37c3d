set here [file dirname [file normalize [info script]]]
# Another folder of test files may be named, to try this runner on broken files.
set folder [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : $here}]

set files [lsort [glob -nocomplain -directory $folder *.test]]
if {[llength $files] == 0} {
    puts "no test file in $folder"
    exit 1
}

# Each file in its own tclsh: a skip, a missing summary or an exit with an error fails the run.
set passed 0
set failed 0
set problems {}
foreach file $files {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output options]
    puts $output

    # SUMMARY LINE
    set summaries [regexp -all -inline -line {^\S+:\s+Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+\s*$} $output]
    if {[llength $summaries] != 1} {
        lappend problems "$name: [llength $summaries] summary lines, not one"
    } else {
        regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} [lindex $summaries 0] -> total pass skip fail
        incr passed $pass
        incr failed $fail
        if {$total == 0} { lappend problems "$name: no test ran" }
        if {$skip > 0} { lappend problems "$name: $skip skipped" }
        if {$fail > 0} { lappend problems "$name: $fail failed" }
    }

    # EXIT STATUS
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend problems "$name: tclsh exited with [lindex $code 2]"
        } elseif {[lindex $code 0] ne "NONE"} {
            lappend problems "$name: tclsh ended with $code"
        }
    }
}

puts "$passed passed, $failed failed"
foreach problem $problems {
    puts "FAILED $problem"
}
exit [expr {[llength $problems] > 0}]
