namespace eval ::squirl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach module {spice schematic layout reduce sweep size predict area mismatch trim yield characterise runtime jitter datasheet views cace wiring crossings} {
    source [file join [file dirname [info script]] $module.tcl]
}

package provide squirl 0.1
