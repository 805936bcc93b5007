#!/usr/bin/env tclsh
# Fujev event decode

# Reads the frame lines that a frame bench prints into its log, decodes each
# frame's latches as the sequencer does and counts wrong events. A frame line is
#   frame K expect EVENT [gain S1|S2] up V dn V gain V gainprev V vdd V
# with EVENT one of on, off, none. Frames before "discard N" are not judged.

set ::program decode
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Level of a latch output, or x between the thresholds
proc level {volts vdd} {
    if {$volts < 0.3 * $vdd} { return 0 }
    if {$volts > 0.7 * $vdd} { return 1 }
    return x
}

# Decode one frame: same gain gives UP or DN, a gain change gives its direction
proc decode_event {up dn gain gainprev} {
    if {"x" in [list $up $dn $gain $gainprev]} { return x }
    if {$gain == $gainprev} {
        if {$up && $dn} { return x }
        if {$up} { return on }
        if {$dn} { return off }
        return none
    }
    if {$gain} { return on }
    return off
}

proc read_frames {path} {
    set text [read_text $path]

    set frames {}
    set discard ""
    set declared ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp {^discard\s+(\d+)$} $line -> value]} {
            set discard $value
            continue
        }
        if {[regexp {^frames\s+(\d+)$} $line -> value]} {
            set declared $value
            continue
        }
        if {![string match "frame *" $line]} { continue }
        set pattern {^frame\s+(\d+)\s+expect\s+(on|off|none)(?:\s+gain\s+(s1|s2))?\s+up\s+(\S+)\s+dn\s+(\S+)\s+gain\s+(\S+)\s+gainprev\s+(\S+)\s+vdd\s+(\S+)$}
        if {![regexp $pattern $line -> index expect expectgain up dn gain gainprev vdd]} {
            fail "unreadable frame line: $line"
        }
        foreach value [list $up $dn $gain $gainprev $vdd] {
            if {![is_number $value]} { fail "not a number in: $line" }
        }
        if {$vdd <= 0} { fail "supply not positive in: $line" }
        lappend frames [list $index $expect $expectgain $up $dn $gain $gainprev $vdd]
    }
    if {$discard eq ""} { fail "no discard line in $path" }
    if {$declared eq ""} { fail "no frames line in $path" }
    if {[llength $frames] != $declared} {
        fail "$declared frames declared, [llength $frames] found in $path"
    }
    for {set i 0} {$i < [llength $frames]} {incr i} {
        if {[lindex $frames $i 0] != $i} { fail "frame $i missing or out of order in $path" }
    }
    if {$discard >= [llength $frames]} { fail "every frame of $path is discarded" }
    return [list $discard $frames]
}

# Judge every frame after the discarded ones
proc judge {discard frames} {
    set errors 0
    foreach frame $frames {
        lassign $frame index expect expectgain up dn gain gainprev vdd
        set upLevel [level $up $vdd]
        set dnLevel [level $dn $vdd]
        set gainLevel [level $gain $vdd]
        set prevLevel [level $gainprev $vdd]
        set event [decode_event $upLevel $dnLevel $gainLevel $prevLevel]
        set names {0 s1 1 s2 x x}
        set gainName [dict get $names $gainLevel]
        set prevName [dict get $names $prevLevel]
        if {$index < $discard} {
            puts [format "frame %2d  discarded  decoded %-4s  gain %s/%s" $index $event $prevName $gainName]
            continue
        }
        set verdict ok
        if {$event ne $expect} { set verdict wrong }
        if {$expectgain ne "" && ($gainName ne $expectgain || $prevName ne $expectgain)} {
            set verdict wrong
        }
        if {$verdict eq "wrong"} { incr errors }
        puts [format "frame %2d  expected %-4s decoded %-4s  gain %s/%s  %s" $index $expect $event $prevName $gainName $verdict]
    }
    return $errors
}

# Read the named log, or the run log of the bench that signoff just ran
proc main {argv} {
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) run.log]
    } else {
        fail "usage: decode.tcl LOG (or SIGNOFF_DIR set)"
    }
    lassign [read_frames $path] discard frames
    set errors [judge $discard $frames]
    puts "errors = $errors"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    main $argv
}
