package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches runs.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

set table "$runs::comment\n[join $runs::columns ,]\n"

# KNOWN ANSWERS
test rows-known {one row for each bench and point, with CPU minutes and the last value of each figure} -body {
    join [runs::rows ci abc1234 [list [case runs_macro]]] \n
} -result [join {
    {ci abc1234 hackle_therm conversion tt schematic 75.2 {count=107 error_lsb=1.25 idda_avg_ua=41.5 shift_100mv_lsb=0}}
    {ci abc1234 hackle_therm wakeup tt schematic 1.0 {t_release=2.000000e-06 vcm_end=1.002000e+00 settle_us=6 final_mv=88}}
} \n]

test view-layout {a spec figure without .schematic marks the run as on layout} -body {
    lindex [runs::rows ci abc1234 [list [case runs_layout]]] 0 5
} -result layout

test view-models {a models report names no figure .schematic, and its notes say that no layout was extracted} -body {
    lindex [runs::rows ci abc1234 [list [case runs_models]]] 0 5
} -result schematic

test folders-in-order {rows follow the folders in the order given} -body {
    set rows [runs::rows ci abc1234 [list [case runs_layout] [case runs_macro]]]
    lmap row $rows { list [lindex $row 3] [lindex $row 4] }
} -result {{conversion ff_hot} {conversion tt} {wakeup tt}}

test line-quoted {the figures are one quoted field} -body {
    runs::line {ci abc1234 hackle_therm conversion tt schematic 75.2 {a=1 b=2}}
} -result {ci,abc1234,hackle_therm,conversion,tt,schematic,75.2,"a=1 b=2"}

# REPLACING A RUN
test replace-run {rows of the named run are replaced and other runs are kept in place} -body {
    set text "${table}ci,old,hackle_therm,conversion,tt,schematic,1.0,\"a=1\"\nrecords-tt_3v0,old,hackle_therm,conversion,tt_vdd_3.0,schematic,40.0,\"a=2\"\n"
    runs::replace $text ci [list {ci new hackle_therm conversion tt schematic 2.0 a=3}]
} -result "${table}records-tt_3v0,old,hackle_therm,conversion,tt_vdd_3.0,schematic,40.0,\"a=2\"\nci,new,hackle_therm,conversion,tt,schematic,2.0,\"a=3\"\n"

test replace-other {the same in the other order keeps the ci row} -body {
    set text "${table}ci,old,hackle_therm,conversion,tt,schematic,1.0,\"a=1\"\nrecords-tt_3v0,old,hackle_therm,conversion,tt_vdd_3.0,schematic,40.0,\"a=2\"\n"
    runs::replace $text records-tt_3v0 [list {records-tt_3v0 new hackle_therm conversion tt_vdd_3.0 schematic 41.0 a=4}]
} -result "${table}ci,old,hackle_therm,conversion,tt,schematic,1.0,\"a=1\"\nrecords-tt_3v0,new,hackle_therm,conversion,tt_vdd_3.0,schematic,41.0,\"a=4\"\n"

test command-prints {the command with -file - prints the table with the new run's rows and the commit} -body {
    set output [exec tclsh [file join $here .. benches runs.tcl] -file - check [case runs_layout]]
    set lines [split [string trimright $output \n] \n]
    set added [lsearch -all -inline -glob $lines check,*]
    list [llength $added] [lrange $lines 0 1] \
        [regexp {^check,[0-9a-f]{4,}(-dirty)?,hackle_therm,conversion,ff_hot,layout,10\.0,"error_lsb=0\.5"$} [lindex $added 0]]
} -result [list 1 [list $runs::comment [join $runs::columns ,]] 1]

test commit-form {the commit is a short hash, marked when the tree has changes} -body {
    regexp {^[0-9a-f]{4,}(-dirty)?$} [runs::commit]
} -result 1

# MISSING AND GARBLED INPUT
test missing-report {a folder with no report.json fails} -body {
    runs::rows ci abc1234 [list [case runs_nowhere]]
} -returnCodes error -match glob -result {*runs_nowhere has no report.json (a signoff sim folder needs -config NAME)}

test garbled-report {a report.json that is not JSON fails} -body {
    runs::rows ci abc1234 [list [case runs_garbled]]
} -returnCodes error -match glob -result {*report.json is not JSON*}

test no-cpu {a command bench with no CPU time fails its row, and no row is returned} -body {
    runs::rows ci abc1234 [list [case runs_macro] [case runs_no_cpu]]
} -returnCodes error -match glob -result {no row was written, since 1 could not be made:
conversion tt: *runs_no_cpu/spec/conversion/tt holds no CPU time (no cpu.txt)}

test stopped-record {a record that stopped keeps where it stopped, with its CPU} -body {
    lrange [lindex [runs::rows ci abc1234 [list [case runs_stopped]]] 0] 6 7
} -result {3.8 stopped_ripple100_us=25.2}

test stopped-garbled-times {a record's CPU file that is not the shell's times output fails} -body {
    set stream [file tempfile path cpu.txt]
    puts $stream "3m47.86s"
    close $stream
    set status [catch {runs::records_seconds [list $path]} message]
    file delete $path
    list $status [string match {*cpu*.txt is not the shell's times output} $message]
} -result {1 1}

test deck-no-cpu {a deck bench, which measures no CPU time, gets '-'} -body {
    lindex [runs::rows ci abc1234 [list [case runs_deck_only]]] 0 6
} -result -

test sim-folder {a signoff sim folder takes its configuration from -config and its view from values.csv} -body {
    lindex [runs::rows records abc1234 [list [case runs_sim]] hackle_therm] 0
} -result {records abc1234 hackle_therm retime tt schematic - {swap_margin_ns=12.139 rst_margin_ns=3.702}}

test sim-no-config {a signoff sim folder without -config fails} -body {
    runs::rows records abc1234 [list [case runs_sim]]
} -returnCodes error -match glob -result {*runs_sim has no report.json (a signoff sim folder needs -config NAME)}

test sim-mixed-views {a signoff sim folder with two views fails} -body {
    runs::rows records abc1234 [list [case runs_sim_mixed]] hackle_therm
} -returnCodes error -match glob -result {*values.csv mixes the views schematic, extracted}

test bad-cpu {a record without its CPU seconds fails} -body {
    runs::rows ci abc1234 [list [case runs_bad_cpu]]
} -returnCodes error -match glob -result {*cpu.txt line 2: no CPU time in 'ripple100 - -'}

test errorcode {the failures carry their own errorcode} -body {
    catch {runs::rows ci abc1234 [list [case runs_garbled]]} - options
    dict get $options -errorcode
} -result {RUNS INPUT}

test garbled-table {a table without its header fails} -body {
    runs::replace "run,commit\n" ci {}
} -returnCodes error -match glob -result {*does not begin with its comment and header lines}

test command-exit {the command exits non-zero, names the problem and writes nothing} -body {
    set before [runs::slurp [file join $here .. doc runs.csv]]
    set status [catch {exec tclsh [file join $here .. benches runs.tcl] check [case runs_no_cpu]} output]
    list $status [string match {runs.tcl: no row was written*no cpu.txt*} $output] \
        [expr {[runs::slurp [file join $here .. doc runs.csv]] eq $before}]
} -result {1 1 1}

test given-commit {a given commit is checked against the history and shortened} -body {
    string equal [runs::given_commit [exec git -C [file join $here ..] rev-parse HEAD]] \
        [exec git -C [file join $here ..] rev-parse --short HEAD]
} -result 1

test given-commit-unknown {a commit that is not in the history fails} -body {
    runs::given_commit 0123456789abcdef0123456789abcdef01234567
} -returnCodes error -match glob -result {no commit 0123456789abcdef0123456789abcdef01234567 in the history}

test given-commit-garbled {a commit that is not a hash fails} -body {
    runs::given_commit HEAD
} -returnCodes error -match glob -result {'HEAD' is not a commit hash}

test usage {a run without folders fails} -body {
    runs::main ci
} -returnCodes error -match glob -result {usage: *}

cleanupTests
