#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root scripts runs rc_report.tcl]

if {[llength $argv] > 1 || ([llength $argv] == 1 && ![string is integer -strict [lindex $argv 0]])} {
    puts stderr "usage: tclsh scripts/runs/rc.tcl ?jobs?"
    exit 1
}
set jobs [expr {[llength $argv] ? max(1, [lindex $argv 0]) : 2}]

set benches {ac_hp sp_hp noise_hp noise_lp}
set corners {tt ss_hot}
set gate_nets {vb1 g2}
set nf_aim_db 0.15                       ;# nf_hp, RC against capacitance only, at tt
set build build/rc
set extracted $build/extracted/lna_core.spice
set merged $build/lna_core_gates.spice
set record doc/runs/rc.txt
set limits_file signoff/lna.limits.toml
set rc_config rc/lna_rc.toml
set c_config signoff/lna.toml

set signoff [expr {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne "" ? $env(SIGNOFF) : "signoff"}]
set problems {}
set started [clock seconds]

proc problem {text} {
    if {$text in $::problems} return
    lappend ::problems $text
    puts stderr "rc.tcl: $text"
}

proc slurp {path} {
    if {[catch {open $path r} channel]} { return "" }
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command with its output in log. Returns 1 if it exited 0.
proc run {log args} {
    return [expr {![catch {exec {*}$args >& $log}]}]
}

# Starts a command in the background with its output in log. Returns its channel, which
# [finish] closes.
proc start {log args} {
    if {[catch {open "|[list {*}$args >& $log]" w} channel]} {
        problem "[lindex $args 0] did not start: $channel"
        return ""
    }
    return $channel
}

proc finish {channel} {
    return [expr {$channel ne "" && ![catch {close $channel}]}]
}

proc view_name {view} {
    return [expr {$view eq "c" ? "capacitance-only" : "RC"}]
}

# signoff sim also exits 1 when a row is missed, which is no failure of the run here. A
# row that it could not measure is one.
proc sim_status {view ok log} {
    set text [slurp $log]
    foreach line [regexp -all -inline -line {^row .*not measured.*$} $text] {
        problem "[view_name $view] view: $line"
    }
    if {!$ok && ![regexp -line {^row [^,]+, missed } $text]} {
        problem "signoff sim of the [view_name $view] view failed (see $log)"
    }
}

proc difference {c rc} {
    if {$c eq "" || $rc eq ""} { return "-" }
    return [format %+.3f [expr {$rc - $c}]]
}

file delete -force $build
file mkdir $build

# LAYOUT COMMIT
if {[catch {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set changed [string trim [exec git status --porcelain -- layout]]
} message]} {
    problem "no commit: $message"
    set commit unknown
    set changed ""
}

# CAPACITANCE-ONLY VIEW
# It needs no RC extraction, so it runs beside it.
set c_log $build/sim_c.log
set c_command [list $signoff sim $c_config {*}$benches --corner [join $corners ,] \
    --samples 0 -j $jobs --out $build/sim_c]
set c_channel [start $c_log {*}$c_command]

# RC EXTRACTION
set extract_command [list $signoff extract rc/lna_core_rc.toml lna_core --to $build/extracted \
    --out $build/extract]
set extract_ok [run $build/extract.log {*}$extract_command]
if {!$extract_ok || ![file exists $extracted]} {
    problem "RC extraction failed (see $build/extract.log)"
    set extract_ok 0
}
set counts {}
if {$extract_ok} {
    set text [slurp $extracted]
    foreach {label pattern} {
        wire {^Rw\S* }
        float {^Rfloat\S* }
        capacitors {^C\S* }
        devices {^X\S* }
    } {
        dict set counts $label [regexp -all -line -- $pattern $text]
    }
}

# GATE NETS
# M1 and M2 carry the kit's RF model (rfmode=1), which holds each finger's gate resistance
# and which signoff gives to every extracted finger on vb1 and g2. Magic's RC extraction
# adds its own resistance on those nets, so every node of vb1 and of g2 is merged into one
# node and their resistors are dropped, while their capacitors stay on the merged node.
# That also drops the resistance of the straps and taps outside the RF cells (from the
# vb1 pin to M1's gates, and from Cc and Rb2 to M2's gates), which the path figures below
# show against their budget instead.
set gates_ok 0
set gates_summary {}
if {$extract_ok} {
    set gates_ok [run $build/gates.log [info nameofexecutable] scripts/runs/rc_gates.tcl $extracted $merged {*}$gate_nets]
    set gates_summary [string trim [slurp $build/gates.log]]
    if {!$gates_ok} {
        problem "gate nets not merged: $gates_summary"
    }
}

# PATH RESISTANCE
# On the extraction before the merge, with Magic's typical wire and via resistance.
set paths_ok 0
set paths_table {}
if {$extract_ok} {
    set paths_ok [run $build/paths.log [info nameofexecutable] scripts/runs/rc_paths.tcl $extracted rc/paths.txt $build/paths]
    set paths_table [string trimright [slurp $build/paths.log]]
    if {!$paths_ok} {
        problem "path resistance failed: $paths_table"
    }
}

# RC VIEW
set rc_log $build/sim_rc.log
set rc_command [list $signoff sim $rc_config {*}$benches --corner [join $corners ,] \
    -j $jobs --out $build/sim_rc]
if {$gates_ok} {
    set rc_ok [run $rc_log {*}$rc_command]
    sim_status rc $rc_ok $rc_log
}
sim_status c [finish $c_channel] $c_log

# FIGURES
set views [dict create \
    c [rcreport::log_figures $build/sim_c $benches $corners] \
    rc [rcreport::log_figures $build/sim_rc $benches $corners]]
set names {}
set absent {}
foreach bench $benches {
    foreach corner $corners {
        set key "$bench $corner"
        set union {}
        foreach view {c rc} {
            if {![dict exists $views $view $key]} {
                problem "$key: no figures on the [view_name $view] view"
                dict set absent "$view $key" 1
                continue
            }
            set figures [dict get $views $view $key]
            if {[dict exists $figures error]} {
                problem "$key on the [view_name $view] view: [dict get $figures error]"
                dict set absent "$view $key" 1
                continue
            }
            foreach name [dict keys $figures] {
                if {$name ni $union} { lappend union $name }
            }
        }
        dict set names $key $union
    }
}

# A missing figure is a problem, once for a bench and corner that gave none.
proc figure {view key name} {
    if {[dict exists $::views $view $key $name]} {
        return [dict get $::views $view $key $name]
    }
    if {![dict exists $::absent "$view $key"]} {
        problem "$key: $name is missing on the [view_name $view] view"
    }
    return ""
}

# ROWS
if {[catch {rcreport::limits $limits_file} rows]} {
    problem $rows
    set rows {}
}
set judged {}
foreach row $rows {
    lassign [split [dict get $row figure] .] bench name
    if {$bench ni $benches || [dict exists $row samples] || [dict exists $row at]} continue
    lappend judged $row
}
if {[llength $judged] == 0} {
    problem "no row of $limits_file has a figure of $benches"
}

# RECORD
set lines {}

proc paragraph {text} {
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 90} {
            lappend ::lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend ::lines $line
}

proc shown {value} {
    if {$value eq ""} { return "-" }
    return $value
}

set source "the layout of commit $commit"
if {$changed ne ""} {
    append source ", with uncommitted changes in layout/"
}
paragraph "Written by scripts/runs/rc.tcl (make rc) from $source. Not a sign-off."
lappend lines ""
set text "lna_core was extracted from build/layout/lna_core.gds by Magic with wire and via\
resistance (signoff extract rc/lna_core_rc.toml lna_core, parasitics = \"rc\")."
if {$extract_ok} {
    append text " The netlist is flat, with [dict get $counts devices] devices,\
[dict get $counts wire] wire and via resistors, [dict get $counts capacitors] capacitors\
and [dict get $counts float] resistors of 1e15 ohm on floating nodes."
}
append text " Magic's resistances are the typical values of the kit's extraction deck, at ss_hot too."
paragraph $text
lappend lines ""
paragraph "M1 and M2 carry the kit's RF model (rfmode=1), which holds each finger's gate\
resistance. So that it is not counted twice, scripts/runs/rc_gates.tcl merged every node of vb1\
and of g2 into one node, dropping their resistors and keeping their capacitors. This also\
leaves out the straps and taps outside the RF cells (from the vb1 pin to M1's gates, from\
Cc and Rb2 to M2's gates), whose resistance the path table shows."
foreach line [split $gates_summary \n] {
    if {$line ne ""} { lappend lines "    $line" }
}
lappend lines ""
paragraph "RC view: [join $rc_command], with lna_core from $merged and lna_bias and lna_ls\
as in signoff/lna.toml."
paragraph "Capacitance-only view: [join $c_command], the sign-off's view of lna_core."
lappend lines ""
paragraph "Rows are judged against $limits_file at the corners that they name. A row or\
budget missed here is a miss of the layout at commit $commit."

lappend lines ""
lappend lines "PATH RESISTANCE AT TT"
lappend lines ""
paragraph "scripts/runs/rc_paths.tcl on the extraction before the merge: the net's resistors alone,\
the label (or a bias line's decoupling capacitor, whose plates are AC ground) grounded and\
1 A shared equally over the pins. The mean pin voltage is the effective series\
resistance. vd1 and vd2 are labelled where the cascodes' drains land. M1's and M2's\
source paths include the cells' own source columns (Via2 strips and contacts), which the\
kit's RF cell fixes."
lappend lines ""
if {$paths_table ne ""} {
    lappend lines {*}[split $paths_table \n]
    set over {}
    foreach line [lrange [split $paths_table \n] 1 end] {
        if {[regexp {^(\S+) .* missed$} $line -> name]} { lappend over $name }
    }
    lappend lines ""
    paragraph "Budgets missed: [expr {[llength $over] ? [join $over ", "] : "none"}]."
} else {
    lappend lines "no path figures"
}

lappend lines ""
lappend lines "ROWS"
lappend lines ""
set missed {}
lappend lines [format "%-20s %-7s %-13s %-18s %-18s %s" row corner limit "capacitance only" RC "RC - C"]
foreach row $judged {
    lassign [split [dict get $row figure] .] bench name
    foreach corner $corners {
        if {![rcreport::applies $row $corner]} continue
        set key "$bench $corner"
        set cells {}
        set values {}
        foreach view {c rc} {
            set value [figure $view $key $name]
            lappend values $value
            set verdict [rcreport::verdict $row $value]
            lappend cells [string trim "$value $verdict"]
            if {$verdict eq "missed"} {
                dict lappend missed $view "[dict get $row name] at $corner"
            }
        }
        lappend lines [format "%-20s %-7s %-13s %-18s %-18s %s" [dict get $row name] $corner \
            [rcreport::limit_text $row] {*}$cells [difference {*}$values]]
    }
}
lappend lines ""
foreach view {rc c} {
    set list [expr {[dict exists $missed $view] ? [join [dict get $missed $view] ", "] : "none"}]
    paragraph "Rows missed on the [view_name $view] view: $list."
}
set nf_tt [difference [figure c "noise_hp tt" nf_2g_db] [figure rc "noise_hp tt" nf_2g_db]]
lappend lines ""
if {$nf_tt eq "-"} { set nf_tt "not obtained" } else { append nf_tt " dB" }
paragraph "The aim for the wiring is nf_hp within $nf_aim_db dB of the capacitance-only view\
at tt. The difference is $nf_tt here."

lappend lines ""
lappend lines "FIGURES"
foreach bench $benches {
    foreach corner $corners {
        set key "$bench $corner"
        lappend lines ""
        lappend lines [format "%-26s %16s %10s %10s" $key "capacitance only" RC "RC - C"]
        foreach name [dict get $names $key] {
            set c [figure c $key $name]
            set rc [figure rc $key $name]
            lappend lines [format "%-26s %16s %10s %10s" "  $name" [shown $c] [shown $rc] \
                [difference $c $rc]]
        }
    }
}

set minutes [format %.1f [expr {([clock seconds] - $started) / 60.0}]]
lappend lines ""
if {[llength $problems] > 0} {
    lappend lines "NOT OBTAINED"
    foreach text $problems { lappend lines "- $text" }
    lappend lines ""
}
lappend lines "make rc took $minutes minutes with $jobs jobs."

file mkdir [file dirname $record]
set channel [open $record w]
puts $channel [join $lines \n]
close $channel

if {[llength $problems] > 0} {
    puts stderr "rc.tcl: [llength $problems] problems, see $record"
    exit 1
}
puts "rc.tcl: $record written in $minutes minutes"
