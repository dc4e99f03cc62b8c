# Waveforms that ngspice writes with wrdata, and their Fourier coefficients. Callers
# source post_common.tcl first.

proc read_wave {path {column vout}} {
    set rows {}
    set lineNumber 0
    foreach line [read_lines $path] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend rows [list $lineNumber $fields]
        }
    }
    if {[llength $rows] < 2} {
        fail "$path: no data rows"
    }

    set header [string tolower [lindex $rows 0 1]]
    set width [llength $header]
    set timeColumn [lsearch -exact $header time]
    set valueColumn [lsearch -exact $header $column]
    if {$timeColumn < 0 || $valueColumn < 0} {
        fail "$path: header must name the columns time and $column, got \"[lindex $rows 0 1]\""
    }

    set times {}
    set values {}
    foreach row [lrange $rows 1 end] {
        lassign $row lineNumber fields
        if {[llength $fields] != $width} {
            fail "$path line $lineNumber: [llength $fields] fields, header has $width"
        }
        set time [parse_number [lindex $fields $timeColumn] "$path line $lineNumber"]
        set value [parse_number [lindex $fields $valueColumn] "$path line $lineNumber"]
        if {[llength $times] > 0 && $time <= [lindex $times end]} {
            fail "$path line $lineNumber: time does not increase"
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc value_at {times values index time} {
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Complex amplitude {re im} of each frequency over the window, by the trapezoidal rule,
# with the phase taken from t = 0: M cos(wt + p) gives M exp(jp).
proc phasors {path start stop frequencies {column vout}} {
    lassign [read_wave $path $column] times values
    set length [expr {$stop - $start}]
    set slack [expr {1e-6 * $length}]
    set count [llength $times]

    # WINDOW
    if {[lindex $times 0] > $start + $slack || [lindex $times end] < $stop - $slack} {
        fail [format "%s: data cover %g to %g s, window is %g to %g s" \
                $path [lindex $times 0] [lindex $times end] $start $stop]
    }
    set first 0
    while {$first + 1 < $count && [lindex $times $first+1] <= $start} {
        incr first
    }
    set last [expr {$count - 1}]
    while {$last > 0 && [lindex $times $last-1] >= $stop} {
        incr last -1
    }
    if {$last - $first < 2} {
        fail "$path: fewer than 3 samples in the window"
    }

    # STEP
    set step [expr {([lindex $times $last] - [lindex $times $first]) / ($last - $first)}]
    for {set index $first} {$index < $last} {incr index} {
        set delta [expr {[lindex $times $index+1] - [lindex $times $index]}]
        if {abs($delta - $step) > 0.01 * $step} {
            fail [format "%s: time step %g s at %g s differs from the mean %g s by more than 1%% (linearize the data)" \
                    $path $delta [lindex $times $index] $step]
        }
    }

    # Refuse coarser sampling because it folds the harmonics onto the measured bins.
    set highest [tcl::mathfunc::max {*}$frequencies]
    if {$step > 1.0 / (20 * $highest)} {
        fail [format "%s: time step %g s is coarser than 20 samples per period at %g GHz" \
                $path $step [expr {$highest / 1e9}]]
    }

    # NODES
    if {[lindex $times $first] >= $start} {
        set nodes [list [list $start [lindex $values $first]]]
    } else {
        set nodes [list [list $start [value_at $times $values [expr {$first + 1}] $start]]]
    }
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        if {$time > $start && $time < $stop} {
            lappend nodes [list $time [lindex $values $index]]
        }
    }
    if {[lindex $times $last] <= $stop} {
        lappend nodes [list $stop [lindex $values $last]]
    } else {
        lappend nodes [list $stop [value_at $times $values $last $stop]]
    }

    # FOURIER COEFFICIENTS
    set pi [expr {acos(-1)}]
    set result {}
    foreach frequency $frequencies {
        set omega [expr {2 * $pi * $frequency}]
        set cosine 0.0
        set sine 0.0
        lassign [lindex $nodes 0] previousTime previousValue
        set previousPhase [expr {$omega * $previousTime}]
        foreach node [lrange $nodes 1 end] {
            lassign $node time value
            set phase [expr {$omega * $time}]
            set half [expr {0.5 * ($time - $previousTime)}]
            set cosine [expr {$cosine + $half * ($previousValue * cos($previousPhase) + $value * cos($phase))}]
            set sine [expr {$sine + $half * ($previousValue * sin($previousPhase) + $value * sin($phase))}]
            set previousTime $time
            set previousValue $value
            set previousPhase $phase
        }
        lappend result [list [expr {2 * $cosine / $length}] [expr {-2 * $sine / $length}]]
    }
    return $result
}

# Peak amplitude of each frequency over the window.
proc amplitudes {path start stop frequencies} {
    set result {}
    foreach phasor [phasors $path $start $stop $frequencies] {
        lappend result [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
    }
    return $result
}
