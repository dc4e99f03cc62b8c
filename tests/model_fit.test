package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
# Each case runs in its own tclsh, because the extraction stops the process on bad input.
proc run_snippet {body} {
    set script [string cat \
            "set script_name model.tcl\n" \
            "source [list [file join $::root scripts lib post_common.tcl]]\n" \
            "source [list [file join $::root scripts model model_fit.tcl]]\n" \
            $body]
    set status 0
    if {[catch {exec [info nameofexecutable] << $script} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    list $status [string trim $output]
}

proc result {body} {
    lassign [run_snippet $body] status output
    if {$status != 0} {
        return -code error "exit $status: $output"
    }
    return $output
}

proc fails {body pattern} {
    lassign [run_snippet $body] status output
    if {$status == 0} {
        return "exit status 0, output \"$output\""
    }
    if {![string match $pattern $output]} {
        return "\"$output\" does not match \"$pattern\""
    }
    return ""
}

proc near {got expected tolerance} {
    set problems {}
    foreach value $got reference $expected {
        if {![string is double -strict $value] || abs($value - $reference) > $tolerance} {
            lappend problems "$value, expected $reference"
        }
    }
    return $problems
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# One pole g/(1 + j f/p) with a delay, on the bench's grid of 0.7 to 2.7 GHz
set onePole {
    proc path {gain pole delay} {
        set frequencies {}
        set transfers {}
        for {set step 0} {$step <= 20} {incr step} {
            set f [expr {0.7e9 + 0.1e9 * $step}]
            set h [one_pole $gain $pole $f]
            set phase [expr {-2 * acos(-1) * $f * $delay}]
            lappend frequencies $f
            lappend transfers [cmul $h [list [expr {cos($phase)}] [expr {sin($phase)}]]]
        }
        list $frequencies $transfers
    }
}

# POLE FIT
test model_fit-1.1 {one pole with a delay is recovered} -body {
    near [result "$onePole
        lassign \[path 3.0 2e9 14e-12\] f h
        puts \[fit_pole \$f \$h test\]"] {3.0 2e9} 1e-6
} -result {}

test model_fit-1.2 {pole scales with the data} -body {
    near [result "$onePole
        lassign \[path 3.0 4e9 0\] f h
        puts \[lindex \[fit_pole \$f \$h test\] 1\]"] {4e9} 1e-3
} -result {}

test model_fit-1.3 {inverting path keeps its sign} -body {
    near [result "$onePole
        lassign \[path -2.0 2e9 0\] f h
        puts \[fit_pole \$f \$h test\]"] {-2.0 2e9} 1e-6
} -result {}

test model_fit-1.4 {magnitude that rises with frequency} -body {
    fails {
        set f {1e9 2e9 3e9}
        set h {{1.0 0.0} {1.5 0.0} {2.0 0.0}}
        fit_pole $f $h test
    } {*does not fall as one pole's*}
} -result {}

test model_fit-1.5 {too few points} -body {
    fails {fit_pole {1e9 2e9} {{1 0} {0.5 0}} test} {*three or more points*}
} -result {}

test model_fit-1.6 {phase near 90 degrees at the lowest point} -body {
    fails {fit_pole {1e9 2e9 3e9} {{0.1 1.0} {0.1 0.8} {0.1 0.6}} test} {*sign is unclear*}
} -result {}

test model_fit-1.7 {zero transfer} -body {
    fails {fit_pole {1e9 2e9 3e9} {{1 0} {0 0} {0.5 0}} test} {*zero transfer*}
} -result {}

# FIT ERROR
test model_fit-2.1 {exact paths give no error} -body {
    near [result "$onePole
        lassign \[path 3.0 2e9 0\] f h1
        lassign \[path 1.0 5e9 0\] f h2
        puts \[fit_error_db \$f \$h1 \$h2 3.0 2e9 1.0 5e9\]"] {0.0} 1e-9
} -result {}

test model_fit-2.2 {sum 10 percent high at one point} -body {
    near [result "$onePole
        lassign \[path 3.0 2e9 0\] f h1
        lassign \[path 1.0 2e9 0\] f h2
        lset h1 5 \[cscale \[lindex \$h1 5\] [expr {3.4 / 3.0}]\]
        puts \[fit_error_db \$f \$h1 \$h2 3.0 2e9 1.0 2e9\]"] [list [expr {20 * log10(1.1)}]] 1e-9
} -result {}

# DELAY FIT
test model_fit-2.3 {common delay of both paths is recovered} -body {
    near [result "$onePole
        lassign \[path 3.0 2e9 14e-12\] f h1
        lassign \[path 1.0 5e9 14e-12\] f h2
        puts \[expr {\[fit_delay \$f \$h1 \$h2 3.0 2e9 1.0 5e9 test\] * 1e12}\]"] {14.0} 1e-6
} -result {}

test model_fit-2.4 {no delay} -body {
    near [result "$onePole
        lassign \[path -2.0 2e9 0\] f h1
        lassign \[path 4.0 3e9 0\] f h2
        puts \[expr {\[fit_delay \$f \$h1 \$h2 -2.0 2e9 4.0 3e9 test\] * 1e12}\]"] {0.0} 1e-6
} -result {}

test model_fit-2.5 {a lead fails} -body {
    fails "$onePole
        lassign \[path 3.0 2e9 -5e-12\] f h1
        lassign \[path 1.0 5e9 -5e-12\] f h2
        fit_delay \$f \$h1 \$h2 3.0 2e9 1.0 5e9 test" {*lead the fitted poles (-5.00 ps)*}
} -result {}

test model_fit-2.6 {residual past 90 degrees} -body {
    fails "$onePole
        lassign \[path 3.0 2e9 100e-12\] f h1
        lassign \[path 1.0 5e9 100e-12\] f h2
        fit_delay \$f \$h1 \$h2 3.0 2e9 1.0 5e9 test" {*degrees from the fitted poles at 2.6 GHz*}
} -result {}

# PHASE DIFFERENCE
test model_fit-2.7 {difference across 180 degrees, both orders} -body {
    near [result {puts [list [phase_difference 170.0 -170.0] [phase_difference -170.0 170.0] \
            [phase_difference 10.0 -25.0] [phase_difference -25.0 10.0]]}] {-20.0 20.0 35.0 -35.0} 1e-9
} -result {}

test model_fit-2.8 {phase of a complex number} -body {
    near [result {puts [list [phase_deg {0.0 1.0}] [phase_deg {-1.0 -1.0}]]}] {90.0 -135.0} 1e-9
} -result {}

# INPUT NETWORK
test model_fit-3.1 {Rin, Cin, Ls and its loss} -body {
    near [result {
        set omega [expr {2 * acos(-1) * 2e9}]
        set core [list 0.02 [expr {$omega * 1.1e-12}]]
        set ls [cdiv {1.0 0.0} [list 17.6 [expr {$omega * 14e-9}]]]
        set network [input_network $core $ls 2e9 test]
        puts [list [dict get $network rin_ohm] [expr {[dict get $network cin_f] * 1e12}] \
                [expr {[dict get $network ls_h] * 1e9}] [dict get $network ls_ohm]]
    }] {50.0 1.1 14.0 17.6} 1e-9
} -result {}

test model_fit-3.2 {negative input conductance} -body {
    fails {input_network {-0.02 0.01} {0.01 -0.02} 2e9 test} {*not a resistance and a capacitance*}
} -result {}

test model_fit-3.3 {Ls that reads as a capacitor} -body {
    fails {input_network {0.02 0.01} {0.01 0.02} 2e9 test} {*not an inductance with a loss*}
} -result {}

# LARGEST SIGNED VALUE
test model_fit-4.1 {negative largest among smaller positives} -body {
    near [result {puts [largest_signed {{0.1 0.0} {-0.3 0.1} {0.2 0.2}}]}] \
            [list [expr {-hypot(0.3, 0.1)}]] 1e-12
} -result {}

test model_fit-4.2 {same values in the other order} -body {
    near [result {puts [largest_signed {{0.2 0.2} {-0.3 0.1} {0.1 0.0}}]}] \
            [list [expr {-hypot(0.3, 0.1)}]] 1e-12
} -result {}

test model_fit-4.3 {positive largest} -body {
    near [result {puts [largest_signed {{-0.1 0.0} {0.05 0.4}}]}] [list [expr {hypot(0.05, 0.4)}]] 1e-12
} -result {}

test model_fit-4.4 {no values} -body {
    fails {largest_signed {}} {*no values*}
} -result {}

# THIRD-ORDER TERM
# Output IM3 phasors made from a known a3 through known linear transfers
set twoTone {
    proc products {a3 x1 x2 lLower lUpper} {
        set lower [cmul $lLower [cscale [cmul [cmul $x1 $x1] [cconj $x2]] [expr {0.75 * $a3}]]]
        set upper [cmul $lUpper [cscale [cmul [cmul $x2 $x2] [cconj $x1]] [expr {0.75 * $a3}]]]
        list $lower $upper
    }
    set x1 [list [expr {0.015 * cos(0.5)}] [expr {0.015 * sin(0.5)}]]
    set x2 [list [expr {0.012 * cos(-0.7)}] [expr {0.012 * sin(-0.7)}]]
    set lLower {3.0 -2.0}
    set lUpper {2.5 -2.6}
    set tone {0.06 0.01}
}

test model_fit-5.1 {compressive a3 is recovered} -body {
    near [result "$twoTone
        lassign \[products -5.0 \$x1 \$x2 \$lLower \$lUpper\] lower upper
        puts \[lindex \[third_order \$x1 \$x2 \$tone \$lower \$upper \$lLower \$lUpper\] 0\]"] {-5.0} 1e-9
} -result {}

test model_fit-5.2 {expansive a3 keeps its sign} -body {
    near [result "$twoTone
        lassign \[products 2.0 \$x1 \$x2 \$lLower \$lUpper\] lower upper
        puts \[third_order \$x1 \$x2 \$tone \$lower \$upper \$lLower \$lUpper\]"] {2.0 0.0} 1e-9
} -result {}

test model_fit-5.3 {tones in the other order} -body {
    near [result "$twoTone
        lassign \[products -5.0 \$x2 \$x1 \$lUpper \$lLower\] lower upper
        puts \[lindex \[third_order \$x2 \$x1 \$tone \$lower \$upper \$lUpper \$lLower\] 0\]"] {-5.0} 1e-9
} -result {}

test model_fit-5.4 {IM3 at the numerical floor} -body {
    fails "$twoTone
        lassign \[products -1e-9 \$x1 \$x2 \$lLower \$lUpper\] lower upper
        third_order \$x1 \$x2 \$tone \$lower \$upper \$lLower \$lUpper" {*below the numerical floor*}
} -result {}

# TABLES
test model_fit-6.1 {table columns by name} -body {
    set path [write_file table.txt " frequency a_re a_im\n 1e9 0.5 -0.25\n 2e9 0.4 -0.3\n"]
    result "puts \[column_pairs \[read_table [list $path] {a_re a_im}\] a\]"
} -result {{0.5 -0.25} {0.4 -0.3}}

test model_fit-6.2 {missing table} -body {
    fails "read_table [list [file join $scratch absent.txt]] {a_re}" {*no such file*}
} -result {}

test model_fit-6.3 {missing column} -body {
    set path [write_file nocolumn.txt " frequency a_re\n 1e9 0.5\n"]
    fails "read_table [list $path] {a_re a_im}" {*no column a_im*}
} -result {}

test model_fit-6.4 {garbled number} -body {
    set path [write_file garbled.txt " frequency a_re\n 1e9 0.5x\n"]
    fails "read_table [list $path] {a_re}" {*not a finite number*}
} -result {}

test model_fit-6.5 {row with a missing field} -body {
    set path [write_file ragged.txt " frequency a_re a_im\n 1e9 0.5\n"]
    fails "read_table [list $path] {a_re a_im}" {*2 fields, header has 3*}
} -result {}

test model_fit-6.6 {header without data} -body {
    set path [write_file empty.txt " frequency a_re\n"]
    fails "read_table [list $path] {a_re}" {*no data rows*}
} -result {}

test model_fit-6.7 {frequency missing from the sweep} -body {
    fails {index_of {1e9 2e9} 1.8e9} {*no point at 1.8 GHz*}
} -result {}

# LARGE-SIGNAL FIT
test model_fit-7.1 {held cubic below and beyond its hold} -body {
    near [result {
        puts [list [held_cubic 0.01 -133.333333333] [held_cubic 0.2 -133.333333333] \
            [held_cubic -0.2 133.333333333] [held_cubic 5.0 0.0]]
    }] [list [expr {0.01 - 133.333333333e-6}] [expr {0.1 / 3}] [expr {-0.2 / 3}] 5.0] 1e-9
} -result {}

test model_fit-7.2 {saturation at its bound and far beyond} -body {
    near [result {puts [list [saturated 0.1 0.1 2.0] [saturated -100.0 0.1 2.0] [saturated 1e-9 0.1 2.0]]}] \
        [list [expr {0.1 / 2 ** 0.25}] -0.1 1e-9] 1e-6
} -result {}

# A hard limit at L driven by A has the gain 2/pi (asin(r) + r sqrt(1 - r^2)), r = L/A. A
# high order comes close to it.
test model_fit-7.3 {describing gain of a near hard limit} -body {
    set ratio 0.5
    set exact [expr {2 / acos(-1) * (asin($ratio) + $ratio * sqrt(1 - $ratio ** 2))}]
    near [result {puts [describing_gain 0.2 0.0 0.1 60.0]}] [list $exact] 0.01
} -result {}

test model_fit-7.4 {describing gain of a small cubic} -body {
    near [result {puts [describing_gain 0.01 -100.0 1000.0 2.0]}] [list [expr {1 - 0.75 * 100 * 1e-4}]] 1e-6
} -result {}

# Rs 50 ohm into Rin 50 ohm gives 1/2, with Cin and Ls resonant at 2 GHz.
test model_fit-7.5 {pin transfer at resonance and off it} -body {
    set ls 1e-9
    set cin [expr {1.0 / ((2 * acos(-1) * 2e9) ** 2 * $ls)}]
    near [result "puts \[list \[pin_transfer 2e9 50 50 $cin $ls 0\] \[pin_transfer 1e9 50 1e12 $cin 1e3 0\]\]"] \
        [list 0.5 [expr {1.0 / hypot(1, 50 * 2 * acos(-1) * 1e9 * $cin)}]] 1e-6
} -result {}

test model_fit-7.6 {golden search of a parabola} -body {
    near [result {puts [lindex [golden {apply {{x} {expr {($x - 0.3) ** 2}}}} -1.0 2.0 40] 0]}] {0.3} 1e-6
} -result {}

# Losses made by the model's own characteristic at the bench's levels give back its bound
# and order, with a compressive and with an expansive cubic.
set synthetic {
    set levels {-30 -15 -11 -9 -7 -5 -3 -1 1}
    set pins [lmap level $levels {expr {0.5 * sqrt(0.4 * 10 ** ($level / 10.0))}}]
}

test model_fit-7.7 {fit recovers the bound and order, compressive cubic} -body {
    near [result "$synthetic
        set targets \[model_losses \$pins -6.5 0.12 2.5\]
        puts \[fit_saturation \$pins \$targets -6.5 test\]"] {0.12 2.5 0.0} 2e-3
} -result {}

test model_fit-7.8 {fit recovers the bound and order, expansive cubic} -body {
    near [result "$synthetic
        set targets \[model_losses \$pins 1.6 0.1 4.0\]
        puts \[fit_saturation \$pins \$targets 1.6 test\]"] {0.1 4.0 0.0} 5e-3
} -result {}

test model_fit-7.9 {fitted losses of a compressive cubic} -body {
    set got [result "$synthetic
        set targets \[model_losses \$pins -6.5 0.12 2.5\]
        lassign \[fit_saturation \$pins \$targets -6.5 test\] bound order
        puts \[lmap a \[model_losses \$pins -6.5 \$bound \$order\] b \$targets {expr {\$a - \$b}}\]"]
    near $got {0 0 0 0 0 0 0 0 0} 1e-3
} -result {}

test model_fit-7.10 {order kept at 2 or more for a softer characteristic} -body {
    set got [result "$synthetic
        set targets \[model_losses \$pins 0.0 0.1 1.2\]
        puts \[lindex \[fit_saturation \$pins \$targets 0.0 test\] 1\]"]
    expr {$got >= 2.0 && $got < 2.01}
} -result {1}

test model_fit-7.11 {too few levels} -body {
    fails {fit_saturation {0.01 0.1} {0 1} -1.0 test} {*three or more levels*}
} -result {}

test model_fit-7.12 {pin amplitude of zero} -body {
    fails {fit_saturation {0.0 0.1 0.2} {0 1 2} -1.0 test} {*pin amplitude 0.0 V is not above 0*}
} -result {}

file delete -force $scratch
cleanupTests
