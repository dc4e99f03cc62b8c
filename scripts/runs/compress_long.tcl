#!/usr/bin/env tclsh

set script_name {compress_long.tcl}
set scripts [file dirname [file dirname [file normalize [info script]]]]
source [file join $scripts lib post_common.tcl]

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/runs/compress_long.tcl HOLD_NS OUTPUT"
}
lassign $argv hold output
set hold [parse_number $hold "HOLD_NS"]
if {$hold < 3} {
    fail "HOLD_NS must be 3 or more"
}
set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
set work [file normalize build/compress_long]
file delete -force $work

# SHORT RUNS
# Each bench runs once at tt as CI runs it, which leaves its deck, its cells and the
# start-up file that the long run reuses.
set short {}
foreach mode {hp lp} {
    if {[catch {exec $signoff sim signoff/lna.toml compress_$mode --corner tt 2>@1} message]} {
        fail "signoff sim compress_$mode failed: $message"
    }
    dict set short $mode [string trim $message]
}

# LONG DECKS
# The same deck with every level held HOLD_NS and measured over its last nanosecond. The
# check window is the nanosecond before the top level's.
proc stretch {text hold where} {
    set levels [regexp -all -inline {echo "step = (\S+) } $text]
    set levels [lmap {match level} $levels {set level}]
    if {[llength $levels] < 3} {
        fail "$where: no steps in the deck"
    }
    set points "0 0"
    set echoes [list {echo "freq_hz = 2e9" > compress.txt} {echo "rs_ohm = 50" >> compress.txt}]
    set time 0.0
    foreach level $levels {
        set amplitude [format %.6g [expr {sqrt(0.4 * 10 ** ($level / 10.0))}]]
        append points [format " %gn %s" [expr {$time + 0.05}] $amplitude]
        set time [expr {$time + $hold}]
        append points [format " %gn %s" $time $amplitude]
        lappend echoes [format {echo "step = %s %ge-9 %ge-9" >> compress.txt} $level [expr {$time - 1}] $time]
    }
    lappend echoes [format {echo "check = %ge-9 %ge-9" >> compress.txt} [expr {$time - 2}] [expr {$time - 1}]]

    foreach {pattern replacement} [list \
            {venv env 0 pwl\([^)]*\)} "venv env 0 pwl($points)" \
            {echo "freq_hz = [^\n]*\n(echo "[^\n]*\n)*} "[join $echoes \n]\n" \
            {tran 10p \S+ 0 10p} [format "tran 10p %gn 0 10p" $time]] {
        if {[regsub $pattern $text [string map {& \\& \\ \\\\} $replacement] text] != 1} {
            fail "$where: the deck has no \"$pattern\""
        }
    }
    return $text
}

set runs {}
foreach mode {hp lp} {
    set source [file join build signoff lna.sim.compress_$mode spec compress_$mode tt]
    set folder [file join $work $mode]
    file mkdir $folder
    file copy [file join $source cells.spice] $folder
    set channel [open [file join $source run.sp] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [stretch $text $hold [file join $source run.sp]]
    close $channel

    set env(SPICE_USERINIT_DIR) [file normalize [file join build signoff lna.sim.compress_$mode spice]]
    set log [file join $folder run.log]
    lappend runs $mode [open |[list sh -c {cd "$1" && ngspice -b run.sp > "$0" 2>&1} $log $folder] r]
}

# MEASUREMENT
set record {}
foreach {mode channel} $runs {
    if {[catch {close $channel} message]} {
        fail "ngspice failed on the long $mode deck ($message), see [file join $work $mode run.log]"
    }
    if {[catch {exec [info nameofexecutable] [file join $scripts bench compress.tcl] [file join $work $mode]} figures]} {
        fail "compress.tcl failed on the long $mode run: $figures"
    }
    lappend record "compress_$mode, each level held [format %g $hold] ns:" $figures "" \
        "compress_$mode as the bench runs it:" [dict get $short $mode] ""
}

set channel [open $output w]
puts $channel "Recorded by make compress-long: compress_hp and compress_lp at tt on the extracted core, as\nsignoff sim runs them and with each level held [format %g $hold] ns in the same deck.\n"
puts -nonewline $channel [join $record \n]
close $channel
