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

proc run_script {args} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts runs rc_gates.tcl] {*}$args \
            >$outFile 2>$errFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    return [list $status [string trim [slurp $outFile]] [string trim [slurp $errFile]]]
}

# Lines of a netlist without its comments
proc body {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }
    return $lines
}

# The case netlist with one line added before .ends
proc garbled {line} {
    set path [file join $::scratch garbled.spice]
    set text [string map [list ".ends core" "$line\n.ends core"] [slurp [file join $::cases gates.spice]]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc fails {pattern args} {
    lassign [run_script {*}$args] status out err
    set problems {}
    if {$status == 0} { lappend problems "exit status 0" }
    if {![string match $pattern $err]} { lappend problems "stderr \"$err\" does not match \"$pattern\"" }
    return $problems
}

# KNOWN ANSWER
test rc_gates-1.1 {g merged: its resistors go, its capacitors stay on g, the rest is untouched} -body {
    set output [file join $::scratch merged.spice]
    lassign [run_script [file join $::cases gates.spice] $output g] status out err
    list $status $out [expr {[body $output] eq [body [file join $::cases gates_g.spice]]}]
} -result [list 0 "g: 5 nodes merged, 4 resistors dropped\ncapacitors dropped with both plates on one merged node: 1" 1]

test rc_gates-1.2 {a net that only shares a prefix keeps its resistor and its pieces} -body {
    set output [file join $::scratch merged.spice]
    run_script [file join $::cases gates.spice] $output g
    set lines [body $output]
    list [lsearch -inline $lines {Rw6 *}] [lsearch -inline $lines {X3 *}]
} -result {{Rw6 g2 g2__label4xt0 8.5} {X3 d g2__label4xt0 vss vss sg13_lv_nmos w=5u l=0.13u pre_layout=0}}

test rc_gates-1.3 {two nets merged at once} -body {
    set output [file join $::scratch merged.spice]
    lassign [run_script [file join $::cases gates.spice] $output g a] status out err
    set lines [body $output]
    list $status [lsearch -all -inline $lines {Rw*}] [lsearch -inline $lines {X2 *}] \
        [lsearch -inline $lines {Cw1 *}]
} -result {0 {{Rw5 s__label3xt0 s__label3xt1 0.7} {Rw6 g2 g2__label4xt0 8.5}} {X2 a g cap_cmim l=40u w=40u} {Cw1 g a 2e-16}}

test rc_gates-1.4 {device parameters and the floating-node resistor are kept as written} -body {
    set output [file join $::scratch merged.spice]
    run_script [file join $::cases gates.spice] $output g
    set lines [body $output]
    list [lsearch -inline $lines {X0 *}] [lsearch -inline $lines {Rfloat0 *}] [lindex $lines 0] [lindex $lines end]
} -result {{X0 d g s__label3xt0 vss sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1} {Rfloat0 net_1_2_3 0 1e15} {.subckt core a g vss} {.ends core}}

# FAILURES
test rc_gates-2.1 {an absent net fails and names it} -body {
    fails {*net nosuch is not in*} [file join $::cases gates.spice] [file join $::scratch out.spice] g nosuch
} -result {}

test rc_gates-2.2 {a resistor with one node fails} -body {
    fails {*line 19*Rw9 needs two nodes and a value*} [garbled "Rw9 g__label1xt1 4.2"] [file join $::scratch out.spice] g
} -result {}

test rc_gates-2.3 {a value that is no plain number fails} -body {
    fails {*Cw9 has no plain number*} [garbled "Cw9 g vss 1e-15x"] [file join $::scratch out.spice] g
} -result {}

test rc_gates-2.4 {an element other than R, C and X fails} -body {
    fails {*element M9 is not R, C or X*} [garbled "M9 d g s vss nmos"] [file join $::scratch out.spice] g
} -result {}

test rc_gates-2.5 {a device without a model fails} -body {
    fails {*X9 needs two nodes and a model*} [garbled "X9 d w=5u"] [file join $::scratch out.spice] g
} -result {}

test rc_gates-2.6 {a missing input fails} -body {
    fails {*can't be read*} [file join $::scratch none.spice] [file join $::scratch out.spice] g
} -result {}

test rc_gates-2.7 {no net given fails} -body {
    fails {*usage*} [file join $::cases gates.spice] [file join $::scratch out.spice]
} -result {}

file delete -force $scratch
cleanupTests
