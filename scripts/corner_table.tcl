#!/usr/bin/env tclsh
# Corner table for the docs

# Turns the values.csv that signoff sim leaves into a Markdown table with one
# line a figure and one column a corner or sample, and writes it with the
# command that made it. Given the runs' folder as well, it lists each check
# that a bench reported as missed and each run that stopped on an error, and
# given a bench and some of its figures as BENCH:FIGURE,FIGURE, it lists
# those figures from each of that bench's runs as well.
#   corner_table.tcl VALUES OUTPUT TITLE COMMAND ?RUNS? ?BENCH:FIGURES?

package require csv

set ::program corner_table
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Read the rows, keeping the order in which figures and places first appear
proc read_values {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "unexpected header in $path: [lindex $lines 0]"
    }
    set figures {}
    set places {}
    set values [dict create]
    set units [dict create]
    foreach line [lrange $lines 1 end] {
        # signoff quotes a place that holds a comma, as in "tt, sigma of 30 samples"
        set fields [csv::split $line]
        if {[llength $fields] != 5} { fail "not five fields in $path: $line" }
        lassign $fields figure place value unit netlist
        if {$figure eq "" || $place eq ""} { fail "empty row or place in $path: $line" }
        if {![is_number $value]} { fail "not a number in $path: $line" }
        if {$figure ni $figures} { lappend figures $figure }
        if {$place ni $places} { lappend places $place }
        dict set values $figure $place $value
        dict set units $figure $unit
    }
    if {[llength $figures] == 0} { fail "no values in $path" }
    return [list $figures $places $values $units]
}

# Read every run's log under RUNS/BENCH/PLACE/run.log and return its missed
# checks ("miss: reason" lines) and simulator errors, as bench, place, reason
proc read_misses {folder} {
    if {![file isdirectory $folder]} { fail "no runs folder $folder" }
    set logs [lsort [glob -nocomplain -directory $folder */*/run.log]]
    if {[llength $logs] == 0} { fail "no run.log under $folder" }
    set misses {}
    foreach log $logs {
        set place [file tail [file dirname $log]]
        set bench [file tail [file dirname [file dirname $log]]]
        set found 0
        set figures 0
        set recent {}
        foreach line [split [read_text $log] "\n"] {
            set line [string trim $line]
            if {$line eq ""} { continue }
            # A bench that stops its own transient with 'stop when' and runs
            # on sees "simulation interrupted" right after the condition.
            set paused [expr {[lsearch -regexp $recent {condition met: stop}] >= 0}]
            set recent [lrange [concat $recent [list $line]] end-1 end]
            if {[regexp {^miss:\s*(\S.*)$} $line -> reason]} {
                lappend misses [list $bench $place $reason]
                incr found
            } elseif {$paused && [regexp {^(run )?simulation interrupted$} $line]} {
                continue
            } elseif {[regexp {(Error|[Ss]imulation interrupted|[Tt]imestep too small)} $line]} {
                lappend misses [list $bench $place "stopped: $line"]
                incr found
            } elseif {[regexp {^\w+\s*=\s*\S+} $line]} {
                incr figures
            }
        }

        # A run killed at its time-out leaves a log that ends inside the
        # transient, with no figure and no error line.
        if {$found == 0 && $figures == 0} {
            lappend misses [list $bench $place "the run printed no figure, so it stopped early (a time-out or a crash)"]
        }
    }
    return $misses
}

# Read the named figures that one bench printed in each run, as
# "name = value" lines, and return the places in order and a dict of figure
# and place to value, keyed as read_values keys its values; a figure printed
# as anything but a number fails
proc read_printed {folder bench names} {
    set logs [lsort [glob -nocomplain -directory [file join $folder $bench] */run.log]]
    if {[llength $logs] == 0} { fail "no run.log of $bench under $folder" }
    set places {}
    set printed [dict create]
    foreach log $logs {
        set place [file tail [file dirname $log]]
        lappend places $place
        foreach line [split [read_text $log] "\n"] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} { continue }
            if {![is_number $value]} { fail "$bench at $place printed $name as $value" }
            dict set printed $name $place $value
        }
    }
    return [list $places $printed]
}

# One figure's cells across the places, joined for a table row, with a dash
# where it was not made; the values dict is keyed figure then place
proc table_cells {values figure places} {
    set cells {}
    foreach place $places {
        if {[dict exists $values $figure $place]} {
            lappend cells [dict get $values $figure $place]
        } else {
            lappend cells -
        }
    }
    return [join $cells { | }]
}

proc main {argv} {
    if {[llength $argv] ni {4 5 6}} { fail "usage: corner_table.tcl VALUES OUTPUT TITLE COMMAND ?RUNS? ?BENCH:FIGURES?" }
    lassign $argv source target title command runs wanted
    if {$wanted ne "" && ($runs eq "" || ![regexp {^(\w+):(\w+(?:,\w+)*)$} $wanted -> bench names])} {
        fail "figures must be given as BENCH:FIGURE,FIGURE after the runs folder: $wanted"
    }
    lassign [read_values $source] figures places values units
    set misses {}
    if {$runs ne ""} { set misses [read_misses $runs] }

    # build the table, with a dash where a figure was not made at a place
    set text "# $title\n\nThe table below was written by scripts/corner_table.tcl from the run of\n\n    $command\n\n"
    append text "| Row | Unit | [join $places { | }] |\n"
    append text "|---|---|[string repeat {---|} [llength $places]]\n"
    foreach figure $figures {
        append text "| $figure | [dict get $units $figure] | [table_cells $values $figure $places] |\n"
    }

    # list the missed checks, which explain a dash or a figure left out
    if {$runs ne ""} {
        append text "\n## Checks that missed\n\n"
        if {[llength $misses] == 0} {
            append text "Every run's own checks held.\n"
        } else {
            append text "| Bench | Place | Reason |\n|---|---|---|\n"
            foreach miss $misses {
                lassign $miss bench place reason
                append text "| $bench | $place | [string map {| /} $reason] |\n"
            }
        }
    }
    # the chosen figures of one bench, with a dash where a run did not print one
    if {$wanted ne ""} {
        set names [split $names ,]
        lassign [read_printed $runs $bench $names] runs_at printed
        append text "\n## Figures that $bench printed\n\n"
        append text "| Figure | [join $runs_at { | }] |\n"
        append text "|---|[string repeat {---|} [llength $runs_at]]\n"
        foreach name $names {
            append text "| $name | [table_cells $printed $name $runs_at] |\n"
        }
    }
    set handle [open $target w]
    puts -nonewline $handle $text
    close $handle
    puts "corner_table: [llength $figures] rows at [llength $places] places and [llength $misses] missed checks written to $target"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    main $argv
}
