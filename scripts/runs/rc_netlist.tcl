namespace eval rcnet {}

# NETS
# Magic names the pieces of a labelled net NET__label<k>xt<j> or NET__label<k>xn<j>.
proc rcnet::net_of {node} {
    regsub {__label[0-9]+x[tn][0-9]+$} $node {} net
    return $net
}

proc rcnet::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# READER
# Returns a dict: subckt (name and ports, or empty), elements (a list of dicts with
# kind, name, nodes, value, model and params). Anything other than comments,
# .subckt, .ends, R, C and X lines is an error, and so is an element that can't be read.
proc rcnet::read {path} {
    if {![file readable $path]} {
        error "rc netlist: $path can't be read"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # Continuation lines are joined first, keeping the number of the line they continue.
    set joined {}
    set number 0
    foreach raw [split $text \n] {
        incr number
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "rc netlist: $path line $number continues nothing"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }

    set subckt {}
    set ends 0
    set elements {}
    foreach entry $joined {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set where "$path line $number"
        if {[catch {set words [list {*}$line]}]} {
            error "rc netlist: $where can't be split into words: $line"
        }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$subckt ne "" || [llength $words] < 2} {
                error "rc netlist: $where has a second or empty .subckt"
            }
            set subckt [list [lindex $words 1] [lrange $words 2 end]]
            continue
        }
        if {$head eq ".ends"} {
            set ends 1
            continue
        }
        if {$ends} {
            error "rc netlist: $where follows .ends: $line"
        }
        lappend elements [rcnet::element $words $where]
    }
    if {$subckt ne "" && !$ends} {
        error "rc netlist: $path has no .ends"
    }
    if {[llength $elements] == 0} {
        error "rc netlist: $path holds no element"
    }
    return [dict create subckt $subckt elements $elements]
}

proc rcnet::element {words where} {
    set name [lindex $words 0]
    set kind [string toupper [string index $name 0]]
    switch -- $kind {
        R - C {
            if {[llength $words] != 4} {
                error "rc netlist: $where: $name needs two nodes and a value: $words"
            }
            lassign $words - a b value
            if {![rcnet::is_number $value]} {
                error "rc netlist: $where: $name has no plain number as its value: $value"
            }
            if {[string first = "$a$b"] >= 0} {
                error "rc netlist: $where: $name has a parameter for a node: $words"
            }
            return [dict create kind $kind name $name nodes [list $a $b] value $value \
                model {} params {}]
        }
        X {
            set first [lsearch -glob [lrange $words 1 end] *=*]
            set positional [expr {$first < 0 ? [lrange $words 1 end] : [lrange $words 1 $first]}]
            set params [expr {$first < 0 ? {} : [lrange $words [expr {$first + 1}] end]}]
            if {[llength $positional] < 3} {
                error "rc netlist: $where: $name needs two nodes and a model: $words"
            }
            foreach param $params {
                if {![regexp {^[^=]+=[^=]+$} $param]} {
                    error "rc netlist: $where: $name has a garbled parameter: $param"
                }
            }
            return [dict create kind X name $name nodes [lrange $positional 0 end-1] value {} \
                model [lindex $positional end] params $params]
        }
        default {
            error "rc netlist: $where: element $name is not R, C or X"
        }
    }
}

# WRITER
proc rcnet::line {element} {
    set words [list [dict get $element name] {*}[dict get $element nodes]]
    if {[dict get $element kind] eq "X"} {
        lappend words [dict get $element model] {*}[dict get $element params]
    } else {
        lappend words [dict get $element value]
    }
    return [join $words " "]
}

proc rcnet::write {path netlist header} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "* $line"
    }
    set subckt [dict get $netlist subckt]
    if {$subckt ne ""} {
        puts $channel [join [list .subckt [lindex $subckt 0] {*}[lindex $subckt 1]] " "]
    }
    foreach element [dict get $netlist elements] {
        puts $channel [rcnet::line $element]
    }
    if {$subckt ne ""} {
        puts $channel ".ends [lindex $subckt 0]"
    }
    close $channel
}
