package require textutil::adjust

namespace eval budget {
    variable temperatures {-40 25 125}
    variable ends {-40 125}
    variable charge_figures {-40 charge_error_cold_fc 25 charge_error_room_fc 125 charge_error_hot_fc}
    variable area_density 1.5        ;# fF/um2, cap_cmim at cap_typ
    variable perimeter_density 0.04  ;# fF/um
    variable limit 3.0               ;# C after the one-point trim
}

proc budget::fail {message} {
    return -code error -errorcode {BUDGET INPUT} $message
}

proc budget::number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where: '$text' is not a number"
    }
    scan $text %g value
    return $value
}

proc budget::spice_number {text where} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        fail "$where: '$text' is not a number"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {[number $mantissa $where] * $scale}]
}

# RUN FOLDERS
# signoff sim --out DIR leaves DIR/spec/BENCH/POINT with the deck (run.sp, whose first line names
# the process, supply and temperature) and its log. POINT is the corner, and CORNER_temp_T under a
# temperature sweep.
proc budget::read_point {folder} {
    set deck [file join $folder run.sp]
    set log [file join $folder run.log]
    foreach path [list $deck $log] {
        if {![file isfile $path]} { fail "no [file tail $path] in $folder" }
    }

    set stream [open $deck]
    gets $stream header
    close $stream
    if {![regexp {^\* run at [^,]+, [^,]+ V, (\S+) C} $header -> text]} {
        fail "$deck does not begin with signoff's run line"
    }
    set temperature [number $text "$deck, first line"]
    set corner [file tail $folder]
    if {[regexp {^(.+)_temp_([^_]+)$} $corner -> corner swept]} {
        if {[number $swept $folder] != $temperature} {
            fail "$folder holds a run at $temperature C"
        }
    }

    # Figures are echoed as "name = value". A measure prints with wider spacing, so it is not read.
    set figures [dict create]
    set stream [open $log]
    set line_number 0
    while {[gets $stream line] >= 0} {
        incr line_number
        if {[string match "Error*" $line] || [string match "*simulation(s) aborted*" $line]} {
            close $stream
            fail "$log line $line_number: ngspice stopped a step of the run: [string trim $line]"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*?)\s*$} $line -> name value]} {
            dict lappend figures $name [list $value $line_number]
        }
    }
    close $stream
    dict create corner $corner temperature $temperature figures $figures log $log
}

proc budget::read_runs {folder bench} {
    if {![file isdirectory $folder]} { fail "no run folder $folder" }
    set points [lsort [glob -nocomplain -types d -directory [file join $folder spec $bench] *]]
    if {[llength $points] == 0} { fail "$folder holds no run of the $bench bench" }
    lmap point $points { read_point $point }
}

proc budget::figure {point name} {
    set log [dict get $point log]
    if {![dict exists $point figures $name]} { fail "$log prints no $name" }
    set printed [dict get $point figures $name]
    if {[llength $printed] > 1} { fail "$log prints $name [llength $printed] times" }
    lassign [lindex $printed 0] text line_number
    number $text "$log line $line_number"
}

# Cells simulated from their schematic leave NETLISTS/CELL.schematic.spice.
proc budget::extracted_cells {folder} {
    set netlists [glob -nocomplain -directory [file join $folder netlists] *.spice]
    if {[llength $netlists] == 0} { fail "no netlists in $folder" }
    set cells {}
    foreach netlist $netlists {
        set name [file tail $netlist]
        if {![string match *.schematic.spice $name]} { lappend cells [file rootname $name] }
    }
    lsort $cells
}

# SAMPLER
# Cu is the plate from vx to bvbe, and alpha the ratio of the plates from vx to bdvbe and bvbe.
proc budget::read_sampler {path} {
    variable area_density
    variable perimeter_density
    if {![file isfile $path]} { fail "no sampler netlist $path" }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream

    set plates [dict create]
    foreach line $lines {
        if {![regexp -nocase {^\s*x\S+\s+vx\s+(\S+)\s+cap_cmim\s+w=(\S+)\s+l=(\S+)} $line -> plate width length]} continue
        set width [expr {[spice_number $width $path] * 1e6}]
        set length [expr {[spice_number $length $path] * 1e6}]
        set capacitance [expr {$area_density * $width * $length + $perimeter_density * 2 * ($width + $length)}]
        if {![dict exists $plates $plate]} { dict set plates $plate 0.0 }
        dict set plates $plate [expr {[dict get $plates $plate] + $capacitance}]
    }
    foreach plate {bvbe bdvbe} {
        if {![dict exists $plates $plate]} { fail "$path has no cap_cmim from vx to $plate" }
    }
    set unit [dict get $plates bvbe]
    dict create unit_ff $unit alpha [expr {[dict get $plates bdvbe] / $unit}]
}

# POINTS
# Returns corner -> temperature -> vbe, dvbe (mV) and charge (fC a cycle, empty without core_alone
# runs), with tt first and the other corners in the order of the core_alone runs.
proc budget::gather {frontend_points core_points} {
    variable temperatures
    variable charge_figures

    set levels [dict create]
    foreach point $frontend_points {
        set corner [dict get $point corner]
        set temperature [lsearch -inline -exact -real $temperatures [dict get $point temperature]]
        if {$temperature eq ""} {
            fail "a front-end run at $corner is at [dict get $point temperature] C, not at [list_words $temperatures] C"
        }
        if {[dict exists $levels $corner $temperature]} {
            fail "two front-end runs at $corner, $temperature C"
        }
        dict set levels $corner $temperature [dict create \
            vbe [figure $point vbe_mv] dvbe [figure $point dvbe_mv]]
    }

    # Without core_alone runs, the budget is the front end's alone.
    if {[llength $core_points] == 0} {
        if {![dict exists $levels tt]} { fail "no front-end run at tt, where the mapping is fitted" }
        set charges [dict create tt {}]
        foreach corner [dict keys $levels] { dict set charges $corner {} }
    } else {
        set charges [dict create tt {}]
        foreach point $core_points {
            set corner [dict get $point corner]
            if {[dict exists $charges $corner] && [dict get $charges $corner] ne ""} {
                fail "two core_alone runs at $corner"
            }
            dict set charges $corner $point
        }
        if {[dict get $charges tt] eq ""} { fail "no core_alone run at tt, where the mapping is fitted" }
        foreach corner [dict keys $levels] {
            if {![dict exists $charges $corner]} { fail "no core_alone run at $corner" }
        }
    }

    set table [dict create]
    dict for {corner point} $charges {
        foreach {temperature name} $charge_figures {
            if {![dict exists $levels $corner $temperature]} {
                fail "no front-end run at $corner, $temperature C"
            }
            dict set table $corner $temperature [dict get $levels $corner $temperature]
            dict set table $corner $temperature charge [expr {$point eq "" ? "" : [figure $point $name]}]
        }
    }
    return $table
}

# Bitstream means without and with the charge error, and the charge of a full-scale step (fC)
proc budget::means {table sampler} {
    set unit [dict get $sampler unit_ff]
    set alpha [dict get $sampler alpha]
    dict for {corner row} $table {
        dict for {temperature level} $row {
            dict with level {
                set reference [expr {$vbe + $alpha * $dvbe}]
                set full_scale [expr {$unit * $reference / 1000.0}]
                set frontend [expr {$alpha * $dvbe / $reference}]
                set mean [expr {$charge eq "" ? $frontend : $frontend - $charge / $full_scale}]
            }
            dict set table $corner $temperature [dict merge $level \
                [dict create full_scale $full_scale frontend $frontend mean $mean]]
        }
    }
    return $table
}

# MAPPINGS
# Coefficients of temperature against mean, lowest power first. The line passes through the two
# end points, and the quadratic through all three.
proc budget::fit {table degree} {
    variable temperatures
    variable ends
    set pairs {}
    foreach temperature [expr {$degree == 1 ? $ends : $temperatures}] {
        lappend pairs [list [dict get $table tt $temperature mean] $temperature]
    }
    foreach first $pairs {
        foreach second $pairs {
            if {$first ne $second && [lindex $first 0] == [lindex $second 0]} {
                fail "two tt temperatures give the same mean, so no mapping can be fitted"
            }
        }
    }

    # Lagrange form, expanded
    set coefficients [lrepeat [expr {$degree + 1}] 0.0]
    foreach pair $pairs {
        lassign $pair mean temperature
        set polynomial {1.0}
        set denominator 1.0
        foreach other $pairs {
            if {$other eq $pair} continue
            set root [lindex $other 0]
            set product [list [expr {-$root * [lindex $polynomial 0]}]]
            for {set power 1} {$power < [llength $polynomial]} {incr power} {
                lappend product [expr {[lindex $polynomial $power-1] - $root * [lindex $polynomial $power]}]
            }
            lappend product [lindex $polynomial end]
            set polynomial $product
            set denominator [expr {$denominator * ($mean - $root)}]
        }
        set power 0
        foreach coefficient $polynomial {
            lset coefficients $power [expr {[lindex $coefficients $power] + $temperature * $coefficient / $denominator}]
            incr power
        }
    }
    return $coefficients
}

proc budget::reading {coefficients mean} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $mean + $coefficient}]
    }
    return $value
}

proc budget::slope {coefficients mean} {
    set value 0.0
    for {set power [expr {[llength $coefficients] - 1}]} {$power >= 1} {incr power -1} {
        set value [expr {$value * $mean + $power * [lindex $coefficients $power]}]
    }
    return $value
}

# BUDGET
# Error at each end after the trim at 25 C: the front end alone, the charge error's share (the
# total less the front end, so that the rows add up) and the total.
proc budget::errors {table coefficients} {
    variable ends
    set errors [dict create]
    dict for {corner row} $table {
        foreach temperature $ends {
            foreach key {frontend mean} {
                set $key [expr {[reading $coefficients [dict get $row $temperature $key]]
                    - [reading $coefficients [dict get $row 25 $key]] - ($temperature - 25)}]
            }
            dict set errors $corner $temperature [dict create \
                frontend $frontend charge [expr {$mean - $frontend}] total $mean]
        }
    }
    return $errors
}

# Corner, end and total of the largest error; the first in order wins a tie.
proc budget::worst {errors} {
    set found {}
    dict for {corner row} $errors {
        dict for {temperature error} $row {
            set total [dict get $error total]
            if {$found eq "" || abs($total) > abs([lindex $found 2])} {
                set found [list $corner $temperature $total]
            }
        }
    }
    if {$found eq ""} { fail "no error to judge" }
    return $found
}

# DOCUMENT
proc budget::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set mark "   * - "
        foreach cell $row {
            lappend lines "$mark$cell"
            set mark "     - "
        }
    }
    lappend lines ""
    join $lines \n
}

# Fixed-point text without a negative zero
proc budget::decimal {value format} {
    set text [format $format $value]
    if {[regexp {^-[0.]+$} $text]} { set text [format $format 0.0] }
    return $text
}

proc budget::signed {value} {
    decimal $value %+.2f
}

proc budget::paragraph {text {bullet ""}} {
    set indent [string repeat " " [string length $bullet]]
    set lines [split [textutil::adjust::adjust $text -length [expr {100 - [string length $bullet]}]] \n]
    set first [lindex $lines 0]
    join [linsert [lmap line [lrange $lines 1 end] { string cat $indent $line }] 0 $bullet$first] \n
}

proc budget::list_words {items} {
    if {[llength $items] < 2} { return [join $items] }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# runs: run names and folders, in the order cited. state: the commit, the words that follow it and
# the netlists simulated.
proc budget::document {table sampler runs state} {
    variable ends
    variable limit
    set table [means $table $sampler]
    set linear [fit $table 1]
    set quadratic [fit $table 2]
    set unit [dict get $sampler unit_ff]
    set alpha [dict get $sampler alpha]
    set room [dict get $table tt 25]
    set per_degree [expr {[dict get $room full_scale] / abs([slope $quadratic [dict get $room mean]])}]
    set measured [expr {[dict get $room charge] ne ""}]
    set absent "not run"

    set names {}
    set folders {}
    foreach {name folder} $runs {
        lappend names $name
        lappend folders "``$folder``"
    }
    lassign $state commit changes source
    set text {}
    lappend text "Temperature error budget" "========================" ""
    set plural [expr {[llength $names] > 1 ? "s" : ""}]
    set opening "This note is written by ``benches/budget.tcl`` (``make budget``) from the run$plural\
        [list_words $names] in the record of runs (run folder$plural [list_words $folders]), made\
        with ``signoff sim`` on $source at commit $commit$changes. Every figure below comes from\
        the runs named and the sampler's netlist, and the tables are not edited by hand."
    if {!$measured} {
        append opening " No core_alone run was given, so the charge error is left out: the mappings\
            are fitted on the front-end mean alone, and the totals are the front end's."
    }
    lappend text [paragraph $opening] ""

    lappend text [paragraph "Each cycle integrates VBE on one unit capacitor Cu or dVBE on alpha units, with\
        opposite signs, so that without error the bitstream mean is"] ""
    lappend text ".. math::" "" "   \\mu = \\frac{\\alpha \\Delta V_{BE}}{V_{BE} + \\alpha \\Delta V_{BE}}" ""
    lappend text [paragraph "VBE is that of the high-current transistor as the sampler takes it, the mean of\
        both swap states (vbe_mv of the frontend bench), and dVBE is dvbe_mv of the same bench. From\
        the sampler's netlist, Cu is [format %.2f $unit] fF (a cap_cmim at the kit's typical\
        1.5 fF/um2 and 0.04 fF/um) and alpha is [format %.3g $alpha]."] ""
    lappend text [paragraph "The core_alone bench gives the chopped charge error q a cycle. It takes the charge\
        into the integrator, C_I times the step of vo - vx, less the ideal charge, in which a VBE\
        cycle adds Cu VBE and a dVBE cycle adds -alpha Cu dVBE. A positive q therefore adds charge\
        as a larger VBE term does, or a smaller dVBE term. The integrator balances over a\
        conversion, so q moves the mean by"] ""
    lappend text ".. math::" "" "   \\Delta\\mu = -\\frac{q}{Q_{FS}}, \\qquad Q_{FS} = C_u (V_{BE} + \\alpha \\Delta V_{BE})" ""
    lappend text [paragraph "where Q_FS is the charge of one full-scale step, [format %.1f [dict get $room full_scale]]\
        fC at tt and 25 C. The typical Cu is used at every corner, because the bench converts vo - vx\
        to charge with the typical C_I, which is two units of the same capacitor, so a corner's\
        capacitance cancels between q and Q_FS. At tt and 25 C, 1 C of reading is\
        [format %.3f $per_degree] fC a cycle."] ""

    # LEVELS
    lappend text "Levels and charge error" "-----------------------" ""
    set rows {}
    dict for {corner row} $table {
        dict for {temperature level} $row {
            lappend rows [list $corner $temperature [format %.2f [dict get $level vbe]] \
                [format %.3f [dict get $level dvbe]] [format %.5f [dict get $level frontend]] \
                [expr {$measured ? [format %+.3f [dict get $level charge]] : $absent}] \
                [expr {$measured ? [format %.5f [dict get $level mean]] : $absent}]]
        }
    }
    lappend text [table "12 12 14 14 16 16 16" \
        {Corner {Temperature (C)} {VBE (mV)} {dVBE (mV)} {Front-end mean} {q (fC a cycle)} {Mean with q}} $rows]

    # MAPPINGS
    lappend text "Mappings" "--------" ""
    set fitted [expr {$measured ? "the mean with the charge error" : "the front-end mean"}]
    lappend text [paragraph "The count-to-temperature mapping is fitted at tt on $fitted\
        and then held fixed at every corner. The linear mapping is the line through the tt means at\
        -40 and 125 C, and the quadratic passes through all three tt means. The one-point trim is a\
        digital offset on the reading, outside the macro, set at 25 C at each corner, so the error\
        at an end is"] ""
    lappend text ".. math::" "" "   e(T) = f(\\mu(T)) - f(\\mu(25)) - (T - 25)" ""
    lappend text [paragraph "The front-end row puts the mean without q into the same mapping, and the charge row\
        is the total less the front-end row, so the two rows add up to the total. With three\
        temperatures the quadratic meets the tt means exactly, so its tt rows are zero by\
        construction, and no error between -40, 25 and 125 C is seen by these runs."] ""
    set rows {}
    foreach {name coefficients} [list linear $linear quadratic $quadratic] {
        set cells [list $name]
        foreach power {0 1 2} {
            lappend cells [expr {$power < [llength $coefficients]
                ? [decimal [lindex $coefficients $power] %.4f] : "0"}]
        }
        lappend rows $cells
    }
    lappend text [table "16 28 28 28" {Mapping {Constant (C)} {Mean (C)} {Mean squared (C)}} $rows]

    # BUDGET
    lappend text "Error after the 25 C trim" "-------------------------" ""
    set worst {}
    foreach {name coefficients} [list linear $linear quadratic $quadratic] {
        set errors [errors $table $coefficients]
        set rows {}
        dict for {corner row} $errors {
            set cells [list $corner]
            foreach temperature $ends {
                if {$measured} {
                    set drift [expr {[dict get $table $corner $temperature charge] - [dict get $table $corner 25 charge]}]
                    lappend cells [format %+.3f $drift] [signed [dict get $row $temperature frontend]] \
                        [signed [dict get $row $temperature charge]]
                } else {
                    lappend cells $absent [signed [dict get $row $temperature frontend]] $absent
                }
                lappend cells [signed [dict get $row $temperature total]]
            }
            lappend rows $cells
        }
        lappend text "With the $name mapping, in C:" ""
        lappend text [table "10 10 10 10 10 10 10 10 10" \
            {Corner {q drift to -40 C (fC)} {Front end at -40 C} {Charge at -40 C} {Total at -40 C}
             {q drift to 125 C (fC)} {Front end at 125 C} {Charge at 125 C} {Total at 125 C}} $rows]
        lappend worst $name [worst $errors]
    }

    set sentences {}
    foreach {name found} $worst {
        lassign $found corner temperature total
        set verdict [expr {abs($total) <= $limit ? "within" : "outside"}]
        lappend sentences "The worst total with the $name mapping is [signed $total] C, at $corner\
            and $temperature C, $verdict the specification's +/-[format %g $limit] C."
    }
    lappend text [paragraph [join $sentences " "]] ""

    lappend text "Not covered" "-----------" ""
    if {$measured} {
        lappend text [paragraph "The charge error comes from the core_alone bench's own diode sources\
            (VBE 0.75 V at 25 C), not from the front end's levels, so its change with those levels is\
            not included." "- "]
    }
    lappend text [paragraph "Mismatch, the supply away from each corner's own and the conversion's\
        quantization are not in this budget." "- "]
    lappend text [paragraph "The two-point trim of the stretch row is not evaluated here." "- "] ""
    join $text \n
}

# COMMAND
proc budget::run_name {root folder} {
    set parts [file split [file normalize $folder]]
    set build [file split [file join $root build]]
    if {[lrange $parts 0 [expr {[llength $build] - 1}]] eq $build && [llength $parts] > [llength $build]} {
        return [join [lrange $parts [llength $build] end] -]
    }
    return [file tail $folder]
}

proc budget::commit_state {root} {
    if {[catch {exec git -C $root rev-parse --short=12 HEAD} commit]} {
        fail "cannot read the commit: $commit"
    }
    if {[catch {exec git -C $root status --porcelain -- benches spice signoff} changed]} {
        fail "cannot read the state of the work tree: $changed"
    }
    set count [llength [lsearch -all -inline -not -exact [split $changed \n] ""]]
    if {$count == 0} { return [list $commit ""] }
    return [list $commit " with uncommitted changes to $count files under benches, spice and signoff"]
}

proc budget::main {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set output [file join $root doc temperature_budget.rst]
    set sampler_path [file join $root spice sampler.sp]
    set usage "usage: budget.tcl ?-out FILE? ?-sampler FILE? ?-commit HASH? FRONTEND_FOLDER CORE_ALONE_FOLDER ...,\
        or budget.tcl ?-out FILE? ?-sampler FILE? -frontend-only FRONTEND_FOLDER"
    set frontend_only 0
    set given_commit ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -commit { set arguments [lassign $arguments given_commit] }
            -out { set arguments [lassign $arguments output] }
            -sampler { set arguments [lassign $arguments sampler_path] }
            -frontend-only { set frontend_only 1 }
            default { fail $usage }
        }
    }
    if {[llength $arguments] != 1 && $frontend_only || [llength $arguments] < 2 && !$frontend_only} {
        fail $usage
    }
    set core_folders [lassign $arguments frontend_folder]

    set frontend_points [read_runs $frontend_folder frontend]
    set core_points {}
    foreach folder $core_folders {
        lappend core_points {*}[read_runs $folder core_alone]
    }
    set extracted {}
    foreach folder $arguments {
        lappend extracted {*}[extracted_cells $folder]
    }
    set source "the schematic"
    if {[llength $extracted]} {
        set source "the schematic, with [list_words [lsort -unique $extracted]] extracted from the layout"
    }

    set runs {}
    foreach folder $arguments {
        lappend runs [run_name $root $folder] $folder
    }
    # -commit names the commit that the runs were made at, when the tree has moved on since.
    set state [commit_state $root]
    if {$given_commit ne ""} {
        if {![regexp {^[0-9a-f]{7,40}$} $given_commit]
                || [catch {exec git -C $root rev-parse --short=12 --verify --end-of-options $given_commit^{commit}} short]} {
            fail "no commit '$given_commit' in the history"
        }
        set state [list $short ""]
    }
    set text [document [gather $frontend_points $core_points] [read_sampler $sampler_path] $runs \
        [list {*}$state $source]]
    set stream [open $output w]
    puts -nonewline $stream $text
    close $stream
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {budget::main $argv} message]} {
        puts stderr "budget.tcl: $message"
        exit 1
    }
}
