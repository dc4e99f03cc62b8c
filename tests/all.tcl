package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv

# TALLY
# Every test file that runs to its end calls cleanupTests, and runAllTests calls it once
# more with the totals. A file that stops on an error never gets there and is counted as
# one failure.
set tally {Total 0 Passed 0 Skipped 0 Failed 0}
set cleanups 0
set sourced 0
proc tcltest::cleanupTestsHook {} {
    incr ::cleanups
    set ::tally [array get ::tcltest::numTests]
    set ::sourced $::tcltest::numTestFiles
}

tcltest::runAllTests

# SUMMARY
set broken [expr {max(0, $sourced - ($cleanups - 1))}]
set passed [dict get $tally Passed]
set failed [expr {[dict get $tally Failed] + $broken}]
set skipped [dict get $tally Skipped]

set summary "$passed passed, $failed failed"
if {$skipped > 0} {
    append summary ", $skipped skipped"
}
puts $summary

if {$failed > 0 || $passed + $failed == 0} {
    exit 1
}
exit 0
