#!/usr/bin/env tclsh

set script_name {balance.tcl}
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

# The amplitude balance is |outp| over |outn| in dB, and the phase balance is how far the
# phase of outp against outn is from 180 degrees, both over 0.7 to 2.7 GHz.
set lowEdge 0.7e9
set highEdge 2.7e9
set centre 2e9
set tolerance 1e-6
set pi [expr {acos(-1)}]

set path [file join [input_folder] balance.txt]
set table [read_complex_table $path {v(outp) v(outn)}]

set lowest Inf
set highest -Inf
set points 0
set amplitudeWorst -1
set phaseWorst -1
foreach row $table {
    lassign $row frequency vectors
    set lowest [expr {min($lowest, $frequency)}]
    set highest [expr {max($highest, $frequency)}]
    if {$frequency < $lowEdge * (1 - $tolerance) || $frequency > $highEdge * (1 + $tolerance)} {
        continue
    }
    lassign [dict get $vectors v(outp)] pReal pImag
    lassign [dict get $vectors v(outn)] nReal nImag
    set pMag [expr {hypot($pReal, $pImag)}]
    set nMag [expr {hypot($nReal, $nImag)}]
    if {$pMag == 0 || $nMag == 0} {
        fail [format "%s: an output is zero at %g GHz" $path [expr {$frequency / 1e9}]]
    }
    incr points

    # outp / (-outn)
    set real [expr {-($pReal * $nReal + $pImag * $nImag)}]
    set imaginary [expr {-($pImag * $nReal - $pReal * $nImag)}]
    set amplitude [expr {20 * log10($pMag / $nMag)}]
    set phase [expr {atan2($imaginary, $real) * 180 / $pi}]

    if {abs($amplitude) > $amplitudeWorst} {
        set amplitudeWorst [expr {abs($amplitude)}]
        set amplitudeAt $frequency
    }
    if {abs($phase) > $phaseWorst} {
        set phaseWorst [expr {abs($phase)}]
        set phaseAt $frequency
    }
    if {abs($frequency - $centre) <= $centre * $tolerance} {
        set amplitudeCentre $amplitude
        set phaseCentre $phase
    }
}

if {$lowest > $lowEdge * (1 + $tolerance) || $highest < $highEdge * (1 - $tolerance)} {
    fail [format "%s: sweep covers %g to %g GHz, must reach 0.7 to 2.7 GHz" \
            $path [expr {$lowest / 1e9}] [expr {$highest / 1e9}]]
}
if {$points < 3} {
    fail "$path: $points rows within 0.7 to 2.7 GHz, need at least 3"
}
if {![info exists amplitudeCentre]} {
    fail "$path: no point at 2 GHz"
}

puts [format "balance_amp_max_db = %.6g" $amplitudeWorst]
puts [format "balance_amp_max_ghz = %.6g" [expr {$amplitudeAt / 1e9}]]
puts [format "balance_phase_max_deg = %.6g" $phaseWorst]
puts [format "balance_phase_max_ghz = %.6g" [expr {$phaseAt / 1e9}]]
puts [format "balance_amp_2g_db = %.6g" $amplitudeCentre]
puts [format "balance_phase_2g_deg = %.6g" $phaseCentre]
