# Supply ripple bench: the conversion deck run quiet and with 100 mV and 200 mV pp of square
# ripple on VDDA, three single-thread ngspice processes side by side.

source [file join [file dirname [info script]] conversion.tcl]

namespace eval ripple {
    variable records {quiet 0 ripple100 0.1 ripple200 0.2}
}

proc ripple::fail {message} {
    return -code error $message
}

proc ripple::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a deck with its .include files in place, as signoff reads a deck.
proc ripple::inline {path root} {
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

# Icarus is handed a short relative path: ngspice lowers the case of the one in sim_args.
proc ripple::deck {root record amplitude} {
    set text [inline [file join $root benches conversion.sp] $root]
    set text [regsub {sim_args=\["[^"]*hackle_ctrl.vvp"\]} $text {sim_args=["./hackle_ctrl.vvp"]}]
    set lines [split $text \n]
    set title "hackle-therm ripple record $record"
    set body [join [lrange $lines 1 end] \n]
    if {![regsub {(?n)^set record = main$} $body "set record = $record" body]} {
        fail "the conversion deck has no record name to set"
    }
    if {![regsub {(?n)^\.control$} $body ".param ripple_pp=$amplitude\n.control" body]} {
        fail "the conversion deck has no .control section"
    }
    return "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n$body\n"
}

proc ripple::finished {name channel} {
    variable running
    read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        dict set running $name [catch {close $channel}]
    }
}

proc ripple::main {} {
    variable records
    variable running
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)

    set running [dict create]
    set pending [dict size $records]
    foreach {record amplitude} $records {
        set place [file join $folder $record]
        file mkdir $place
        set channel [open [file join $place run.sp] w]
        puts $channel [deck $root $record $amplitude]
        close $channel
        file delete [file join $place hackle_ctrl.vvp]
        file link -symbolic [file join $place hackle_ctrl.vvp] [file join $root build hackle_ctrl.vvp]
        set pipe [open "|sh -c {cd [list $place] && ngspice -b run.sp > run.log 2>&1}" r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list ripple::finished $record $pipe]
    }
    while {[dict size $running] < $pending} {
        vwait ripple::running
    }

    set merged [open [file join $folder samples.txt] w]
    foreach {record amplitude} $records {
        set log [slurp [file join $folder $record run.log]]
        if {[dict get $running $record]} {
            fail "ngspice exited with an error on record $record; see $record/run.log"
        }
        if {[regexp -line {^Error.*$} $log error]} {
            fail "record $record: $error"
        }
        puts -nonewline $merged [slurp [file join $folder $record samples.txt]]
    }
    close $merged
    conversion::main [list ripple [file join $folder samples.txt]]
}

if {[catch ripple::main message]} {
    puts stderr "ripple.tcl: $message"
    exit 1
}
