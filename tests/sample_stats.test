# Mismatch sample statistics tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts sample_stats.tcl]
set cases [file join $root tests cases stats]

# Run the statistics on some case logs and return the exit status and output
proc run_stats {args} {
    global script cases
    set paths {}
    foreach name $args { lappend paths [file join $cases $name] }
    set status [catch {exec tclsh $script vos_mv {*}$paths 2>@1} output]
    return [list $status $output]
}

test known-answer "three samples, the last value of each log counts" -body {
    lassign [run_stats a.log b.log c.log] status output
    list $status $output
} -result {0 {vos_mv over 3 samples: mean 0.3333, sigma 1.258, least -1, greatest 1.5}}

test reversed-order "the same samples in the other order give the same figures" -body {
    lassign [run_stats c.log b.log a.log] status output
    list $status $output
} -result {0 {vos_mv over 3 samples: mean 0.3333, sigma 1.258, least -1, greatest 1.5}}

test failed-measure "a sample whose figure is not a number fails" -body {
    lassign [run_stats a.log nan.log] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test missing-figure "a sample that never printed the figure fails" -body {
    lassign [run_stats a.log missing.log] status output
    list $status [string match "*no vos_mv*" $output]
} -result {1 1}

test missing-log "a sample log that does not exist fails" -body {
    lassign [run_stats a.log absent.log] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

cleanupTests
