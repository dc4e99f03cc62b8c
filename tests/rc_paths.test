package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rc]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc run_script {netlist paths} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts runs rc_paths.tcl] $netlist \
            $paths [file join $::scratch decks] >$outFile 2>$errFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim [slurp $outFile]] [string trim [slurp $errFile]]]
}

# Runs the given path lines on a netlist. Returns a dict of name {pins ohm verdict}.
proc resistances {netlist lines} {
    lassign [run_script $netlist [spill paths.txt [join $lines \n]]] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    set result {}
    foreach line [lrange [split $out \n] 1 end] {
        if {![regexp {^(\S+)\s.*\s([0-9]+)\s+(-?[0-9.]+)\s+at most \S+\s+(met|missed)$} $line -> name pins ohm verdict]} {
            return -code error "bad output line \"$line\""
        }
        dict set result $name [list $pins $ohm $verdict]
    }
    return $result
}

proc near {got expected} {
    lassign $got pins ohm verdict
    if {abs($ohm - $expected) > 0.0015} {
        return "$ohm ohm against $expected"
    }
    return ""
}

proc fails {pattern netlist lines} {
    lassign [run_script $netlist [spill paths.txt [join $lines \n]]] status out err
    set problems {}
    if {$status == 0} { lappend problems "exit status 0" }
    if {![string match $pattern $err]} { lappend problems "stderr \"$err\" does not match \"$pattern\"" }
    return $problems
}

set netlist [file join $cases paths.spice]

# The case netlist with two branches exchanged
proc swapped {map} {
    return [spill swapped.spice [string map $map [slurp $::netlist]]]
}

# KNOWN ANSWERS
# Sources: 1 ohm to a junction, then 2 ohm to each of two fingers: 1 + 0.5 * 2 = 2 ohm.
test rc_paths-1.1 {two equal fingers through a shared resistor} -body {
    set got [resistances $netlist {{sources src src sg13_lv_nmos gt {1 3} 0.3 "src to the sources"}}]
    list [lindex [dict get $got sources] 0] [near [dict get $got sources] 2.0] [lindex [dict get $got sources] 2]
} -result {2 {} missed}

# With the bulk pins on the junction (1 V), four pins share the ampere: the fingers read
# 1 + 0.25 * 2 = 1.5 V, the bulks 1 V, so 1.25 ohm.
test rc_paths-1.2 {the pins chosen are the pins counted} -body {
    set got [resistances $netlist {{sources src src sg13_lv_nmos gt {1 3 4} 2 "src to sources and bulks"}}]
    list [lindex [dict get $got sources] 0] [near [dict get $got sources] 1.25] [lindex [dict get $got sources] 2]
} -result {4 {} met}

# Gates: 4 and 8 ohm branches at 0.5 A each, 2 and 4 V, so 3 ohm (4 || 8 would be 2.67).
test rc_paths-1.3 {unequal branches} -body {
    set got [resistances $netlist {{gates gt gt sg13_lv_nmos gt {2} 2 "gt to the gates"}}]
    list [lindex [dict get $got gates] 0] [near [dict get $got gates] 3.0] [lindex [dict get $got gates] 2]
} -result {2 {} missed}

test rc_paths-1.4 {unequal branches in the other order} -body {
    set path [swapped {"Rw3 gt gt__label2xt1 4.0" "Rw3 gt gt__label2xt1 8.0" "Rw4 gt gt__label2xt2 8.0" "Rw4 gt gt__label2xt2 4.0"}]
    set got [resistances $path {{gates gt gt sg13_lv_nmos gt {2} 2 "gt to the gates"}}]
    list [slurp $path] ne {} [near [dict get $got gates] 3.0]
} -match glob -result {*Rw3 gt gt__label2xt1 8.0*Rw4 gt gt__label2xt2 4.0* ne {} {}}

# Two fingers share the 1 ohm node and one has the 3 ohm node: 2/3 V and 1 V, so
# (2 * 2/3 + 1) / 3 = 7/9 ohm. Taking each node once would give 1 ohm.
test rc_paths-1.5 {fingers that share a node each take their share} -body {
    set got [resistances $netlist {{shared gs gs sg13_lv_nmos gs {2} 2 "gs to three gates"}}]
    list [lindex [dict get $got shared] 0] [near [dict get $got shared] [expr {7.0 / 9}]]
} -result {3 {}}

# Exchanged, the shared node has 3 ohm: 2 V and 1/3 V, so (2 * 2 + 1/3) / 3 = 13/9 ohm.
test rc_paths-1.6 {shared node, branches exchanged} -body {
    set path [swapped {"Rw5 gs gs__label6xt1 1.0" "Rw5 gs gs__label6xt1 3.0" "Rw6 gs gs__label6xt2 3.0" "Rw6 gs gs__label6xt2 1.0"}]
    set got [resistances $path {{shared gs gs sg13_lv_nmos gs {2} 2 "gs to three gates"}}]
    near [dict get $got shared] [expr {13.0 / 9}]
} -result {}

test rc_paths-1.7 {one capacitor plate through 4 ohm, and several paths in one list} -body {
    set got [resistances $netlist {
        {cap gt gt cap_cmim gt {1 2} 2 "gt to the capacitor"}
        {sources src src sg13_lv_nmos gt {1 3} 0.3 "src to the sources"}
    }]
    list [dict keys $got] [near [dict get $got cap] 4.0] [near [dict get $got sources] 2.0]
} -result {{cap sources} {} {}}

# From the capacitor's plate (on X0's gate node) to both gates: X0 reads 0 V and X1
# 0.5 A through 4 + 8 ohm, 6 V, so 3 ohm.
test rc_paths-1.8 {from a capacitor's plate, grounded, to the gates} -body {
    set got [resistances $netlist {{tap {cap_cmim gt {1}} gt sg13_lv_nmos gt {2} 2 "the capacitor to the gates"}}]
    list [lindex [dict get $got tap] 0] [near [dict get $got tap] 3.0] [lindex [dict get $got tap] 2]
} -result {2 {} missed}

# From both source fingers, grounded together, to the drain-side finger pins on dr: the
# fingers' source nodes are 0 V and dr lies 1 ohm from vss, which no path reaches, so the
# pins reachable through src alone are the sources themselves.
test rc_paths-1.9 {from pins that are also the terminals read zero} -body {
    set got [resistances $netlist {{self {sg13_lv_nmos gt {1 3}} src sg13_lv_nmos gt {1 3} 2 "sources to themselves"}}]
    near [dict get $got self] 0.0
} -result {}

# FAILURES
test rc_paths-2.1 {a from node that is not in the netlist fails} -body {
    fails {*node nosuch has no resistor of net nosuch*} $netlist {{lost nosuch nosuch sg13_lv_nmos gt {1 3} 1 "nothing"}}
} -result {}

test rc_paths-2.2 {a pin that the from node does not reach fails} -body {
    fails {*terminal node src__label1xt9 is not reached from src*} $netlist {{island src src sg13_lv_nmos gi {1 3} 1 "src to an island"}}
} -result {}

test rc_paths-2.3 {no device on the named net fails} -body {
    fails {*none: no pin 1 3 of a sg13_lv_nmos on absent lies on src*} $netlist {{none src src sg13_lv_nmos absent {1 3} 1 "nothing"}}
} -result {}

test rc_paths-2.4 {a path line with a field missing fails} -body {
    fails {*line 1 needs eight fields*} $netlist {{short src src sg13_lv_nmos gt {1 3} "no budget"}}
} -result {}

test rc_paths-2.5 {a budget that is no number fails} -body {
    fails {*budget low is no number*} $netlist {{sources src src sg13_lv_nmos gt {1 3} low "src"}}
} -result {}

test rc_paths-2.6 {a garbled netlist line fails} -body {
    set path [spill garbled.spice [string map {"Rw8 dr vss 1.0" "Rw8 dr 1.0"} [slurp $netlist]]]
    fails {*Rw8 needs two nodes and a value*} $path {{sources src src sg13_lv_nmos gt {1 3} 0.3 "src"}}
} -result {}

test rc_paths-2.7 {an empty path list fails} -body {
    fails {*lists no path*} $netlist {{# nothing}}
} -result {}

test rc_paths-2.8 {a from list without pins fails} -body {
    fails {*from must be a node or a list of model, on and pins*} $netlist {{bad {cap_cmim gt} gt sg13_lv_nmos gt {2} 2 "no pins"}}
} -result {}

test rc_paths-2.9 {a from device that is not on the net fails} -body {
    fails {*no pin 1 of a cap_cmim on absent lies on gt*} $netlist {{bad {cap_cmim absent {1}} gt sg13_lv_nmos gt {2} 2 "nothing"}}
} -result {}

file delete -force $scratch
cleanupTests
