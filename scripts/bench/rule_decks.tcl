#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "rule_decks.tcl: $message"
    exit 1
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Figures and the report categories that add up to each.
set decks {
    lu_b {
        lu_b_violations {LU.b}
    }
    wide_space {
        wide_m1_violations {M1.e}
        wide_mx_violations {M2.e M3.e M4.e M5.e}
        wide_mx10_violations {M1.f M2.f M3.f M4.f M5.f}
        wide_tm2_violations {TM2.bR}
    }
}

# The kit's antenna rules, each marker category that its runner writes
set antenna_categories {Ant.a Ant.c Ant.g Ant.h Ant.i}
foreach metal {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {
    lappend antenna_categories Ant.b_$metal Ant.e_$metal
}
foreach via {Via1 Via2 Via3 Via4 TopVia1 TopVia2} {
    lappend antenna_categories Ant.d_$via Ant.f_$via
}

# INPUT
if {[llength $argv] == 2} {
    set gds [file normalize [lindex $argv 0]]
    set cell [lindex $argv 1]
} elseif {[llength $argv] == 0} {
    set gds [file join $root build layout lna_core.gds]
    set cell lna_core
} else {
    fail "usage: tclsh scripts/bench/rule_decks.tcl ?layout.gds cell?"
}

if {![file isfile $gds]} {
    fail "$gds: no such file"
}
if {[catch {open $gds rb} channel]} {
    fail "$gds: $channel"
}
set head [read $channel 4]
close $channel
# Every GDSII stream opens with a 6-byte HEADER record (type 0x00, data type 0x02).
if {$head ne "\x00\x06\x00\x02"} {
    fail "$gds: not a GDS file (no GDSII header record)"
}

if {[auto_execok klayout] eq ""} {
    fail "klayout not found on PATH"
}
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT not set"
}
set runner [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
if {![file isfile $runner]} {
    fail "$runner: the kit's DRC runner is missing"
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build rule_decks]
}
file mkdir $folder

# REPORT READER
# Returns a dict of category name to marker count, and in shapesVar the distinct marker
# shapes. Every category in names must be declared, and no item may fall outside them.
proc read_report {path names {shapesVar ""}} {
    if {$shapesVar ne ""} {
        upvar 1 $shapesVar shapes
    }
    set shapes {}
    if {![file isfile $path]} {
        fail "$path: report missing"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>} $text]
            || ![regexp {</report-database>\s*$} $text]} {
        fail "$path: not a complete KLayout report database"
    }
    if {![regexp {<categories>(.*)</categories>\s*<cells>} $text -> declared]} {
        fail "$path: no category list"
    }

    set counts {}
    foreach {- name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $declared] {
        dict set counts $name 0
    }
    foreach name $names {
        if {![dict exists $counts $name]} {
            fail "$path: category $name is missing"
        }
    }

    set items [regexp -all -inline {<item>(.*?)</item>} $text]
    if {[llength $items] / 2 != [regexp -all {<item>} $text]} {
        fail "$path: unreadable item list"
    }
    foreach {- item} $items {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> name]
                || ![regexp {<multiplicity>([0-9]+)</multiplicity>} $item -> multiplicity]} {
            fail "$path: item without a category or multiplicity"
        }
        if {$name ni $names} {
            fail "$path: item in unexpected category $name"
        }
        if {![regexp {<value>([^<]+)</value>} $item -> shape]} {
            fail "$path: item without a marker shape"
        }
        dict set shapes $shape 1
        dict incr counts $name [scan $multiplicity %d]
    }
    return $counts
}

# RUN THE DECKS
set figures {}
foreach {deck groups} $decks {
    set report [file join $folder $deck.lyrdb]
    set log [file join $folder $deck.log]
    file delete -force $report $log

    set command [list klayout -b -r [file join $root rules $deck.drc] \
        -rd input=$gds -rd topcell=$cell -rd report=$report]
    if {[catch {exec {*}$command >& $log}]} {
        set reason "see $log"
        if {![catch {open $log r} channel]} {
            set lines [split [read $channel] \n]
            close $channel
            set errors [lsearch -all -inline -glob $lines ERROR:*]
            if {[llength $errors] > 0} {
                set reason "[lindex $errors 0] (see $log)"
            }
        }
        fail "klayout failed on $deck.drc: $reason"
    }

    set counts [read_report $report [concat {*}[dict values $groups]]]
    dict for {figure names} $groups {
        set total 0
        foreach name $names {
            incr total [dict get $counts $name]
        }
        dict set figures $figure $total
    }
}

# ANTENNA
# The kit's runner exits 1 both when it finds violations and when it fails, so its log
# must say which. A gate over its ratio on several metals is marked once for each, and
# is counted once.
set run_dir [file join $folder antenna]
set log [file join $folder antenna.log]
file delete -force $run_dir $log
set command [list $python $runner --path=$gds --topcell=$cell --antenna_only --mp=1 \
    --density_thr=1 --run_dir=$run_dir]
set flagged [catch {exec {*}$command >& $log}]
set said_violations 0
if {![catch {open $log r} channel]} {
    set said_violations [regexp {Violations were detected} [read $channel]]
    close $channel
}
if {$flagged && !$said_violations} {
    fail "the kit's antenna run failed (see $log)"
}
set report [file join $run_dir [file rootname [file tail $gds]]_${cell}_antenna.lyrdb]
read_report $report $antenna_categories shapes
if {$flagged != ([dict size $shapes] > 0)} {
    fail "$report: [dict size $shapes] markers, but the runner [expr {$flagged ? "reported" : "found no"}] violations"
}
dict set figures antenna_violations [dict size $shapes]

dict for {figure value} $figures {
    puts "$figure = $value"
}
