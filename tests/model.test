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

# A copy of a case in the scratch folder with regular expressions replaced, one line each.
proc variant {name args} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    foreach {from to} $args {
        if {[regsub -line $from $text $to text] != 1} {
            return -code error "no \"$from\" in $name"
        }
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

# DELAY
# 12.5 ps in the high mode falls between two steps. 50 ps in the low-power mode is whole.
proc delayed {gain ratio delay frequency} {
    set expected [pole $gain $ratio]
    lset expected 4 [expr {[lindex $expected 4] - 360.0 * $frequency * $delay}]
    return $expected
}
set delayCase [list pole {^delay_s_hp .*} {delay_s_hp 12.5e-12} {^delay_s_lp .*} {delay_s_lp 50e-12}]

test model-2.5 {delay between two steps, high mode} -body {
    compare [figures [variant {*}$delayCase] +test=tone +freq_hz=2e9] [delayed 2.0 1.0 12.5e-12 2e9]
} -result {}

test model-2.6 {whole-step delay, low-power mode} -body {
    compare [figures [variant {*}$delayCase] +test=tone +freq_hz=1e9 +mode=0] [delayed -1.5 1.0 50e-12 1e9]
} -result {}

test model-2.7 {delays in the other order} -body {
    set path [variant pole {^delay_s_hp .*} {delay_s_hp 50e-12} {^delay_s_lp .*} {delay_s_lp 12.5e-12}]
    concat [compare [figures $path +test=tone +freq_hz=2e9] [delayed 2.0 1.0 50e-12 2e9]] \
        [compare [figures $path +test=tone +freq_hz=1e9 +mode=0] [delayed -1.5 1.0 12.5e-12 1e9]]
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

# Past 0.05 V the cubic holds its value, so the fundamental at 1 V is a sum over one
# period of 1.5 (x + a3 x^3) with x held within 0.05 V.
proc clipped_fundamental {amplitude a3} {
    set limit [expr {sqrt(1.0 / (3.0 * abs($a3)))}]
    set sum 0.0
    set points 100000
    for {set index 0} {$index < $points} {incr index} {
        set angle [expr {2 * acos(-1) * ($index + 0.5) / $points}]
        set x [expr {max(-$limit, min($limit, $amplitude * cos($angle)))}]
        set sum [expr {$sum + 1.5 * ($x + $a3 * $x ** 3) * cos($angle)}]
    }
    expr {2.0 * $sum / $points}
}

test model-3.7 {expansive cubic saturates instead of growing} -body {
    compare [figures [case cubic] +test=tone +amp_v=1.0 +mode=0] \
        [list gain_db [db [clipped_fundamental 1.0 133.333333333]] 0.02]
} -result {}

test model-3.8 {compressive cubic, sum over a period} -body {
    compare [figures [case cubic] +test=tone +amp_v=1.0] \
        [list gain_db [db [clipped_fundamental 1.0 -133.333333333]] 0.02]
} -result {}

# At 1 V the output sits at 1.5 times the held value for part of every period.
set held [list compressive [expr {1.5 * 2.0 / 3.0 * 0.05}] expansive [expr {1.5 * 4.0 / 3.0 * 0.05}]]
set flipped [list cubic {^a3_hp .*} {a3_hp 133.333333333} {^a3_lp .*} {a3_lp -133.333333333}]

test model-3.9 {peak at overdrive, compressive high mode} -body {
    compare [figures [case cubic] +test=peak +amp_v=1.0] [list peak_v [dict get $held compressive] 1e-9]
} -result {}

test model-3.10 {peak at overdrive, expansive low-power mode} -body {
    compare [figures [case cubic] +test=peak +amp_v=1.0 +mode=0] [list peak_v [dict get $held expansive] 1e-9]
} -result {}

test model-3.11 {peak at overdrive, expansive high mode} -body {
    compare [figures [variant {*}$flipped] +test=peak +amp_v=1.0] [list peak_v [dict get $held expansive] 1e-9]
} -result {}

test model-3.12 {peak at overdrive, compressive low-power mode} -body {
    compare [figures [variant {*}$flipped] +test=peak +amp_v=1.0 +mode=0] \
        [list peak_v [dict get $held compressive] 1e-9]
} -result {}

test model-3.13 {small tone unchanged by the bound, expansive} -body {
    compare [figures [case cubic] +test=tone +amp_v=40e-3 +mode=0] \
        [list gain_db [db [expr {1.5 * (1 + 0.75 * 133.333333333 * 0.04 ** 2)}]] 0.02]
} -result {}

# The bench's parameters at tt, whose low-power a3 is expansive (+1.60, and +3.56 at
# ff_cold). The pin intercept is sqrt(4/(3 a3)), and a tone 10 dB above it must still give
# less gain than 1 mV does and stay within (|g1| + |g2|) 4/3 sqrt(1/(3 a3)).
proc overdrive {path mode a3 g1 g2} {
    set intercept [expr {sqrt(4.0 / (3.0 * abs($a3)))}]
    set amplitude [expr {$intercept * 10 ** 0.5}]
    set small [dict get [figures $path +test=tone +amp_v=1e-3 +mode=$mode] gain_db]
    set large [dict get [figures $path +test=tone +amp_v=$amplitude +mode=$mode] gain_db]
    set peak [dict get [figures $path +test=peak +amp_v=$amplitude +mode=$mode] peak_v]
    set bound [expr {(abs($g1) + abs($g2)) * ($a3 < 0 ? 2.0 : 4.0) / 3.0 * sqrt(1.0 / (3.0 * abs($a3)))}]
    list [expr {$large < $small}] [expr {$peak <= $bound}] [expr {$peak > 0.5 * $bound}]
}

test model-3.14 {bench parameters at tt, low-power mode 10 dB above the intercept} -body {
    overdrive [case bench_tt] 0 1.60403798 4.5573576 4.08598368
} -result {1 1 1}

test model-3.15 {bench parameters with the ff_cold low-power a3} -body {
    overdrive [variant bench_tt {^a3_lp .*} {a3_lp 3.56}] 0 3.56 4.5573576 4.08598368
} -result {1 1 1}

test model-3.16 {bench parameters at tt, high mode 10 dB above the intercept} -body {
    overdrive [case bench_tt] 1 -7.12363898 4.52869545 3.61809396
} -result {1 1 1}

test model-3.17 {bench parameters at tt, small-signal gains of the bench's run} -body {
    concat [compare [figures [case bench_tt] +test=tone] {gain_db 16.0292 0.002}] \
        [compare [figures [case bench_tt] +test=tone +mode=0] {gain_db 13.6757 0.002}]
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

# The spread over 20 groups against 10 log10(e) (F - 1)/F / sqrt(bins), with the added
# density from its own 2100 bins and the source's share exact.
test model-4.5 {spread of the noise figure, high mode} -body {
    set got [figures [case flat] +test=nf {*}$noiseBand]
    set share [expr {1 - 10 ** (-[noise_figure 0.8e-9 1.5] / 10)}]
    set expected [expr {10 / log(10) * $share / sqrt(2100)}]
    set ratio [expr {[dict get $got nf_spread_db] / $expected}]
    list [dict get $got nf_bins] [expr {$ratio > 0.7 && $ratio < 1.4}]
} -result {2100 1}

test model-4.6 {spread of the noise figure, low-power mode} -body {
    set got [figures [case flat] +test=nf +mode=0 {*}$noiseBand]
    set share [expr {1 - 10 ** (-[noise_figure 0.5e-9 0.8] / 10)}]
    set ratio [expr {[dict get $got nf_spread_db] / (10 / log(10) * $share / sqrt(2100))}]
    expr {$ratio > 0.7 && $ratio < 1.4}
} -result {1}

# The source's share measured through the noisy input network against the exact one,
# within three of its sigmas (0.1 dB at 2100 bins).
test model-4.7 {noise of the input network} -body {
    compare [figures [case flat] +test=nf {*}$noiseBand] {source_error_db 0.0 0.3}
} -result {}

# lna and lna_input placed with their default seeds must draw apart, so the whole output
# of the noisy chain gives the noise figure. With one seed for both it read 7.0 dB here.
test model-4.8 {default seeds, whole output, high mode} -body {
    compare [figures [case flat] +test=nf {*}$noiseBand] [list nf_total_db [noise_figure 0.8e-9 1.5] 0.3]
} -result {}

test model-4.9 {default seeds, whole output, low-power mode} -body {
    compare [figures [case flat] +test=nf +mode=0 {*}$noiseBand] [list nf_total_db [noise_figure 0.5e-9 0.8] 0.3]
} -result {}

test model-4.10 {defaults are the seeds of +seed=1} -body {
    set defaults [figures [case flat] +test=nf {*}$noiseBand]
    set given [figures [case flat] +test=nf +seed=1 {*}$noiseBand]
    set other [figures [case flat] +test=nf +seed=5 {*}$noiseBand]
    list [expr {$defaults eq $given}] [expr {[dict get $other nf_db] != [dict get $defaults nf_db]}]
} -result {1 1}

test model-4.11 {segments that do not fill the groups} -body {
    fails [case flat] "*+segments=110 must be a whole multiple of 20*" +test=nf +band_hz=1e9 +segments=110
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

# flat changes mode 30 ns after the pin falls and 8 ns after it rises. A change counts from
# the pin's edge to the first output sample of the new mode, half a step after a whole
# number of steps.
proc entry {path mode} {
    figures $path +test=entry +mode=$mode
}

test model-7.3 {entry delays from the high mode} -body {
    compare [entry [case flat] 1] {entry_lp_s 30.0005e-9 0.6e-12 entry_hp_s 8.0005e-9 0.6e-12}
} -result {}

test model-7.4 {entry delays from the low-power mode} -body {
    compare [entry [case flat] 0] {entry_lp_s 30.0005e-9 0.6e-12 entry_hp_s 8.0005e-9 0.6e-12}
} -result {}

test model-7.5 {entry delays in the other order} -body {
    set path [variant flat {^entry_delay_s_hp .*} {entry_delay_s_hp 30e-9} {^entry_delay_s_lp .*} {entry_delay_s_lp 8e-9}]
    compare [entry $path 1] {entry_lp_s 8.0005e-9 0.6e-12 entry_hp_s 30.0005e-9 0.6e-12}
} -result {}

test model-7.6 {no entry delay} -body {
    compare [entry [case swapped] 1] {entry_lp_s 0.5e-12 0.1e-12 entry_hp_s 0.5e-12 0.1e-12}
} -result {}

test model-7.7 {low pulse shorter than the low-power entry is lost} -body {
    compare [figures [case flat] +test=pulse +pulse_s=20e-9] {changes 0 0}
} -result {}

test model-7.8 {low pulse longer than the low-power entry} -body {
    compare [figures [case flat] +test=pulse +pulse_s=40e-9] {changes 2 0}
} -result {}

test model-7.9 {high pulse shorter than the high-mode entry is lost} -body {
    compare [figures [case flat] +test=pulse +pulse_s=5e-9 +mode=0] {changes 0 0}
} -result {}

test model-7.10 {high pulse longer than the high-mode entry} -body {
    compare [figures [case flat] +test=pulse +pulse_s=10e-9 +mode=0] {changes 2 0}
} -result {}

# The bench's delays at tt: Msw opens 4.40 us after the pin falls and closes 10.8 ns after
# it rises.
test model-7.11 {entry delays of the bench's parameters} -body {
    compare [entry [case bench_tt] 1] {entry_lp_s 4.40282e-6 2e-10 entry_hp_s 10.8451e-9 2e-10}
} -result {}

test model-7.12 {gains on both sides of a mode change with the bench's delays} -body {
    set got [figures [case bench_tt] +test=mode]
    compare $got {gain_first_db 16.0292 0.002 gain_second_db 13.6757 0.002 gain_third_db 16.0292 0.002}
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

test model-8.12 {missing entry delay} -body {
    fails [variant flat {^entry_delay_s_lp .*\n} {}] "*.txt: key entry_delay_s_lp is missing*" +test=tone
} -result {}

test model-8.13 {garbled entry delay} -body {
    fails [variant flat {^entry_delay_s_hp .*} {entry_delay_s_hp 8ns}] \
        {*line 28: key entry_delay_s_hp value "8ns" is not a finite number*} +test=tone
} -result {}

test model-8.14 {negative entry delay} -body {
    fails [variant flat {^entry_delay_s_lp .*} {entry_delay_s_lp -30e-9}] \
        "*line 29: key entry_delay_s_lp must not be negative*" +test=tone
} -result {}

test model-8.15 {missing delay} -body {
    fails [variant flat {^delay_s_hp .*\n} {}] "*.txt: key delay_s_hp is missing*" +test=tone
} -result {}

test model-8.16 {negative delay} -body {
    fails [variant flat {^delay_s_lp .*} {delay_s_lp -1e-12}] "*line 27: key delay_s_lp must not be negative*" +test=tone
} -result {}

test model-8.17 {delay longer than the model keeps} -body {
    fails [variant flat {^delay_s_hp .*} {delay_s_hp 2e-9}] "*delay_s_hp = 2e-09 s is longer than the 1022 steps*" +test=tone
} -result {}

# LARGE-SIGNAL CHARACTERISTIC
# The fundamental of 1.5 s(c(A cos t)) over one period, with c the held cubic and s the
# saturation c / (1 + |c / v|^(2 p))^(1 / (2 p)).
proc saturated_gain_db {amplitude a3 satV order} {
    set limit [expr {$a3 != 0 ? sqrt(1.0 / (3.0 * abs($a3))) : 1e9}]
    set sum 0.0
    set points 20000
    for {set index 0} {$index < $points} {incr index} {
        set angle [expr {2 * acos(-1) * ($index + 0.5) / $points}]
        set x [expr {max(-$limit, min($limit, $amplitude * cos($angle)))}]
        set c [expr {$x + $a3 * $x ** 3}]
        set s [expr {$c / (1.0 + abs($c / $satV) ** (2.0 * $order)) ** (1.0 / (2.0 * $order))}]
        set sum [expr {$sum + 1.5 * $s * cos($angle)}]
    }
    db [expr {2.0 * $sum / $points / $amplitude}]
}

foreach {number amplitude} {1 0.02 2 0.1 3 0.3} {
    test model-10.$number "saturation alone at $amplitude V, high mode" -body {
        compare [figures [case saturated] +test=tone +amp_v=$amplitude] \
            [list gain_db [saturated_gain_db $amplitude 0.0 0.1 2.0] 0.01]
    } -result {}
}

foreach {number amplitude} {4 0.02 5 0.04 6 0.1} {
    test model-10.$number "expansive cubic and saturation at $amplitude V, low-power mode" -body {
        compare [figures [case saturated] +test=tone +amp_v=$amplitude +mode=0] \
            [list gain_db [saturated_gain_db $amplitude 133.333333333 0.05 3.0] 0.01]
    } -result {}
}

test model-10.7 {saturation of order 2 leaves the cubic's intercept} -body {
    set path [variant cubic {^sat_v_hp .*} {sat_v_hp 0.5} {^sat_v_lp .*} {sat_v_lp 0.5}]
    concat [compare [figures $path +test=twotone +amp_v=2e-3] [list iip3_pin_dbv -20.0 0.15]] \
        [compare [figures $path +test=twotone +amp_v=2e-3 +mode=0] [list iip3_pin_dbv -20.0 0.15]]
} -result {}

# The output stays within 1.5 sat_v at 30 times the bound, for both signs of a3 in both modes.
set overdriven [list saturated {^a3_hp .*} {a3_hp -133.333333333}]

test model-10.8 {overdrive bounded, no cubic} -body {
    set peak [dict get [figures [case saturated] +test=peak +amp_v=3.0] peak_v]
    list [expr {$peak <= 1.5 * 0.1}] [expr {$peak > 0.99 * 1.5 * 0.1 / 2 ** 0.25}]
} -result {1 1}

test model-10.9 {overdrive bounded, expansive cubic} -body {
    set peak [dict get [figures [case saturated] +test=peak +amp_v=3.0 +mode=0] peak_v]
    list [expr {$peak <= 1.5 * 0.05}] [expr {$peak > 0.95 * 1.5 * 0.05}]
} -result {1 1}

# The compressive cubic holds at 2/3 of 0.05 V, which the saturation then takes down.
test model-10.10 {overdrive bounded, compressive cubic} -body {
    set held [expr {0.1 / 3.0}]
    compare [figures [variant {*}$overdriven] +test=peak +amp_v=3.0] \
        [list peak_v [expr {1.5 * $held / (1.0 + ($held / 0.1) ** 4) ** 0.25}] 1e-9]
} -result {}

test model-10.11 {compressive cubic and saturation from the source} -body {
    set small [dict get [figures [variant {*}$overdriven] +test=source +amp_v=2e-3] gain_src_db]
    set large [dict get [figures [variant {*}$overdriven] +test=source +amp_v=0.2] gain_src_db]
    compare [dict create loss [expr {$small - $large}]] \
        [list loss [expr {[saturated_gain_db 1e-3 -133.333333333 0.1 2.0] - [saturated_gain_db 0.1 -133.333333333 0.1 2.0]}] 0.03]
} -result {}

test model-10.12 {missing saturation bound} -body {
    fails [variant saturated {^sat_v_hp .*\n} {}] "*.txt: key sat_v_hp is missing*" +test=tone
} -result {}

test model-10.13 {missing saturation order} -body {
    fails [variant saturated {^sat_order_lp .*\n} {}] "*.txt: key sat_order_lp is missing*" +test=tone
} -result {}

test model-10.14 {file of the previous revision, without the saturation} -body {
    set path [variant saturated {^sat_v_hp .*\n} {} {^sat_v_lp .*\n} {} {^sat_order_hp .*\n} {} {^sat_order_lp .*\n} {}]
    fails $path "*.txt: key sat_v_hp is missing*" +test=tone
} -result {}

test model-10.15 {saturation bound at zero} -body {
    fails [variant saturated {^sat_v_lp .*} {sat_v_lp 0}] "*line 15: key sat_v_lp must be above 0*" +test=tone
} -result {}

test model-10.16 {garbled saturation order} -body {
    fails [variant saturated {^sat_order_hp .*} {sat_order_hp 2,5}] \
        {*line 16: key sat_order_hp value "2,5" is not a finite number*} +test=tone
} -result {}

# The fitted parameters of a tt run: where the cubic alone gained 0.84 dB in the low-power
# mode at 0 dBm, the model now loses about what the transistors lose.
proc source_loss {path mode dbm} {
    set small [dict get [figures $path +test=source +mode=$mode +amp_v=[expr {sqrt(0.4 * 10 ** (-3.0))}]] gain_src_db]
    set large [dict get [figures $path +test=source +mode=$mode +amp_v=[expr {sqrt(0.4 * 10 ** ($dbm / 10.0))}]] gain_src_db]
    expr {$small - $large}
}

test model-10.17 {bench parameters, low-power mode from -1 to +1 dBm} -body {
    compare [dict create loss_m1 [source_loss [case bench_tt_saturated] 0 -1.0] \
        loss_p1 [source_loss [case bench_tt_saturated] 0 1.0]] {loss_m1 5.69 0.3 loss_p1 7.55 0.3}
} -result {}

test model-10.18 {bench parameters, high mode at -9 dBm} -body {
    compare [dict create loss [source_loss [case bench_tt_saturated] 1 -9.0]] {loss 1.01 0.2}
} -result {}

# (g1 + g2) vsat is 0.953 V in the high mode and 0.978 V in the low-power mode. At 100 MHz
# the poles pass the clipped wave whole, and the low-power mode reaches its bound.
test model-10.19 {bench parameters, overdrive bounded in both modes} -body {
    set result {}
    foreach {mode bound} [list 1 [expr {(4.55158965 + 3.59174374) * 0.117021618}] \
            0 [expr {(4.54874388 + 4.04953593) * 0.113750577}]] {
        foreach frequency {2e9 1e8} {
            set peak [dict get [figures [case bench_tt_saturated] +test=peak +amp_v=5.0 +mode=$mode \
                +freq_hz=$frequency] peak_v]
            lappend result [expr {$peak <= $bound}]
        }
    }
    lappend result [expr {$peak > 0.99 * $bound}]
} -result {1 1 1 1 1}

# BLOCKER
# A 1 mV tone beside a blocker of B at the pin gains 1 + 3/2 a3 B^2. The pin sees emf/2.
proc desensitized {a3 blocker} {
    db [expr {1 + 1.5 * $a3 * (0.5 * $blocker) ** 2}]
}

test model-11.1 {blocker on a compressive cubic} -body {
    compare [figures [case cubic] +test=blocker +amp_v=1e-3 +blocker_v=0.05] \
        [list change_db [desensitized -133.333333333 0.05] 0.01 gain_db [db 0.75] 0.03]
} -result {}

test model-11.2 {blocker on an expansive cubic} -body {
    compare [figures [case cubic] +test=blocker +amp_v=1e-3 +blocker_v=0.05 +mode=0] \
        [list change_db [desensitized 133.333333333 0.05] 0.01]
} -result {}

test model-11.3 {blocker at another frequency} -body {
    compare [figures [case cubic] +test=blocker +amp_v=1e-3 +blocker_v=0.05 +blocker_hz=2.2e9] \
        [list change_db [desensitized -133.333333333 0.05] 0.01]
} -result {}

test model-11.4 {blocker on the expansive cubic past the saturation} -body {
    set got [figures [case saturated] +test=blocker +amp_v=1e-3 +blocker_v=0.3 +mode=0]
    expr {[dict get $got change_db] < -1.0}
} -result {1}

test model-11.5 {blocker without its level} -body {
    fails [case cubic] "*+blocker_v=0 must be above 0*" +test=blocker
} -result {}

# BAD INPUT SAMPLES
# Runs a bad-sample test and returns its figures with the count of warnings that name the
# instance and the bad value.
proc bad_samples {params instance value args} {
    lassign [run_testbench $params +test=bad +bad=$value {*}$args] status output
    if {$status != 0} {
        return -code error "exit $status: $output"
    }
    set result [dict create warnings 0]
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name number]} {
            dict set result $name $number
        } elseif {[string match "*%Warning*lna_tb.$instance.*= $value at *not finite*" $line]} {
            dict incr result warnings
        }
    }
    return $result
}

set clean [list lna [dict get [figures [case bench_tt] +test=tone] gain_db] \
    input [dict get [figures [case bench_tt] +test=source] gain_src_db]]
set serial 0
foreach target {lna input} instance {quiet clean_input} {
    foreach value {nan inf -inf} {
        foreach bad_s {1e-12 1e-9} {
            test model-12.[incr serial] "$value on $target for $bad_s s, bench parameters" -body {
                set got [bad_samples [case bench_tt] $instance $value +target=$target +bad_s=$bad_s]
                concat [compare $got [list warnings 1 0 finite_end 1 0 gain_db [dict get $clean $target] 0.001]] \
                    [expr {[dict get $got recovery_s] <= 2e-9 ? "" : "recovery_s = [dict get $got recovery_s]"}]
            } -result {}
        }
    }
}

test model-12.13 {NaN on the supply's AC part} -body {
    set got [bad_samples [case flat] quiet nan +target=ripple +bad_s=1e-9]
    compare $got [list warnings 1 0 nonfinite_steps 0 0 finite_end 1 0 gain_db [db 1.5] 0.01]
} -result {}

test model-12.14 {bad samples through the noisy input as well} -body {
    dict get [bad_samples [case flat] noisy_input nan +target=input +bad_s=1e-9] warnings
} -result {1}

test model-12.15 {unknown kind of bad sample} -body {
    fails [case flat] "*+bad=zero is not one of nan inf -inf*" +test=bad +bad=zero
} -result {}

# IIP3 SWEEP
proc sweep {params output} {
    if {![file executable $::testbench]} {
        return -code error "the model did not build: $::buildError"
    }
    run [list [info nameofexecutable] [file join $::root scripts runs model_iip3.tcl] $::testbench $params tt $output]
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
