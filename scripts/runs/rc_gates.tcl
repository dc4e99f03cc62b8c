#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "rc_gates.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] rc_netlist.tcl]

if {[llength $argv] < 3} {
    fail "usage: tclsh scripts/runs/rc_gates.tcl extracted.spice merged.spice NET ?NET ...?"
}
set nets [lrange $argv 2 end]
lassign $argv input output

if {[catch {rcnet::read $input} netlist]} {
    fail $netlist
}
set elements [dict get $netlist elements]

# NODES OF THE MERGED NETS
foreach net $nets {
    set nodes($net) {}
}
foreach element $elements {
    foreach node [dict get $element nodes] {
        set net [rcnet::net_of $node]
        if {[info exists nodes($net)] && $node ni $nodes($net)} {
            lappend nodes($net) $node
        }
    }
}
foreach net $nets {
    if {[llength $nodes($net)] == 0} {
        fail "net $net is not in $input"
    }
    set dropped($net) 0
}

# MERGE
# A resistor inside a merged net goes, every node of that net becomes the net itself, and
# a capacitor left with both plates on one node goes too.
set kept {}
set shorted_caps 0
foreach element $elements {
    set renamed {}
    foreach node [dict get $element nodes] {
        set net [rcnet::net_of $node]
        lappend renamed [expr {[info exists nodes($net)] ? $net : $node}]
    }
    set kind [dict get $element kind]
    if {$kind in {R C} && [lindex $renamed 0] eq [lindex $renamed 1]
            && [info exists nodes([lindex $renamed 0])]} {
        if {$kind eq "R"} {
            incr dropped([lindex $renamed 0])
        } else {
            incr shorted_caps
        }
        continue
    }
    dict set element nodes $renamed
    lappend kept $element
}
dict set netlist elements $kept

set header [list "[file tail $input] with the gate nets $nets merged by scripts/runs/rc_gates.tcl"]
if {[catch {rcnet::write $output $netlist $header} message]} {
    fail "$output: $message"
}

foreach net $nets {
    puts "$net: [llength $nodes($net)] nodes merged, $dropped($net) resistors dropped"
}
puts "capacitors dropped with both plates on one merged node: $shorted_caps"
