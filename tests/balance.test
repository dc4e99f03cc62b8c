package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc run_script {args} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts bench balance.tcl] {*}$args \
            >$outFile 2>$errFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach file [list $outFile $errFile] {
        set channel [open $file r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc figures {folder} {
    lassign [run_script $folder] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    set result {}
    foreach line [split $out \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            return -code error "bad output line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

proc fails {folder pattern} {
    lassign [run_script $folder] status out err
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {$out ne ""} {
        lappend problems "stdout \"$out\""
    }
    if {![string match $pattern $err]} {
        lappend problems "stderr \"$err\" does not match \"$pattern\""
    }
    return $problems
}

# Compares figures with {name expected absolute-tolerance} triples.
proc compare {got expected} {
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $got $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $got $name] - $value) > $tolerance} {
            lappend problems "$name [dict get $got $name], expected $value"
        }
    }
    return $problems
}

# Writes balance.txt as wrdata does. points holds frequency, then the amplitude balance
# in dB and the phase balance in degrees that the row must give; outn is -1 throughout.
proc write_balance {folder points} {
    set pi [expr {acos(-1)}]
    set channel [open [file join $folder balance.txt] w]
    puts $channel " frequency         v(outp)           v(outp)           v(outn)           v(outn)"
    foreach {frequency amplitude phase} $points {
        set magnitude [expr {10 ** ($amplitude / 20.0)}]
        set angle [expr {$phase * $pi / 180}]
        puts $channel [format " %.10e %.10e %.10e %.10e %.10e" $frequency \
                [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}] -1.0 0.0]
    }
    close $channel
}

set grid {0.5e9 0.7e9 1e9 2e9 2.7e9 3e9}

proc sweep {amplitudes phases} {
    set points {}
    foreach frequency $::grid amplitude $amplitudes phase $phases {
        lappend points $frequency $amplitude $phase
    }
    return $points
}

# KNOWN ANSWERS
test balance-1.1 {equal and opposite outputs are balanced} -body {
    set path [folder even]
    write_balance $path [sweep {0 0 0 0 0 0} {0 0 0 0 0 0}]
    compare [figures $path] {balance_amp_max_db 0 1e-9 balance_phase_max_deg 0 1e-9
        balance_amp_2g_db 0 1e-9 balance_phase_2g_deg 0 1e-9}
} -result {}

test balance-1.2 {a flat 0.5 dB and 10 degrees read as such, with their signs at 2 GHz} -body {
    set path [folder flat]
    write_balance $path [sweep {0.5 0.5 0.5 0.5 0.5 0.5} {10 10 10 10 10 10}]
    compare [figures $path] {balance_amp_max_db 0.5 1e-6 balance_phase_max_deg 10 1e-6
        balance_amp_2g_db 0.5 1e-6 balance_phase_2g_deg 10 1e-6}
} -result {}

test balance-1.3 {outn larger and lagging gives negative signed figures} -body {
    set path [folder negative]
    write_balance $path [sweep {-1 -1 -1 -1 -1 -1} {-7 -7 -7 -7 -7 -7}]
    compare [figures $path] {balance_amp_max_db 1 1e-6 balance_phase_max_deg 7 1e-6
        balance_amp_2g_db -1 1e-6 balance_phase_2g_deg -7 1e-6}
} -result {}

test balance-1.4 {outputs in phase are 180 degrees out of balance} -body {
    set path [folder inphase]
    write_balance $path [sweep {0 0 0 0 0 0} {180 180 180 180 180 180}]
    compare [figures $path] {balance_phase_max_deg 180 1e-6}
} -result {}

# WORST POINT
test balance-2.1 {worst amplitude at the low band edge} -body {
    set path [folder amplow]
    write_balance $path [sweep {0 1.6 1.0 0.2 -0.5 0} {0 0 0 0 0 0}]
    compare [figures $path] {balance_amp_max_db 1.6 1e-6 balance_amp_max_ghz 0.7 1e-9
        balance_amp_2g_db 0.2 1e-6}
} -result {}

test balance-2.2 {worst amplitude at the high band edge} -body {
    set path [folder amphigh]
    write_balance $path [sweep {0 -0.5 1.0 0.2 1.6 0} {0 0 0 0 0 0}]
    compare [figures $path] {balance_amp_max_db 1.6 1e-6 balance_amp_max_ghz 2.7 1e-9}
} -result {}

test balance-2.3 {worst phase at the high band edge, then at the low} -body {
    set high [folder phasehigh]
    write_balance $high [sweep {0 0 0 0 0 0} {0 -7 -9 -13 -14 0}]
    set low [folder phaselow]
    write_balance $low [sweep {0 0 0 0 0 0} {0 -14 -9 -13 -7 0}]
    concat [compare [figures $high] {balance_phase_max_deg 14 1e-6 balance_phase_max_ghz 2.7 1e-9
            balance_phase_2g_deg -13 1e-6}] \
        [compare [figures $low] {balance_phase_max_deg 14 1e-6 balance_phase_max_ghz 0.7 1e-9}]
} -result {}

test balance-2.4 {points outside 0.7 to 2.7 GHz are ignored} -body {
    set path [folder outside]
    write_balance $path [sweep {6 0.3 0.3 0.3 0.3 -6} {40 2 2 2 2 -40}]
    compare [figures $path] {balance_amp_max_db 0.3 1e-6 balance_phase_max_deg 2 1e-6}
} -result {}

# BAD INPUT
test balance-3.1 {no balance.txt} -body {
    fails [folder empty] {*balance.txt: no such file*}
} -result {}

test balance-3.2 {a garbled number} -body {
    set path [folder garbled]
    write_balance $path [sweep {0 0 0 0 0 0} {0 0 0 0 0 0}]
    set channel [open [file join $path balance.txt] a]
    puts $channel " 3.1e9 1.0 0.0 -1.0 nan"
    close $channel
    fails $path {*not a finite number*}
} -result {}

test balance-3.3 {outn missing from the header} -body {
    set path [folder nooutn]
    set channel [open [file join $path balance.txt] w]
    puts $channel " frequency v(outp) v(outp)"
    puts $channel " 2e9 1.0 0.0"
    close $channel
    fails $path {*v(outn) must appear as exactly two adjacent columns*}
} -result {}

test balance-3.4 {a sweep that stops short of the band edge} -body {
    set path [folder short]
    write_balance $path {0.7e9 0 0 1e9 0 0 2e9 0 0 2.5e9 0 0}
    fails $path {*must reach 0.7 to 2.7 GHz*}
} -result {}

test balance-3.5 {no point at 2 GHz} -body {
    set path [folder nocentre]
    write_balance $path {0.7e9 0 0 1e9 0 0 1.9e9 0 0 2.7e9 0 0}
    fails $path {*no point at 2 GHz*}
} -result {}

test balance-3.6 {a row with a missing field} -body {
    set path [folder short_row]
    write_balance $path [sweep {0 0 0 0 0 0} {0 0 0 0 0 0}]
    set channel [open [file join $path balance.txt] a]
    puts $channel " 3.1e9 1.0 0.0 -1.0"
    close $channel
    fails $path {*4 fields, header has 5*}
} -result {}

file delete -force $scratch
cleanupTests
