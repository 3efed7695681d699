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
