package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc run_script {args} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts bench compress.tcl] {*}$args \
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

proc db {ratio} {expr {20 * log10(abs($ratio))}}
proc emf {dbm} {expr {sqrt(8 * 50 * 1e-3 * 10 ** ($dbm / 10.0))}}

# SYNTHESIS
# Steps of the bench's layout, 2 ns each (3 ns for the first and the top) with the last
# nanosecond measured. Each step's output is its own gain times the source, the pin is half
# the source, and drift adds a gain ramp in dB per second over the top step.
set levels {-30 -15 -11 -9 -7 -5 -3 -1 1}
set defaults [dict create levels $levels losses {0 0.2 0.5 0.8 1.4 2.5 4 6 8} gain 4.0 drift 0.0 \
    sign 1 step 10e-12 scale {}]

proc bench {name args} {
    set options [dict merge $::defaults $args]
    dict with options {}
    set path [file join $::scratch $name]
    file mkdir $path

    set starts {}
    set time 0.0
    foreach level $levels index [lsearch -all $levels *] {
        lappend starts $time
        set time [expr {$time + ($index == 0 || $index == [llength $levels] - 1 ? 3e-9 : 2e-9)}]
    }
    set stop $time

    set channel [open [file join $path compress.txt] w]
    puts $channel "freq_hz = 2e9\nrs_ohm = 50"
    foreach level $levels start [lrange $starts 1 end] {
        if {$start eq ""} {
            set start $stop
        }
        puts $channel [format "step = %s %.9g %.9g" $level [expr {$start - 1e-9}] $start]
    }
    puts $channel [format "check = %.9g %.9g" [expr {$stop - 2e-9}] [expr {$stop - 1e-9}]]
    close $channel

    set channel [open [file join $path compress_wave.txt] w]
    puts $channel " time vout vpin vsrc"
    set count [expr {int(ceil($stop / $step - 1e-9))}]
    set topStart [lindex $starts end]
    set pi [expr {acos(-1)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set which [expr {[llength $levels] - 1}]
        while {$which > 0 && $time < [lindex $starts $which] - 1e-15} {
            incr which -1
        }
        set level [lindex $levels $which]
        if {[dict exists $scale $level]} {
            set level [expr {$level + [dict get $scale $level]}]
        }
        set source [expr {[emf $level] * sin(2 * $pi * 2e9 * $time)}]
        set loss [expr {$sign * [lindex $losses $which]}]
        if {$which == [llength $levels] - 1} {
            set loss [expr {$loss - $drift * ($time - $topStart)}]
        }
        set output [expr {$gain * 10 ** (-$loss / 20.0) * $source}]
        puts $channel [format " %.8e % .10e % .10e % .10e" $time $output [expr {0.5 * $source}] $source]
    }
    close $channel
    return $path
}

# KNOWN ANSWERS
# The loss crosses 1 dB a third of the way from -9 (0.8 dB) to -7 dBm (1.4 dB). The peak
# is sampled 50 times a period, so it may read 0.2 % low.
test compress-1.1 {gains, losses and P1dB of a known amplifier} -body {
    compare [figures [bench known]] [list p1db_dbm [expr {-9 + 2 * 0.2 / 0.6}] 1e-3 \
        gain_ss_db [db 8.0] 1e-3 gain_src_ss_db [db 4.0] 1e-3 \
        loss_m30_db 0 1e-4 loss_m15_db 0.2 1e-3 loss_m9_db 0.8 1e-3 loss_m5_db 2.5 1e-3 loss_p1_db 8.0 1e-3 \
        loss_p1db_3_db [expr {1.4 + 1.1 * (-9 + 2 * 0.2 / 0.6 + 3 + 7) / 2.0}] 1e-3 top_over_p1db_db [expr {1 + 9 - 0.2 / 0.6 * 2}] 1e-3 \
        settle_top_db 0 1e-4 peak_top_v [expr {4.0 * 10 ** (-8 / 20.0) * [emf 1]}] 0.005]
} -result {}

test compress-1.2 {doubled output raises the gain by 6.02 dB and leaves the losses} -body {
    set single [figures [bench single]]
    set double [figures [bench double gain 8.0]]
    compare $double [list gain_ss_db [expr {[dict get $single gain_ss_db] + [db 2.0]}] 1e-3 \
        p1db_dbm [dict get $single p1db_dbm] 1e-4 loss_m7_db 1.4 1e-3]
} -result {}

test compress-1.3 {output halved at one level shows as 6.02 dB more loss there} -body {
    set losses {0 0.2 0.5 0.8 [expr {1.4 + 20 * log10(2)}] 2.5 4 6 8}
    compare [figures [bench halved losses [subst $losses]]] \
        [list loss_m7_db [expr {1.4 + [db 2.0]}] 1e-3 p1db_dbm [expr {-9 + 2 * 0.2 / (1.4 + [db 2.0] - 0.8)}] 1e-3]
} -result {}

test compress-1.4 {loss exactly 1 dB on a step} -body {
    compare [figures [bench exact losses {0 0.2 0.5 1.0 1.4 2.5 4 6 8}]] {p1db_dbm -9.0 1e-3}
} -result {}

test compress-1.5 {expansion first, then compression} -body {
    compare [figures [bench expanding losses {0 -0.2 -0.4 -0.3 0.5 1.5 3 5 7}]] \
        [list loss_m11_db -0.4 1e-3 p1db_dbm [expr {-7 + 2 * 0.5 / 1.0}] 1e-3]
} -result {}

# A gain that rises by 0.05 dB/ns over the top step reads 0.05 dB between its windows.
test compress-1.6 {drift over the top step} -body {
    compare [figures [bench drifting drift 0.05e9]] {settle_top_db 0.05 2e-3}
} -result {}

test compress-1.7 {window edges between samples} -body {
    compare [figures [bench offgrid step 7e-12]] [list p1db_dbm [expr {-9 + 2 * 0.2 / 0.6}] 0.01 gain_ss_db [db 8.0] 0.01]
} -result {}

test compress-1.8 {folder from SIGNOFF_DIR without an argument} -setup {
    set saved [array get env SIGNOFF_DIR]
} -body {
    set env(SIGNOFF_DIR) [bench environment]
    compare [figures] [list p1db_dbm [expr {-9 + 2 * 0.2 / 0.6}] 1e-3]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {}

# SIGNS AND RANGE
test compress-2.1 {swapped sign: a gain that rises with level never reaches 1 dB} -body {
    fails [bench swapped sign -1] "*the gain loss never reaches 1 dB up to 1 dBm*"
} -result {}

test compress-2.2 {top step less than 6 dB above P1dB} -body {
    fails [bench late losses {0 0 0 0 0 0.2 0.6 1.2 2}] "*the top step (1 dBm) lies less than 6 dB above the input P1dB (-1.67 dBm)*"
} -result {}

test compress-2.3 {source amplitude that is not its step's level} -body {
    fails [bench wronglevel scale {-7 0.2}] "*the source's amplitude is * V over 1e-08 to 1.1e-08 s, the -7 dBm step needs*"
} -result {}

# BAD INPUT
test compress-3.1 {missing settings file} -body {
    set path [bench nosettings]
    file delete [file join $path compress.txt]
    fails $path "*compress.txt: no such file*"
} -result {}

test compress-3.2 {missing waveform file} -body {
    set path [bench nowave]
    file delete [file join $path compress_wave.txt]
    fails $path "*compress_wave.txt: no such file*"
} -result {}

test compress-3.3 {garbled level} -body {
    set path [bench garbledlevel]
    rewrite [file join $path compress.txt] {step = -9 } {step = -9x }
    fails $path "*compress.txt line 6: \"-9x\" is not a finite number*"
} -result {}

test compress-3.4 {missing check window} -body {
    set path [bench nocheck]
    rewrite [file join $path compress.txt] {check = [^\n]*\n} {}
    fails $path "*compress.txt: check is missing*"
} -result {}

test compress-3.5 {step with a missing field} -body {
    set path [bench shortstep]
    rewrite [file join $path compress.txt] {step = -5 (\S+) \S+} {step = -5 \1}
    fails $path "*compress.txt line 8: step takes a level in dBm, a start and a stop*"
} -result {}

test compress-3.6 {levels out of order} -body {
    set path [bench order]
    rewrite [file join $path compress.txt] {step = -11 } {step = -16 }
    fails $path "*levels must rise, -16 dBm follows -15 dBm*"
} -result {}

test compress-3.7 {window that is not a whole number of periods} -body {
    set path [bench fraction]
    rewrite [file join $path compress.txt] {step = -3 (\S+) \S+} {step = -3 \1 1.49e-08}
    fails $path "*periods, must be a whole number*"
} -result {}

test compress-3.8 {NaN in the waveform} -body {
    set path [bench nanwave]
    rewrite [file join $path compress_wave.txt] {(\n +5\.00000000e-09 +)\S+} {\1nan}
    fails $path "*compress_wave.txt line 502: \"nan\" is not a finite number*"
} -result {}

test compress-3.9 {waveform without a vsrc column} -body {
    set path [bench novsrc]
    rewrite [file join $path compress_wave.txt] {vsrc} {v(src)}
    fails $path "*must name the columns time and vsrc*"
} -result {}

test compress-3.10 {waveform that ends early} -body {
    set path [bench short]
    set channel [open [file join $path compress_wave.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $path compress_wave.txt] w]
    puts $channel [join [lrange $lines 0 1500] \n]
    close $channel
    fails $path "*compress_wave.txt: data cover 0 to 1.499e-08 s, window is 1.4e-08 to 1.5e-08 s*"
} -result {}

test compress-3.11 {unknown name in the settings} -body {
    set path [bench unknown]
    rewrite [file join $path compress.txt] {rs_ohm} {rs}
    fails $path "*compress.txt line 2: unknown name rs*"
} -result {}

test compress-3.12 {no argument and no SIGNOFF_DIR} -setup {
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
