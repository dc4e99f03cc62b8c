package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc folder {name} {
    set path [file join $::scratch $name]
    file mkdir $path
    return $path
}

proc run_script {args} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts bench kdelta.tcl] {*}$args \
            >$outFile 2>$errFile} message options]} {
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

proc figures {args} {
    lassign [run_script {*}$args] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    set result {}
    foreach line [split $out \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            return -code error "bad output line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

# Returns an empty string when the run fails cleanly with a message matching pattern.
proc fails {folder pattern} {
    lassign [run_script $folder] status out err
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

# Compares figures with {name expected relative-tolerance} triples.
proc compare {got expected} {
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $got $name]} {
            lappend problems "$name missing"
            continue
        }
        set actual [dict get $got $name]
        if {abs($actual - $value) > $tolerance * max(abs($value), 1e-300)} {
            lappend problems "$name = $actual, expected $value"
        }
    }
    return $problems
}

# COMPLEX ARITHMETIC
proc c+ {x y} {lmap u $x v $y {expr {$u + $v}}}
proc c- {x y} {lmap u $x v $y {expr {$u - $v}}}
proc c* {x y} {
    lassign $x a b
    lassign $y c d
    list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]
}
proc cs {x factor} {lmap u $x {expr {$u * $factor}}}
proc cmag {x} {expr {hypot([lindex $x 0], [lindex $x 1])}}

# MIXED-MODE TERMS
# Ignored common-mode terms, kept nonzero and unlike the differential ones so that a
# wrong sign in the conversion picks them up.
set commonMode {sc {0.07 0.03} cs {1.1 -0.6} cc {0.15 -0.25} dc {0.04 0.02} cd {-0.03 0.05}}
set base {ss {0.2 0.1} sd {0.05 -0.02} ds {3.0 4.0} dd {-0.3 0.2}}
set decade {1e8 3e8 1e9 3e9 1e10}

proc expected_k {terms} {
    dict with terms {}
    set delta [c- [c* $ss $dd] [c* $sd $ds]]
    set loop [cmag [c* $sd $ds]]
    set numerator [expr {1 - [cmag $ss]**2 - [cmag $dd]**2 + [cmag $delta]**2}]
    list [expr {$numerator / (2 * $loop)}] [cmag $delta]
}

# Single-ended three-port from the mixed-mode terms, port 1 single-ended.
proc three_port {terms} {
    set terms [dict merge $::commonMode $terms]
    dict with terms {}
    set root [expr {1.0 / sqrt(2.0)}]
    dict create \
        S_1_1 $ss \
        S_1_2 [cs [c+ $sd $sc] $root] \
        S_1_3 [cs [c- $sc $sd] $root] \
        S_2_1 [cs [c+ $ds $cs] $root] \
        S_3_1 [cs [c- $cs $ds] $root] \
        S_2_2 [cs [c+ [c+ $dd $dc] [c+ $cd $cc]] 0.5] \
        S_2_3 [cs [c+ [c- $dc $dd] [c- $cc $cd]] 0.5] \
        S_3_2 [cs [c- [c+ $cd $cc] [c+ $dd $dc]] 0.5] \
        S_3_3 [cs [c- [c+ $dd $cc] [c+ $dc $cd]] 0.5]
}

set portOrder {S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3}

proc write_sparam {folder rows {order {}}} {
    if {$order eq ""} {
        set order $::portOrder
    }
    set channel [open [file join $folder sparam.txt] w]
    set line " frequency      "
    foreach name $order {
        append line [format " %-15s %-15s" $name $name]
    }
    puts $channel $line
    foreach {frequency ports} $rows {
        set line [format " %.12e" $frequency]
        foreach name $order {
            append line [format " % .12e % .12e" {*}[dict get $ports $name]]
        }
        puts $channel $line
    }
    close $channel
}

proc sweep {frequencies body} {
    set rows {}
    foreach f $frequencies {
        lappend rows $f [three_port [apply [list f $body] $f]]
    }
    return $rows
}

proc scaled {terms name factor} {
    dict set terms $name [cs [dict get $terms $name] $factor]
}

proc worst {frequencies body} {
    set kList {}
    set deltaList {}
    foreach f $frequencies {
        lassign [expected_k [apply [list f $body] $f]] k delta
        lappend kList $k
        lappend deltaList $delta
    }
    set kIndex [lsearch -exact -real $kList [tcl::mathfunc::min {*}$kList]]
    set deltaIndex [lsearch -exact -real $deltaList [tcl::mathfunc::max {*}$deltaList]]
    list [lindex $kList $kIndex] $kIndex [lindex $deltaList $deltaIndex] $deltaIndex
}

# KNOWN ANSWERS
# With the base terms, Delta = -0.31 - 0.13j and K = 0.933 / (2 * 5 * sqrt(0.0029)).
set baseK [expr {0.933 / (10 * sqrt(0.0029))}]
set baseDelta [expr {sqrt(0.113)}]

test kdelta-1.1 {constant terms give K and Delta in closed form} -body {
    set path [folder constant]
    write_sparam $path [sweep $decade {return $::base}]
    compare [figures $path] [list k_min $baseK 1e-6 delta_max $baseDelta 1e-6 points 5 0]
} -result {}

test kdelta-1.2 {test helper agrees with the closed form} -body {
    lassign [expected_k $base] k delta
    compare [dict create k $k delta $delta] [list k $baseK 1e-12 delta $baseDelta 1e-12]
} -result {}

test kdelta-1.3 {columns are found by name, not by position} -body {
    set path [folder shuffled]
    write_sparam $path [sweep $decade {return $::base}] [lreverse $portOrder]
    lassign [expected_k $base] k delta
    compare [figures $path] [list k_min $k 1e-6 delta_max $delta 1e-6 points 5 0]
} -result {}

test kdelta-1.4 {folder from SIGNOFF_DIR without an argument} -setup {
    set saved [array get env SIGNOFF_DIR]
} -body {
    set path [folder environment]
    write_sparam $path [sweep $decade {return $::base}]
    set env(SIGNOFF_DIR) $path
    lassign [expected_k $base] k delta
    compare [figures] [list k_min $k 1e-6 delta_max $delta 1e-6]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
} -result {}

# The reference values come from the nodal admittance matrix of the network in rc.sp.
test kdelta-1.5 {ngspice output of a passive RC three-port} -body {
    compare [figures [file join $cases kdelta_rc]] {
        k_min 23.0 1e-6 delta_max 0.28883544 1e-6 delta_max_ghz 10 1e-9 points 5 0
    }
} -result {}

test kdelta-1.6 {potentially unstable two-port reports K below 1} -body {
    set path [folder unstable]
    set terms {ss {0.5 0.0} sd {0.3 0.0} ds {3.0 0.0} dd {0.5 0.0}}
    write_sparam $path [sweep $decade [list return $terms]]
    compare [figures $path] {k_min 0.5125 1e-6 delta_max 0.65 1e-6}
} -result {}

# WORST POINT
test kdelta-2.1 {least K at the first frequency} -body {
    set path [folder kfirst]
    set body {scaled $::base sd [expr {($f / 1e9) ** -0.3}]}
    lassign [worst $decade $body] k kIndex
    write_sparam $path [sweep $decade $body]
    list $kIndex [compare [figures $path] [list k_min $k 1e-6 k_min_ghz 0.1 1e-9]]
} -result {0 {}}

test kdelta-2.2 {least K at the last frequency} -body {
    set path [folder klast]
    set body {scaled $::base sd [expr {($f / 1e9) ** 0.3}]}
    lassign [worst $decade $body] k kIndex
    write_sparam $path [sweep $decade $body]
    list $kIndex [compare [figures $path] [list k_min $k 1e-6 k_min_ghz 10 1e-9]]
} -result {4 {}}

test kdelta-2.3 {greatest Delta at the first frequency} -body {
    set path [folder deltafirst]
    set body {scaled $::base dd [expr {($f / 1e9) ** -0.3}]}
    lassign [worst $decade $body] - - delta deltaIndex
    write_sparam $path [sweep $decade $body]
    list $deltaIndex [compare [figures $path] [list delta_max $delta 1e-6 delta_max_ghz 0.1 1e-9]]
} -result {0 {}}

test kdelta-2.4 {greatest Delta at the last frequency} -body {
    set path [folder deltalast]
    set body {scaled $::base dd [expr {($f / 1e9) ** 0.3}]}
    lassign [worst $decade $body] - - delta deltaIndex
    write_sparam $path [sweep $decade $body]
    list $deltaIndex [compare [figures $path] [list delta_max $delta 1e-6 delta_max_ghz 10 1e-9]]
} -result {4 {}}

test kdelta-2.5 {rows outside 0.1 to 10 GHz are ignored} -body {
    set path [folder outside]
    set body {
        if {$f < 1e8 || $f > 1e10} {
            return {ss {0.9 0.0} sd {0.5 0.0} ds {3.0 0.0} dd {0.9 0.0}}
        }
        scaled $::base sd [expr {($f / 1e9) ** 0.3}]
    }
    lassign [worst $decade $body] k kIndex delta deltaIndex
    write_sparam $path [sweep [list 5e7 {*}$decade 2e10] $body]
    compare [figures $path] [list k_min $k 1e-6 k_min_ghz 10 1e-9 delta_max $delta 1e-6 points 5 0]
} -result {}

test kdelta-2.6 {edges within the relative tolerance are inside} -body {
    set path [folder edges]
    write_sparam $path [sweep {1.0000005e8 1e9 9.999995e9} {return $::base}]
    compare [figures $path] {points 3 0}
} -result {}

# SIGNS AND UNILATERAL POINTS
test kdelta-3.1 {S31 = +S21 carries no differential gain} -body {
    set path [folder commonforward]
    set ports [three_port $base]
    dict set ports S_2_1 {2.1 1.4}
    dict set ports S_3_1 {2.1 1.4}
    write_sparam $path [concat {*}[lmap f $decade {list $f $ports}]]
    compare [figures $path] {k_min 1e30 1e-9}
} -result {}

test kdelta-3.2 {S13 = +S12 carries no differential feedback} -body {
    set path [folder commonreverse]
    set ports [three_port $base]
    dict set ports S_1_2 {0.04 -0.01}
    dict set ports S_1_3 {0.04 -0.01}
    write_sparam $path [concat {*}[lmap f $decade {list $f $ports}]]
    compare [figures $path] {k_min 1e30 1e-9}
} -result {}

test kdelta-3.3 {unilateral first point does not hide the least K} -body {
    set path [folder unilateralfirst]
    set body {
        if {$f == 1e8} {
            return [dict replace $::base sd {0.0 0.0}]
        }
        scaled $::base sd [expr {($f / 1e9) ** -0.3}]
    }
    lassign [worst [lrange $decade 1 end] $body] k
    write_sparam $path [sweep $decade $body]
    compare [figures $path] [list k_min $k 1e-6 k_min_ghz 0.3 1e-9]
} -result {}

test kdelta-3.4 {unilateral last point does not hide the least K} -body {
    set path [folder unilaterallast]
    set body {
        if {$f == 1e10} {
            return [dict replace $::base sd {0.0 0.0}]
        }
        scaled $::base sd [expr {($f / 1e9) ** 0.3}]
    }
    lassign [worst [lrange $decade 0 end-1] $body] k
    write_sparam $path [sweep $decade $body]
    compare [figures $path] [list k_min $k 1e-6 k_min_ghz 3 1e-9]
} -result {}

test kdelta-3.5 {unilateral point with a reflection gain reports a negative K} -body {
    set path [folder reflectiongain]
    set body {
        if {$f == 1e9} {
            return [dict replace $::base ss {1.2 0.0} sd {0.0 0.0}]
        }
        return $::base
    }
    write_sparam $path [sweep $decade $body]
    compare [figures $path] {k_min -1e30 1e-9 k_min_ghz 1 1e-9}
} -result {}

# BAD INPUT
test kdelta-4.1 {missing file} -body {
    fails [folder nofile] "*sparam.txt: no such file*"
} -result {}

test kdelta-4.2 {empty file} -body {
    set path [folder emptyfile]
    close [open [file join $path sparam.txt] w]
    fails $path "*empty*"
} -result {}

test kdelta-4.3 {missing S-parameter column} -body {
    set path [folder nocolumn]
    write_sparam $path [sweep $decade {return $::base}] [lsearch -all -inline -not $portOrder S_2_3]
    fails $path "*S_2_3 is missing*"
} -result {}

test kdelta-4.4 {vector written without its imaginary column} -body {
    set path [folder noimaginary]
    write_sparam $path [sweep $decade {return $::base}]
    set channel [open [file join $path sparam.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $path sparam.txt] w]
    foreach line $lines {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 end-1]]
    }
    close $channel
    fails $path "*S_3_3 must appear as exactly two adjacent columns*"
} -result {}

test kdelta-4.5 {header without wr_singlescale} -body {
    set path [folder twoscales]
    set channel [open [file join $path sparam.txt] w]
    puts $channel "frequency S_1_1 S_1_1 frequency"
    puts $channel "1e8 0.1 0.1 1e8"
    close $channel
    fails $path "*exactly one frequency column*"
} -result {}

test kdelta-4.6 {row with a missing field} -body {
    set path [folder shortrow]
    write_sparam $path [sweep $decade {return $::base}]
    set channel [open [file join $path sparam.txt] a]
    puts $channel "2e10 0.1 0.2"
    close $channel
    fails $path "*line 7: 3 fields, header has 19*"
} -result {}

test kdelta-4.7 {field that is not a number} -body {
    set path [folder garbled]
    write_sparam $path [sweep $decade {return $::base}]
    set channel [open [file join $path sparam.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $path sparam.txt] w]
    puts -nonewline $channel [regsub {e-01} $text {e-0l}]
    close $channel
    fails $path "*line 2: *is not a finite number*"
} -result {}

test kdelta-4.8 {NaN in a row} -body {
    set path [folder nan]
    write_sparam $path [sweep $decade {return $::base}]
    set channel [open [file join $path sparam.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 3 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 3] {\1-nan}]
    set channel [open [file join $path sparam.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    fails $path "*line 4: \"-nan\" is not a finite number*"
} -result {}

test kdelta-4.9 {sweep ends below 10 GHz} -body {
    set path [folder short]
    write_sparam $path [sweep {1e8 3e8 1e9 3e9 5e9} {return $::base}]
    fails $path "*must reach 0.1 to 10 GHz*"
} -result {}

test kdelta-4.10 {sweep starts above 0.1 GHz} -body {
    set path [folder late]
    write_sparam $path [sweep {1.00001e8 3e8 1e9 3e9 1e10} {return $::base}]
    fails $path "*must reach 0.1 to 10 GHz*"
} -result {}

test kdelta-4.11 {fewer than three rows in range} -body {
    set path [folder sparse]
    write_sparam $path [sweep {5e7 1e8 1e10 2e10} {return $::base}]
    fails $path "*2 rows within 0.1 to 10 GHz*"
} -result {}

test kdelta-4.12 {header without data rows} -body {
    set path [folder headeronly]
    write_sparam $path {}
    fails $path "*no data rows*"
} -result {}

test kdelta-4.13 {no argument and no SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [run_script] status out err
    list [expr {$status != 0}] $out [string match "*SIGNOFF_DIR is not set*" $err]
} -cleanup {
    array set env $saved
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
