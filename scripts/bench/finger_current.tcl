#!/usr/bin/env tclsh

set script_name {finger_current.tcl}
set lib [file join [file dirname [file dirname [file normalize [info script]]]] lib]
source [file join $lib post_common.tcl]
source [file join $lib core_devices.tcl]

# Writes an ngspice script that sums the drain currents of the core's fingers with their
# gate on GATE and their channel between NET and NET into the vector NAME. A deck runs it
# with 'shell' after its operating point, then 'source's OUTPUT. On any failure OUTPUT
# is not written, so the deck's source fails and voids its run.
if {[llength $argv] != 6} {
    fail "usage: tclsh scripts/bench/finger_current.tcl NETLIST OUTPUT NAME GATE NET NET"
}
lassign $argv netlist output name gate first second
if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
    fail "\"$name\" is not a vector name"
}
file delete -force $output

set devices [core_devices $netlist [string tolower $gate] [list [string tolower $first] [string tolower $second]]]
set text "*ng_script\n"
append text "let $name = 0\n"
foreach device $devices {
    append text "let $name = $name + @n.xdut.xcore.$device.nsg13_lv_nmos\[ids\]\n"
}
append text "let ${name}_devices = [llength $devices]\n"

set partial $output.partial
set channel [open $partial w]
puts -nonewline $channel $text
close $channel
file rename -force $partial $output
