set ::repository [file dirname [file dirname [file normalize [info script]]]]
lappend ::auto_path [file join $::repository squirl]
package require squirl

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc case_file {name} {
    return [file join $::repository tests cases $name]
}

proc scratch_dir {} {
    return [file join $::repository build tests]
}

# The deck with its enable source VEN tied low.
proc hold_enable_low {deck} {
    set count [regsub -line {^VEN .*$} $deck {VEN EN 0 DC 0} deck]
    if {$count != 1} {
        error "the enable source VEN was not found in the deck"
    }
    return $deck
}
