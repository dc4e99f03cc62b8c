package require csv

set script_name datasheet.tcl
source [file join [file dirname [file dirname [file normalize [info script]]]] lib post_common.tcl]

# OPTIONS
set options {-root . -runs build/signoff -gds build/layout/lna_core.gds -output doc/datasheet_tables.rst}
if {[llength $argv] % 2 != 0} {
    fail "usage: tclsh scripts/doc/datasheet.tcl ?-root folder? ?-runs folder? ?-gds file? ?-output file?"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
set root [dict get $options -root]
set runs [dict get $options -runs]

# Configurations and the view of their rows
set configurations {
    lna           "extracted core"
    lna_schematic "schematic"
    lna_core      "extracted core"
}

# Rows whose name does not say their mode. "both" holds rows of both modes or neither.
array set explicit_mode {
    drain_balance    high
    function         high
    function_tt      high
    m2_headroom      high
    m2c_headroom     high
    model_gain       high
    model_gain_band  both
    bias_headroom    both
    lu_b             both
    m1_headroom      both
    m1_supply_change both
    m1c_headroom     both
    m2_mode_change   both
    m2c_mode_change  both
    msw_late         both
    no_iref_off      both
    ripple           both
    sink_headroom    both
    sink_headroom_n  both
    sink_headroom_p  both
    startup          both
    wide_space_m1    both
    wide_space_mx    both
    wide_space_mx10  both
    wide_space_tm2   both
    antenna          both
    current_density  both
}

# TOML
# Enough of TOML for the configurations: one value per line, which is a string, a number,
# a boolean, an array or an inline table. Only top-level keys and those of [[spec]] are kept.
proc toml_value {text where} {
    set text [string trimleft $text]
    set first [string index $text 0]
    if {$first eq "\""} {
        if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
            fail "$where: unterminated string"
        }
        return [list [subst -nocommands -novariables $body] $rest]
    }
    if {$first eq "\[" || $first eq "\{"} {
        set close [expr {$first eq "\[" ? "\]" : "\}"}]
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne $close} {
            if {$first eq "\{"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                    fail "$where: bad inline table"
                }
                lappend items $key
            }
            lassign [toml_value $rest $where] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne $close} {
                fail "$where: expected , or $close"
            }
        }
        return [list $items [string range $rest 1 end]]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ {}} $number] $rest]
    }
    fail "$where: can't read the value \"$text\""
}

proc read_toml {path} {
    set top {}
    set specs {}
    set table ""
    set number 0
    foreach line [read_lines $path] {
        incr number
        set where "$path line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
            if {$table eq "spec"} {
                lappend specs [dict create line $number]
            }
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> table]} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key text]} {
            fail "$where: can't read \"$line\""
        }
        lassign [toml_value $text $where] value rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            fail "$where: unexpected \"$rest\" after the value"
        }
        if {$table eq ""} {
            dict set top $key $value
        } elseif {$table eq "spec"} {
            set spec [lindex $specs end]
            dict set spec $key $value
            lset specs end $spec
        }
    }
    return [list $top $specs]
}

# The rows of a configuration and of the files it includes, by name, in file order.
proc config_rows {name} {
    set path [file join $::root signoff $name.toml]
    lassign [read_toml $path] top specs
    if {[dict exists $top include]} {
        lassign [read_toml [file join $::root [dict get $top include]]] included more
        set specs [concat $more $specs]
    }
    set rows {}
    foreach spec $specs {
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                fail "$path: the \[\[spec\]\] at line [dict get $spec line] has no $key"
            }
        }
        set row [dict get $spec name]
        if {[dict exists $rows $row]} {
            fail "$path: row $row is listed twice"
        }
        foreach key {min max} {
            if {[dict exists $spec $key]} {
                parse_number [dict get $spec $key] "$path row $row $key"
            }
        }
        dict set rows $row $spec
    }
    return $rows
}

# VALUES
# Returns a dictionary from row to a list of {where value} pairs, in file order.
proc read_values {path rows} {
    set lines [read_lines $path]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path: the header is not row,where,value,unit,netlist"
    }
    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$path line $number"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$where: expected five fields, got \"$line\""
        }
        lassign $fields row place value unit netlist
        if {![dict exists $rows $row]} {
            fail "$where: row $row is in no configuration that the run read"
        }
        if {![regexp {^[A-Za-z0-9_]+( sample [0-9]+| [a-z]+=[-+0-9.eE]+)*$} $place]} {
            fail "$where: can't read the corner \"$place\""
        }
        set expected [expr {[dict exists $rows $row unit] ? [dict get $rows $row unit] : ""}]
        if {$unit ne $expected} {
            fail "$where: unit \"$unit\" where row $row has \"$expected\""
        }
        if {$netlist eq ""} {
            fail "$where: no netlist"
        }
        if {[dict exists $seen "$row/$place"]} {
            fail "$where: $row at $place is given twice"
        }
        dict set seen "$row/$place" 1
        dict lappend values $row [list $place [parse_number $value $where]]
    }
    return $values
}

# NUMBER PICKING
# Sampled rows keep each corner's worst sample against the row's limit. The least and
# greatest are then taken over corners, and typical is what tt gives (two or more values
# where the row is run at several settings).
proc pick {spec pairs} {
    set row [dict get $spec name]
    set sampled [expr {[lsearch -glob -index 0 $pairs "* sample *"] >= 0}]
    if {$sampled} {
        set has_min [dict exists $spec min]
        set has_max [dict exists $spec max]
        if {$has_min == $has_max} {
            fail "row $row has samples but not exactly one of min and max to pick its worst"
        }
        set worst {}
        foreach pair $pairs {
            lassign $pair place value
            regsub { sample [0-9]+} $place {} place
            if {![dict exists $worst $place]} {
                dict set worst $place $value
            } elseif {$has_max} {
                dict set worst $place [expr {max([dict get $worst $place], $value)}]
            } else {
                dict set worst $place [expr {min([dict get $worst $place], $value)}]
            }
        }
        set pairs {}
        dict for {place value} $worst {
            lappend pairs [list $place $value]
        }
    }

    set numbers [lmap pair $pairs {lindex $pair 1}]
    set typical {}
    foreach pair $pairs {
        lassign $pair place value
        if {[lindex $place 0] eq "tt"} {
            lappend typical $value
        }
    }
    return [list [tcl::mathfunc::min {*}$numbers] $typical [tcl::mathfunc::max {*}$numbers]]
}

proc number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1e4} {
        return [format %.0f $value]
    }
    if {abs($value) < 1e-3} {
        return [format %.2e $value]
    }
    return [format %.4g $value]
}

proc limit_text {spec} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    if {$has_min && $has_max} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {$has_min} {
        set text "at least [dict get $spec min]"
    } elseif {$has_max} {
        set text "at most [dict get $spec max]"
    } else {
        return reported
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

proc mode_of {row} {
    set words [split $row _]
    set high [expr {"hp" in $words}]
    set low [expr {"lp" in $words}]
    if {$high && !$low} {
        return high
    }
    if {$low && !$high} {
        return low
    }
    if {[info exists ::explicit_mode($row)]} {
        return $::explicit_mode($row)
    }
    fail "row $row: can't tell its mode from its name, and the generator's table does not list it"
}

# TABLE LINES
set tables {high {} low {} both {}}

foreach {config view} $configurations {
    set rows [config_rows $config]
    set values [read_values [file join $runs $config spec values.csv] $rows]
    set run "signoff run signoff/$config.toml"
    dict for {row spec} $rows {
        set figure [dict get $spec figure]
        set row_view $view
        if {[string match model.* $figure]} {
            set row_view "model against transistors"
        }
        set mode [mode_of $row]
        if {[dict exists $values $row]} {
            lassign [pick $spec [dict get $values $row]] least typical greatest
            set least [number $least]
            set greatest [number $greatest]
            set typical [expr {[llength $typical] == 0 ? "no tt run"
                : [join [lmap value $typical {number $value}] ", "]}]
        } else {
            fail "row $row of signoff/$config.toml has no value in $runs/$config/spec/values.csv"
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : $figure}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        dict lappend tables $mode [list $row $about [limit_text $spec] $least $typical $greatest \
            $unit $row_view $run]
    }
}

# CORE AREA
# The bounding box of the drawn top cell, read from the GDS with the klayout module.
set gds [dict get $options -gds]
if {![file isfile $gds]} {
    fail "$gds: no such file (make layout)"
}
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set reader {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell("lna_core")
if cell is None:
    sys.exit("no cell lna_core in " + sys.argv[1])
box = cell.dbbox()
print(box.width(), box.height())
}
if {[catch {exec $python -c $reader $gds 2>@1} size]} {
    fail "reading $gds: $size"
}
if {[llength $size] != 2} {
    fail "reading $gds: \"$size\""
}
lassign $size width height
set width [parse_number $width "$gds width"]
set height [parse_number $height "$gds height"]
set area [expr {$width * $height}]
dict lappend tables both [list area "Area of the drawn core, [number $width] by [number $height] um,\
    bounding box of lna_core" reported [number $area] [number $area] [number $area] um2 \
    "drawn core" "make layout, $gds"]

# OUTPUT
set titles {
    high "High mode"
    low  "Low-power mode"
    both "Both modes or neither"
}
set text ".. Generated by scripts/doc/datasheet.tcl (make datasheet) from the values of\n"
append text "   signoff run signoff/lna.toml, signoff run signoff/lna_schematic.toml and\n"
append text "   signoff run signoff/lna_core.toml, and from the drawn core $gds.\n"
append text "   Do not edit: make datasheet writes it again.\n"
foreach mode {high low both} {
    append text "\n.. begin $mode table\n\n"
    append text ".. list-table:: [dict get $titles $mode]\n"
    append text "   :header-rows: 1\n"
    append text "   :widths: 10 30 10 8 8 8 5 8 13\n\n"
    set header {Row Quantity Limit Least "Typical (tt)" Greatest Unit View Run}
    foreach line [concat [list $header] [dict get $tables $mode]] {
        set mark "*"
        foreach cell $line {
            if {$cell eq ""} {
                set cell " "
            }
            append text "   $mark - [string map {"|" "\\|" "*" "\\*"} $cell]\n"
            set mark " "
        }
    }
    append text "\n.. end $mode table\n"
}

set output [dict get $options -output]
if {[catch {
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
} message]} {
    fail "$output: $message"
}
puts "$output: [llength [dict get $tables high]] high-mode, [llength [dict get $tables low]]\
    low-power and [llength [dict get $tables both]] other rows"
