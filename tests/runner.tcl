package require tcltest
namespace import ::tcltest::*

set ::tests_failed 0
set ::tests_passed 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::tests_failed $numTests(Failed)
    set ::tests_passed $numTests(Passed)
}
