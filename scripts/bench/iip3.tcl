#!/usr/bin/env tclsh

set script_name {iip3.tcl}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib fourier.tcl]

proc read_settings {path} {
    set settings {}
    set lineNumber 0
    foreach line [read_lines $path] {
        incr lineNumber
        if {[string trim $line] eq "" || [string match #* [string trimleft $line]]} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "$path line $lineNumber: expected \"name = value\", got \"$line\""
        }
        if {[dict exists $settings $name]} {
            fail "$path line $lineNumber: $name is given twice"
        }
        dict set settings $name [parse_number $value "$path line $lineNumber"]
    }
    foreach name {pin_lo_dbm pin_hi_dbm f1 f2 t_start t_stop} {
        if {![dict exists $settings $name]} {
            fail "$path: $name is missing"
        }
    }
    return $settings
}

proc decibel {amplitude what} {
    if {$amplitude <= 0} {
        fail "$what is exactly zero, so no intercept can be extrapolated"
    }
    expr {20 * log10($amplitude)}
}

# INPUT FOLDER
set folder [input_folder]

# SETTINGS
set settingsPath [file join $folder twotone.txt]
set settings [read_settings $settingsPath]
foreach name {pin_lo_dbm pin_hi_dbm f1 f2 t_start t_stop} {
    set $name [dict get $settings $name]
}

if {$pin_hi_dbm <= $pin_lo_dbm} {
    fail "$settingsPath: pin_hi_dbm ($pin_hi_dbm) must exceed pin_lo_dbm ($pin_lo_dbm)"
}
if {!($f1 > 0 && $f2 > $f1 && 2 * $f1 > $f2)} {
    fail "$settingsPath: tones need 0 < f1 < f2 < 2 f1, got f1 = $f1, f2 = $f2"
}
if {$t_stop <= $t_start} {
    fail "$settingsPath: t_stop must exceed t_start"
}

# Whole periods of f1 are required as well, or the tones leak into the IM3 bins.
set length [expr {$t_stop - $t_start}]
foreach {label frequency} [list "f2 - f1" [expr {$f2 - $f1}] f1 $f1] {
    set periods [expr {$length * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
        fail [format "%s: window of %g s holds %.9g periods of %s, must be a whole number" \
                $settingsPath $length $periods $label]
    }
}

# TONE AND IM3 LEVELS
set lower [expr {2 * $f1 - $f2}]
set upper [expr {2 * $f2 - $f1}]
foreach level {lo hi} {
    set path [file join $folder twotone_$level.txt]
    set bins [amplitudes $path $t_start $t_stop [list $f1 $f2 $lower $upper]]
    set decibels {}
    foreach amplitude $bins label {f1 f2 2f1-f2 2f2-f1} {
        lappend decibels [decibel $amplitude "$path: output at $label"]
    }
    lassign $decibels tone1 tone2 im3Lower im3Upper
    set fund($level) [expr {min($tone1, $tone2)}]
    set im3($level) [expr {max($im3Lower, $im3Upper)}]

    # IM3 that far below the tones is rounding noise of the printed data, not distortion.
    set separation [expr {$fund($level) - $im3($level)}]
    if {$separation > 150} {
        fail [format "%s: IM3 lies %.0f dB below the tones, below the numerical floor of the data" $path $separation]
    }
    set pin($level) [set pin_${level}_dbm]
    set iip3($level) [expr {$pin($level) + ($fund($level) - $im3($level)) / 2}]
}

# SLOPES
set span [expr {$pin(hi) - $pin(lo)}]
set im3Slope [expr {($im3(hi) - $im3(lo)) / $span}]
set fundSlope [expr {($fund(hi) - $fund(lo)) / $span}]
if {$im3Slope < 2 || $im3Slope > 4} {
    fail [format "IM3 slope %.3f dB/dB lies outside 2 to 4, so the levels are not in the weakly nonlinear region and the intercept is meaningless" $im3Slope]
}
if {$fundSlope < 0.7 || $fundSlope > 1.3} {
    fail [format "fundamental slope %.3f dB/dB lies outside 0.7 to 1.3, so the levels are not in the weakly nonlinear region and the intercept is meaningless" $fundSlope]
}

# REPORT
puts [format "iip3_dbm = %.6f" $iip3(lo)]
puts [format "iip3_hi_dbm = %.6f" $iip3(hi)]
puts [format "im3_slope = %.6f" $im3Slope]
puts [format "fund_slope = %.6f" $fundSlope]
puts [format "out_fund_lo_dbv = %.6f" $fund(lo)]
puts [format "im3_lo_dbv = %.6f" $im3(lo)]
