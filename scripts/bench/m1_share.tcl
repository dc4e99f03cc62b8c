#!/usr/bin/env tclsh

set script_name {m1_share.tcl}
set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $lib post_common.tcl]
source [file join $lib core_devices.tcl]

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
# M1's fingers: gate on vb1, channel between s1 and rfin
set devices [core_devices [file join $folder cells.spice] vb1 {s1 rfin}]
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
