package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches budget.tcl]
source $script

proc case {args} {
    file join $::here cases {*}$args
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) < $tolerance}
}

proc ideal_table {{cores {tt ss_cold ff_hot}}} {
    set core_points {}
    foreach corner $cores {
        lappend core_points {*}[budget::read_runs [case budget_ideal core_$corner] core_alone]
    }
    budget::gather [budget::read_runs [case budget_ideal frontend] frontend] $core_points
}

proc ideal_errors {degree {cores {tt ss_cold ff_hot}}} {
    set sampler [budget::read_sampler [case budget_sampler.sp]]
    set table [budget::means [ideal_table $cores] $sampler]
    budget::errors $table [budget::fit $table $degree]
}

proc rounded {errors corner key} {
    lmap temperature {-40 125} {
        budget::decimal [dict get $errors $corner $temperature $key] %.4f
    }
}

# SAMPLER
test sampler-unit {Cu of a 5 um square cap_cmim is 37.5 fF of area and 0.8 fF of perimeter} -body {
    near [dict get [budget::read_sampler [case budget_sampler.sp]] unit_ff] 38.3 1e-9
} -result 1

test sampler-alpha {six units on the dVBE plate, one in SI units, against one on the VBE plate} -body {
    near [dict get [budget::read_sampler [case budget_sampler.sp]] alpha] 6.0 1e-9
} -result 1

test sampler-project {the macro's sampler has alpha 6 and Cu within 0.1 fF of 40 fF} -body {
    set sampler [budget::read_sampler [file join $here .. spice sampler.sp]]
    list [near [dict get $sampler alpha] 6.0 1e-9] [near [dict get $sampler unit_ff] 40.0 0.1]
} -result {1 1}

# KNOWN ANSWERS
# VBE + 6 dVBE is 1200 mV and dVBE 0.3 mV/K, so the tt mean is 0.0015 per kelvin and both
# mappings are exact. ss_cold has VBE 12 mV higher, which scales its reading by 1200/1212.
test means {the tt means at -40 and 125 C, and the charge of a full-scale step} -body {
    set table [budget::means [ideal_table] [budget::read_sampler [case budget_sampler.sp]]]
    list [format %.6f [dict get $table tt -40 frontend]] [format %.6f [dict get $table tt 125 frontend]] \
        [format %.4f [dict get $table tt 25 full_scale]]
} -result {0.349725 0.597225 45.9600}

test charge-sign {a positive q lowers the mean by q over the full-scale charge} -body {
    set table [budget::means [ideal_table] [budget::read_sampler [case budget_sampler.sp]]]
    near [expr {[dict get $table tt 25 frontend] - [dict get $table tt 25 mean]}] [expr {0.1 / 45.96}] 1e-12
} -result 1

test linear-fit {the line through the tt end points has 666.667 C a unit of mean} -body {
    set table [budget::means [ideal_table] [budget::read_sampler [case budget_sampler.sp]]]
    set line [budget::fit $table 1]
    list [llength $line] [format %.3f [lindex $line 1]]
} -result {2 666.667}

test ideal-tt {both mappings leave no error at tt} -body {
    list [rounded [ideal_errors 1] tt total] [rounded [ideal_errors 2] tt total]
} -result {{0.0000 0.0000} {0.0000 0.0000}}

test ideal-supply-scale {VBE 12 mV high at ss_cold leaves (T - 25)/101 after the trim} -body {
    set errors [ideal_errors 1]
    list [rounded $errors ss_cold frontend] [rounded $errors ss_cold charge] [rounded $errors ss_cold total]
} -result {{0.6436 -0.9901} {0.0000 0.0000} {0.6436 -0.9901}}

test ideal-charge {0.06894 fC more q at 125 C, 0.0015 of the full scale, reads 1 C low} -body {
    set errors [ideal_errors 2]
    list [rounded $errors ff_hot frontend] [rounded $errors ff_hot charge] [rounded $errors ff_hot total]
} -result {{0.0000 0.0000} {0.0000 -1.0000} {0.0000 -1.0000}}

# The tt means 0.35, 0.45 and 0.6 at -40, 25 and 125 C: the line gives 26 C at 25 C, so -1 C at
# both ends after the trim, and the quadratic is exact with 200/3 C on the squared mean.
test curved-linear {the line leaves -1 C at both ends} -body {
    set table [budget::means [budget::gather [budget::read_runs [case budget_curved frontend] frontend] \
        [budget::read_runs [case budget_curved core_tt] core_alone]] [budget::read_sampler [case budget_sampler.sp]]]
    rounded [budget::errors $table [budget::fit $table 1]] tt total
} -result {-1.0000 -1.0000}

test curved-quadratic {the quadratic through the three points} -body {
    set table [budget::means [budget::gather [budget::read_runs [case budget_curved frontend] frontend] \
        [budget::read_runs [case budget_curved core_tt] core_alone]] [budget::read_sampler [case budget_sampler.sp]]]
    set quadratic [budget::fit $table 2]
    list [format %.4f [lindex $quadratic 2]] [format %.4f [budget::reading $quadratic 0.45]] \
        [format %.4f [budget::reading $quadratic 0.6]] [rounded [budget::errors $table $quadratic] tt total]
} -result {66.6667 25.0000 125.0000 {0.0000 0.0000}}

# With 0.06894 fC at 125 C only, the tt mean there is 0.595725: the line's slope is 165/0.246 C,
# and it reads 25.3963 C at 25 C. Fitted on the front end alone, it would leave 0 and -1 C.
test fit-with-charge {the mappings are fitted on the mean with q} -body {
    set table [budget::means [dict create tt [dict create \
        -40 {vbe 780.33 dvbe 69.945 charge 0} 25 {vbe 663.33 dvbe 89.445 charge 0} \
        125 {vbe 483.33 dvbe 119.445 charge 0.06894}]] [budget::read_sampler [case budget_sampler.sp]]]
    set errors [budget::errors $table [budget::fit $table 1]]
    list [rounded $errors tt total] [rounded $errors tt frontend] \
        [rounded [budget::errors $table [budget::fit $table 2]] tt total]
} -result {{-0.3963 -0.3963} {-0.3963 0.6098} {0.0000 0.0000}}

# WORST
test worst-corner-order {-1 C at ff_hot beats -0.9901 C at ss_cold whichever core run comes first} -body {
    lmap cores {{tt ss_cold ff_hot} {ff_hot ss_cold tt}} {
        lassign [budget::worst [ideal_errors 1 $cores]] corner temperature total
        list $corner $temperature [format %.4f $total]
    }
} -result {{ff_hot 125 -1.0000} {ff_hot 125 -1.0000}}

test worst-end-cold {a larger error at -40 C than at 125 C, in both orders} -body {
    list [budget::worst {a {-40 {total 2.0} 125 {total -1.5}}}] [budget::worst {a {125 {total -1.5} -40 {total 2.0}}}]
} -result {{a -40 2.0} {a -40 2.0}}

test worst-end-hot {a negative error larger in size wins, in both orders} -body {
    list [budget::worst {a {-40 {total 1.0} 125 {total -2.0}} b {-40 {total 0.5} 125 {total 1.5}}}] \
        [budget::worst {b {-40 {total 0.5} 125 {total 1.5}} a {-40 {total 1.0} 125 {total -2.0}}}]
} -result {{a 125 -2.0} {a 125 -2.0}}

test worst-empty {no error to judge fails} -body {
    budget::worst {}
} -returnCodes error -result {no error to judge}

# DOCUMENT
test document {the command writes the note, naming the runs and the worst totals} -body {
    set output [file tempfile path budget.rst]
    close $output
    exec tclsh $script -out $path -sampler [case budget_sampler.sp] [case budget_ideal frontend] \
        [case budget_ideal core_tt] [case budget_ideal core_ss_cold] [case budget_ideal core_ff_hot]
    set stream [open $path]
    set text [read $stream]
    close $stream
    file delete $path
    set words [regsub -all {\s+} $text " "]
    list [string match "Temperature error budget\n*" $text] \
        [string match "*``benches/budget.tcl``*runs frontend, core_tt, core_ss_cold and core_ff_hot in the record of runs*" $words] \
        [string match "*The worst total with the linear mapping is -1.00 C, at ff_hot and 125 C,*within*" $words] \
        [string match "*1 C of reading is 0.069 fC a cycle*" $words]
} -result {1 1 1 1}

test commit-given {a commit given with -commit is named in the note, and one not in the history fails} -body {
    set output [file tempfile path budget.rst]
    close $output
    set head [exec git -C [file dirname $script] rev-parse --short=12 HEAD]
    exec tclsh $script -out $path -sampler [case budget_sampler.sp] -commit $head \
        -frontend-only [case budget_ideal frontend]
    set stream [open $path]
    set text [read $stream]
    close $stream
    set status [catch {exec tclsh $script -out $path -sampler [case budget_sampler.sp] \
        -commit 0123456789abcdef -frontend-only [case budget_ideal frontend]} message]
    file delete $path
    list [string match "*at commit $head.*" [regsub -all {\s+} $text " "]] $status \
        [string match "*no commit '0123456789abcdef' in the history*" $message]
} -result {1 1 1}

test frontend-only {without core_alone runs the mapping and totals are the front end's} -body {
    set sampler [budget::read_sampler [case budget_sampler.sp]]
    set table [budget::means [budget::gather [budget::read_runs [case budget_ideal frontend] frontend] {}] $sampler]
    set errors [budget::errors $table [budget::fit $table 1]]
    list [dict keys $table] [rounded $errors ss_cold total] [rounded $errors ff_hot total] [rounded $errors ff_hot charge]
} -result {{tt ff_hot ss_cold} {0.6436 -0.9901} {0.0000 0.0000} {0.0000 0.0000}}

test frontend-only-document {the note says that the charge error is left out, and shows no q} -body {
    set output [file tempfile path budget.rst]
    close $output
    exec tclsh $script -out $path -sampler [case budget_sampler.sp] -frontend-only [case budget_ideal frontend]
    set stream [open $path]
    set text [read $stream]
    close $stream
    file delete $path
    set words [regsub -all {\s+} $text " "]
    list [string match "*from the run frontend in the record of runs*" $words] \
        [string match "*No core_alone run was given, so the charge error is left out*" $words] \
        [regexp -- {\+0\.100} $text] [string match "*-0.99 C, at ss_cold and 125 C*" $words]
} -result {1 1 0 1}

test frontend-only-with-core {-frontend-only with a core_alone folder fails with the usage} -body {
    set status [catch {exec tclsh $script -frontend-only [case budget_ideal frontend] [case budget_ideal core_tt]} output]
    list $status [string match {budget.tcl: usage: *} $output]
} -result {1 1}

# BAD INPUT
test missing-folder {a missing run folder fails} -body {
    budget::read_runs [case none] frontend
} -returnCodes error -match glob -result {no run folder *none}

test no-runs {a folder without the bench's runs fails} -body {
    budget::read_runs [case budget_garbled] core_alone
} -returnCodes error -match glob -result {*budget_garbled holds no run of the core_alone bench}

test garbled {a number with a comma fails} -body {
    budget::figure [lindex [budget::read_runs [case budget_garbled] frontend] 0] dvbe_mv
} -returnCodes error -match glob -result {*run.log line 1: '89,445' is not a number}

test not-finite {nan fails} -body {
    budget::figure [lindex [budget::read_runs [case budget_garbled] frontend] 0] vbe_mv
} -returnCodes error -match glob -result {*run.log line 2: 'nan' is not a number}

test twice {a figure printed twice fails} -body {
    budget::figure [lindex [budget::read_runs [case budget_garbled] frontend] 0] current_ratio_ppm
} -returnCodes error -match glob -result {*run.log prints current_ratio_ppm 2 times}

test missing-figure {a figure that the log does not print fails} -body {
    budget::figure [lindex [budget::read_runs [case budget_garbled] frontend] 0] charge_error_cold_fc
} -returnCodes error -match glob -result {*run.log prints no charge_error_cold_fc}

test stopped {a log with an ngspice error fails, though it prints the figures} -body {
    budget::read_runs [case budget_stopped] core_alone
} -returnCodes error -errorCode {BUDGET INPUT} -match glob -result {*run.log line 2: ngspice stopped a step of the run: Error: measure*}

test headless {a deck without signoff's run line fails} -body {
    budget::read_runs [case budget_headless] frontend
} -returnCodes error -match glob -result {*run.sp does not begin with signoff's run line}

test wrong-temperature {a folder named for 25 C holding a run at -40 C fails} -body {
    budget::read_runs [case budget_wrong_temperature] frontend
} -returnCodes error -match glob -result {*tt_temp_25.0 holds a run at -40.0 C}

test missing-corner {a corner with front-end runs and no core_alone run fails} -body {
    ideal_table {tt ss_cold}
} -returnCodes error -result {no core_alone run at ff_hot}

test missing-tt {no core_alone run at tt fails} -body {
    ideal_table {ss_cold ff_hot}
} -returnCodes error -result {no core_alone run at tt, where the mapping is fitted}

test missing-temperature {a corner without its 125 C front-end run fails} -body {
    set points [budget::read_runs [case budget_ideal frontend] frontend]
    set points [lmap point $points {
        if {[dict get $point corner] eq "tt" && [dict get $point temperature] == 125} continue
        set point
    }]
    set core_points [lmap corner {tt ss_cold ff_hot} {
        lindex [budget::read_runs [case budget_ideal core_$corner] core_alone] 0
    }]
    budget::gather $points $core_points
} -returnCodes error -result {no front-end run at tt, 125 C}

test sampler-missing-plate {a sampler without the dVBE plate fails} -body {
    budget::read_sampler [case budget_sampler_no_dvbe.sp]
} -returnCodes error -match glob -result {*budget_sampler_no_dvbe.sp has no cap_cmim from vx to bdvbe}

test sampler-missing {a missing sampler netlist fails} -body {
    budget::read_sampler [case none.sp]
} -returnCodes error -match glob -result {no sampler netlist *none.sp}

test command-exit {the command exits non-zero and names the missing folder} -body {
    set status [catch {exec tclsh $script [case none] [case budget_ideal core_tt]} output]
    list $status [string match {budget.tcl: no run folder *none*} $output]
} -result {1 1}

test command-usage {one folder alone fails with the usage} -body {
    set status [catch {exec tclsh $script [case budget_ideal frontend]} output]
    list $status [string match {budget.tcl: usage: *} $output]
} -result {1 1}

cleanupTests
