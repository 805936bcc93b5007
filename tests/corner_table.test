# Corner table tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts corner_table.tcl]
set cases [file join $root tests cases table]
set output [file join [tcltest::temporaryDirectory] table.md]

# Run the table on one case, with a runs folder if given, and return its exit
# status and the table
proc run_table {name {runs ""} {wanted ""}} {
    global script cases output
    file delete $output
    set status 0
    set arguments [list [file join $cases $name] $output Title "make x"]
    if {$runs ne ""} { lappend arguments [file join $cases $runs] }
    if {$wanted ne ""} { lappend arguments $wanted }
    if {[catch {exec tclsh $script {*}$arguments 2>@1} message]} {
        set status 1
    }
    set text ""
    if {[file exists $output]} {
        set handle [open $output]
        set text [read $handle]
        close $handle
    }
    return [list $status $text]
}

test pivot "each value lands under its own corner, a missing one is a dash" -body {
    lassign [run_table two.csv] status text
    list $status [regexp {\| fd_gain \| V/V \| 0.994 \| 0.97 \|} $text] [regexp {\| frames \|  \| 0.0 \| - \|} $text]
} -result {0 1 1}

test command "the table names the command that made it" -body {
    lassign [run_table two.csv] status text
    regexp {make x} $text
} -result 1

test quoted-place "a quoted place with a comma in it stays one column" -body {
    lassign [run_table quoted.csv] status text
    list $status [regexp {\| Row \| Unit \| tt, sigma of 30 samples \|} $text] [regexp {\| offset \| mV \| 0.56 \|} $text]
} -result {0 1 1}

test not-a-number "a nan value fails" -body {
    lindex [run_table nan.csv] 0
} -result 1

test short-line "a line with fields missing fails" -body {
    lindex [run_table short.csv] 0
} -result 1

test wrong-header "another header fails" -body {
    lindex [run_table header.csv] 0
} -result 1

test missing "a missing file fails" -body {
    lindex [run_table absent.csv] 0
} -result 1

test misses "each missed check and each stopped run is listed under its bench and place" -body {
    lassign [run_table two.csv runs_missed] status text
    list $status \
        [regexp {\| fullscale \| fs_hot_high \| S1 is below the loaded REF in darkness \|\n\| fullscale \| fs_hot_high \| S1 never crossed the loaded REF \|} $text] \
        [regexp {\| drift \| fs_hot_high \| stopped: [^|]*[Tt]imestep too small} $text] \
        [regexp {\| fullscale \| ss_cold_high \| the run printed no figure} $text] \
        [regexp {\| fullscale \| tt \|} $text]
} -result {0 1 1 1 0}

test paused "a run that its own stop condition paused is no miss; one interrupted with no stop is" -body {
    lassign [run_table two.csv runs_paused] status text
    list $status [regexp {\| threshold \| tt \|} $text] \
        [regexp {\| threshold \| ss_cold \| stopped: simulation interrupted \|} $text]
} -result {0 0 1}

test printed "a bench's chosen figures are listed at each of its runs, a dash where one is missing" -body {
    lassign [run_table two.csv runs_printed fullscale:s1_window_fc,s1_switch_fc] status text
    list $status [regexp {\| Figure \| ss_cold \| tt \|} $text] \
        [regexp {\| s1_window_fc \| 4.87 \| 3.42 \|} $text] \
        [regexp {\| s1_switch_fc \| - \| 4 \|} $text]
} -result {0 1 1 1}

test printed-fails "a garbled figure, a bench with no runs or a malformed list fails" -body {
    list [lindex [run_table two.csv runs_garbled fullscale:s1_window_fc] 0] \
        [lindex [run_table two.csv runs_printed drift:drift_mv] 0] \
        [lindex [run_table two.csv runs_printed fullscale] 0]
} -result {1 1 1}

test no-misses "runs whose checks held give no list" -body {
    lassign [run_table two.csv runs_clean] status text
    list $status [regexp {Every run's own checks held} $text] [regexp {\| Bench \| Place \|} $text]
} -result {0 1 0}

test no-runs-folder "a runs folder that is missing fails" -body {
    lindex [run_table two.csv runs_absent] 0
} -result 1

test no-run-logs "a runs folder without a run.log fails" -body {
    lindex [run_table two.csv runs_empty] 0
} -result 1

cleanupTests
