# Shared by the scripts that run after a bench. The caller sets script_name first.

proc fail {message} {
    puts stderr "$::script_name: $message"
    exit 1
}

proc parse_number {text where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
            || [scan $text %g value] != 1 || abs($value) == Inf} {
        fail "$where: \"$text\" is not a finite number"
    }
    return $value
}

# The bench's run folder: the one argument, else SIGNOFF_DIR.
proc input_folder {} {
    if {[llength $::argv] > 1} {
        fail "usage: tclsh scripts/$::script_name ?folder?"
    }
    if {[llength $::argv] == 1} {
        return [lindex $::argv 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    fail "no folder given and SIGNOFF_DIR is not set"
}

proc read_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel
    return [split $text \n]
}
