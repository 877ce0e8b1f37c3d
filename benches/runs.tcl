package require json

namespace eval runs {
    variable here [file dirname [file normalize [info script]]]
    variable columns {run commit configuration bench corner view cpu_minutes figures}
    variable comment "# Written by benches/runs.tcl (make runs RUN=name DIRS=\"...\"): one row for each bench and point of a signoff run; cpu_minutes is measured by the conversion bench alone and is - for a deck bench."
}

proc runs::fail {message} {
    return -code error -errorcode {RUNS INPUT} $message
}

proc runs::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# REPORT
# signoff run writes report.json, and signoff names a figure measured on schematics
# spec.ROW.schematic, so a spec figure without that ending is its only sign that a layout was used.
# signoff sim writes no report.json: its folder is named with -config, and the netlist column of
# spec/values.csv gives the view.
proc runs::report {folder {configuration ""}} {
    set path [file join $folder report.json]
    if {![file readable $path]} {
        if {$configuration eq ""} {
            fail "$folder has no report.json (a signoff sim folder needs -config NAME)"
        }
        return [dict create configuration $configuration view [sim_view $folder]]
    }
    if {[catch {json::json2dict [slurp $path]} report]} {
        fail "$path is not JSON: $report"
    }
    if {[catch {dict size $report}] || ![dict exists $report name] || ![dict exists $report figures]
            || [catch {dict size [dict get $report figures]}]} {
        fail "$path has no name or no figures"
    }
    set configuration [dict get $report name]
    if {![regexp {^[\w.+-]+$} $configuration]} {
        fail "$path names its configuration '$configuration'"
    }
    set view schematic
    foreach figure [dict keys [dict get $report figures]] {
        if {[string match spec.* $figure] && ![string match *.schematic $figure]} {
            set view layout
        }
    }
    # A configuration of kind models names no figure .schematic, but its notes say so.
    if {[string first "simulated from the SPICE netlist, with no layout extracted" [slurp $path]] >= 0} {
        set view schematic
    }
    return [dict create configuration $configuration view $view]
}

proc runs::sim_view {folder} {
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        fail "$folder has neither report.json nor spec/values.csv"
    }
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not begin with its header line"
    }
    set views {}
    foreach line [lrange $lines 1 end] {
        set netlist [lindex [split $line ,] end]
        if {$netlist ni {schematic layout extracted}} {
            fail "$path names the netlist '$netlist'"
        }
        if {$netlist ni $views} { lappend views $netlist }
    }
    if {[llength $views] == 0} {
        return schematic
    }
    if {[llength $views] > 1} {
        fail "$path mixes the views [join $views {, }]"
    }
    return [expr {$views eq "schematic" ? "schematic" : "layout"}]
}

# FIGURES
# What a bench printed as "name = value", as signoff reads it: the last value of each name, in the
# order of first appearance, and nan where the value is not a number.
proc runs::figures {point} {
    set logs {}
    if {[file exists [file join $point command.log]]} {
        lappend logs [file join $point command.log]
    } elseif {[file exists [file join $point run.log]]} {
        lappend logs [file join $point run.log]
        if {[file exists [file join $point post.log]]} { lappend logs [file join $point post.log] }
    } else {
        fail "$point has no command.log or run.log"
    }
    set figures [dict create]
    foreach log $logs {
        foreach line [split [slurp $log] \n] {
            if {![regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} continue
            set name [string tolower $name]
            if {![string is double -strict $value] || [string is alpha $value]} { set value nan }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        set stops [stops $point]
        if {[llength $stops] == 0} {
            fail "$point printed no figure"
        }
        return [join $stops " "]
    }
    set pairs {}
    dict for {name value} $figures {
        lappend pairs $name=$value
    }
    return [join $pairs " "]
}

# STOPS
# A run that stopped prints no figure. Its row keeps where each ngspice process of the point
# stopped, as stopped_RECORD_us=TIME from ngspice's "Timestep too small; time = T" line.
proc runs::stops {point} {
    set stops {}
    foreach log [lsort [concat [glob -nocomplain -directory $point run.log] \
            [glob -nocomplain -directory $point */run.log]]] {
        set text [slurp $log]
        if {[regexp {Timestep too small; time = ([0-9.eE+-]+)} $text -> time]
                && [string is double -strict $time]} {
            set record [file tail [file dirname $log]]
            if {[file dirname $log] eq $point} { set record run }
            lappend stops [format "stopped_%s_us=%.4g" $record [expr {$time * 1e6}]]
        }
    }
    return $stops
}

# CPU TIME
# signoff keeps no CPU time of a bench. A bench script that runs its own ngspice processes writes
# cpu.txt in its folder, a line for each process: name, user and system seconds, and one folder for
# each process with its run.sp. Such a bench must have its CPU time. Any other bench has none, and
# its row says '-'.
proc runs::cpu_minutes {point} {
    set path [file join $point cpu.txt]
    if {![file exists $path]} {
        if {[llength [glob -nocomplain -directory $point */run.sp]] == 0} {
            return -
        }
        set records [lsort [glob -nocomplain -directory $point */cpu.txt]]
        if {[llength $records] == 0} {
            fail "$point holds no CPU time (no cpu.txt)"
        }
        return [format %.1f [expr {[records_seconds $records] / 60.0}]]
    }
    set seconds 0.0
    set count 0
    set line_number 0
    foreach line [split [slurp $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s+(\S+)\s+(\S+)\s*$} $line -> name user system]
                || ![string is double -strict $user] || ![string is double -strict $system]
                || [string is alpha $user] || [string is alpha $system] || $user < 0 || $system < 0} {
            fail "$path line $line_number: no CPU time in '$line'"
        }
        set seconds [expr {$seconds + $user + $system}]
        incr count
    }
    if {$count == 0} {
        fail "$path holds no CPU time"
    }
    return [format %.1f [expr {$seconds / 60.0}]]
}

# A bench script that stopped before it summed its processes leaves the shell's times output of
# each: its own line, then its children's (1m2.50s 0m0.30s). The children's user and system count.
proc runs::records_seconds {paths} {
    set seconds 0.0
    foreach path $paths {
        set lines [lsearch -all -inline -not -exact [split [slurp $path] \n] ""]
        if {[llength $lines] != 2 || ![regexp {^\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*$} [lindex $lines 1] \
                -> user_minutes user system_minutes system]} {
            fail "$path is not the shell's times output"
        }
        set seconds [expr {$seconds + 60 * $user_minutes + $user + 60 * $system_minutes + $system}]
    }
    return $seconds
}

# ROWS
# One row for each bench and point that signoff ran (spec/BENCH/POINT in the run folder), all
# checked before any is returned.
proc runs::rows {run commit folders {configuration ""}} {
    set rows {}
    set problems {}
    foreach folder $folders {
        set report [report $folder $configuration]
        set points [lsort [glob -nocomplain -type d -directory [file join $folder spec] */*]]
        if {[llength $points] == 0} {
            fail "$folder holds no bench run (no spec/BENCH/POINT folder)"
        }
        foreach point $points {
            set bench [file tail [file dirname $point]]
            set corner [file tail $point]
            if {[catch {
                lappend rows [list $run $commit [dict get $report configuration] $bench $corner \
                    [dict get $report view] [cpu_minutes $point] [figures $point]]
            } message]} {
                lappend problems "$bench $corner: $message"
            }
        }
    }
    if {[llength $problems]} {
        fail "no row was written, since [llength $problems] could not be made:\n[join $problems \n]"
    }
    return $rows
}

# TABLE
proc runs::line {row} {
    set fields [lrange $row 0 end-1]
    foreach field $fields {
        if {$field eq "" || [regexp {[,"\n]} $field]} {
            fail "the field '$field' can't stand unquoted in doc/runs.csv"
        }
    }
    return "[join $fields ,],\"[string map {\" \"\"} [lindex $row end]]\""
}

# The table with the rows of run replaced by rows, and every other line kept as it was.
proc runs::replace {text run rows} {
    variable columns
    variable comment
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne $comment || [lindex $lines 1] ne [join $columns ,]} {
        fail "doc/runs.csv does not begin with its comment and header lines"
    }
    set kept [lrange $lines 0 1]
    foreach line [lrange $lines 2 end] {
        if {![regexp {^([^,]+),} $line -> name]} {
            fail "doc/runs.csv holds a line that is not a row: '$line'"
        }
        if {$name ne $run} { lappend kept $line }
    }
    foreach row $rows {
        lappend kept [line $row]
    }
    return "[join $kept \n]\n"
}

proc runs::commit {} {
    variable here
    set root [file dirname $here]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        fail "no commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
        fail "no status of the tree: $changes"
    }
    if {$changes ne ""} { append commit -dirty }
    return $commit
}

# The commit at which the runs were made, when the tree has moved on since: it must be one of the
# history's commits.
proc runs::given_commit {hash} {
    variable here
    if {![regexp {^[0-9a-f]{7,40}$} $hash]} {
        fail "'$hash' is not a commit hash"
    }
    if {[catch {exec git -C [file dirname $here] rev-parse --short --verify --end-of-options $hash^{commit}} short]} {
        fail "no commit $hash in the history"
    }
    return $short
}

# COMMAND
# -file - prints the table in place of writing it.
proc runs::main {arguments} {
    variable here
    set path [file join [file dirname $here] doc runs.csv]
    set configuration ""
    set commit ""
    set usage "usage: runs.tcl ?-file CSV? ?-config NAME? ?-commit HASH? RUN FOLDER..."
    while {[lindex $arguments 0] in {-file -config -commit}} {
        set arguments [lassign $arguments option value]
        if {$value eq ""} { fail $usage }
        switch -- $option {
            -file { set path $value }
            -config { set configuration $value }
            -commit { set commit [given_commit $value] }
        }
    }
    set folders [lassign $arguments run]
    if {$run eq "" || [llength $folders] == 0} {
        fail $usage
    }
    if {$commit eq ""} { set commit [commit] }
    if {![regexp {^[\w.+-]+$} $run]} {
        fail "a run is named by letters, digits and _ . + -, not '$run'"
    }
    set table [file join [file dirname $here] doc runs.csv]
    set text [replace [slurp [expr {$path eq "-" ? $table : $path}]] $run [rows $run $commit $folders $configuration]]
    if {$path eq "-"} {
        puts -nonewline $text
        return
    }
    set channel [open $path.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.partial $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {runs::main $argv} message]} {
        puts stderr "runs.tcl: $message"
        exit 1
    }
}
