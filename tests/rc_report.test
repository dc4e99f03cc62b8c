package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rc]
source [file join $root scripts runs rc_report.tcl]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {text} {
    set path [file join $::scratch limits.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set limits [file join $cases limits.toml]

# LIMITS
test rc_report-1.1 {the spec rows, with comments, arrays and inline tables read} -body {
    set rows [rcreport::limits $limits]
    list [llength $rows] [lindex $rows 0] [dict get [lindex $rows 1] max] \
        [dict get [lindex $rows 1] corners] [dict get [lindex $rows 3] at]
} -result {4 {name gain figure ac.gain_db min 12 unit dB about {Gain, # not a comment}} 3.0 tt {{vdd = [1.08, 1.32]}}}

test rc_report-1.2 {a garbled line in a spec row fails with its number} -body {
    rcreport::limits [spill [string map {"max = 3.0 " "max 3.0 "} [slurp $limits]]]
} -returnCodes error -match glob -result {*line 22 can't be read*}

test rc_report-1.3 {an unclosed string fails} -body {
    rcreport::limits [spill [string map {{unit = "dB"} {unit = "dB}} [slurp $limits]]]
} -returnCodes error -match glob -result {*line 16: unclosed or trailing string*}

test rc_report-1.4 {a limit that is no number fails} -body {
    rcreport::limits [spill [string map {"min = 12" "min = twelve"} [slurp $limits]]]
} -returnCodes error -match glob -result {*line 15: no value*}

test rc_report-1.5 {a spec row without its figure fails} -body {
    rcreport::limits [spill [string map {{figure = "noise.share_pct"} ""} [slurp $limits]]]
} -returnCodes error -match glob -result {*without figure*}

test rc_report-1.6 {a missing limits file fails} -body {
    rcreport::limits [file join $::scratch none.toml]
} -returnCodes error -match glob -result {*can't be read*}

# FIGURES
proc write_log {folder bench corner name text} {
    set run [file join $folder spec $bench $corner]
    file mkdir $run
    set channel [open [file join $run $name] w]
    puts -nonewline $channel $text
    close $channel
}

set logs [file join $::scratch logs]
write_log $logs ac tt run.log "Circuit: * run at tt\nNote: No compatibility mode selected!\ngain_min_db         =  1.490435e+01 at=  2.700000e+09\nm2_ma = 5.89533\n"
write_log $logs ac tt post.log "balance_amp_max_db = 1.59\n"
write_log $logs ac ss_hot run.log "gain_min_db = 13.76\n"
write_log $logs other tt run.log "gain_min_db = 1\n"
write_log $logs noise tt run.log "nf_2g_db = nan\n"

test rc_report-2.1 {figures from the deck and post logs to six digits; meas lines keep their first value} -body {
    set got [rcreport::log_figures $logs {ac noise} {tt ss_hot}]
    list [lsort [dict keys $got]] [dict get $got "ac tt"] [dict get $got "ac ss_hot" gain_min_db]
} -result {{{ac ss_hot} {ac tt} {noise tt}} {gain_min_db 14.9044 m2_ma 5.89533 balance_amp_max_db 1.59} 13.76}

test rc_report-2.2 {a figure that is no number makes the run an error} -body {
    dict keys [dict get [rcreport::log_figures $logs {noise} {tt}] "noise tt"]
} -result {error}

test rc_report-2.3 {a run without a deck log gives no entry} -body {
    dict keys [rcreport::log_figures $logs {ac noise} {ss_cold}]
} -result {}

# VERDICTS
set gain [lindex [rcreport::limits $limits] 0]
set stretch [lindex [rcreport::limits $limits] 1]
set share [lindex [rcreport::limits $limits] 2]
set swing [lindex [rcreport::limits $limits] 3]

test rc_report-3.1 {a least limit: above, on and below} -body {
    list [rcreport::verdict $gain 12.5] [rcreport::verdict $gain 12] [rcreport::verdict $gain 11.99]
} -result {met met missed}

test rc_report-3.2 {a greatest limit: below, on and above} -body {
    list [rcreport::verdict $stretch 2.9] [rcreport::verdict $stretch 3.0] [rcreport::verdict $stretch 3.01]
} -result {met met missed}

test rc_report-3.3 {both limits, each side, in both orders} -body {
    list [rcreport::verdict $swing -3.5] [rcreport::verdict $swing 3.5] [rcreport::verdict $swing 0] \
        [rcreport::verdict $swing -2.5]
} -result {missed missed met met}

test rc_report-3.4 {no limit, and no figure} -body {
    list [rcreport::verdict $share 7] [rcreport::verdict $gain ""] [rcreport::limit_text $share] \
        [rcreport::limit_text $swing]
} -result {reported {no figure} reported {at least -3, at most 3}}

test rc_report-3.5 {a row applies at the corners it names, or at every corner} -body {
    list [rcreport::applies $stretch tt] [rcreport::applies $stretch ss_hot] [rcreport::applies $gain ss_hot]
} -result {1 0 1}

file delete -force $scratch
cleanupTests
