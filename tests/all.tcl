package require tcltest
namespace import ::tcltest::*

set ::tests_failed 0
set ::tests_passed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tests_failed $numTests(Failed)
    set ::tests_passed $numTests(Passed)
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests

puts "tests: $::tests_passed passed, $::tests_failed failed"
exit [expr {$::tests_failed > 0}]
