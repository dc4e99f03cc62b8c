package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases rule_decks]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

# Runs the script with SIGNOFF_DIR set to folder. Returns exit status, stdout and stderr.
proc run_script {folder args} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status 0
    set failed [catch {exec [info nameofexecutable] [file join $::root scripts bench rule_decks.tcl] {*}$args \
            >$outFile 2>$errFile} message options]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $message
        }
        set status [lindex $code 2]
    }
    set result [list $status]
    foreach file [list $outFile $errFile] {
        set channel [open $file r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

proc parse_figures {out} {
    set result {}
    foreach line [split $out \n] {
        if {![regexp {^([a-z0-9_]+) = ([0-9]+)$} $line -> name value]} {
            return -code error "bad output line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# Draws a sheet of test layouts, runs the script on it once, and keeps its figures and
# the case that holds each marker.
array set sheets {}
proc sheet {name} {
    if {[info exists ::sheets($name)]} {
        return $::sheets($name)
    }
    set path [folder $name]
    exec $::python [file join $::cases layouts.py] $name $path
    lassign [run_script $path [file join $path $name.gds] lna_core] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    set markers {}
    set reports [list [file join $path lu_b.lyrdb] [file join $path wide_space.lyrdb] \
        [file join $path antenna ${name}_lna_core_antenna.lyrdb]]
    foreach report $reports {
        set lines [exec $::python [file join $::cases markers.py] $report [file join $path $name.cases]]
        foreach line [split [string trim $lines] \n] {
            if {$line ne ""} {
                lappend markers $line
            }
        }
    }
    set ::sheets($name) [dict create figures [parse_figures $out] markers [lsort $markers]]
    return $::sheets($name)
}

proc figures {name} {
    dict get [sheet $name] figures
}

proc markers {name} {
    dict get [sheet $name] markers
}

# Compares figures with {name expected} pairs, and every figure not named with zero.
proc compare {got expected} {
    set problems {}
    set names {lu_b_violations wide_m1_violations wide_mx_violations wide_mx10_violations wide_tm2_violations
        antenna_violations}
    foreach name $names {
        set value [expr {[dict exists $expected $name] ? [dict get $expected $name] : 0}]
        if {![dict exists $got $name]} {
            lappend problems "$name missing"
        } elseif {[dict get $got $name] != $value} {
            lappend problems "$name = [dict get $got $name], expected $value"
        }
    }
    if {[dict size $got] != [llength $names]} {
        lappend problems "figures [dict keys $got]"
    }
    return $problems
}

# Returns an empty string when the run fails cleanly with a message matching pattern.
proc fails {folder pattern args} {
    lassign [run_script $folder {*}$args] status out err
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {$out ne ""} {
        lappend problems "stdout \"$out\""
    }
    if {![string match $pattern $err]} {
        lappend problems "stderr \"$err\" does not match \"$pattern\""
    }
    return $problems
}

# Runs script with a stand-in klayout (a sh script of body) first on PATH.
proc with_klayout {body script} {
    set bin [folder fakebin[incr ::fakes]]
    set path [file join $bin klayout]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$body"
    close $channel
    file attributes $path -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $bin:$saved
    catch {uplevel 1 $script} result options
    set ::env(PATH) $saved
    return -options $options $result
}
set fakes 0

# Runs script with a stand-in klayout that runs body in place of the kit's antenna deck,
# and hands every other call to the real klayout.
proc with_antenna {body script} {
    set real [lindex [auto_execok klayout] 0]
    set body [string cat "case \"\$*\" in *antenna.drc*) ;; *) exec '$real' \"\$@\";; esac\n" $body]
    uplevel 1 [list with_klayout $body $script]
}

# Makes the stand-in copy a file of text to the path given as report=.
proc write_report {text} {
    set path [file join $::scratch report[incr ::reports].txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return "for word in \"\$@\"; do case \$word in report=*) cp '$path' \"\${word#report=}\";; esac; done"
}
set reports 0

# A layout that the stand-ins are given, from a sheet that passed.
proc some_layout {} {
    sheet tm2
    file join $::scratch tm2 tm2.gds
}

# LU.B
test rule_decks-1.1 {LU.b counts each N+ area or part beyond 20 um} -body {
    compare [figures lu_b] {lu_b_violations 11}
} -result {}

test rule_decks-1.2 {LU.b markers fall on the cases beyond 20 um} -body {
    markers lu_b
} -result [lsort {
    {LU.b reach_202} {LU.b diagonal_202} {LU.b angle_202} {LU.b long_strip} {LU.b tie_in_nwell}
    {LU.b left_beyond} {LU.b right_beyond} {LU.b both_beyond} {LU.b both_beyond}
    {LU.b between_412} {LU.b ring_centre}
}]

# METAL1
test rule_decks-2.1 {M1.e counts gaps below 0.22 um beside lines wider than 0.3 um} -body {
    compare [figures metal1] {wide_m1_violations 6}
} -result {}

test rule_decks-2.2 {M1.e markers fall on the short gaps only} -body {
    markers metal1
} -result [lsort {
    {M1.e w031_g021} {M1.e right_g021} {M1.e run_11} {M1.e two_sides} {M1.e two_sides}
    {M1.e both_wide}
}]

# METAL2 TO METAL5
test rule_decks-3.1 {Mn.e counts gaps below 0.24 um beside lines wider than 0.39 um} -body {
    compare [figures upper] {wide_mx_violations 7}
} -result {}

test rule_decks-3.2 {Mn.e markers fall on the short gaps of each layer} -body {
    markers upper
} -result [lsort {
    {M3.e m3_w040_g023} {M3.e m3_right_g023} {M3.e m3_run_11} {M3.e m3_both_wide}
    {M2.e m2_g023} {M4.e m4_g023} {M5.e m5_g023}
}]

# LINES WIDER THAN 10 UM
test rule_decks-4.1 {M1.f and Mn.f count gaps below 0.6 um beside lines wider than 10 um} -body {
    compare [figures wide10] {wide_mx10_violations 5 wide_mx_violations 1}
} -result {}

test rule_decks-4.2 {10 um markers fall on the short gaps only} -body {
    markers wide10
} -result [lsort {
    {M1.f m1_g055} {M1.f m1_right_g055} {M3.f m3_g055} {M3.f m3_g023} {M5.f m5_g055}
    {M3.e m3_g023}
}]

# TOPMETAL2
test rule_decks-5.1 {TM2.bR counts gaps below 5 um beside lines wider than 5 um} -body {
    compare [figures tm2] {wide_tm2_violations 2}
} -result {}

test rule_decks-5.2 {TM2.bR markers fall on the short gaps only} -body {
    markers tm2
} -result [lsort {{TM2.bR w55_g49} {TM2.bR right_g49}}]

# ANTENNA
test rule_decks-7.1 {one gate over Ant.b's ratio of 200 counts once} -body {
    compare [figures antenna] {antenna_violations 1}
} -result {}

test rule_decks-7.2 {the gate at 277 is marked on every metal, the one at 190 and the one with a diode not at all} -body {
    markers antenna
} -result [lsort {
    {Ant.b_Metal1 ratio_277} {Ant.b_Metal2 ratio_277} {Ant.b_Metal3 ratio_277} {Ant.b_Metal4 ratio_277}
    {Ant.b_Metal5 ratio_277} {Ant.b_TopMetal1 ratio_277} {Ant.b_TopMetal2 ratio_277}
}]

test rule_decks-7.3 {gates under their ratio count 0} -body {
    compare [figures antenna_clean] {}
} -result {}

test rule_decks-7.4 {antenna report not written} -body {
    set layout [some_layout]
    with_antenna "exit 0" {
        fails [folder noantenna] "*antenna run failed*" $layout lna_core
    }
} -result {}

test rule_decks-7.5 {antenna report that is not a report database} -body {
    set layout [some_layout]
    with_antenna [write_report "Segmentation fault"] {
        fails [folder badantenna] "*antenna run failed*" $layout lna_core
    }
} -result {}

test rule_decks-7.6 {antenna report without the antenna rules} -body {
    set layout [some_layout]
    set channel [open [file join $scratch tm2 lu_b.lyrdb] r]
    set text [read $channel]
    close $channel
    with_antenna [write_report $text] {
        fails [folder otherantenna] "*antenna.lyrdb: category Ant.a is missing" $layout lna_core
    }
} -result {}

test rule_decks-7.7 {the kit not found} -setup {
    set layout [some_layout]
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [folder nokit]
} -body {
    fails [folder nokitrun] "*run_drc.py: the kit's DRC runner is missing" $layout lna_core
} -cleanup {
    set env(PDK_ROOT) $saved
} -result {}

# BAD INPUT
test rule_decks-6.1 {missing layout} -body {
    fails [folder nofile] "*nothing.gds: no such file" [file join $scratch nothing.gds] lna_core
} -result {}

test rule_decks-6.2 {text file named .gds} -body {
    set path [folder garbled]
    set channel [open [file join $path text.gds] w]
    puts $channel "lna_core layout"
    close $channel
    fails $path "*text.gds: not a GDS file*" [file join $path text.gds] lna_core
} -result {}

test rule_decks-6.3 {klayout fails on a layout with no shapes} -body {
    set path [folder empty]
    exec $python -c "import klayout.db as db; layout = db.Layout(); layout.create_cell('lna_core');\
        layout.write('[file join $path empty.gds]')"
    fails $path "*klayout failed on lu_b.drc*holds no shapes*" [file join $path empty.gds] lna_core
} -result {}

test rule_decks-6.4 {klayout not on PATH} -setup {
    set layout [some_layout]
    set saved $env(PATH)
    set env(PATH) [folder emptybin]
} -body {
    fails [folder noklayout] "*klayout not found on PATH" $layout lna_core
} -cleanup {
    set env(PATH) $saved
} -result {}

test rule_decks-6.5 {klayout exits with an error} -body {
    set layout [some_layout]
    with_klayout "exit 3" {
        fails [folder crash] "*klayout failed on lu_b.drc: see *lu_b.log*" $layout lna_core
    }
} -result {}

test rule_decks-6.6 {report not written, with an older one in the folder} -body {
    set path [folder noreport]
    set layout [some_layout]
    foreach deck {lu_b wide_space} {
        file copy [file join $scratch tm2 $deck.lyrdb] $path
    }
    with_klayout "exit 0" {
        fails $path "*lu_b.lyrdb: report missing" $layout lna_core
    }
} -result {}

test rule_decks-6.7 {report that is not a report database} -body {
    set layout [some_layout]
    with_klayout [write_report "Segmentation fault"] {
        fails [folder badreport] "*lu_b.lyrdb: not a complete KLayout report database" $layout lna_core
    }
} -result {}

test rule_decks-6.8 {report cut short} -body {
    set layout [some_layout]
    set channel [open [file join $scratch tm2 wide_space.lyrdb] r]
    set text [string range [read $channel] 0 end-200]
    close $channel
    with_klayout [write_report $text] {
        fails [folder shortreport] "*lu_b.lyrdb: not a complete KLayout report database" $layout lna_core
    }
} -result {}

test rule_decks-6.9 {report without the rule's category} -body {
    set layout [some_layout]
    set channel [open [file join $scratch tm2 wide_space.lyrdb] r]
    set text [read $channel]
    close $channel
    with_klayout [write_report $text] {
        fails [folder othercategory] "*lu_b.lyrdb: category LU.b is missing" $layout lna_core
    }
} -result {}

test rule_decks-6.10 {a layout without its cell name} -body {
    fails [folder onearg] "*usage:*" [some_layout]
} -result {}

test rule_decks-6.12 {three arguments} -body {
    fails [folder threeargs] "*usage:*" [some_layout] lna_core lna_core
} -result {}

test rule_decks-6.13 {cell not in the layout} -body {
    fails [folder nocell] "*klayout failed on lu_b.drc*nocell not found*" [some_layout] nocell
} -result {}

# The script's default layout lies under its own root, so a copy of the script in an
# empty tree stands for a checkout that has not run make layout.
test rule_decks-6.11 {no argument reads build/layout/lna_core.gds} -body {
    set tree [folder tree]
    file mkdir [file join $tree scripts bench]
    file copy -force [file join $root scripts bench rule_decks.tcl] [file join $tree scripts bench]
    set failed [catch {exec [info nameofexecutable] [file join $tree scripts bench rule_decks.tcl]} message]
    list $failed [string match "*build/layout/lna_core.gds: no such file*" $message]
} -result {1 1}

file delete -force $scratch
cleanupTests
