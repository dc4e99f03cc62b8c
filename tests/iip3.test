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
    if {[catch {exec [info nameofexecutable] [file join $::root scripts bench iip3.tcl] {*}$args \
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

proc figures {args} {
    lassign [run_script {*}$args] status out err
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

# Returns an empty string when the run fails cleanly with a message matching pattern.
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
            lappend problems "$name = [dict get $got $name], expected $value"
        }
    }
    return $problems
}

proc db {amplitude} {expr {20 * log10(abs($amplitude))}}

proc rewrite {path from to} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regsub $from $text $to text] != 1} {
        return -code error "no \"$from\" in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# TWO-TONE SYNTHESIS
# The input x is the source EMF. A tone of available power P into 50 ohm has the peak
# EMF sqrt(8 * 50 * P), and the small-signal intercept A^2 = 4/3 |a1/a3| converts to
# power the same way.
proc emf {dbm} {expr {sqrt(8 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}}
proc dbm {emf} {expr {10 * log10($emf ** 2 / (8 * 50) / 1e-3)}}

set gain 4.0
set cubic [expr {-4.0 / 3 * $gain / [emf -5.0] ** 2}]
set defaults [dict create a1 $gain a3 $cubic a5 0.0 extras {} \
    pin_lo_dbm -30.0 pin_hi_dbm -25.0 f1 2e9 f2 2.2e9 \
    t_start 5e-9 t_stop 10e-9 first 4e-9 last 10e-9 step 10e-12 delay 0.137e-9]

# Extras are {frequency coefficient power} tones of amplitude coefficient * A^power.
# Every tone starts at the delay to avoid a waveform that is symmetric about the window edges.
proc output {options amplitude time} {
    dict with options {}
    set pi [expr {acos(-1)}]
    set time [expr {$time - $delay}]
    set x [expr {$amplitude * (cos(2 * $pi * $f1 * $time) + cos(2 * $pi * $f2 * $time))}]
    set y [expr {$a1 * $x + $a3 * $x ** 3 + $a5 * $x ** 5}]
    foreach {frequency coefficient power} $extras {
        set y [expr {$y + $coefficient * $amplitude ** $power * cos(2 * $pi * $frequency * $time)}]
    }
    return $y
}

proc bench {name args} {
    set options [dict merge $::defaults $args]
    set path [folder $name]
    set channel [open [file join $path twotone.txt] w]
    foreach key {pin_lo_dbm pin_hi_dbm f1 f2 t_start t_stop} {
        puts $channel "$key = [dict get $options $key]"
    }
    close $channel
    foreach level {lo hi} {
        set amplitude [emf [dict get $options pin_${level}_dbm]]
        set channel [open [file join $path twotone_$level.txt] w]
        puts $channel [format " %-15s %-15s" time vout]
        set count [expr {round(([dict get $options last] - [dict get $options first]) / [dict get $options step])}]
        for {set index 0} {$index <= $count} {incr index} {
            set time [expr {[dict get $options first] + $index * [dict get $options step]}]
            puts $channel [format " %.8e % .10e" $time [output $options $amplitude $time]]
        }
        close $channel
    }
    return $path
}

# Exact tone and IM3 amplitudes of a cubic with in-phase extras (a5 must be zero).
proc expected {args} {
    set options [dict merge $::defaults $args]
    dict with options {}
    set lower [expr {2 * $f1 - $f2}]
    set upper [expr {2 * $f2 - $f1}]
    foreach level {lo hi} {
        set amplitude [emf [set pin_${level}_dbm]]
        set tone1 [format %.9g $f1]
        set tone2 [format %.9g $f2]
        set im3Lower [format %.9g $lower]
        set im3Upper [format %.9g $upper]
        set line($tone1) [expr {$a1 * $amplitude + 9.0 / 4 * $a3 * $amplitude ** 3}]
        set line($tone2) $line($tone1)
        set line($im3Lower) [expr {3.0 / 4 * $a3 * $amplitude ** 3}]
        set line($im3Upper) $line($im3Lower)
        foreach {frequency coefficient power} $extras {
            set key [format %.9g $frequency]
            set line($key) [expr {$line($key) + $coefficient * $amplitude ** $power}]
        }
        set fund($level) [expr {min([db $line($tone1)], [db $line($tone2)])}]
        set im3($level) [expr {max([db $line($im3Lower)], [db $line($im3Upper)])}]
        set iip3($level) [expr {[set pin_${level}_dbm] + ($fund($level) - $im3($level)) / 2}]
    }
    set span [expr {$pin_hi_dbm - $pin_lo_dbm}]
    dict create iip3_dbm $iip3(lo) iip3_hi_dbm $iip3(hi) \
        im3_slope [expr {($im3(hi) - $im3(lo)) / $span}] \
        fund_slope [expr {($fund(hi) - $fund(lo)) / $span}] \
        out_fund_lo_dbv $fund(lo) im3_lo_dbv $im3(lo)
}

proc exact {expected {tolerance 1e-4}} {
    set result {}
    dict for {name value} $expected {
        lappend result $name $value $tolerance
    }
    return $result
}

# KNOWN ANSWERS
test iip3-1.1 {cubic amplifier matches the exact tone levels} -body {
    compare [figures [bench cubic]] [exact [expected]]
} -result {}

test iip3-1.2 {cubic amplifier is within 0.2 dB of the small-signal intercept} -body {
    set got [figures [bench smallsignal]]
    compare $got [list iip3_dbm -5.0 0.2 iip3_hi_dbm -5.0 0.2 im3_slope 3.0 1e-3 fund_slope 1.0 0.05 \
        out_fund_lo_dbv [db [expr {$gain * [emf -30.0]}]] 0.2]
} -result {}

test iip3-1.3 {doubling a1 raises the intercept by 3.01 dB} -body {
    set single [dict get [figures [bench single]] iip3_dbm]
    set double [dict get [figures [bench double a1 [expr {2 * $gain}]]] iip3_dbm]
    compare [dict create rise [expr {$double - $single}]] [list rise [expr {10 * log10(2)}] 0.05]
} -result {}

test iip3-1.4 {doubled a1 matches the exact tone levels} -body {
    set options [list a1 [expr {2 * $gain}]]
    compare [figures [bench doubled {*}$options]] [exact [expected {*}$options]]
} -result {}

test iip3-1.5 {expansive cubic} -body {
    set options [list a3 [expr {-$cubic}]]
    compare [figures [bench expansive {*}$options]] [exact [expected {*}$options]]
} -result {}

test iip3-1.6 {window edges between samples} -body {
    compare [figures [bench offgrid first 4.003e-9 last 10.013e-9]] [exact [expected] 0.05]
} -result {}

test iip3-1.7 {two periods of the tone spacing} -body {
    compare [figures [bench twoperiods first 0.0 t_start 0.0]] [exact [expected]]
} -result {}

test iip3-1.8 {folder from SIGNOFF_DIR without an argument} -setup {
    set saved [array get env SIGNOFF_DIR]
} -body {
    set env(SIGNOFF_DIR) [bench environment]
    compare [figures] [exact [expected]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {}

# WORSE SIDE
set im3Term [expr {3.0 / 4 * $cubic}]

test iip3-2.1 {larger IM3 on the lower side} -body {
    set options [list extras [list 1.8e9 [expr {0.5 * $im3Term}] 3]]
    set got [figures [bench lowerside {*}$options]]
    list [compare $got [exact [expected {*}$options]]] \
        [compare $got [list iip3_dbm [expr {[dict get [expected] iip3_dbm] - 10 * log10(1.5)}] 1e-3]]
} -result {{} {}}

test iip3-2.2 {larger IM3 on the upper side} -body {
    set options [list extras [list 2.4e9 [expr {0.5 * $im3Term}] 3]]
    set got [figures [bench upperside {*}$options]]
    list [compare $got [exact [expected {*}$options]]] \
        [compare $got [list iip3_dbm [expr {[dict get [expected] iip3_dbm] - 10 * log10(1.5)}] 1e-3]]
} -result {{} {}}

test iip3-2.3 {weaker fundamental at f1} -body {
    set options [list extras [list 2e9 [expr {-0.2 * $gain}] 1]]
    set got [figures [bench weakf1 {*}$options]]
    list [compare $got [exact [expected {*}$options]]] \
        [compare $got [list out_fund_lo_dbv [db [expr {0.8 * $gain * [emf -30.0]}]] 0.2]]
} -result {{} {}}

test iip3-2.4 {weaker fundamental at f2} -body {
    set options [list extras [list 2.2e9 [expr {-0.2 * $gain}] 1]]
    set got [figures [bench weakf2 {*}$options]]
    list [compare $got [exact [expected {*}$options]]] \
        [compare $got [list out_fund_lo_dbv [db [expr {0.8 * $gain * [emf -30.0]}]] 0.2]]
} -result {{} {}}

# OUT OF THE WEAKLY NONLINEAR REGION
test iip3-3.1 {levels near compression} -body {
    fails [bench compressed pin_lo_dbm -13.0 pin_hi_dbm -10.5] \
        "*fundamental slope * lies outside 0.7 to 1.3, so the levels are not in the weakly nonlinear region*"
} -result {}

test iip3-3.2 {IM3 from a fixed spur} -body {
    fails [bench spur extras [list 2.4e9 [expr {5 * $im3Term * [emf -25.0] ** 3}] 0]] \
        "*IM3 slope * lies outside 2 to 4, so the levels are not in the weakly nonlinear region*"
} -result {}

test iip3-3.3 {IM3 dominated by the fifth order} -body {
    fails [bench fifth a3 [expr {$cubic / 1000}] a5 [expr {-$cubic * 10 / [emf -30.0] ** 2}]] \
        "*IM3 slope * lies outside 2 to 4*"
} -result {}

test iip3-3.4 {linear amplifier has no intercept} -body {
    fails [bench linear a3 0.0] "*twotone_lo.txt: IM3 lies * dB below the tones, below the numerical floor*"
} -result {}

test iip3-3.5 {levels in the wrong order} -body {
    fails [bench swapped pin_lo_dbm -25.0 pin_hi_dbm -30.0] "*pin_hi_dbm (-30.0) must exceed pin_lo_dbm (-25.0)*"
} -result {}

test iip3-3.6 {equal levels} -body {
    fails [bench equal pin_hi_dbm -30.0] "*pin_hi_dbm (-30.0) must exceed pin_lo_dbm (-30.0)*"
} -result {}

# BAD INPUT
test iip3-4.1 {missing settings file} -body {
    set path [bench nosettings]
    file delete [file join $path twotone.txt]
    fails $path "*twotone.txt: no such file*"
} -result {}

test iip3-4.2 {missing waveform file} -body {
    set path [bench nohigh]
    file delete [file join $path twotone_hi.txt]
    fails $path "*twotone_hi.txt: no such file*"
} -result {}

test iip3-4.3 {missing key} -body {
    set path [bench nokey]
    rewrite [file join $path twotone.txt] {f2 = [^\n]*\n} {}
    fails $path "*twotone.txt: f2 is missing*"
} -result {}

test iip3-4.4 {garbled number} -body {
    set path [bench garbledkey]
    rewrite [file join $path twotone.txt] {= -30.0} {= -3O.0}
    fails $path "*twotone.txt line 1: \"-3O.0\" is not a finite number*"
} -result {}

test iip3-4.5 {line that is not name = value} -body {
    set path [bench noequals]
    rewrite [file join $path twotone.txt] {t_start = } {t_start }
    fails $path "*twotone.txt line 5: expected \"name = value\"*"
} -result {}

test iip3-4.6 {key given twice} -body {
    set path [bench twice]
    rewrite [file join $path twotone.txt] {t_stop} "f1 = 2e9\nt_stop"
    fails $path "*twotone.txt line 6: f1 is given twice*"
} -result {}

test iip3-4.7 {window not a whole number of periods of f2 - f1} -body {
    fails [bench fraction t_stop 9.9e-9] "*periods of f2 - f1, must be a whole number*"
} -result {}

test iip3-4.8 {tones not a whole number of periods in the window} -body {
    fails [bench offbin f1 2.05e9 f2 2.25e9] "*10.25 periods of f1, must be a whole number*"
} -result {}

test iip3-4.9 {window beyond the data} -body {
    fails [bench beyond t_stop 15e-9] "*twotone_lo.txt: data cover * window is 5e-09 to 1.5e-08 s*"
} -result {}

test iip3-4.10 {waveform value that is not a number} -body {
    set path [bench garbledwave]
    rewrite [file join $path twotone_lo.txt] {(\n +5\.00000000e-09 +)\S+} {\1 0.1x}
    fails $path "*twotone_lo.txt line 102: \"0.1x\" is not a finite number*"
} -result {}

test iip3-4.11 {NaN in a waveform} -body {
    set path [bench nanwave]
    rewrite [file join $path twotone_hi.txt] {(\n +6\.00000000e-09 +)\S+} {\1 nan}
    fails $path "*twotone_hi.txt line 202: \"nan\" is not a finite number*"
} -result {}

test iip3-4.12 {waveform row with a missing field} -body {
    set path [bench shortrow]
    rewrite [file join $path twotone_lo.txt] {(\n +6\.00000000e-09) +\S+} {\1}
    fails $path "*twotone_lo.txt line 202: 1 fields, header has 2*"
} -result {}

test iip3-4.13 {waveform without a vout column} -body {
    set path [bench novout]
    rewrite [file join $path twotone_lo.txt] {vout} {v(outp)}
    fails $path "*must name the columns time and vout*"
} -result {}

test iip3-4.14 {missing sample makes the step uneven} -body {
    set path [bench gap]
    rewrite [file join $path twotone_hi.txt] {\n +7\.00000000e-09 +\S+} {}
    fails $path "*twotone_hi.txt: time step 2e-11 s at 6.99e-09 s differs from the mean*"
} -result {}

test iip3-4.15 {time that does not increase} -body {
    set path [bench repeat]
    rewrite [file join $path twotone_lo.txt] {(\n +7\.00000000e-09 +\S+)} {\1\1}
    fails $path "*twotone_lo.txt line 303: time does not increase*"
} -result {}

test iip3-4.16 {sampling too coarse for the IM3 products} -body {
    fails [bench coarse step 25e-12] "*time step 2.5e-11 s is coarser than 20 samples per period at 2.4 GHz*"
} -result {}

test iip3-4.17 {empty waveform file} -body {
    set path [bench emptywave]
    close [open [file join $path twotone_lo.txt] w]
    fails $path "*twotone_lo.txt: no data rows*"
} -result {}

test iip3-4.18 {silent output} -body {
    set path [bench silent]
    set channel [open [file join $path twotone_lo.txt] w]
    puts $channel "time vout"
    for {set index 0} {$index <= 600} {incr index} {
        puts $channel [format "%.8e 0.0" [expr {4e-9 + $index * 10e-12}]]
    }
    close $channel
    fails $path "*twotone_lo.txt: output at f1 is exactly zero*"
} -result {}

test iip3-4.19 {no argument and no SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [run_script] status out err
    list [expr {$status != 0}] $out [string match "*SIGNOFF_DIR is not set*" $err]
} -cleanup {
    array set env $saved
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
