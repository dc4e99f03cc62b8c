#!/usr/bin/env tclsh

set script_name {compress.tcl}
set scripts [file dirname [file dirname [file normalize [info script]]]]
source [file join $scripts lib post_common.tcl]
source [file join $scripts lib fourier.tcl]
source [file join $scripts lib compression.tcl]

# INPUT FOLDER
set folder [input_folder]
set settings [read_compression_settings [file join $folder compress.txt]]
set wave [file join $folder compress_wave.txt]

# GAIN AT EACH LEVEL
set steps [compression_steps $wave $settings]
set losses [gain_losses $steps]
set p1db [input_p1db $losses]
set top [lindex $steps end]
set topLevel [lindex $top 0]
if {$topLevel < $p1db + 6.0} {
    fail [format "the top step (%g dBm) lies less than 6 dB above the input P1dB (%.2f dBm)" $topLevel $p1db]
}

# SETTLING
# The top level's gain over the check window, just before its own window.
lassign [dict get $settings check] start stop
set checkOutput [lindex [amplitudes_of $wave $start $stop [dict get $settings freq_hz] vout] 0]
set checkSource [lindex [amplitudes_of $wave $start $stop [dict get $settings freq_hz] vsrc] 0]
set checkGain [expr {[amplitude_db $checkOutput "$wave: output over the check window"] \
        - [amplitude_db $checkSource "$wave: source over the check window"]}]

# REPORT
puts [format "p1db_dbm = %.4f" $p1db]
puts [format "gain_ss_db = %.4f" [lindex $steps 0 2]]
puts [format "gain_src_ss_db = %.4f" [lindex $steps 0 1]]
puts [format "loss_p1db_3_db = %.4f" [loss_at $losses [expr {$p1db + 3.0}]]]
foreach pair $losses {
    lassign $pair level loss
    puts [format "loss_%s_db = %.4f" [level_name $level] $loss]
}
puts [format "top_over_p1db_db = %.4f" [expr {$topLevel - $p1db}]]
puts [format "settle_top_db = %.4f" [expr {[lindex $top 1] - $checkGain}]]
puts [format "peak_top_v = %.4f" [lindex $top 3]]
