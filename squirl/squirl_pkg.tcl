namespace eval ::squirl {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join [file dirname [info script]] spice.tcl]

package provide squirl 0.1
