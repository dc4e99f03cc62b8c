set script_name plots.tcl
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

set config plots/lna_plots.toml
set view "tt, extracted core"

if {[llength $argv] > 2} {
    fail "usage: tclsh scripts/doc/plots.tcl ?runs-folder? ?output-folder?"
}
set runs [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff"}]
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc"}]
set scripts [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] doc plots]

# CURVE FILES
# A curve is what wrdata writes with wr_singlescale and wr_vecnames: a header line with
# frequency and the vector's name, then one row per point from 0.5 to 3 GHz.
proc curve {bench name} {
    set path [file join $::runs lna_plots.sim.$bench spec $bench tt $name.txt]
    set lines [read_lines $path]
    set header [string trim [lindex $lines 0]]
    set vector [lindex [split $name _] 0]
    if {[regexp -all {\S+} $header] != 2 || [lindex $header 0] ne "frequency"
            || [lindex $header 1] ne $vector} {
        fail "$path: header \"$header\" is not \"frequency $vector\""
    }

    set frequencies {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number: expected two columns, got \"$line\""
        }
        set frequency [parse_number [lindex $fields 0] "$path line $number"]
        parse_number [lindex $fields 1] "$path line $number"
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            fail "$path line $number: frequency $frequency does not rise"
        }
        lappend frequencies $frequency
    }

    if {[llength $frequencies] < 20} {
        fail "$path: [llength $frequencies] points, at least 20 expected"
    }
    if {abs([lindex $frequencies 0] - 0.5e9) > 1e6 || abs([lindex $frequencies end] - 3e9) > 1e6} {
        fail "$path: runs from [lindex $frequencies 0] to [lindex $frequencies end] Hz, not 0.5 to 3 GHz"
    }
    return $path
}

# Gnuplot takes its variables as strings in single quotes.
proc quoted {text} {
    if {[string first ' $text] >= 0} {
        fail "path \"$text\" holds a quote"
    }
    return '$text'
}

proc plot {script target variables} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set settings {}
    foreach {name value} $variables {
        append settings "$name=[quoted $value];"
    }
    append settings "output=[quoted $target]"
    file delete $target
    if {[catch {exec gnuplot -e $settings [file join $::scripts $script] 2>@1} message]} {
        fail "gnuplot $script: $message"
    }
    if {![file isfile $target] || [file size $target] == 0} {
        fail "gnuplot $script wrote no $target"
    }
    if {[file size $target] > 60000} {
        fail "$target is [file size $target] bytes, above 60 kB"
    }
    puts "$target: [file size $target] bytes"
}

# CURVES
# Every file is checked before either plot is written.
set gain_s11 {}
foreach {bench name} {gain_curves gain_hp gain_curves gain_lp s11_curves s11_hp s11_curves s11_lp} {
    lappend gain_s11 $name [curve $bench $name]
}
lappend gain_s11 run "signoff sim $config gain_curves and s11_curves, $view"
set nf {}
foreach name {nf_hp nf_lp} {
    lappend nf $name [curve nf_curves $name]
}
lappend nf run "signoff sim $config nf_curves, $view"

# PLOTS
plot gain_s11.gp [file join $output plot_gain_s11.png] $gain_s11
plot nf.gp [file join $output plot_nf.png] $nf
