package require tcltest 2.5
namespace import tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
set tcltest::outputChannel stdout
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
set passed 0
set failed 0
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
