#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "current_density.tcl: $message"
    exit 1
}

# LIMITS
# SG13G2 Process Specification, section 2.15 (11 years at 105 C), and the rppd section.
# Lines: least width, width up to which a fixed current holds, that current (mA), and
# mA/um above it. Cuts: mA a cut.
set lines {
    Metal1    {0.16 0.36 0.36 1}
    Metal2    {0.20 0.30 0.6 2}
    Metal3    {0.20 0.30 0.6 2}
    Metal4    {0.20 0.30 0.6 2}
    Metal5    {0.20 0.30 0.6 2}
    TopMetal1 {1.64 0 0 15}
    TopMetal2 {2.00 0 0 16}
    rppd      {0.40 0 0 1.2}
}
set cuts {
    Cont 0.3
    Via1 0.4
    Via2 0.4
    Via3 0.4
    Via4 0.4
    TopVia1 1.4
    TopVia2 10
}

proc read_file {path what} {
    if {![file isfile $path]} {
        fail "$path: $what missing"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc number {text} {
    expr {[string is double -strict $text] && $text ne "NaN" && ![string match -nocase *inf* $text]}
}

# INPUT
if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh scripts/bench/current_density.tcl layout.gds cell ?currents.log?"
}
lassign $argv gds cell currents_file
if {![file isfile $gds]} {
    fail "$gds: no such file"
}
set table_file [file join [file dirname $gds] $cell.paths]
if {$currents_file eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "no currents file given and SIGNOFF_DIR not set"
    }
    set currents_file [file join $env(SIGNOFF_DIR) run.log]
}
set report_file [file join [file dirname $currents_file] current_density.txt]

# BRANCH CURRENTS
# The bench prints each branch as current_NAME_ma = VALUE.
set branches {}
foreach line [split [read_file $currents_file "currents file"] \n] {
    if {![regexp {^current_(\S+)_ma\s*=\s*(\S+)\s*$} $line -> branch value]} continue
    if {![number $value]} {
        fail "$currents_file: unreadable current \"$line\""
    }
    if {[dict exists $branches $branch]} {
        fail "$currents_file: branch $branch printed twice"
    }
    dict set branches $branch $value
}
if {[dict size $branches] == 0} {
    fail "$currents_file: no branch currents"
}

# PATHS
set text [string trim [read_file $table_file "path table"]]
set rows [split $text \n]
if {[lindex $rows 0] ne "cell $cell"} {
    fail "$table_file: not the path table of $cell"
}
set results {}
set names {}
foreach line [lrange $rows 1 end] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 5} {
        fail "$table_file: unreadable line \"$line\""
    }
    lassign $words name layer measure value
    if {[dict exists $names $name,$layer]} {
        fail "$table_file: path $name on $layer listed twice"
    }
    dict set names $name,$layer 1

    if {$measure eq "width" && [dict exists $lines $layer]} {
        lassign [dict get $lines $layer] least narrow fixed density
        if {![number $value] || $value < $least - 1e-9} {
            fail "$table_file: $name: width $value on $layer is below $least um"
        }
        set limit [expr {$value <= $narrow + 1e-9 ? $fixed : $density * $value}]
        set unit mA/um
    } elseif {$measure eq "cuts" && [dict exists $cuts $layer]} {
        if {![string is integer -strict $value] || $value < 1} {
            fail "$table_file: $name: cut count $value on $layer"
        }
        set limit [expr {[dict get $cuts $layer] * $value}]
        set unit mA/cut
    } else {
        fail "$table_file: $name: no limit for $measure on layer $layer"
    }

    set current 0.0
    foreach term [lrange $words 4 end] {
        if {![regexp {^([A-Za-z0-9_]+):(\S+)$} $term -> branch coefficient] || ![number $coefficient]} {
            fail "$table_file: $name: unreadable share \"$term\""
        }
        if {![dict exists $branches $branch]} {
            fail "$table_file: $name: no current for branch $branch in $currents_file"
        }
        set current [expr {$current + $coefficient * [dict get $branches $branch]}]
    }
    lappend results [list $name $layer $measure $value $current \
        [expr {abs($current) / $value}] [expr {$limit / $value}] [expr {abs($current) / $limit}] $unit]
}
if {[llength $results] == 0} {
    fail "$table_file: no paths"
}

# REPORT
set over 0
set worst ""
foreach result $results {
    set ratio [lindex $result 7]
    if {$ratio > 1.0} {
        incr over
    }
    if {$worst eq "" || $ratio > [lindex $worst 7]} {
        set worst $result
    }
}

set channel [open $report_file w]
puts $channel [format "%-32s %-10s %8s %10s %10s %10s %7s  %s" path layer size current_ma density limit ratio unit]
foreach result $results {
    lassign $result name layer measure value current density limit ratio unit
    set size [expr {$measure eq "cuts" ? "$value cuts" : "$value um"}]
    puts $channel [format "%-32s %-10s %8s %10.4f %10.4f %10.4f %7.3f  %s" \
        $name $layer $size $current $density $limit $ratio $unit]
}
puts $channel "over their limit: $over, worst: [lindex $worst 0] on [lindex $worst 1] at [format %.3f [lindex $worst 7]]"
close $channel

puts "paths_over_limit = $over"
puts "worst_density_ratio = [format %.4f [lindex $worst 7]]"
