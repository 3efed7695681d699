package require tcltest
namespace import ::tcltest::*

set ::tests_failed 0
set ::tests_passed 0
set ::tests_long 0
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    variable skippedBecause
    set ::tests_failed $numTests(Failed)
    set ::tests_passed $numTests(Passed)
    if {[info exists skippedBecause(longRun)]} {
        set ::tests_long $skippedBecause(longRun)
    }
}
