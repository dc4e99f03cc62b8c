#!/usr/bin/env tclsh

set script_name {bias.tcl}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

# INPUT FOLDER
set folder [input_folder]

set path [file join $folder bias_op.txt]
set lines [read_lines $path]

# LINES
# A line is "POINT NAME VALUE" or "POINT device NAME VDS VDSAT". Lines starting with *
# are comments.
set points {run_hp run_lp ref_hp}
set figures [dict create]
set devices [dict create]
set lineNumber 0
foreach line $lines {
    incr lineNumber
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "*"} {
        continue
    }
    set where "$path line $lineNumber"
    set point [lindex $fields 0]
    if {$point ni $points} {
        fail "$where: unknown operating point \"$point\""
    }
    if {[lindex $fields 1] eq "device"} {
        if {[llength $fields] != 5} {
            fail "$where: a device line needs a name, Vds and Vdsat"
        }
        lassign $fields point - name vds vdsat
        set key [list $point $name]
        if {[dict exists $devices $key]} {
            fail "$where: device $name appears twice at $point"
        }
        dict set devices $key [list [parse_number $vds $where] [parse_number $vdsat $where]]
    } else {
        if {[llength $fields] != 3} {
            fail "$where: a figure line needs a name and one value"
        }
        lassign $fields point name value
        set key [list $point $name]
        if {[dict exists $figures $key]} {
            fail "$where: $name appears twice at $point"
        }
        dict set figures $key [parse_number $value $where]
    }
}

proc figure {point name} {
    if {![dict exists $::figures [list $point $name]]} {
        fail "$::path: $name is missing at $point"
    }
    return [dict get $::figures [list $point $name]]
}

# SUPPLY CHANGE
set m1Run [figure run_hp m1_ma]
set m1Ref [figure ref_hp m1_ma]
set referenceSupply [figure ref_hp vdd_v]
if {abs($referenceSupply - 1.2) > 1e-6} {
    fail "$path: the reference point sits at $referenceSupply V, not 1.2 V"
}
if {$m1Ref <= 0} {
    fail "$path: M1's current at 1.2 V is $m1Ref mA"
}
set change [expr {100.0 * ($m1Run / $m1Ref - 1)}]

# LEAST HEADROOM
foreach point {run_hp run_lp} {
    set count 0
    dict for {key values} $devices {
        if {[lindex $key 0] eq $point} {
            incr count
        }
    }
    if {$count == 0} {
        fail "$path: no device lines at $point"
    }
}
set least Inf
dict for {key values} $devices {
    lassign $values vds vdsat
    set margin [expr {$vds - $vdsat}]
    if {$margin < $least} {
        set least $margin
        set worst $key
    }
}

# REPORT
# Every figure is read before the first line is printed, so a missing one prints nothing.
set report [list \
    vdd_v [figure run_hp vdd_v] \
    m1_ma $m1Run \
    m2_hp_ma [figure run_hp m2_ma] \
    m2_lp_ma [figure run_lp m2_ma] \
    sink_ma [figure run_hp sink_ma] \
    vbc_v [figure run_hp vbc_v] \
    m1_ref_ma $m1Ref \
    m1_change_pct $change \
    bias_headroom_min_v $least]
foreach {name value} $report {
    puts [format "%s = %.10g" $name $value]
}
puts "least headroom: [lindex $worst 1] at [lindex $worst 0]"
