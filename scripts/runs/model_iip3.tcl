#!/usr/bin/env tclsh

set script_name {model_iip3.tcl}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

# The testbench validates the whole file. Only rs_ohm is needed here, to set the EMF.
proc source_resistance {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {[lindex $fields 0] eq "rs_ohm"} {
            return [parse_number [lindex $fields 1] "$path line $number"]
        }
    }
    fail "$path: key rs_ohm is missing"
}

# Figures of one twotone run. Lines that start with "- " are Verilator's own.
proc twotone {testbench params emf} {
    set command [list $testbench +lna_params=$params +test=twotone +mode=1 +amp_v=$emf]
    if {[catch {exec {*}$command 2>@1} output]} {
        fail "twotone at +amp_v=$emf failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set figures $name [parse_number $value "twotone at +amp_v=$emf, $name"]
        } elseif {![string match "- *" $line] && [string trim $line] ne ""} {
            fail "twotone at +amp_v=$emf printed an unexpected line \"$line\""
        }
    }
    foreach name {source_dbm fund_src_dbv im3_src_dbv iip3_dbm} {
        if {![dict exists $figures $name]} {
            fail "twotone at +amp_v=$emf did not print $name"
        }
    }
    return $figures
}

# ARGUMENTS
if {[llength $argv] != 4} {
    fail "usage: tclsh scripts/runs/model_iip3.tcl TESTBENCH PARAMS CORNER OUTPUT"
}
lassign $argv testbench params corner output
if {![file executable $testbench]} {
    fail "$testbench: no such executable"
}
set resistance [source_resistance $params]

# SWEEP
# Available power per tone from the source, -40 to 0 dBm in 2.5 dB steps.
set rows {}
for {set index 0} {$index <= 16} {incr index} {
    set level [expr {-40.0 + 2.5 * $index}]
    set emf [expr {sqrt(8.0 * $resistance * 1e-3 * 10 ** ($level / 10.0))}]
    set figures [twotone $testbench $params [format %.9g $emf]]
    if {abs([dict get $figures source_dbm] - $level) > 1e-6} {
        fail "twotone at +amp_v=$emf reports [dict get $figures source_dbm] dBm, expected $level"
    }
    lappend rows [format "%9.1f %10.5f %10.3f %10.3f %10.3f" $level $emf \
        [dict get $figures fund_src_dbv] [dict get $figures im3_src_dbv] [dict get $figures iip3_dbm]]
}

# TABLE
# Written to a side file first, so a failed sweep leaves no table behind.
set partial $output.partial
set channel [open $partial w]
puts $channel "Made by make model-iip3 from $params, corner $corner: lna_tb twotone, high mode,\
    tones at 2.0 and 2.2 GHz, through the input network"
puts $channel [format "%9s %10s %10s %10s %10s" level_dbm emf_v fund_dbv im3_dbv iip3_dbm]
foreach row $rows {
    puts $channel $row
}
close $channel
file rename -force $partial $output
