# Finds devices of lna_core in a run's netlist by their nets. The caller sources
# post_common.tcl first.

# An RC extraction splits a net into NAME__labelNxtM pieces, which are still NAME.
proc net_base {net} {
    regsub {__.*$} [string tolower $net] {} base
    return $base
}

# Every sg13_lv_nmos of lna_core with its gate on gate and its channel between the two
# nets of ends, in either orientation, as the schematic and Magic's extraction both write
# them. Returns the instance names, lower case.
proc core_devices {path gate ends} {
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
    set wanted [lsort $ends]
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
        lassign [lmap net [lrange $fields 1 3] {net_base $net}] drain device_gate source
        if {$device_gate ne $gate} continue
        if {[lsort [list $drain $source]] eq $wanted} {
            lappend devices [lindex $fields 0]
        }
    }
    if {!$found_core} {
        fail "$path: no subcircuit lna_core"
    }
    if {[llength $devices] == 0} {
        fail "$path: lna_core has no device with its gate on $gate between [join $ends { and }]"
    }
    return $devices
}
