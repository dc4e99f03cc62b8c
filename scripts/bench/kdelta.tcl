#!/usr/bin/env tclsh

set script_name {kdelta.tcl}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

# COMPLEX ARITHMETIC
proc cadd {x y} {list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]}
proc csub {x y} {list [expr {[lindex $x 0] - [lindex $y 0]}] [expr {[lindex $x 1] - [lindex $y 1]}]}
proc cscale {x factor} {list [expr {[lindex $x 0] * $factor}] [expr {[lindex $x 1] * $factor}]}
proc cabs {x} {expr {hypot([lindex $x 0], [lindex $x 1])}}

proc cmul {x y} {
    lassign $x xr xi
    lassign $y yr yi
    list [expr {$xr * $yr - $xi * $yi}] [expr {$xr * $yi + $xi * $yr}]
}

# INPUT FOLDER
set folder [input_folder]

set path [file join $folder sparam.txt]
set lines [read_lines $path]

set rows {}
set lineNumber 0
foreach line $lines {
    incr lineNumber
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] > 0} {
        lappend rows [list $lineNumber $fields]
    }
}
if {[llength $rows] == 0} {
    fail "$path: file is empty"
}

if {[llength $rows] < 2} {
    fail "$path: header but no data rows"
}

# HEADER
lassign [lindex $rows 0] headerLine header
set header [string tolower $header]
set width [llength $header]

set frequencyColumns [lsearch -all -exact $header frequency]
if {[llength $frequencyColumns] != 1} {
    fail "$path: header must hold exactly one frequency column (write with wr_singlescale and wr_vecnames)"
}
set frequencyColumn [lindex $frequencyColumns 0]

set names {}
foreach i {1 2 3} {
    foreach j {1 2 3} {
        set name s_${i}_$j
        set columns [lsearch -all -exact $header $name]
        if {[llength $columns] == 0} {
            fail "$path: column S_${i}_$j is missing from the header"
        }
        lassign $columns real imaginary
        if {[llength $columns] != 2 || $imaginary != $real + 1} {
            fail "$path: S_${i}_$j must appear as exactly two adjacent columns (real, imaginary)"
        }
        set column($name) $real
        lappend names $name
    }
}

# ROWS
set lowEdge 1e8
set highEdge 1e10
set tolerance 1e-6
set invRoot2 [expr {1.0 / sqrt(2.0)}]

# K beyond 1e30 (a unilateral point included) is held at +-1e30, so such a point never
# hides a lower K elsewhere and its sign still flags a port with |S| > 1.
set huge 1e30

set lowest Inf
set highest -Inf
set points 0
set kMin Inf
set deltaMax -Inf

foreach row [lrange $rows 1 end] {
    lassign $row lineNumber fields
    if {[llength $fields] != $width} {
        fail "$path line $lineNumber: [llength $fields] fields, header has $width"
    }
    foreach field $fields {
        parse_number $field "$path line $lineNumber"
    }

    set frequency [scan [lindex $fields $frequencyColumn] %g]
    set lowest [expr {min($lowest, $frequency)}]
    set highest [expr {max($highest, $frequency)}]
    if {$frequency < $lowEdge * (1 - $tolerance) || $frequency > $highEdge * (1 + $tolerance)} {
        continue
    }
    incr points

    foreach name $names {
        set real $column($name)
        set $name [list [scan [lindex $fields $real] %g] [scan [lindex $fields $real+1] %g]]
    }

    # MIXED-MODE TWO-PORT
    set sss11 $s_1_1
    set ssd12 [cscale [csub $s_1_2 $s_1_3] $invRoot2]
    set sds21 [cscale [csub $s_2_1 $s_3_1] $invRoot2]
    set sdd22 [cscale [cadd [csub $s_2_2 $s_2_3] [csub $s_3_3 $s_3_2]] 0.5]

    # ROLLETT K AND DELTA
    set delta [cabs [csub [cmul $sss11 $sdd22] [cmul $ssd12 $sds21]]]
    set loop [cabs [cmul $ssd12 $sds21]]
    set numerator [expr {1 - [cabs $sss11]**2 - [cabs $sdd22]**2 + $delta**2}]
    if {2 * $loop * $huge <= abs($numerator)} {
        set k [expr {$numerator < 0 ? -$huge : $huge}]
    } else {
        set k [expr {$numerator / (2 * $loop)}]
    }

    if {$k < $kMin} {
        set kMin $k
        set kFrequency $frequency
    }
    if {$delta > $deltaMax} {
        set deltaMax $delta
        set deltaFrequency $frequency
    }
}

# COVERAGE
if {$lowest > $lowEdge * (1 + $tolerance) || $highest < $highEdge * (1 - $tolerance)} {
    fail [format "%s: sweep covers %g to %g GHz, must reach 0.1 to 10 GHz" \
            $path [expr {$lowest / 1e9}] [expr {$highest / 1e9}]]
}
if {$points < 3} {
    fail "$path: $points rows within 0.1 to 10 GHz, need at least 3"
}

# REPORT
puts [format "k_min = %.10g" $kMin]
puts [format "k_min_ghz = %.10g" [expr {$kFrequency / 1e9}]]
puts [format "delta_max = %.10g" $deltaMax]
puts [format "delta_max_ghz = %.10g" [expr {$deltaFrequency / 1e9}]]
puts "points = $points"
