package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases finger_current]
set script [file join $root scripts bench finger_current.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc run_script {args} {
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>$errFile} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set channel [open $errFile r]
    set err [string trim [read $channel]]
    close $channel
    list $status $err
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc fails {pattern output args} {
    lassign [run_script {*}$args] status err
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {[file exists $output]} {
        lappend problems "$output was written"
    }
    if {![string match $pattern $err]} {
        lappend problems "stderr \"$err\" does not match \"$pattern\""
    }
    return $problems
}

# SCRIPT FROM A NETLIST
test finger_current-1.1 {both orientations and split nets, nothing else} -body {
    set output [file join $scratch sum.ctl]
    lassign [run_script [file join $cases core.spice] $output m2c_ids vbc vd2 s2] status err
    list $status $err [read_file $output]
} -result [list 0 {} {*ng_script
let m2c_ids = 0
let m2c_ids = m2c_ids + @n.xdut.xcore.x0.nsg13_lv_nmos[ids]
let m2c_ids = m2c_ids + @n.xdut.xcore.x1.nsg13_lv_nmos[ids]
let m2c_ids = m2c_ids + @n.xdut.xcore.x2.nsg13_lv_nmos[ids]
let m2c_ids_devices = 3
}]

test finger_current-1.2 {the nets in either order} -body {
    set first [file join $scratch first.ctl]
    set second [file join $scratch second.ctl]
    run_script [file join $cases core.spice] $first m2c_ids vbc vd2 s2
    run_script [file join $cases core.spice] $second m2c_ids vbc s2 vd2
    expr {[read_file $first] eq [read_file $second]}
} -result 1

test finger_current-1.3 {another gate finds another device} -body {
    set output [file join $scratch vb2.ctl]
    run_script [file join $cases core.spice] $output m2_ids vb2 vd2 s2
    regexp -all {@n\.xdut\.xcore\.(x[0-9]+)\.} [read_file $output]
} -result 1

# FAILURES
test finger_current-2.1 {a missing netlist} -body {
    set output [file join $scratch missing.ctl]
    fails "*no such file*" $output [file join $scratch nothing.spice] $output m2c_ids vbc vd2 s2
} -result {}

test finger_current-2.2 {no lna_core} -body {
    set path [file join $scratch nocore.spice]
    set channel [open $path w]
    puts $channel [string map {"subckt lna_core" "subckt other_core"} [read_file [file join $cases core.spice]]]
    close $channel
    set output [file join $scratch nocore.ctl]
    fails "*no subcircuit lna_core*" $output $path $output m2c_ids vbc vd2 s2
} -result {}

test finger_current-2.3 {no device on those nets} -body {
    set output [file join $scratch none.ctl]
    fails "*no device with its gate on vbc between vd2 and vss*" $output \
        [file join $cases core.spice] $output m2c_ids vbc vd2 vss
} -result {}

test finger_current-2.4 {an old output is removed when the run fails} -body {
    set output [file join $scratch old.ctl]
    set channel [open $output w]
    puts $channel "*ng_script\nlet m2c_ids = 1"
    close $channel
    fails "*no device*" $output [file join $cases core.spice] $output m2c_ids vbc vd2 vss
} -result {}

test finger_current-2.5 {a garbled vector name} -body {
    set output [file join $scratch garbled.ctl]
    fails "*is not a vector name*" $output [file join $cases core.spice] $output {m2c ids} vbc vd2 s2
} -result {}

test finger_current-2.6 {too few arguments} -body {
    set output [file join $scratch few.ctl]
    fails "*usage:*" $output [file join $cases core.spice] $output m2c_ids vbc vd2
} -result {}

# KNOWN CURRENT IN NGSPICE
# Two fingers carry 1 mA between vd2 and s2, one written each way round. The sum must be
# 1 mA, which also shows that ids is positive for a reversed finger.
test finger_current-3.1 {the sum of a known current in ngspice} -body {
    set folder [file join $scratch spice]
    file mkdir $folder
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk ihp-sg13g2 libs.tech ngspice]
    file copy -force [file join $kit .spiceinit] $folder
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    puts $channel ".subckt lna_core vd2 vbc s2 vss"
    puts $channel "xa vd2 vbc s2 vss sg13_lv_nmos w=5u l=0.13u"
    puts $channel "xb s2 vbc vd2 vss sg13_lv_nmos w=5u l=0.13u"
    puts $channel ".ends lna_core"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel "known current through two fingers"
    puts $channel ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
    puts $channel ".include cells.spice"
    puts $channel ".subckt lna vd2 vbc s2 vss"
    puts $channel "xcore vd2 vbc s2 vss lna_core"
    puts $channel ".ends lna"
    puts $channel "xdut vd2 vbc 0 0 lna"
    puts $channel "vbc vbc 0 1.2"
    puts $channel "ifeed 0 vd2 1m"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel "shell [info nameofexecutable] $::script cells.spice sum.ctl m2c_ids vbc vd2 s2"
    puts $channel "source sum.ctl"
    puts $channel "let microamps = 1e6*m2c_ids"
    puts $channel "echo \"sum_ua = \$&microamps\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK_ROOT=$pdk PDK=ihp-sg13g2 ngspice -b run.sp 2>@1} log]
    cd $here
    if {![regexp {sum_ua = (\S+)} $log -> value]} {
        return "no sum: $log"
    }
    expr {abs($value - 1000.0) < 0.01}
} -result 1

file delete -force $scratch
cleanupTests
