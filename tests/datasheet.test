package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# TEST LAYOUT
# A 20 by 10 um top cell, written by the klayout module at test time.
set gds [file join $scratch core.gds]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("lna_core")
top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))
layout.write(sys.argv[1])
} $gds

# HELPERS
# A fresh copy of the hand-written case, with variant files put in place of the named ones.
proc case {name args} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases signoff] [file join $::cases runs] $folder
    foreach {variant target} $args {
        file copy -force [file join $::cases variants $variant] [file join $folder $target]
    }
    return $folder
}

proc run_generator {folder args} {
    set arguments [list -root $folder -runs [file join $folder runs] -gds $::gds \
        -output [file join $folder tables.rst] {*}$args]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts doc datasheet.tcl] \
            {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Reads the generated tables back: row name to its table and cells.
proc tables {folder} {
    lassign [run_generator $folder] status output
    if {$status != 0} {
        return -code error "exit $status: $output"
    }
    set channel [open [file join $folder tables.rst] r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set table ""
    set cells {}
    foreach line [concat $lines [list ""]] {
        if {[regexp {^\.\. begin (\S+) table$} $line -> table]} {
            continue
        }
        if {[regexp {^   [* ] - (.*)$} $line -> cell]} {
            if {[string match "   \\* *" $line] && [llength $cells] > 0} {
                dict set result [lindex $cells 0] [list $table {*}[lrange $cells 1 end]]
                set cells {}
            }
            lappend cells [string trim $cell]
        } elseif {[llength $cells] > 0} {
            dict set result [lindex $cells 0] [list $table {*}[lrange $cells 1 end]]
            set cells {}
        }
    }
    return $result
}

# Table, limit, least, typical, greatest, unit, view and run of one row.
proc picked {folder row} {
    set all [tables $folder]
    if {![dict exists $all $row]} {
        return -code error "row $row is not in the tables"
    }
    set cells [dict get $all $row]
    return [list [lindex $cells 0] {*}[lrange $cells 2 end]]
}

# Returns an empty string when the generator fails with a message matching pattern.
proc fails {folder pattern args} {
    lassign [run_generator $folder {*}$args] status output
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {![string match $pattern $output]} {
        lappend problems "output \"$output\" does not match \"$pattern\""
    }
    if {[file exists [file join $folder tables.rst]]} {
        lappend problems "tables written"
    }
    return $problems
}

# KNOWN ANSWERS
# gain_hp is listed falling and nf_hp rising, so least and greatest hold in both orders.
test datasheet-1.1 "least, typical and greatest of a row listed falling" -body {
    picked [case basic] gain_hp
} -result {high {at least 12} 13 15 16 dB {extracted core} {signoff run signoff/lna.toml}}

test datasheet-1.2 "least, typical and greatest of a row listed rising" -body {
    picked [case basic] nf_hp
} -result {high {at most 4.0} 2 2.5 3.5 dB {extracted core} {signoff run signoff/lna.toml}}

# The ripple samples rise at tt and fall at ss_cold, and a max row keeps the greater.
test datasheet-1.3 "worst sample of a row with a max" -body {
    picked [case basic] ripple
} -result {both {at most -20} -25 -25 -22 dB {extracted core} {signoff run signoff/lna.toml}}

# The gain samples fall at tt and rise at ss_hot, and a min row keeps the lesser.
test datasheet-1.4 "worst sample of a row with a min" -body {
    picked [case basic] gain_hp_mismatch
} -result {high {at least 12} 12.5 13 13 dB {extracted core} {signoff run signoff/lna.toml}}

test datasheet-1.5 "a row at two supply settings keeps both at tt" -body {
    picked [case basic] m1_supply_change
} -result {both {-3 to 3} -1.1 {-0.9, 0.8} 0.8 % {extracted core} {signoff run signoff/lna.toml}}

test datasheet-1.6 "reported low-power row" -body {
    picked [case basic] gain_lp
} -result {low reported 10.5 11.5 11.5 dB {extracted core} {signoff run signoff/lna.toml}}

test datasheet-1.7 "schematic row, from its own run" -body {
    picked [case basic] nf_lp
} -result {low {at most 5.5} 2.9 3.5 4.2 dB schematic {signoff run signoff/lna_schematic.toml}}

test datasheet-1.8 "core row placed by the generator's table" -body {
    picked [case basic] drain_balance
} -result {high {at most 2.0} 0.07 0.2 0.4 dB {extracted core} {signoff run signoff/lna_core.toml}}

test datasheet-1.9 "area of the drawn core" -body {
    lrange [picked [case basic] area] 0 5
} -result {both reported 200 200 200 um2}

# MODEL ROWS
test datasheet-2.1 "model row without figures" -body {
    fails [case nomodel lna_no_model.csv runs/lna/spec/values.csv] "*row model_gain of signoff/lna.toml has no value*"
} -result {}

test datasheet-2.2 "model row with figures" -body {
    picked [case basic] model_gain
} -result {high {at most 1.0} 0.3 0.3 0.6 dB {model against transistors} {signoff run signoff/lna.toml}}

# BAD INPUTS
test datasheet-3.1 "csv line with four fields" -body {
    fails [case short lna_short_line.csv runs/lna/spec/values.csv] "*line 6: expected five fields*"
} -result {}

test datasheet-3.2 "csv value that is no number" -body {
    fails [case number lna_bad_number.csv runs/lna/spec/values.csv] "*line 6: \"2.5x\" is not a finite number*"
} -result {}

test datasheet-3.3 "csv header" -body {
    fails [case header lna_bad_header.csv runs/lna/spec/values.csv] "*the header is not*"
} -result {}

test datasheet-3.4 "csv row that no configuration lists" -body {
    fails [case unknown lna_unknown_row.csv runs/lna/spec/values.csv] "*row gain_xp is in no configuration*"
} -result {}

test datasheet-3.5 "listed row without values" -body {
    fails [case missing lna_missing_row.csv runs/lna/spec/values.csv] "*row gain_hp of signoff/lna.toml has no value*"
} -result {}

test datasheet-3.6 "missing values file" -body {
    set folder [case nofile]
    file delete [file join $folder runs lna_schematic spec values.csv]
    fails $folder "*lna_schematic/spec/values.csv: no such file*"
} -result {}

test datasheet-3.7 "row of no known mode" -body {
    fails [case unplaced lna_core_unplaced.toml signoff/lna_core.toml \
        lna_core_unplaced.csv runs/lna_core/spec/values.csv] "*row settle: can't tell its mode*"
} -result {}

test datasheet-3.8 "garbled configuration line" -body {
    fails [case toml lna_limits_garbled.toml signoff/lna.limits.toml] "*lna.limits.toml line 20: unexpected \"dB\"*"
} -result {}

test datasheet-3.9 "missing layout" -body {
    fails [case nogds] "*absent.gds: no such file*" -gds [file join $scratch absent.gds]
} -result {}

file delete -force $scratch
cleanupTests
