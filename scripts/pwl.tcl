#!/usr/bin/env tclsh
# Light and test pulse waveforms for the frame benches

# Prints a PWL source card that holds level k from frame k's reset to frame
# k+1's reset, so each level is integrated once and read in the next frame.
#   pwl.tcl NAME NODE+ NODE- T0 TFRAME SWITCH_OFFSET SCALE LEVEL...
# Output goes into a deck by hand; the card says where it came from.
proc main {argv} {
    if {[llength $argv] < 8} {
        puts stderr "usage: pwl.tcl NAME NODE+ NODE- T0 TFRAME OFFSET SCALE LEVEL..."
        exit 1
    }
    lassign $argv name plus minus t0 tframe offset scale
    set levels [lrange $argv 7 end]
    foreach value [concat $t0 $tframe $offset $scale $levels] {
        if {![string is double -strict $value]} {
            puts stderr "pwl: not a number: $value"
            exit 1
        }
    }
    set points [list 0 [expr {[lindex $levels 0] * $scale}]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        set edge [expr {$t0 + $k * $tframe + $offset}]
        lappend points [format %.9g $edge] [format %.9g [expr {[lindex $levels [expr {$k - 1}]] * $scale}]]
        lappend points [format %.9g [expr {$edge + 10e-9}]] [format %.9g [expr {[lindex $levels $k] * $scale}]]
    }
    puts "* made by scripts/pwl.tcl $argv"
    set card "$name $plus $minus PWL("
    set line $card
    foreach {time value} $points {
        set item "$time $value "
        if {[string length $line] + [string length $item] > 78} {
            puts $line
            set line "+ "
        }
        append line $item
    }
    puts "[string trimright $line])"
}
main $argv
