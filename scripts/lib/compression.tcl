# Single-tone compression from a stepped-level run: the settings that benches/lib/compress.sp
# writes, the gain at each level and the input P1dB. Callers source post_common.tcl and
# fourier.tcl first.

# compress.txt holds "name = value" lines for freq_hz and rs_ohm, one "step = dBm start stop"
# line per level in rising order, and one "check = start stop" line, a second window on the
# top level just before the last step's own window.
proc read_compression_settings {path} {
    set settings [dict create steps {}]
    set lineNumber 0
    foreach line [read_lines $path] {
        incr lineNumber
        set where "$path line $lineNumber"
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z_]+)\s*=\s*(.*?)\s*$} $line -> name text]} {
            fail "$where: expected \"name = value\", got \"$line\""
        }
        set fields [regexp -all -inline {\S+} $text]
        set values [lmap field $fields {parse_number $field $where}]
        switch -- $name {
            freq_hz - rs_ohm {
                if {[llength $values] != 1} {
                    fail "$where: $name takes one value"
                }
                if {[dict exists $settings $name]} {
                    fail "$where: $name is given twice"
                }
                if {[lindex $values 0] <= 0} {
                    fail "$where: $name must be above 0"
                }
                dict set settings $name [lindex $values 0]
            }
            step {
                if {[llength $values] != 3} {
                    fail "$where: step takes a level in dBm, a start and a stop"
                }
                dict lappend settings steps $values
            }
            check {
                if {[llength $values] != 2} {
                    fail "$where: check takes a start and a stop"
                }
                if {[dict exists $settings check]} {
                    fail "$where: check is given twice"
                }
                dict set settings check $values
            }
            default {
                fail "$where: unknown name $name"
            }
        }
    }

    foreach name {freq_hz rs_ohm check} {
        if {![dict exists $settings $name]} {
            fail "$path: $name is missing"
        }
    }
    set steps [dict get $settings steps]
    if {[llength $steps] < 3} {
        fail "$path: needs three or more steps"
    }
    set previous {}
    foreach step [concat $steps [list [concat top [dict get $settings check]]]] {
        lassign $step level start stop
        if {$stop <= $start} {
            fail "$path: a window of $level dBm ends before it starts"
        }
        set periods [expr {($stop - $start) * [dict get $settings freq_hz]}]
        if {abs($periods - round($periods)) > 1e-6 || round($periods) < 1} {
            fail [format "%s: window of %g to %g s holds %.9g periods, must be a whole number" \
                    $path $start $stop $periods]
        }
        if {$level ne "top" && $previous ne "" && $level <= $previous} {
            fail [format "%s: levels must rise, %g dBm follows %g dBm" $path $level $previous]
        }
        set previous $level
    }
    return $settings
}

# Peak EMF of an available power in dBm from a source of rs ohm.
proc emf_of_dbm {dbm rs} {
    expr {sqrt(8.0 * $rs * 1e-3 * 10 ** ($dbm / 10.0))}
}

proc amplitude_db {value what} {
    if {$value <= 0} {
        fail "$what is exactly zero"
    }
    expr {20 * log10($value)}
}

# Per step: level, source gain vout/vsrc in dB, pin gain vout/vpin in dB, and the output's
# peak in the window. The source's measured amplitude must match its level within 1 %, so
# a deck whose envelope and settings disagree is refused.
proc compression_steps {wave settings} {
    set frequency [dict get $settings freq_hz]
    set rs [dict get $settings rs_ohm]
    set result {}
    foreach step [dict get $settings steps] {
        lassign $step level start stop
        set source [lindex [amplitudes_of $wave $start $stop $frequency vsrc] 0]
        set expected [emf_of_dbm $level $rs]
        if {abs($source - $expected) > 0.01 * $expected} {
            fail [format "%s: the source's amplitude is %.6g V over %g to %g s, the %g dBm step needs %.6g V" \
                    $wave $source $start $stop $level $expected]
        }
        set output [lindex [amplitudes_of $wave $start $stop $frequency vout] 0]
        set pin [lindex [amplitudes_of $wave $start $stop $frequency vpin] 0]
        set sourceGain [expr {[amplitude_db $output "$wave: output at $level dBm"] - 20 * log10($source)}]
        set pinGain [expr {[amplitude_db $output "$wave: output at $level dBm"] \
                - [amplitude_db $pin "$wave: pin at $level dBm"]}]
        lappend result [list $level $sourceGain $pinGain [peak_of $wave $start $stop vout]]
    }
    return $result
}

proc amplitudes_of {wave start stop frequency column} {
    set result {}
    foreach phasor [phasors $wave $start $stop [list $frequency] $column] {
        lappend result [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
    }
    return $result
}

proc peak_of {wave start stop column} {
    lassign [read_wave $wave $column] times values
    set peak 0.0
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    return $peak
}

# Gain loss against the first level, positive when compressed, as {level loss} pairs.
proc gain_losses {steps} {
    set reference [lindex $steps 0 1]
    lmap step $steps {list [lindex $step 0] [expr {$reference - [lindex $step 1]}]}
}

# The level at which the loss first reaches 1 dB, interpolated linearly in dB.
proc input_p1db {losses} {
    lassign [lindex $losses 0] previousLevel previousLoss
    foreach pair [lrange $losses 1 end] {
        lassign $pair level loss
        if {$loss >= 1.0 && $previousLoss < 1.0} {
            return [expr {$previousLevel + ($level - $previousLevel) * (1.0 - $previousLoss) / ($loss - $previousLoss)}]
        }
        set previousLevel $level
        set previousLoss $loss
    }
    fail [format "the gain loss never reaches 1 dB up to %g dBm" $previousLevel]
}

# The loss at a level within the steps, interpolated linearly.
proc loss_at {losses level} {
    lassign [lindex $losses 0] previousLevel previousLoss
    if {$level < $previousLevel - 1e-9} {
        fail "$level dBm lies below the lowest step"
    }
    foreach pair $losses {
        lassign $pair stepLevel loss
        if {$level <= $stepLevel + 1e-9} {
            if {$stepLevel == $previousLevel} {
                return $loss
            }
            return [expr {$previousLoss + ($loss - $previousLoss) * ($level - $previousLevel) / ($stepLevel - $previousLevel)}]
        }
        set previousLevel $stepLevel
        set previousLoss $loss
    }
    fail [format "%g dBm lies above the top step (%g dBm)" $level $previousLevel]
}

# A level as part of a figure's name: -7.5 gives m7p5, 3 gives p3.
proc level_name {level} {
    set text [string map {. p} [format %g [expr {abs($level)}]]]
    expr {$level < 0 ? "m$text" : "p$text"}
}
