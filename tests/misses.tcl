source [file join [file dirname [file normalize [info script]]] runner.tcl]

set folder [file dirname [file normalize [info script]]]
set handle [open [file join $folder misses.txt]]
set names [lsearch -all -inline -not -exact [split [read $handle] \n] {}]
close $handle

configure -testdir $folder -singleproc 1 -constraints listedMiss -match $names {*}$argv
runAllTests

# Listed misses are reported and never fail the run. A miss that is also a
# long test runs only with -constraints {listedMiss longRun}.
puts "listed misses: $::tests_failed still missing, $::tests_passed now passing,\
    $::tests_long left to the long tests, of [llength $names]"
exit 0
