namespace eval rcreport {}

# LIMITS
# The [[spec]] rows of a limits file, as dicts of name, figure, min, max, stretch, corners,
# samples and at. Keys outside [[spec]] are skipped, and a line in a [[spec]] table that
# can't be read is an error.
proc rcreport::limits {path} {
    if {[catch {open $path r} channel]} {
        error "rc report: $path can't be read"
    }
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set row {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend rows [rcreport::checked_row $row $path] }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key text]} {
            error "rc report: $path line $number can't be read: $line"
        }
        if {[catch {rcreport::value $text} value]} {
            error "rc report: $path line $number: $value"
        }
        dict set row $key $value
    }
    if {$inside} { lappend rows [rcreport::checked_row $row $path] }
    return $rows
}

proc rcreport::checked_row {row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "rc report: $path has a \[\[spec\]\] without $key"
        }
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
            error "rc report: $path row [dict get $row name]: $key is no number"
        }
    }
    return $row
}

# A TOML value on one line: a string, a number, true or false, an array of those, or an
# inline table (kept as its text), with an optional comment after it.
proc rcreport::value {text} {
    set first [string index $text 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
            error "unclosed or trailing string: $text"
        }
        return $value
    }
    if {$first eq "\["} {
        if {![regexp {^\[([^\]]*)\]\s*(#.*)?$} $text -> inner]} {
            error "array not closed on its line: $text"
        }
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} continue
            lappend items [rcreport::value $item]
        }
        return $items
    }
    if {$first eq "\{"} {
        if {![regexp {^(\{[^\}]*\})\s*(#.*)?$} $text -> inner]} {
            error "inline table not closed on its line: $text"
        }
        return $inner
    }
    regexp {^([^#]*)} $text -> bare
    set bare [string trim $bare]
    if {$bare in {true false} || [string is double -strict $bare]} {
        return $bare
    }
    error "no value: $text"
}

# FIGURES
# Figures per bench and corner from a signoff sim output folder: the lines 'name = value'
# of each run's deck log and post-script log (FOLDER/spec/BENCH/CORNER/run.log and
# post.log). signoff's own summary line is cut short after some figures, so the logs are
# read instead. A run with no deck log gives no entry; a figure that is no number makes
# the run an error.
proc rcreport::log_figures {folder benches corners} {
    set result {}
    foreach bench $benches {
        foreach corner $corners {
            set run [file join $folder spec $bench $corner]
            if {![file isfile [file join $run run.log]]} continue
            set figures {}
            foreach name {run.log post.log} {
                set path [file join $run $name]
                if {![file isfile $path]} continue
                set channel [open $path r]
                set text [read $channel]
                close $channel
                foreach line [split $text \n] {
                    if {![regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)} $line -> figure value]} continue
                    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                        set figures [dict create error "$name: $line"]
                        break
                    }
                    dict set figures $figure [format %.6g $value]
                }
                if {[dict exists $figures error]} break
            }
            dict set result "$bench $corner" $figures
        }
    }
    return $result
}

# VERDICTS
proc rcreport::applies {row corner} {
    return [expr {![dict exists $row corners] || $corner in [dict get $row corners]}]
}

proc rcreport::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    if {[llength $parts] == 0} { return "reported" }
    return [join $parts ", "]
}

proc rcreport::verdict {row value} {
    if {$value eq ""} { return "no figure" }
    if {![dict exists $row min] && ![dict exists $row max]} { return "reported" }
    if {[dict exists $row min] && $value < [dict get $row min]} { return "missed" }
    if {[dict exists $row max] && $value > [dict get $row max]} { return "missed" }
    return "met"
}
