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
        fail "usage: tclsh scripts/bench/$::script_name ?folder?"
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

# A table from ngspice's wrdata with wr_singlescale and wr_vecnames: one frequency column,
# and each complex vector of names as two adjacent columns (real, imaginary). Returns a
# list of rows, each a frequency and a dict of name to {real imaginary}.
proc read_complex_table {path names} {
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend rows [list $number $fields]
        }
    }
    if {[llength $rows] < 2} {
        fail "$path: needs a header and at least one data row"
    }

    set header [string tolower [lindex $rows 0 1]]
    set width [llength $header]
    set frequencyColumns [lsearch -all -exact $header frequency]
    if {[llength $frequencyColumns] != 1} {
        fail "$path: header must hold exactly one frequency column"
    }
    set frequencyColumn [lindex $frequencyColumns 0]
    set columns [dict create]
    foreach name $names {
        set found [lsearch -all -exact $header [string tolower $name]]
        if {[llength $found] != 2 || [lindex $found 1] != [lindex $found 0] + 1} {
            fail "$path: $name must appear as exactly two adjacent columns (real, imaginary)"
        }
        dict set columns $name [lindex $found 0]
    }

    set table {}
    foreach row [lrange $rows 1 end] {
        lassign $row number fields
        if {[llength $fields] != $width} {
            fail "$path line $number: [llength $fields] fields, header has $width"
        }
        set values {}
        foreach field $fields {
            lappend values [parse_number $field "$path line $number"]
        }
        set vectors [dict create]
        dict for {name column} $columns {
            dict set vectors $name [lrange $values $column [expr {$column + 1}]]
        }
        lappend table [list [lindex $values $frequencyColumn] $vectors]
    }
    return $table
}
