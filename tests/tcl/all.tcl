# Runs every *.test file here in one interpreter, prints 'N passed, N failed' and exits
# non-zero on any failure or when no test ran.
package require tcltest 2
set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose e
set summary {0 0 0}
# runAllTests calls the hook once a file and last with the totals of all files
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::summary [list $numTests(Total) $numTests(Passed) $numTests(Failed)]
}
tcltest::runAllTests
lassign $summary total passed failed
puts "$passed passed, $failed failed"
if {$failed > 0 || $total == 0} {
    exit 1
}
