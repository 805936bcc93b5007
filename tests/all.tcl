# Fujev script tests

# Run every test file in its own tclsh and fail on any failure or crash
set here [file dirname [file normalize [info script]]]
set broken 0
set passedTotal 0
set failedTotal 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $output -> passed failed]} {
        set passed 0
        set failed 1
    }
    incr passedTotal $passed
    incr failedTotal $failed
    if {$status || $failed > 0} {
        puts "FAILED: [file tail $file]"
        incr broken
    }
}
puts "$passedTotal passed, $failedTotal failed"
if {$broken > 0} {
    exit 1
}
