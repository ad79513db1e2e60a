# Logic test helpers

set root [file normalize [file join [file dirname [info script]] .. ..]]

# Work folder: the signoff run folder, else build/NAME
proc work_folder {name} {
    global env root
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build $name]
    }
    file mkdir $work
    return $work
}

# Stop with a message under the script's own tag
proc fail {message} {
    global tag
    puts "$tag: $message"
    exit 1
}

# Last lines of a log
proc tail {path lines} {
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path r]
    set text [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}
