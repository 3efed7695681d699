source [file join [file dirname [file normalize [info script]]] runner.tcl]

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests

puts "tests: $::tests_passed passed, $::tests_failed failed"
exit [expr {$::tests_failed > 0}]
