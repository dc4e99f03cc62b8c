package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc run_snippet {body} {
    set script [string cat \
            "set script_name fourier\n" \
            "source [list [file join $::root scripts lib post_common.tcl]]\n" \
            "source [list [file join $::root scripts lib fourier.tcl]]\n" \
            $body]
    set status 0
    if {[catch {exec [info nameofexecutable] << $script} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    list $status [string trim $output]
}

proc near {got expected tolerance} {
    set problems {}
    foreach value $got reference $expected {
        if {![string is double -strict $value] || abs($value - $reference) > $tolerance} {
            lappend problems "$value, expected $reference"
        }
    }
    return $problems
}

# Two columns written as wrdata does: a 2 GHz cosine of amplitude 0.3 and phase
# 0.7 rad in vout, and one of 0.1 and -1.2 rad at 1.8 GHz in vpin, 10 ps apart.
proc wave {name} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " time vout vpin"
    set pi [expr {acos(-1)}]
    for {set step 0} {$step <= 1000} {incr step} {
        set t [expr {$step * 10e-12}]
        puts $channel [format " %.10e %.10e %.10e" $t \
                [expr {0.3 * cos(2 * $pi * 2e9 * $t + 0.7)}] \
                [expr {0.1 * cos(2 * $pi * 1.8e9 * $t - 1.2)}]]
    }
    close $channel
    return $path
}
set path [wave twocolumns.txt]

# PHASORS
test fourier-1.1 {amplitude and phase from t = 0} -body {
    lassign [run_snippet "puts \[lindex \[phasors [list $path] 5e-9 10e-9 {2e9}\] 0\]"] status out
    near $out [list [expr {0.3 * cos(0.7)}] [expr {0.3 * sin(0.7)}]] 1e-6
} -result {}

test fourier-1.2 {negative phase in another column} -body {
    lassign [run_snippet "puts \[lindex \[phasors [list $path] 5e-9 10e-9 {1.8e9} vpin\] 0\]"] status out
    near $out [list [expr {0.1 * cos(-1.2)}] [expr {0.1 * sin(-1.2)}]] 1e-6
} -result {}

test fourier-1.3 {other window, same phasor} -body {
    lassign [run_snippet "puts \[lindex \[phasors [list $path] 2.5e-9 7.5e-9 {2e9}\] 0\]"] status out
    near $out [list [expr {0.3 * cos(0.7)}] [expr {0.3 * sin(0.7)}]] 1e-6
} -result {}

test fourier-1.4 {amplitudes keep their magnitude} -body {
    lassign [run_snippet "puts \[amplitudes [list $path] 5e-9 10e-9 {2e9 1.8e9}\]"] status out
    near $out {0.3 0.0} 1e-6
} -result {}

test fourier-1.5 {missing column} -body {
    lassign [run_snippet "phasors [list $path] 5e-9 10e-9 {2e9} vrf"] status out
    list $status [string match {*must name the columns time and vrf*} $out]
} -result {1 1}

file delete -force $scratch
cleanupTests
