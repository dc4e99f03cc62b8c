package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases current_density]
set script [file join $root scripts bench current_density.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
# Lays out a run folder with a stand-in GDS, the case's path table as test_cell.paths
# beside it and the currents log. Returns exit status, stdout, stderr and the folder.
proc run_case {table {currents currents.log} {cell test_cell}} {
    set folder [file join $::scratch [incr ::runs]]
    file mkdir $folder
    set gds [file join $folder test_cell.gds]
    set channel [open $gds wb]
    puts -nonewline $channel "\x00\x06\x00\x02"
    close $channel
    if {$table ne ""} {
        file copy [file join $::cases $table] [file join $folder test_cell.paths]
    }
    set log [file join $folder run.log]
    if {$currents ne ""} {
        file copy [file join $::cases $currents] $log
    }
    set status 0
    set failed [catch {exec [info nameofexecutable] $::script $gds $cell $log \
            >[file join $folder out.txt] 2>[file join $folder err.txt]} message options]
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach name {out.txt err.txt} {
        set channel [open [file join $folder $name] r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    lappend result $folder
    return $result
}
set runs 0

# Returns the two figures of a run that passed, as "over worst".
proc figures {table} {
    lassign [run_case $table] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    if {![regexp {^paths_over_limit = ([0-9]+)\nworst_density_ratio = ([0-9.]+)$} $out -> over worst]} {
        return -code error "bad output \"$out\""
    }
    list $over $worst
}

# Returns an empty string when the run fails cleanly with a message matching pattern.
proc fails {pattern args} {
    lassign [run_case {*}$args] status out err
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

# LINES
test current_density-1.1 {2.5 mA on 1.2 um of Metal3 is over 2 mA/um} -body {
    figures over.paths
} -result {1 1.0417}

test current_density-1.2 {2.5 mA on 2 um of Metal3 is under} -body {
    figures under.paths
} -result {0 0.6250}

test current_density-1.3 {narrow Metal1 and Metal2 are held to 0.36 and 0.6 mA, not per um} -body {
    figures narrow.paths
} -result {0 0.8333}

test current_density-1.4 {a path's current adds up the shares of several branches} -body {
    figures sum.paths
} -result {0 0.8000}

test current_density-1.5 {rppd, TopMetal1, TopMetal2 and TopVia2 limits, a path at exactly its limit is not over} -body {
    figures limits.paths
} -result {0 1.0000}

# VIAS
test current_density-2.1 {1.25 mA through 4 Via3 cuts} -body {
    figures four_cuts.paths
} -result {0 0.7812}

test current_density-2.2 {the same through 2 cuts is over} -body {
    figures two_cuts.paths
} -result {1 1.5625}

# WORST PATH
test current_density-3.1 {worst path listed last} -body {
    figures low_first.paths
} -result {0 0.7500}

test current_density-3.2 {worst path listed first} -body {
    figures high_first.paths
} -result {0 0.7500}

test current_density-3.3 {the table holds every path with its current, density, limit and ratio} -body {
    set folder [lindex [run_case high_first.paths] 3]
    set channel [open [file join $folder current_density.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [regexp -inline -all {\S+} [lindex $lines 1]] [regexp -inline -all {\S+} [lindex $lines 2]] \
        [lindex $lines end]
} -result {4 {high Via1 1 cuts 0.3000 0.3000 0.4000 0.750 mA/cut} {low Metal3 2.000 um 1.0000 0.5000 2.0000 0.250 mA/um} {over their limit: 0, worst: high on Via1 at 0.750}}

# BAD INPUT
test current_density-4.1 {unknown layer} -body {
    fails "*bus: no limit for width on layer Metal9" unknown_layer.paths
} -result {}

test current_density-4.2 {branch that the bench did not print} -body {
    fails "*sink: no current for branch kp in *run.log" missing_branch.paths
} -result {}

test current_density-4.3 {path without a current} -body {
    fails "*unreadable line \"vd2_bus Metal3 width 1.200\"" no_share.paths
} -result {}

test current_density-4.4 {garbled share} -body {
    fails "*vd2_bus: unreadable share \"m2=0.5\"" bad_share.paths
} -result {}

test current_density-4.5 {garbled width} -body {
    fails "*vd2_bus: width wide on Metal3 is below 0.20 um" bad_width.paths
} -result {}

test current_density-4.6 {width below the layer's least} -body {
    fails "*vd2_bus: width 0.100 on Metal3 is below 0.20 um" thin.paths
} -result {}

test current_density-4.7 {no cuts} -body {
    fails "*strap: cut count 0 on Via3" no_cuts.paths
} -result {}

test current_density-4.8 {cut count that is not a whole number} -body {
    fails "*strap: cut count 2.5 on Via3" half_cut.paths
} -result {}

test current_density-4.9 {via area not yet counted in cuts} -body {
    fails "*strap: no limit for area on layer Via3" area.paths
} -result {}

test current_density-4.10 {path listed twice} -body {
    fails "*path vd2_bus on Metal3 listed twice" twice.paths
} -result {}

test current_density-4.11 {table of another cell} -body {
    fails "*test_cell.paths: not the path table of test_cell" other_cell.paths
} -result {}

test current_density-4.12 {table without paths} -body {
    fails "*test_cell.paths: no paths" empty.paths
} -result {}

test current_density-4.13 {missing table} -body {
    fails "*test_cell.paths: path table missing" ""
} -result {}

test current_density-4.14 {missing currents} -body {
    fails "*run.log: currents file missing" over.paths ""
} -result {}

test current_density-4.15 {garbled current} -body {
    fails "*unreadable current \"current_m1_ma = abc\"" over.paths bad_current.log
} -result {}

test current_density-4.16 {branch printed twice} -body {
    fails "*branch m2 printed twice" over.paths twice_current.log
} -result {}

test current_density-4.17 {run that printed no currents} -body {
    fails "*no branch currents" over.paths no_current.log
} -result {}

test current_density-4.18 {missing layout} -body {
    set folder [file join $scratch nolayout]
    file mkdir $folder
    set failed [catch {exec [info nameofexecutable] $script [file join $folder nothing.gds] test_cell \
        [file join $cases currents.log]} message]
    list $failed [string match "*nothing.gds: no such file*" $message]
} -result {1 1}

test current_density-4.19 {no currents file and no run folder} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set failed [catch {exec [info nameofexecutable] $script [file join $cases over.paths] test_cell} message]
    array set env $saved
    list $failed [string match "*no currents file given and SIGNOFF_DIR not set*" $message]
} -result {1 1}

test current_density-4.20 {one argument} -body {
    set failed [catch {exec [info nameofexecutable] $script a.gds} message]
    list $failed [string match "*usage:*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
