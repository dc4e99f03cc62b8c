#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "rc_paths.tcl: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] rc_netlist.tcl]

# PATH LIST
# One path a line: name, from, net, model, on (a net that the model's devices touch), pins
# (positions on those devices), budget in ohm, and a description. from is a node, or a
# list of model, on and pins, whose pins are then all grounded (the plates of a
# decoupling capacitor, which are AC ground).
proc read_paths {path} {
    if {[catch {open $path r} channel]} {
        fail "$path can't be read"
    }
    set paths {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} count] || $count != 8} {
            fail "$path line $number needs eight fields: $line"
        }
        lassign $line name from net model on pins budget about
        if {[llength $from] != 1 && [llength $from] != 3} {
            fail "$path line $number: from must be a node or a list of model, on and pins"
        }
        set all_pins $pins
        if {[llength $from] == 3} {
            lappend all_pins {*}[lindex $from 2]
        }
        foreach pin $all_pins {
            if {![string is integer -strict $pin] || $pin < 1} {
                fail "$path line $number: pin $pin is no position"
            }
        }
        if {![rcnet::is_number $budget]} {
            fail "$path line $number: budget $budget is no number"
        }
        if {[dict exists $paths $name]} {
            fail "$path line $number: path $name is listed twice"
        }
        dict set paths $name [dict create from $from net $net model $model on $on \
            pins $pins budget $budget about $about]
    }
    close $channel
    if {[dict size $paths] == 0} {
        fail "$path lists no path"
    }
    return $paths
}

# TERMINALS
# The nodes of the selected device pins, one entry per pin, so a node shared by several
# fingers takes a share of the current for each.
proc terminals {elements path} {
    set found {}
    foreach element $elements {
        if {[dict get $element kind] ne "X" || [dict get $element model] ne [dict get $path model]} continue
        set nodes [dict get $element nodes]
        set touches 0
        foreach node $nodes {
            if {[rcnet::net_of $node] eq [dict get $path on]} { set touches 1 }
        }
        if {!$touches} continue
        foreach pin [dict get $path pins] {
            set node [lindex $nodes [expr {$pin - 1}]]
            if {$node ne "" && [rcnet::net_of $node] eq [dict get $path net]} {
                lappend found $node
            }
        }
    }
    return $found
}

# RESISTANCE
# The net's resistors alone, from grounded, 1 A shared equally over the terminals: the
# mean terminal voltage is the effective series resistance of the path.
proc resistance {elements name path folder} {
    set net [dict get $path net]
    set from [dict get $path from]
    if {[llength $from] == 3} {
        lassign $from from_model from_on from_pins
        set starts [lsort -unique [terminals $elements [dict create net $net model $from_model \
            on $from_on pins $from_pins]]]
        if {[llength $starts] == 0} {
            fail "$name: no pin $from_pins of a $from_model on $from_on lies on $net"
        }
    } else {
        set starts [list $from]
    }

    # resistors of the net, and the part of it that the from node reaches
    set resistors {}
    foreach element $elements {
        if {[dict get $element kind] ne "R"} continue
        lassign [dict get $element nodes] a b
        if {[rcnet::net_of $a] ne $net || [rcnet::net_of $b] ne $net || $a eq $b} continue
        if {[dict get $element value] <= 0} {
            fail "$name: [dict get $element name] has no positive value"
        }
        lappend resistors [list $a $b [dict get $element value]]
        lappend neighbours($a) $b
        lappend neighbours($b) $a
    }
    foreach start $starts {
        if {![info exists neighbours($start)]} {
            fail "$name: node $start has no resistor of net $net"
        }
        dict set grounded $start 1
    }
    set ends [terminals $elements $path]
    if {[llength $ends] == 0} {
        fail "$name: no pin [dict get $path pins] of a [dict get $path model] on [dict get $path on] lies on $net"
    }
    set reached $grounded
    set queue $starts
    while {[llength $queue] > 0} {
        set queue [lassign $queue node]
        foreach next $neighbours($node) {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    foreach node $ends {
        if {![dict exists $reached $node]} {
            fail "$name: terminal node $node is not reached from [join $starts {, }]"
        }
    }

    # deck
    set count [llength $ends]
    foreach node $ends {
        dict incr shares $node
    }
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "rc path $name: [dict get $path about]"
    set k 0
    foreach resistor $resistors {
        lassign $resistor a b value
        if {![dict exists $reached $a]} continue
        set a [expr {[dict exists $grounded $a] ? 0 : $a}]
        set b [expr {[dict exists $grounded $b] ? 0 : $b}]
        if {$a eq $b} continue
        puts $channel "R[incr k] $a $b $value"
    }
    set k 0
    set probes {}
    dict for {node share} $shares {
        if {[dict exists $grounded $node]} continue
        incr k
        puts $channel "I$k 0 $node [expr {double($share) / $count}]"
        lappend probes $k $node $share
    }
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    foreach {k node share} $probes {
        puts $channel "let t$k = v($node)"
        puts $channel "print t$k"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel

    if {[catch {exec ngspice -b -n $deck >& $log}]} {
        fail "$name: ngspice failed (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*[Ee]rror.*$} $text message]} {
        fail "$name: ngspice: $message (see $log)"
    }
    set sum 0.0
    foreach {k node share} $probes {
        if {![regexp -line "^t$k = (\\S+)\$" $text -> volts] || ![string is double -strict $volts]} {
            fail "$name: no voltage at $node in $log"
        }
        set sum [expr {$sum + $share * $volts}]
    }
    return [list [expr {$sum / $count}] $count]
}

# MAIN
if {[llength $argv] != 3} {
    fail "usage: tclsh scripts/runs/rc_paths.tcl extracted.spice paths.txt folder"
}
lassign $argv input list folder
set paths [read_paths $list]
if {[catch {rcnet::read $input} netlist]} {
    fail $netlist
}
set elements [dict get $netlist elements]
file mkdir $folder

puts [format "%-12s %-38s %6s %10s %10s  %s" path from/to pins ohm budget verdict]
dict for {name path} $paths {
    lassign [resistance $elements $name $path $folder] ohm count
    set verdict [expr {$ohm <= [dict get $path budget] ? "met" : "missed"}]
    puts [format "%-12s %-38s %6d %10.3f %10s  %s" $name [dict get $path about] $count $ohm \
        "at most [dict get $path budget]" $verdict]
}
