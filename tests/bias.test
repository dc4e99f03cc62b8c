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
    if {[catch {exec [info nameofexecutable] [file join $::root scripts bench bias.tcl] {*}$args \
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

# Figures from the "name = value" lines, and the worst device under the key worst.
proc figures {args} {
    lassign [run_script {*}$args] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    set result {}
    foreach line [split $out \n] {
        if {[regexp {^least headroom: (\S+) at (\S+)$} $line -> name point]} {
            dict set result worst [list $name $point]
        } elseif {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        } else {
            return -code error "bad output line \"$line\""
        }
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
            continue
        }
        set actual [dict get $got $name]
        if {abs($actual - $value) > $tolerance} {
            lappend problems "$name = $actual, expected $value"
        }
    }
    return $problems
}

# A complete file: figures at the three points, and device lines {point name vds vdsat}.
proc write_op {folder devices args} {
    set values [dict merge {
        run_hp,vdd_v 1.08 run_hp,m1_ma 1.32 run_hp,m2_ma 5.9 run_hp,sink_ma 2.8
        run_hp,vbc_v 0.86 run_lp,m2_ma 2.2 ref_hp,vdd_v 1.2 ref_hp,m1_ma 1.2
    } $args]
    set channel [open [file join $folder bias_op.txt] w]
    puts $channel "* bias operating points"
    dict for {key value} $values {
        if {$value eq "-"} {
            continue
        }
        lassign [split $key ,] point name
        puts $channel "$point $name $value"
    }
    foreach device $devices {
        puts $channel "[lindex $device 0] device [lrange $device 1 end]"
    }
    close $channel
}

set devices {
    {run_hp xmp0 0.40 0.10}
    {run_hp xmp1 0.25 0.13}
    {run_lp xmp0 0.40 0.10}
    {run_lp xmq2c 0.30 0.21}
}

# KNOWN ANSWERS
# 1.32 mA against 1.2 mA is +10%, and the least margin is 0.30 - 0.21 = 0.09 V.
test bias-1.1 {supply change and least headroom from a known file} -body {
    set path [folder known]
    write_op $path $devices
    set got [figures $path]
    list [compare $got {m1_change_pct 10 1e-9 bias_headroom_min_v 0.09 1e-12 m1_ma 1.32 1e-12
        m1_ref_ma 1.2 1e-12 m2_hp_ma 5.9 1e-12 m2_lp_ma 2.2 1e-12 sink_ma 2.8 1e-12
        vbc_v 0.86 1e-12 vdd_v 1.08 1e-12}] [dict get $got worst]
} -result {{} {xmq2c run_lp}}

test bias-1.2 {a current below its 1.2 V value gives a negative change} -body {
    set path [folder lower]
    write_op $path $devices run_hp,m1_ma 1.08
    compare [figures $path] {m1_change_pct -10 1e-9}
} -result {}

test bias-1.3 {a device out of saturation gives a negative headroom} -body {
    set path [folder triode]
    write_op $path [linsert $devices end {run_hp xmpc1 0.10 0.15}]
    set got [figures $path]
    list [compare $got {bias_headroom_min_v -0.05 1e-12}] [dict get $got worst]
} -result {{} {xmpc1 run_hp}}

# WORST IN BOTH ORDERS
test bias-2.1 {least headroom listed first} -body {
    set path [folder first]
    write_op $path {{run_hp xmp1 0.20 0.14} {run_hp xmp0 0.40 0.10} {run_lp xmp0 0.40 0.12}}
    set got [figures $path]
    list [compare $got {bias_headroom_min_v 0.06 1e-12}] [dict get $got worst]
} -result {{} {xmp1 run_hp}}

test bias-2.2 {least headroom listed last} -body {
    set path [folder last]
    write_op $path {{run_hp xmp0 0.40 0.10} {run_lp xmp0 0.40 0.12} {run_hp xmp1 0.20 0.14}}
    set got [figures $path]
    list [compare $got {bias_headroom_min_v 0.06 1e-12}] [dict get $got worst]
} -result {{} {xmp1 run_hp}}

test bias-2.3 {the same device is judged at each point} -body {
    set path [folder points]
    write_op $path {{run_hp xmp0 0.40 0.10} {run_lp xmp0 0.22 0.15}}
    set got [figures $path]
    list [compare $got {bias_headroom_min_v 0.07 1e-12}] [dict get $got worst]
} -result {{} {xmp0 run_lp}}

test bias-2.4 {folder from SIGNOFF_DIR without an argument} -setup {
    set saved [array get env SIGNOFF_DIR]
} -body {
    set path [folder environment]
    write_op $path $devices
    set env(SIGNOFF_DIR) $path
    compare [figures] {m1_change_pct 10 1e-9}
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {}

# MISSING OR GARBLED INPUT
test bias-3.1 {missing file} -body {
    fails [folder none] "*no such file*"
} -result {}

test bias-3.2 {M1 at 1.2 V missing} -body {
    set path [folder noref]
    write_op $path $devices ref_hp,m1_ma -
    fails $path "*m1_ma is missing at ref_hp*"
} -result {}

test bias-3.3 {low-power M2 missing} -body {
    set path [folder nolp]
    write_op $path $devices run_lp,m2_ma -
    fails $path "*m2_ma is missing at run_lp*"
} -result {}

test bias-3.4 {value that is not a number} -body {
    set path [folder garbled]
    write_op $path $devices run_hp,m1_ma 1.3x
    fails $path "*not a finite number*"
} -result {}

test bias-3.5 {empty value left by a failed vector} -body {
    set path [folder empty]
    write_op $path [linsert $devices end {run_hp xmp2 0.3}]
    fails $path "*needs a name, Vds and Vdsat*"
} -result {}

test bias-3.6 {device value that is not a number} -body {
    set path [folder nan]
    write_op $path [linsert $devices end {run_hp xmp2 nan 0.1}]
    fails $path "*not a finite number*"
} -result {}

test bias-3.7 {unknown operating point} -body {
    set path [folder unknown]
    write_op $path [linsert $devices end {run_xx xmp2 0.3 0.1}]
    fails $path "*unknown operating point*"
} -result {}

test bias-3.8 {device repeated at one point} -body {
    set path [folder twice]
    write_op $path [linsert $devices end {run_hp xmp0 0.3 0.1}]
    fails $path "*xmp0 appears twice at run_hp*"
} -result {}

test bias-3.9 {reference point not at 1.2 V} -body {
    set path [folder refsupply]
    write_op $path $devices ref_hp,vdd_v 1.08
    fails $path "*not 1.2 V*"
} -result {}

test bias-3.10 {no device lines at the low-power point} -body {
    set path [folder nodevices]
    write_op $path {{run_hp xmp0 0.40 0.10}}
    fails $path "*no device lines at run_lp*"
} -result {}

test bias-3.11 {no argument and no SIGNOFF_DIR} -setup {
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
