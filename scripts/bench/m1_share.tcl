#!/usr/bin/env tclsh

set script_name {m1_share.tcl}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

# NET NAMES
# An RC extraction splits a net into NAME__labelNxtM pieces, which are still NAME.
proc net_base {net} {
    regsub {__.*$} [string tolower $net] {} base
    return $base
}

# M1'S FINGERS
# Every sg13_lv_nmos of lna_core with its gate on vb1 and its channel between s1 and
# rfin, in either orientation, as the schematic and Magic's extraction both write them.
proc m1_devices {path} {
    set lines {}
    foreach line [read_lines $path] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found_core 0
    set devices {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} continue
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "lna_core"}]
            if {$inside} { set found_core 1 }
            continue
        }
        if {[lindex $fields 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $fields 0]] || [llength $fields] < 6} continue
        if {[lindex $fields 5] ne "sg13_lv_nmos"} continue
        lassign [lmap net [lrange $fields 1 3] {net_base $net}] drain gate source
        if {$gate ne "vb1"} continue
        set channel [lsort [list $drain $source]]
        if {$channel eq {rfin s1}} {
            lappend devices [lindex $fields 0]
        }
    }
    if {!$found_core} {
        fail "$path: no subcircuit lna_core"
    }
    if {[llength $devices] == 0} {
        fail "$path: lna_core has no device with its gate on vb1 between s1 and rfin"
    }
    return $devices
}

# NOISE DUMP
# ngspice's 'print all' of the noise spectrum at 2 GHz, one 'name = value' a line. The
# resistor model's names hold spaces ('nr1_body thermal noise').
proc read_noise {path} {
    set values [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S.*?)\s+=\s+(\S+)\s*$} $line -> name text]} {
            fail "$path:$number: not a 'name = value' line: $line"
        }
        dict set values [string tolower $name] [parse_number $text "$path:$number"]
    }
    return $values
}

# SHARE
set folder [input_folder]
set devices [m1_devices [file join $folder cells.spice]]
set noise_path [file join $folder noise_2g.txt]
set noise [read_noise $noise_path]

if {![dict exists $noise output_total]} {
    fail "$noise_path: no output_total"
}
set total [dict get $noise output_total]
if {$total <= 0} {
    fail "$noise_path: output_total is $total, not positive"
}

set power 0.0
foreach device $devices {
    set name onoise_n.xdut.xcore.$device.nsg13_lv_nmos
    if {![dict exists $noise $name]} {
        fail "$noise_path: no contribution $name for M1's device $device"
    }
    set power [expr {$power + [dict get $noise $name] ** 2}]
}

puts "m1_fingers = [llength $devices]"
puts "m1_share_pct = [expr {100.0 * $power / $total}]"
