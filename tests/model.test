package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases model]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# BUILD
# One build serves every case. Without verilator every case fails, none is skipped.
set testbench [file join $scratch obj lna_tb]
set buildError ""
set sources [lmap name {lna_params lna_input lna lna_tb} {file join $root model $name.sv}]
if {[catch {exec verilator --binary --timing -j 2 --Mdir [file join $scratch obj] -o lna_tb \
        --top-module lna_tb {*}$sources 2>@1} message]} {
    set buildError $message
}

# HELPERS
proc run {command} {
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -code error $output
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

proc run_testbench {params args} {
    if {![file executable $::testbench]} {
        return -code error "the model did not build: $::buildError"
    }
    run [list $::testbench +lna_params=$params {*}$args]
}

proc case {name} {file join $::cases $name.txt}

# Figures from the "name = value" lines. Verilator's own lines start with "- ".
proc figures {params args} {
    lassign [run_testbench $params {*}$args] status output
    if {$status != 0} {
        return -code error "exit $status: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        } elseif {![string match "- *" $line]} {
            return -code error "bad output line \"$line\""
        }
    }
    return $result
}

# Returns an empty string when the run exits non-zero with a message matching pattern.
proc fails {params pattern args} {
    lassign [run_testbench $params {*}$args] status output
    set problems {}
    if {$status == 0} {
        lappend problems "exit status 0"
    }
    if {[regexp -line {^[a-z0-9_]+ = } $output]} {
        lappend problems "figures printed"
    }
    if {![string match $pattern $output]} {
        lappend problems "output \"$output\" does not match \"$pattern\""
    }
    return $problems
}

# Compares figures with {name expected absolute-tolerance} triples.
proc compare {got expected} {
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $got $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $got $name] - $value) > $tolerance} {
            lappend problems "$name = [dict get $got $name], expected $value"
        }
    }
    return $problems
}

proc db {ratio} {expr {20 * log10(abs($ratio))}}

# A copy of a case in the scratch folder with one regular expression replaced.
proc variant {name from to} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    if {[regsub -line $from $text $to text] != 1} {
        return -code error "no \"$from\" in $name"
    }
    set path [file join $::scratch [incr ::variants].txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
set variants 0

# GAIN
test model-1.1 {flat gain, high mode} -body {
    compare [figures [case flat] +test=tone] [list gain_db [db 1.5] 0.05]
} -result {}

test model-1.2 {flat gain, low-power mode} -body {
    compare [figures [case flat] +test=tone +mode=0] [list gain_db [db 0.8] 0.05]
} -result {}

test model-1.3 {flat gain with the paths swapped, high mode} -body {
    compare [figures [case swapped] +test=tone] [list gain_db [db 1.5] 0.05]
} -result {}

test model-1.4 {flat gain with the paths swapped, low-power mode} -body {
    compare [figures [case swapped] +test=tone +mode=0] [list gain_db [db 0.8] 0.05]
} -result {}

# POLE
# Gain 2 with its pole at 2 GHz in the high mode, gain -1.5 with its pole at 1 GHz in the
# low-power mode.
proc pole {gain ratio} {
    list gain_db [expr {[db $gain] - 10 * log10(1 + $ratio ** 2)}] 0.05 \
        phase_deg [expr {($gain < 0 ? 180.0 : 0.0) - atan($ratio) * 180 / acos(-1)}] 0.05
}

test model-2.1 {pole at the tone, high mode} -body {
    compare [figures [case pole] +test=tone +freq_hz=2e9] [pole 2.0 1.0]
} -result {}

test model-2.2 {twice the pole frequency, high mode} -body {
    compare [figures [case pole] +test=tone +freq_hz=4e9] [pole 2.0 2.0]
} -result {}

test model-2.3 {pole at the tone on the negative path, low-power mode} -body {
    compare [figures [case pole] +test=tone +freq_hz=1e9 +mode=0] [pole -1.5 1.0]
} -result {}

test model-2.4 {three times the pole frequency on the negative path, low-power mode} -body {
    compare [figures [case pole] +test=tone +freq_hz=3e9 +mode=0] [pole -1.5 3.0]
} -result {}

# IIP3
# A = 0.1 V at the pin, compressive in the high mode and expansive in the low-power mode.
test model-3.1 {pin intercept of a compressive cubic} -body {
    compare [figures [case cubic] +test=twotone +amp_v=2e-3] [list iip3_pin_dbv -20.0 0.15]
} -result {}

test model-3.2 {pin intercept of an expansive cubic} -body {
    compare [figures [case cubic] +test=twotone +amp_v=2e-3 +mode=0] [list iip3_pin_dbv -20.0 0.15]
} -result {}

# One tone of 30 mV gives the fundamental 1.5 (x + 3/4 a3 x^3).
proc large_tone {mode} {
    set small [dict get [figures [case cubic] +test=tone +amp_v=1e-3 +mode=$mode] gain_db]
    set large [dict get [figures [case cubic] +test=tone +amp_v=30e-3 +mode=$mode] gain_db]
    dict create change [expr {$large - $small}]
}

test model-3.3 {compressive cubic loses gain at a large tone} -body {
    compare [large_tone 1] [list change [db [expr {1 - 0.75 * 133.333333333 * 0.03 ** 2}]] 0.02]
} -result {}

test model-3.4 {expansive cubic gains at a large tone} -body {
    compare [large_tone 0] [list change [db [expr {1 + 0.75 * 133.333333333 * 0.03 ** 2}]] 0.02]
} -result {}

# Past 0.05 V the cubic holds its extremum A/3, so 1 V gives nearly a square wave.
test model-3.5 {compressive cubic saturates instead of folding back} -body {
    compare [figures [case cubic] +test=tone +amp_v=1.0] \
        [list gain_db [db [expr {4 / acos(-1) * 0.1 / 3 * 1.5}]] 0.05]
} -result {}

test model-3.6 {source intercept through the input network} -body {
    compare [figures [case resonance] +test=twotone +f1_hz=1.99e9 +f2_hz=2.01e9 +amp_v=4e-3] \
        [list iip3_pin_dbv -20.0 0.15 iip3_dbm -10.0 0.15]
} -result {}

# NOISE
# The bins span 1 to 3 GHz. The output of flat is white there and its pin sees emf/2.
set noiseBand [list +band_hz=1e9 +segments=100]

proc noise_figure {density gain} {
    set source [expr {4 * 1.380649e-23 * 290 * 50 * (0.5 * $gain) ** 2}]
    expr {10 * log10(1 + $density ** 2 / $source)}
}

test model-4.1 {noise density, high mode} -body {
    compare [figures [case flat] +test=density {*}$noiseBand] [list density_v_rthz 0.8e-9 0.04e-9]
} -result {}

test model-4.2 {noise density, low-power mode} -body {
    compare [figures [case flat] +test=density +mode=0 {*}$noiseBand] [list density_v_rthz 0.5e-9 0.025e-9]
} -result {}

test model-4.3 {noise figure from the source, high mode} -body {
    compare [figures [case flat] +test=nf {*}$noiseBand] [list nf_db [noise_figure 0.8e-9 1.5] 0.15]
} -result {}

test model-4.4 {noise figure from the source, low-power mode} -body {
    compare [figures [case flat] +test=nf +mode=0 {*}$noiseBand] [list nf_db [noise_figure 0.5e-9 0.8] 0.15]
} -result {}

# SOURCE GAIN
test model-5.1 {pin at emf/2 at the Ls-Cin resonance, high mode} -body {
    compare [figures [case resonance] +test=source] [list pin_gain_db [db 0.5] 0.05 gain_src_db 0.0 0.05]
} -result {}

test model-5.2 {pin at 2/3 emf with rin 100 ohm, low-power mode} -body {
    compare [figures [case resonance] +test=source +mode=0] \
        [list pin_gain_db [db [expr {2.0 / 3}]] 0.05 gain_src_db 0.0 0.05]
} -result {}

# RIPPLE
test model-6.1 {negative ripple gain, high mode} -body {
    compare [figures [case flat] +test=ripple] [list ripple_gain -0.05 0.0005]
} -result {}

test model-6.2 {positive ripple gain, low-power mode} -body {
    compare [figures [case flat] +test=ripple +mode=0] [list ripple_gain 0.02 0.0002]
} -result {}

# MODE CHANGE
test model-7.1 {high, low-power, high} -body {
    compare [figures [case flat] +test=mode] \
        [list gain_first_db [db 1.5] 0.05 gain_second_db [db 0.8] 0.05 gain_third_db [db 1.5] 0.05]
} -result {}

test model-7.2 {low-power, high, low-power} -body {
    compare [figures [case flat] +test=mode +mode=0] \
        [list gain_first_db [db 0.8] 0.05 gain_second_db [db 1.5] 0.05 gain_third_db [db 0.8] 0.05]
} -result {}

# BAD PARAMETER FILES
test model-8.1 {missing file} -body {
    set path [file join $scratch nofile.txt]
    fails $path "*nofile.txt: cannot open the LNA parameter file*" +test=tone
} -result {}

test model-8.2 {garbled value} -body {
    fails [variant flat {^a3_lp .*} {a3_lp 0.0x}] {*.txt line 13: key a3_lp value "0.0x" is not a finite number*} +test=tone
} -result {}

test model-8.3 {value that overflows} -body {
    fails [variant flat {^noise_hp .*} {noise_hp 1e999}] {*line 14: key noise_hp value "1e999" is not a finite number*} +test=tone
} -result {}

test model-8.4 {missing key} -body {
    fails [variant flat {^ls_h .*\n} {}] "*.txt: key ls_h is missing*" +test=tone
} -result {}

test model-8.5 {unknown key} -body {
    fails [variant flat {^ls_ohm .*} "ls_ohm 0\ngain_d3_hp 1.0"] "*.txt line 26: unknown key gain_d3_hp*" +test=tone
} -result {}

test model-8.6 {duplicate key} -body {
    fails [variant flat {^ls_ohm .*} "ls_ohm 0\ngain_d1_hp 1.0"] \
        "*.txt line 26: key gain_d1_hp is given twice (first on line 4)*" +test=tone
} -result {}

test model-8.7 {extra field after the value} -body {
    fails [variant flat {^rs_ohm .*} {rs_ohm 50 ohm}] "*.txt line 23: key rs_ohm has more than one value*" +test=tone
} -result {}

test model-8.8 {pole at zero} -body {
    fails [variant flat {^pole_d2_hz_lp .*} {pole_d2_hz_lp 0}] "*line 11: key pole_d2_hz_lp must be above 0*" +test=tone
} -result {}

test model-8.9 {negative noise density} -body {
    fails [variant flat {^noise_lp .*} {noise_lp -1e-9}] "*line 15: key noise_lp must not be negative*" +test=tone
} -result {}

test model-8.10 {no parameter file given} -body {
    if {![file executable $testbench]} {
        return -code error "the model did not build: $buildError"
    }
    lassign [run [list $testbench +test=tone]] status output
    list [expr {$status != 0}] [string match "*+lna_params=PATH is required*" $output]
} -result {1 1}

test model-8.11 {unknown test} -body {
    fails [case flat] "*+test=noise is not one of*" +test=noise
} -result {}

# IIP3 SWEEP
proc sweep {params output} {
    if {![file executable $::testbench]} {
        return -code error "the model did not build: $::buildError"
    }
    run [list [info nameofexecutable] [file join $::root scripts model_iip3.tcl] $::testbench $params tt $output]
}

test model-9.1 {sweep of a cubic, flat where the cubic rules} -body {
    set output [file join $scratch sweep.txt]
    lassign [sweep [case cubic] $output] status message
    if {$status != 0} {
        return -code error $message
    }
    set channel [open $output r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set iip3 {}
    foreach line [lrange $lines 2 end] {
        dict set iip3 [lindex $line 0] [lindex $line 4]
    }
    list [string match "Made by make model-iip3 from *cubic.txt, corner tt:*" [lindex $lines 0]] \
        [llength $lines] [dict keys $iip3] \
        [compare $iip3 {-40.0 -10.0 0.1 -35.0 -10.0 0.1}] \
        [expr {[dict get $iip3 0.0] - [dict get $iip3 -40.0] > 5.0}]
} -result {1 19 {-40.0 -37.5 -35.0 -32.5 -30.0 -27.5 -25.0 -22.5 -20.0 -17.5 -15.0 -12.5 -10.0 -7.5 -5.0 -2.5 0.0} {} 1}

test model-9.2 {sweep without a parameter file} -body {
    set output [file join $scratch nosweep.txt]
    lassign [sweep [file join $scratch nofile.txt] $output] status message
    list [expr {$status != 0}] [string match "*nofile.txt: no such file*" $message] [file exists $output]
} -result {1 1 0}

test model-9.3 {sweep with a run that fails} -body {
    set output [file join $scratch badsweep.txt]
    lassign [sweep [variant cubic {^a3_lp .*} {a3_lp x}] $output] status message
    list [expr {$status != 0}] [string match "*twotone at +amp_v=* failed*is not a finite number*" $message] \
        [file exists $output]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
