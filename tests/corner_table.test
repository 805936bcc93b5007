# Corner table tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts corner_table.tcl]
set cases [file join $root tests cases table]
set output [file join [tcltest::temporaryDirectory] table.md]

# Run the table on one case and return its exit status and the table
proc run_table {name} {
    global script cases output
    file delete $output
    set status 0
    if {[catch {exec tclsh $script [file join $cases $name] $output Title "make x" 2>@1} message]} {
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

cleanupTests
