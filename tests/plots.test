package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
# Six curves of 26 points from 0.5 to 3 GHz, as wrdata writes them.
proc runs {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach {bench curves} {gain_curves {gain_hp gain_lp} s11_curves {s11_hp s11_lp}
            nf_curves {nf_hp nf_lp}} {
        set path [file join $folder lna_plots.sim.$bench spec $bench tt]
        file mkdir $path
        foreach curve $curves {
            set channel [open [file join $path $curve.txt] w]
            puts $channel " frequency         [lindex [split $curve _] 0]"
            for {set point 0} {$point <= 25} {incr point} {
                puts $channel [format " %.10e %.10e " [expr {0.5e9 + 1e8 * $point}] 1.5]
            }
            close $channel
        }
    }
    return $folder
}

proc curve_file {folder bench curve} {
    return [file join $folder lna_plots.sim.$bench spec $bench tt $curve.txt]
}

proc replace_line {path number text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines $number $text
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# Returns an empty string when the generator fails with a message matching pattern and
# writes no plot.
proc fails {folder pattern} {
    set output [file join $folder out]
    file mkdir $output
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts doc plots.tcl] \
            $folder $output 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {![string match $pattern $message]} {
        lappend problems "output \"$message\" does not match \"$pattern\""
    }
    if {[llength [glob -nocomplain -directory $output *.png]] > 0} {
        lappend problems "a plot was written"
    }
    return $problems
}

# BAD CURVES
test plots-1.1 "missing curve file" -body {
    set folder [runs missing]
    file delete [curve_file $folder nf_curves nf_lp]
    fails $folder "*nf_lp.txt: no such file*"
} -result {}

test plots-1.2 "value that is no number" -body {
    set folder [runs number]
    replace_line [curve_file $folder s11_curves s11_hp] 4 " 8.0000000000e+08 -1.2x"
    fails $folder "*s11_hp.txt line 5: \"-1.2x\" is not a finite number*"
} -result {}

test plots-1.3 "row with one column" -body {
    set folder [runs column]
    replace_line [curve_file $folder gain_curves gain_lp] 3 " 7.0000000000e+08"
    fails $folder "*gain_lp.txt line 4: expected two columns*"
} -result {}

test plots-1.4 "wrong vector in the header" -body {
    set folder [runs header]
    replace_line [curve_file $folder gain_curves gain_hp] 0 " frequency s11"
    fails $folder "*gain_hp.txt: header*"
} -result {}

test plots-1.5 "sweep cut short" -body {
    set folder [runs short]
    set path [curve_file $folder nf_curves nf_hp]
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 0 21]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    fails $folder "*nf_hp.txt: runs from * Hz, not 0.5 to 3 GHz*"
} -result {}

file delete -force $scratch
cleanupTests
