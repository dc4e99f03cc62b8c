# Parameter extraction of the model bench, from the tables and waveforms of its decks.
# Callers source post_common.tcl first.

# Reads a wrdata table with a header into a dict of columns.
proc read_table {path names} {
    set rows {}
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend rows $fields
        }
    }
    if {[llength $rows] < 2} {
        fail "$path: no data rows"
    }
    set header [lindex $rows 0]
    set columns {}
    foreach name [concat frequency $names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path: no column $name in \"$header\""
        }
        set values {}
        set lineNumber 1
        foreach row [lrange $rows 1 end] {
            incr lineNumber
            if {[llength $row] != [llength $header]} {
                fail "$path row $lineNumber: [llength $row] fields, header has [llength $header]"
            }
            lappend values [parse_number [lindex $row $index] "$path row $lineNumber"]
        }
        dict set columns $name $values
    }
    return $columns
}

# COMPLEX ARITHMETIC
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        fail "division by a zero complex number"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc cconj {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}
proc cscale {a s} {
    list [expr {[lindex $a 0] * $s}] [expr {[lindex $a 1] * $s}]
}
proc cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc column_pairs {table name} {
    set result {}
    foreach re [dict get $table ${name}_re] im [dict get $table ${name}_im] {
        lappend result [list $re $im]
    }
    return $result
}

proc index_of {frequencies frequency} {
    set index 0
    foreach value $frequencies {
        if {abs($value - $frequency) <= 1e-6 * $frequency} {
            return $index
        }
        incr index
    }
    fail "no point at [expr {$frequency / 1e9}] GHz in the sweep"
}

# ONE-POLE FIT
# |H|^-2 = g^-2 (1 + (f/p)^2) is a straight line in f^2, fitted by least squares over the
# band. The magnitude alone is fitted, because the paths also carry a delay of some
# 10 degrees at 2 GHz that one pole can't hold, and a fit to the complex values would
# bend both poles to take it. The delay is fitted afterwards (fit_delay). g takes the sign
# of the lowest point's real part.
proc fit_pole {frequencies transfers what} {
    if {[llength $frequencies] < 3 || [llength $frequencies] != [llength $transfers]} {
        fail "$what: the pole fit needs three or more points"
    }
    set count 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach f $frequencies h $transfers {
        set magnitude [cabs $h]
        if {$magnitude == 0} {
            fail "$what: zero transfer at [expr {$f / 1e9}] GHz"
        }
        set x [expr {double($f) * $f}]
        set y [expr {1.0 / ($magnitude * $magnitude)}]
        incr count
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set determinant [expr {$count * $sxx - $sx * $sx}]
    if {$determinant <= 0} {
        fail "$what: the pole fit is singular"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $determinant}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    if {$intercept <= 0 || $slope <= 0} {
        fail [format "%s: the magnitude does not fall as one pole's (|H|^-2 = %g + %g f^2)" \
                $what $intercept $slope]
    }

    set lowest [lindex $transfers [lsearch -exact $frequencies [tcl::mathfunc::min {*}$frequencies]]]
    if {abs([lindex $lowest 0]) < 0.5 * [cabs $lowest]} {
        fail "$what: the phase at the lowest point is more than 60 degrees from 0 or 180, so the sign is unclear"
    }
    set gain [expr {1.0 / sqrt($intercept)}]
    if {[lindex $lowest 0] < 0} {
        set gain [expr {-$gain}]
    }
    list $gain [expr {sqrt($intercept / $slope)}]
}

proc one_pole {gain pole frequency} {
    cdiv [list $gain 0.0] [list 1.0 [expr {$frequency / $pole}]]
}

# Worst departure in dB of the two fitted poles' sum from the two paths' sum.
proc fit_error_db {frequencies path1 path2 gain1 pole1 gain2 pole2} {
    set worst 0.0
    foreach f $frequencies p1 $path1 p2 $path2 {
        set exact [cabs [cadd $p1 $p2]]
        set fitted [cabs [cadd [one_pole $gain1 $pole1 $f] [one_pole $gain2 $pole2 $f]]]
        if {$exact == 0 || $fitted == 0} {
            fail "a path sums to zero at [expr {$f / 1e9}] GHz"
        }
        set worst [expr {max($worst, abs(20 * log10($fitted / $exact)))}]
    }
    return $worst
}

# DELAY FIT
# The phase of the paths' sum against the two fitted poles' sum, fitted with a delay alone
# (a line through the origin in f) by least squares over the band. The magnitude fit stands,
# so the delay only turns the phase. A residual past 90 degrees or a lead fails, because
# a delay can't hold either.
proc fit_delay {frequencies path1 path2 gain1 pole1 gain2 pole2 what} {
    if {[llength $frequencies] < 2} {
        fail "$what: the delay fit needs two or more points"
    }
    set sff 0.0
    set sfp 0.0
    foreach f $frequencies p1 $path1 p2 $path2 {
        set fitted [cadd [one_pole $gain1 $pole1 $f] [one_pole $gain2 $pole2 $f]]
        set ratio [cdiv [cadd $p1 $p2] $fitted]
        set phase [expr {atan2([lindex $ratio 1], [lindex $ratio 0])}]
        if {abs($phase) > acos(-1) / 2} {
            fail [format "%s: the phase lies %.1f degrees from the fitted poles at %g GHz" \
                    $what [expr {$phase * 180 / acos(-1)}] [expr {$f / 1e9}]]
        }
        set sff [expr {$sff + double($f) * $f}]
        set sfp [expr {$sfp + $f * $phase}]
    }
    set delay [expr {-$sfp / (2 * acos(-1) * $sff)}]
    if {$delay < 0} {
        fail [format "%s: the transistors lead the fitted poles (%.2f ps), which no delay can hold" \
                $what [expr {$delay * 1e12}]]
    }
    return $delay
}

# Phase of a in degrees less that of b, within -180 to 180.
proc phase_difference {a b} {
    set degrees [expr {$a - $b}]
    set degrees [expr {fmod($degrees + 180.0, 360.0)}]
    if {$degrees < 0} {
        set degrees [expr {$degrees + 360.0}]
    }
    expr {$degrees - 180.0}
}

proc phase_deg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180 / acos(-1)}
}

# The core's input admittance as Rin parallel to Cin, and Ls's impedance as an inductance
# in series with a loss, at one frequency.
proc input_network {core ls frequency what} {
    set omega [expr {2 * acos(-1) * $frequency}]
    if {[lindex $core 0] <= 0 || [lindex $core 1] <= 0} {
        fail "$what: the core's input admittance $core S is not a resistance and a capacitance"
    }
    set impedance [cdiv {1.0 0.0} $ls]
    if {[lindex $impedance 0] < 0 || [lindex $impedance 1] <= 0} {
        fail "$what: Ls's impedance $impedance ohm is not an inductance with a loss"
    }
    dict create rin_ohm [expr {1.0 / [lindex $core 0]}] cin_f [expr {[lindex $core 1] / $omega}] \
            ls_h [expr {[lindex $impedance 1] / $omega}] ls_ohm [lindex $impedance 0]
}

# The value of largest magnitude, signed by its real part.
proc largest_signed {values} {
    if {[llength $values] == 0} {
        fail "no values to pick from"
    }
    set largest 0.0
    foreach value $values {
        if {[cabs $value] > abs($largest)} {
            set largest [expr {[lindex $value 0] < 0 ? -[cabs $value] : [cabs $value]}]
        }
    }
    return $largest
}

# a3 from two tones with pin phasors X1 and X2. The output at 2 f1 - f2 is
# L a3 3/4 X1^2 conj(X2), where L is the linear transfer there, and at 2 f2 - f1
# L a3 3/4 X2^2 conj(X1). Returns a3, the mean of the two with its real part's sign, and
# the mean's phase in degrees.
proc third_order {x1 x2 tone lower upper linearLower linearUpper} {
    foreach {name value} [list "IM3 at 2 f1 - f2" $lower "IM3 at 2 f2 - f1" $upper] {
        if {[cabs $value] < 1e-5 * [cabs $tone]} {
            fail "$name lies more than 100 dB below the tone, below the numerical floor"
        }
    }
    set estimateLower [cdiv [cdiv $lower $linearLower] [cscale [cmul [cmul $x1 $x1] [cconj $x2]] 0.75]]
    set estimateUpper [cdiv [cdiv $upper $linearUpper] [cscale [cmul [cmul $x2 $x2] [cconj $x1]] 0.75]]
    set mean [cscale [cadd $estimateLower $estimateUpper] 0.5]
    set a3 [expr {[lindex $mean 0] < 0 ? -[cabs $mean] : [cabs $mean]}]
    list $a3 [expr {atan2([lindex $mean 1], [lindex $mean 0]) * 180 / acos(-1)}]
}

# LARGE-SIGNAL CHARACTERISTIC
# The model holds x + a3 x^3 beyond sqrt(1/(3 |a3|)) and then saturates it as
# c / (1 + |c / v|^(2 p))^(1 / (2 p)), as model/lna.sv does.
proc held_cubic {x a3} {
    if {$a3 != 0} {
        set limit [expr {sqrt(1.0 / (3.0 * abs($a3)))}]
        set x [expr {max(-$limit, min($limit, $x))}]
    }
    expr {$x + $a3 * $x * $x * $x}
}

proc saturated {value satV order} {
    set ratio [expr {abs($value / $satV)}]
    if {$ratio < 1e-6} {
        return $value
    }
    set power [expr {2.0 * $order}]
    expr {$value / (1.0 + $ratio ** $power) ** (1.0 / $power)}
}

# Fundamental over amplitude of the characteristic driven by A cos(theta). It is odd and
# symmetric about a quarter period, so the midpoint rule runs over that quarter alone.
set describingPoints 48
proc describing_gain {amplitude a3 satV order} {
    global describingPoints
    set step [expr {acos(-1) / 2.0 / $describingPoints}]
    set sum 0.0
    for {set index 0} {$index < $describingPoints} {incr index} {
        set cosine [expr {cos(($index + 0.5) * $step)}]
        set sum [expr {$sum + [saturated [held_cubic [expr {$amplitude * $cosine}] $a3] $satV $order] * $cosine}]
    }
    expr {4.0 / acos(-1) * $sum * $step / $amplitude}
}

# |v(rfin) / emf| of the model's input network at one frequency: rs in series, then Rin,
# Cin and Ls with its loss in parallel to ground.
proc pin_transfer {frequency rs rin cin ls lsOhm} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set admittance [cadd [list [expr {1.0 / $rin}] [expr {$omega * $cin}]] \
            [cdiv {1.0 0.0} [list $lsOhm [expr {$omega * $ls}]]]]
    set shunt [cdiv {1.0 0.0} $admittance]
    cabs [cdiv $shunt [cadd $shunt [list $rs 0.0]]]
}

# Model loss against the first level, for {level loss} pairs of the transistors, with pins
# the pin amplitudes of those levels.
proc model_losses {pins a3 satV order} {
    set reference [describing_gain [lindex $pins 0] $a3 $satV $order]
    lmap pin $pins {expr {20 * log10($reference / [describing_gain $pin $a3 $satV $order])}}
}

proc loss_misfit {pins targets a3 satV order} {
    set sum 0.0
    foreach loss [model_losses $pins $a3 $satV $order] target $targets {
        set sum [expr {$sum + ($loss - $target) ** 2}]
    }
    return $sum
}

# Golden-section search of a function of one variable over a bracket, with a fixed count.
proc golden {command low high count} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set leftValue [{*}$command $left]
    set rightValue [{*}$command $right]
    for {set index 0} {$index < $count} {incr index} {
        if {$leftValue <= $rightValue} {
            set high $right
            set right $left
            set rightValue $leftValue
            set left [expr {$high - $ratio * ($high - $low)}]
            set leftValue [{*}$command $left]
        } else {
            set low $left
            set left $right
            set leftValue $rightValue
            set right [expr {$low + $ratio * ($high - $low)}]
            set rightValue [{*}$command $right]
        }
    }
    if {$leftValue <= $rightValue} {
        return [list $left $leftValue]
    }
    list $right $rightValue
}

# The bound as ln(v) in 1 mV to 10 V, best for one order.
proc best_bound {pins targets a3 order} {
    golden [list apply {{pins targets a3 order logV} {
        loss_misfit $pins $targets $a3 [expr {exp($logV)}] $order
    }} $pins $targets $a3 $order] [expr {log(1e-3)}] [expr {log(10.0)}] 36
}

# Saturation bound and order fitted to the transistors' gain loss against level by least
# squares: orders from 2 to 10 on a grid, then a golden search around the best. Below order
# 2 the saturation's first term lies below the fifth order and moves small-signal IM3 (an
# order of 1.7 took 0.22 dB off the model's IIP3 at ss_hot). Returns {sat_v order rms_db}.
proc fit_saturation {pins targets a3 what} {
    if {[llength $pins] < 3 || [llength $pins] != [llength $targets]} {
        fail "$what: the saturation fit needs three or more levels"
    }
    foreach pin $pins {
        if {!($pin > 0)} {
            fail "$what: pin amplitude $pin V is not above 0"
        }
    }
    set orders {}
    for {set index 0} {$index <= 16} {incr index} {
        lappend orders [expr {2.0 * 5.0 ** ($index / 16.0)}]
    }
    set best {}
    foreach order $orders {
        lassign [best_bound $pins $targets $a3 $order] logV misfit
        if {$best eq "" || $misfit < [lindex $best 2]} {
            set best [list $order $logV $misfit]
        }
    }
    set position [lsearch -exact $orders [lindex $best 0]]
    set low [lindex $orders [expr {max(0, $position - 1)}]]
    set high [lindex $orders [expr {min(16, $position + 1)}]]
    lassign [golden [list apply {{pins targets a3 order} {
        lindex [best_bound $pins $targets $a3 $order] 1
    }} $pins $targets $a3] $low $high 24] order misfit
    if {$misfit > [lindex $best 2]} {
        lassign $best order logV misfit
    } else {
        set logV [lindex [best_bound $pins $targets $a3 $order] 0]
    }
    list [expr {exp($logV)}] $order [expr {sqrt($misfit / [llength $pins])}]
}
