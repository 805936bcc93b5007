# Event decode tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts decode.tcl]
set cases [file join $root tests cases]

# Run the decode on one case and return its exit status and output
proc run_decode {name} {
    global script cases
    set status 0
    if {[catch {exec tclsh $script [file join $cases $name] 2>@1} output options]} {
        set status 1
    }
    return [list $status $output]
}

proc errors_of {output} {
    if {![regexp {(?m)^errors = (\d+)$} $output -> count]} { return none }
    return $count
}

test known-events "two ON and two OFF, both kinds of decision, all right" -body {
    lassign [run_decode decode_mixed.log] status output
    list $status [errors_of $output]
} -result {0 0}

test swapped-polarity "the same latches against swapped expectations are all wrong" -body {
    lassign [run_decode decode_swapped.log] status output
    list $status [errors_of $output]
} -result {0 4}

test discarded-frames "discarded frames are printed but never counted" -body {
    lassign [run_decode decode_mixed.log] status output
    regexp -all {discarded} $output
} -result 2

test expected-gain "a wrong gain and a metastable latch each count once" -body {
    lassign [run_decode decode_gain.log] status output
    list $status [errors_of $output]
} -result {0 2}

test garbled-line "a damaged frame line fails with no figure" -body {
    lassign [run_decode decode_garbled.log] status output
    list $status [errors_of $output]
} -result {1 none}

test missing-frame "a log that stops early fails with no figure" -body {
    lassign [run_decode decode_short.log] status output
    list $status [errors_of $output]
} -result {1 none}

test failed-measure "a value that is not a number fails with no figure" -body {
    lassign [run_decode decode_nan.log] status output
    list $status [errors_of $output]
} -result {1 none}

test missing-log "a log that does not exist fails with no figure" -body {
    lassign [run_decode no_such_case.log] status output
    list $status [errors_of $output]
} -result {1 none}

cleanupTests
