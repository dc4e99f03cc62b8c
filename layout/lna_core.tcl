# UNIT COUNTS
# R1, R2lp and R2hp are retrimmed after extraction, a unit at a time.
set units_r1 17
set units_r2lp 28
set units_r2hp 40
set units_dummy 2                        ;# at each end of the array
set clp_side 8                           ;# low-power capacitor on vd1, um

# SIZE TABLE
# MOS: cell type, width per finger, fingers, cells. Every nMOS is an RF cell with guard
# and gate ring, so the rows share one strap pattern.
set mos_table {
    m1   {sg13_lv_rfnmos 5   10  3}
    m1c  {sg13_lv_rfnmos 5   10  2}
    m2   {sg13_lv_rfnmos 5.5  4 20}
    m2c  {sg13_lv_rfnmos 5   10  6}
    mlp  {sg13_lv_rfnmos 5    2  1}
    msw  {sg13_lv_rfpmos 5   10  2}
    mfp  {sg13_lv_rfnmos 5   10  2}
    mkp  {sg13_lv_rfnmos 5   12  1}
    mfn  {sg13_lv_rfnmos 5   10  2}
    mkn  {sg13_lv_rfnmos 5   12  1}
}
set res_unit {w 1 l 20}                  ;# R1 and R2 array
set res_bias {w 0.5 l 9.5}               ;# Rb2
set res_follower {w 0.5 l 38}            ;# Rfp, Rfn
set res_stopper {w 2 l 1.6}              ;# Rsp, Rsn (rsil)
set cap_cc 40                            ;# one of four units
set cap_cf 32
set cap_cb1 58
set cap_half {36 18}                     ;# Cbc and Cbs, one half beside each follower

set finger_pitch 0.51
set res_pitch 1.8
set cap_margin 0.6                       ;# Metal5 beyond the MIM

# PLACEMENT
set frame {-125 0 125 186}               ;# outer edge of the substrate-tie frame
set frame_width 2.5
set row_low 106                          ;# M1, M2, Mlp and the sinks
set row_high 116                         ;# cascodes and followers
set array_y 137
set msw_y 156
set m1_x -60
set m2_x 20
set mlp_x -29
set msw_x 41
set follower_x 104                       ;# mirrored about x = 0
set rf_x 90
set rail {172 178}                       ;# vdd, Metal5
set rfin_strap {89 94}                   ;# TopMetal1 from M1 to Cc
set vbs_line {98.7 100.7}                ;# Metal3 across the core
set r2hp_line {151.5 152.5}              ;# Metal5 from Msw to Mlp
set r2hp_x -32.5                         ;# Metal4 from Mlp up to that line
set tap_x 86.25                          ;# Cf's taps on the drain buses, mirrored
set m1_links {-64.5 -60 -55.5}           ;# M1 to M1c, 2 um
set m1c_straps {-64 -60 -56}             ;# M1c to vd1, 2 um
set msw_straps {36.5 41 45.5}
set follower_straps {108 104 100}        ;# mirrored
set sink_links {106 104 102}             ;# mirrored

# LAYERS
set metal {0 metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set cut {0 via1 via2 via3 via4 via5 via6}

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A via between two metals, with both metals grown around it. Magic fills the area with
# cuts: Via1 to Via4 at 0.41 um pitch (0.48 um where the area is 1.42 um or more in both
# directions), TopVia1 at 0.84 um and TopVia2 at 1.96 um.
proc via {level x1 y1 x2 y2} {
    global metal cut
    set grow [expr {$level == 5 ? 0.35 : 0.06}]
    rect [lindex $metal $level] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect [lindex $metal [expr {$level + 1}]] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect [lindex $cut $level] $x1 $y1 $x2 $y2
}

# A via along a row, with its cut area split along x into pieces of about 'piece' um, 0.3 um
# apart, under metals drawn whole. Magic's resistance extraction takes one via area as one
# node, so a long array drawn whole would look to it like a single contact at its middle.
proc via_row {level x1 y1 x2 y2 {piece 4.0}} {
    global metal cut
    set grow [expr {$level == 5 ? 0.35 : 0.06}]
    rect [lindex $metal $level] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect [lindex $metal [expr {$level + 1}]] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    set count [expr {max(1, round(($x2 - $x1 + 0.3) / ($piece + 0.3)))}]
    set width [expr {($x2 - $x1 + 0.3) / $count - 0.3}]
    for {set i 0} {$i < $count} {incr i} {
        set left [expr {$x1 + $i * ($width + 0.3)}]
        rect [lindex $cut $level] $left $y1 [expr {$left + $width}] $y2
    }
}

# Vias from metal 'from' up to metal 'to', centred on x y, each level filling a pad of
# width by height (square by default) but never less than its own smallest area.
proc stack {x y from to {width 0.6} {height ""}} {
    if {$height eq ""} { set height $width }
    for {set level $from} {$level < $to} {incr level} {
        set least [expr {$level == 6 ? 1.9 : ($level == 5 ? 1.0 : 0.6)}]
        set half_w [expr {max($width, $least) / 2.0}]
        set half_h [expr {max($height, $least) / 2.0}]
        via $level [expr {$x - $half_w}] [expr {$y - $half_h}] [expr {$x + $half_w}] [expr {$y + $half_h}]
    }
}

# The same over a box, from metal 'from' up to metal 'to'
proc stack_box {x1 y1 x2 y2 from to} {
    stack [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $from $to [expr {$x2 - $x1}] [expr {$y2 - $y1}]
}

proc label_net {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2 index} {
    label_net $name $layer $x1 $y1 $x2 $y2
    port make $index
}

# DEVICE PLACEMENT
# Each parameter set is generated once and placed as often as needed.
proc device {type parameters name x y} {
    global generated
    set key "$type $parameters"
    if {![info exists generated($key)]} {
        set merged [dict merge [sg13g2::${type}_defaults] $parameters]
        set checked [sg13g2::${type}_check $merged]
        set generated($key) [magic::gencell_makecell sg13g2::$type {*}$checked]
        load lna_core
    }
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $generated($key) child 0 0 parent [um $x] [um $y]
    identify $name
}

# A row of RF cells. Even diffusion columns (drains) go up by Via2 to an upper Metal3
# bar, odd ones (sources) to a lower bar, and the Metal2 gate bars at the top and bottom
# of every cell are joined into two straps. Returns the row's edges.
proc mos_row {name xc yc} {
    global mos_table finger_pitch
    lassign [dict get $mos_table $name] type w nf count
    set cell_width [expr {$nf * $finger_pitch + 2.46}]
    set x0 [expr {$xc - ($count - 1) / 2.0 * $cell_width}]
    set span [expr {$nf / 2.0 * $finger_pitch}]
    set top [expr {$w / 2.0}]
    set cells {}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x0 + $i * $cell_width}]
        lappend cells $x
        device $type [list w $w l 0.13 nf $nf] ${name}_$i $x $yc
        for {set column 0} {$column <= $nf} {incr column} {
            set xcol [expr {$x + ($column - $nf / 2.0) * $finger_pitch}]
            if {$column % 2 == 0} {
                rect via2 [expr {$xcol - 0.1}] [expr {$yc + 0.25}] [expr {$xcol + 0.1}] [expr {$yc + $top - 0.25}]
            } else {
                rect via2 [expr {$xcol - 0.1}] [expr {$yc - $top + 0.25}] [expr {$xcol + 0.1}] [expr {$yc - 0.25}]
            }
        }
    }
    set left [expr {$x0 - $span - 0.2}]
    set right [expr {$x0 + ($count - 1) * $cell_width + $span + 0.2}]
    rect metal3 $left [expr {$yc + 0.2}] $right [expr {$yc + $top - 0.2}]
    rect metal3 $left [expr {$yc - $top + 0.2}] $right [expr {$yc - 0.2}]
    set row [dict create name $name left $left right $right yc $yc cells $cells \
        up [list [expr {$yc + 0.2}] [expr {$yc + $top - 0.2}]] \
        down [list [expr {$yc - $top + 0.2}] [expr {$yc - 0.2}]] \
        gate_top [list [expr {$yc + $top + 0.12}] [expr {$yc + $top + 0.92}]] \
        gate_bottom [list [expr {$yc - $top - 0.92}] [expr {$yc - $top - 0.12}]]]
    gate_straps $row $left $right
    return $row
}

proc gate_straps {row x1 x2} {
    rect metal2 $x1 {*}[lindex [dict get $row gate_bottom] 0] $x2 [lindex [dict get $row gate_bottom] 1]
    rect metal2 $x1 [lindex [dict get $row gate_top] 0] $x2 [lindex [dict get $row gate_top] 1]
}

# A Metal2 bar across both gate straps at x, reaching down to y_low and up to y_high.
proc gate_link {row x {y_low ""} {y_high ""}} {
    set bottom [lindex [dict get $row gate_bottom] 0]
    set top [lindex [dict get $row gate_top] 1]
    if {$y_low ne ""} { set bottom [expr {min($bottom, $y_low)}] }
    if {$y_high ne ""} { set top [expr {max($top, $y_high)}] }
    rect metal2 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] $top
}

# STRAP
# A vertical Metal4 stripe from a row's bar to y, with Via3 on the bar.
proc strap {row bar x y {width 1.0}} {
    lassign [dict get $row $bar] y1 y2
    set half [expr {$width / 2.0}]
    via 3 [expr {$x - $half + 0.06}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.06}] [expr {$y2 - 0.1}]
    set y_bar [expr {$bar eq "up" ? $y1 + 0.1 : $y2 - 0.1}]
    rect metal4 [expr {$x - $half}] [expr {min($y, $y_bar)}] [expr {$x + $half}] [expr {max($y, $y_bar)}]
}

# A stripe that lands on Metal3 or Metal5 at its far end.
proc strap_to {row bar x y1 y2 level {width 1.0}} {
    set half [expr {$width / 2.0}]
    set y_mid [expr {($y1 + $y2) / 2.0}]
    strap $row $bar $x $y_mid $width
    rect metal4 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    via [expr {$level == 3 ? 3 : 4}] [expr {$x - $half + 0.06}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.06}] [expr {$y2 - 0.1}]
}

# A Metal4 stripe from a row's upper bar to the lower bar of the row above.
proc link {lower upper x {width 1.0}} {
    set half [expr {$width / 2.0}]
    lassign [dict get $lower up] y1 y2
    lassign [dict get $upper down] y3 y4
    via 3 [expr {$x - $half + 0.06}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.06}] [expr {$y2 - 0.1}]
    via 3 [expr {$x - $half + 0.06}] [expr {$y3 + 0.1}] [expr {$x + $half - 0.06}] [expr {$y4 - 0.1}]
    rect metal4 [expr {$x - $half}] [expr {$y1 + 0.1}] [expr {$x + $half}] [expr {$y4 - 0.1}]
}

# A capacitor; returns the edges of its Metal5 plate. The generator stops a side at 30 um
# unless told otherwise, and the kit's deck allows one MIM up to 5625 um2 (MIM.g).
proc cap {name width length x1 y1} {
    global cap_margin
    set x [expr {$x1 + $width / 2.0 + $cap_margin}]
    set y [expr {$y1 + $length / 2.0 + $cap_margin}]
    device cap_cmim [list w $width l $length wmax 75 lmax 75] $name $x $y
    return [list $x1 $y1 [expr {$x1 + $width + 2 * $cap_margin}] [expr {$y1 + $length + 2 * $cap_margin}]]
}

proc tie {x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::subconn_draw
}

# Edges of a group of array units
proc group_span {groups names} {
    set xs {}
    foreach name $names { lappend xs {*}[dict get $groups $name] }
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
}

# Order of the array's units from one end to the other. Each group lies in mirrored
# pairs about the centre, spread evenly along each half, and a group with an odd count
# puts its last unit in the middle.
proc array_order {counts} {
    set pairs [dict map {group count} $counts {expr {$count / 2}}]
    set placed [dict map {group count} $counts {expr 0}]
    set total [tcl::mathop::+ 0 {*}[dict values $pairs]]
    set half {}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        dict for {group count} $pairs {
            set behind [expr {double($i) * $count / $total - [dict get $placed $group]}]
            if {$best eq "" || $behind > $best_behind + 1e-9} {
                set best $group
                set best_behind $behind
            }
        }
        lappend half $best
        dict incr placed $best
    }
    set middle {}
    dict for {group count} $counts {
        if {$count % 2} { lappend middle $group }
    }
    return [concat $half $middle [lreverse $half]]
}

# START
load lna_core
box values 0 0 0 0
snap internal

# SUBSTRATE-TIE FRAME
# Metal1 to Metal5 over the ties carry vss round the core.
lassign $frame fx1 fy1 fx2 fy2
set fw $frame_width
foreach side [list \
        [list $fx1 $fy1 $fx2 [expr {$fy1 + $fw}]] \
        [list $fx1 [expr {$fy2 - $fw}] $fx2 $fy2] \
        [list $fx1 $fy1 [expr {$fx1 + $fw}] $fy2] \
        [list [expr {$fx2 - $fw}] $fy1 $fx2 $fy2]] {
    lassign $side x1 y1 x2 y2
    tie [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    for {set level 1} {$level <= 4} {incr level} {
        via $level [expr {$x1 + 0.4}] [expr {$y1 + 0.4}] [expr {$x2 - 0.4}] [expr {$y2 - 0.4}]
    }
    rect metal5 $x1 $y1 $x2 $y2
}

# MOS ROWS
set m1 [mos_row m1 $m1_x $row_low]
set m1c [mos_row m1c $m1_x $row_high]
set m2 [mos_row m2 $m2_x $row_low]
set m2c [mos_row m2c $m2_x $row_high]
set mlp [mos_row mlp $mlp_x $row_low]
set msw [mos_row msw $msw_x $msw_y]
set mfp [mos_row mfp -$follower_x $row_high]
set mkp [mos_row mkp -$follower_x $row_low]
set mfn [mos_row mfn $follower_x $row_high]
set mkn [mos_row mkn $follower_x $row_low]

# CAPACITORS
cap cb1 $cap_cb1 $cap_cb1 -74 4
set cc_pitch [expr {$cap_cc + 2 * $cap_margin + 0.1}]
set cc_x -8.5
set cc_y 4
for {set i 0} {$i < 2} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        cap cc_$i$j $cap_cc $cap_cc [expr {$cc_x + $i * $cc_pitch}] [expr {$cc_y + $j * $cc_pitch}]
    }
}
set cc_size [expr {$cc_pitch + $cap_cc + 2 * $cap_margin}]
set cc_mid [expr {$cc_pitch - 0.05}]
# Metal5 fills the 0.1 um gaps between the bottom plates, and TopMetal1 bars join the
# top plates across the 1.3 um MIM gaps.
rect metal5 [expr {$cc_x + $cc_mid - 0.2}] $cc_y [expr {$cc_x + $cc_mid + 0.2}] [expr {$cc_y + $cc_size}]
rect metal5 $cc_x [expr {$cc_y + $cc_mid - 0.2}] [expr {$cc_x + $cc_size}] [expr {$cc_y + $cc_mid + 0.2}]
foreach centre [list [expr {$cap_cc / 2.0 + $cap_margin}] [expr {$cc_pitch + $cap_cc / 2.0 + $cap_margin}]] {
    rect metal6 [expr {$cc_x + $cc_mid - 1.2}] [expr {$cc_y + $centre - 2}] [expr {$cc_x + $cc_mid + 1.2}] [expr {$cc_y + $centre + 2}]
    rect metal6 [expr {$cc_x + $centre - 2}] [expr {$cc_y + $cc_mid - 1.2}] [expr {$cc_x + $centre + 2}] [expr {$cc_y + $cc_mid + 1.2}]
}
cap clp $clp_side $clp_side -45.6 101.4

# Followers' capacitors, mirrored
foreach {side sign} {p -1 n 1} {
    lassign $cap_half half_w half_l
    set outer [expr {$sign < 0 ? -83 - $half_w - 2 * $cap_margin : 83}]
    cap cbc_$side $half_w $half_l $outer 4
    cap cbs_$side $half_w $half_l $outer 26
    set inner [expr {$sign < 0 ? -82 - $cap_cf - 2 * $cap_margin : 82}]
    cap cf_$side $cap_cf $cap_cf $inner 50
}

# RESISTOR ARRAY
# One row of rppd units with dummies at both ends. R1, R2lp and R2hp share a common
# centroid, so a gradient along the row moves the three alike. Head pads reach the Metal3
# buses below (vd2 inner, vd1 outer) and above (vdd inner, r2x outer) by Metal2 and Via2.
set units [expr {2 * $units_dummy + $units_r1 + $units_r2lp + $units_r2hp}]
set array_x0 [expr {-($units - 1) / 2.0 * $res_pitch}]
set head [expr {[dict get $res_unit l] / 2.0 + 0.24}]
set order [concat [lrepeat $units_dummy dummy] \
    [array_order [dict create r1 $units_r1 r2l $units_r2lp r2h $units_r2hp]] \
    [lrepeat $units_dummy dummy]]
set bus_low [list [expr {$array_y - $head - 1.15}] [expr {$array_y - $head + 0.05}]]
set bus_high [list [expr {$array_y + $head - 0.05}] [expr {$array_y + $head + 1.15}]]
# vd1's bus lies 3 um below vd2's, which keeps the antiphase coupling between them low.
set bus_outer_low [list [expr {[lindex $bus_low 0] - 4.2}] [expr {[lindex $bus_low 1] - 4.2}]]
# r2x carries R2hp's current to Msw from both sides, so it is 2 um wide to stay under
# 2 mA/um of Metal3 (DR-49).
set bus_outer_high [list [expr {[lindex $bus_high 1] + 0.7}] [expr {[lindex $bus_high 1] + 2.7}]]
set vd2_widening 0.8                     ;# below vd2's bus, left of M2c's straps
set bus_of {r1 {bus_outer_low bus_high} r2l {bus_low bus_high} r2h {bus_low bus_outer_high}}
set groups {}
for {set k 0} {$k < $units} {incr k} {
    set group [lindex $order $k]
    set x [expr {$array_x0 + $k * $res_pitch}]
    dict lappend groups $group $x
    device rppd [concat $res_unit {bar 0 guard 0}] r_$k $x $array_y
    if {$group eq "dummy"} continue
    foreach sign {-1 1} bus [dict get $bus_of $group] {
        # R1's stubs pass under the vd2 bus, so they are narrow to keep vd1 off vd2.
        set half [expr {$bus eq "bus_outer_low" ? 0.17 : 0.43}]
        lassign [set $bus] y1 y2
        set y_pad [expr {$array_y + $sign * ($head - 0.15)}]
        set y_far [expr {$sign < 0 ? $y1 : $y2}]
        rect metal2 [expr {$x - $half}] [expr {min($y_pad, $y_far)}] [expr {$x + $half}] [expr {max($y_pad, $y_far)}]
        rect via2 [expr {$x - $half + 0.06}] [expr {max($y1, min($y_pad, $y_far)) + 0.06}] \
            [expr {$x + $half - 0.06}] [expr {min($y2, max($y_pad, $y_far)) - 0.06}]
    }
}
foreach group {r1 r2l r2h} {
    set xs [dict get $groups $group]
    puts [format "centroid %s: %.3f um over %d units" $group [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] [llength $xs]]
}
lassign [group_span $groups r1] r1_x1 r1_x2
lassign [group_span $groups {r2l r2h}] r2_x1 r2_x2
lassign [group_span $groups {r1 r2l}] top_x1 top_x2
lassign [group_span $groups r2h] r2h_x1 r2h_x2
set vd1_bus [list [expr {min(-$tap_x - 1.75, $r1_x1)}] [lindex $bus_outer_low 0] $r1_x2 [lindex $bus_outer_low 1]]
set vd2_bus [list $r2_x1 [lindex $bus_low 0] [expr {max($tap_x + 1.75, $r2_x2)}] [lindex $bus_low 1]]
set vdd_bus [list $top_x1 [lindex $bus_high 0] $top_x2 [lindex $bus_high 1]]
set r2x_bus [list $r2h_x1 [lindex $bus_outer_high 0] $r2h_x2 [lindex $bus_outer_high 1]]
rect metal3 {*}$vd1_bus
rect metal3 {*}$vd2_bus
rect metal3 {*}$vdd_bus
label_net r2x metal3 {*}$r2x_bus

# Dummies: both heads on ties beside the array
foreach {xs tie_x} [list [lrange [dict get $groups dummy] 0 [expr {$units_dummy - 1}]] -1 \
        [lrange [dict get $groups dummy] $units_dummy end] 1] {
    set x_in [expr {$tie_x < 0 ? [lindex $xs 0] - 3.0 : [lindex $xs end] + 1.6}]
    tie $x_in [expr {$array_y - $head - 0.6}] [expr {$x_in + 1.4}] [expr {$array_y + $head + 0.6}]
    foreach sign {-1 1} {
        set y [expr {$array_y + $sign * $head}]
        set x1 [expr {min($x_in, [lindex $xs 0])}]
        set x2 [expr {max($x_in + 1.4, [lindex $xs end])}]
        rect metal1 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    }
}

# STACKS BETWEEN ROWS
foreach x $m1_links { link $m1 $m1c $x 2.0 }
lassign [dict get $mos_table m2c] - - m2c_fingers m2c_count
set m2c_pitch [expr {$m2c_fingers * $finger_pitch + 2.46}]
set m2c_x0 [expr {$m2_x - ($m2c_count - 1) / 2.0 * $m2c_pitch}]
for {set k 0} {$k < $m2c_count} {incr k} { link $m2 $m2c [expr {$m2c_x0 + $k * $m2c_pitch - 0.5}] }
label_net s1 metal4 -65 110 -64 111
label_net s2 metal4 [expr {$m2c_x0 - 1}] 110 $m2c_x0 111

# VD1 AND VD2
# M1c's drain straps end on the outer bus (vd1), and M2c's cross it to the inner bus (vd2).
foreach x $m1c_straps { strap_to $m1c up $x {*}$bus_outer_low 3 2.0 }
for {set k 0} {$k < $m2c_count} {incr k} {
    strap_to $m2c up [expr {$m2c_x0 + $k * $m2c_pitch}] {*}$bus_low 3
}
# The units left of M2c's straps send half of M2's current along vd2's bus, which is
# widened there to 2 um (DR-49). The bus is left at 1.2 um where Metal4 and Metal5 run
# above it, because each widening passes over R1's stubs and adds to vd1.
set vd2_wide_end [expr {$m2c_x0 - 0.5}]
rect metal3 $r2_x1 [expr {[lindex $bus_low 0] - $vd2_widening}] $vd2_wide_end [lindex $bus_low 0]
# The labels sit where the cascodes' drains land, so vd1 and vd2 are read there.
label_net vd1 metal3 -60.5 [lindex $bus_outer_low 0] -59.5 [lindex $bus_outer_low 1]
label_net vd2 metal3 [expr {$m2_x - 0.5}] [lindex $bus_low 0] [expr {$m2_x + 0.5}] [lindex $bus_low 1]
# The drain buses carry Metal4 and Metal5 (vd2 TopMetal1 too) from the cascodes' straps
# to Cf's taps, which lie 26 um (vd1) and some 70 um (vd2) from the drains. A TopMetal1
# run on vd1 would come too close to the vbs riser.
foreach {bus x1 x2 levels} [list $bus_outer_low [expr {-$tap_x - 0.5}] -55 {3 4} \
        $bus_low [expr {$m2c_x0 - 1}] [expr {$tap_x + 0.5}] {3 4 5}] {
    lassign $bus run_y1 run_y2
    foreach level $levels {
        via_row $level $x1 [expr {$run_y1 + 0.1}] $x2 [expr {$run_y2 - 0.1}]
    }
}

# Cf's taps: a pad on each bus, TopVia1 along the upper part of a TopMetal1 line, and the
# line down onto Cf's top plate
foreach {sign bus} [list -1 $bus_outer_low 1 $bus_low] {
    set x [expr {$sign * $tap_x}]
    set y_mid [expr {([lindex $bus 0] + [lindex $bus 1]) / 2.0}]
    stack $x $y_mid 3 5 2.5 4.1
    stack_box [expr {$x - 0.55}] [expr {$y_mid - 14}] [expr {$x + 0.55}] [expr {$y_mid + 1.9}] 5 6
    rect metal6 [expr {$x - 0.9}] 82 [expr {$x + 0.9}] [expr {$y_mid + 2.05}]
}

# LOW-POWER CAPACITOR AND ITS SWITCH
set clp_x -41
set y_mid [expr {([lindex $bus_outer_low 0] + [lindex $bus_outer_low 1]) / 2.0}]
stack $clp_x $y_mid 3 6 4 3.4
rect metal6 [expr {$clp_x - 1.25}] 108 [expr {$clp_x + 1.25}] $y_mid
lassign [dict get $mlp up] y1 y2
rect metal3 -36.2 $y1 [dict get $mlp left] $y2
via 3 -36.1 [expr {$y1 + 0.1}] -30.0 [expr {$y2 - 0.1}]
via 4 -36.1 [expr {$y1 + 0.1}] -30.0 [expr {$y2 - 0.1}]
label_net nclp metal5 -36.6 $y1 -30.0 $y2
gate_straps $mlp [expr {$r2hp_x - 0.5}] [dict get $mlp right]
gate_link $mlp $r2hp_x "" 110.6
stack $r2hp_x 109.9 2 4 1.0
rect metal4 [expr {$r2hp_x - 0.5}] 110 [expr {$r2hp_x + 0.5}] [lindex $r2hp_line 1]
set r2hp_mid [expr {([lindex $r2hp_line 0] + [lindex $r2hp_line 1]) / 2.0}]
stack $r2hp_x $r2hp_mid 4 5 1.0
rect metal5 [expr {$r2hp_x - 0.5}] [lindex $r2hp_line 0] 32 [lindex $r2hp_line 1]

# MSW
gate_straps $msw 31 [dict get $msw right]
gate_link $msw 31.5 [lindex $r2hp_line 0]
stack 31.5 $r2hp_mid 2 5 1.0 1.2
foreach x $msw_straps {
    strap_to $msw down $x {*}$bus_outer_high 3
    strap_to $msw up $x {*}$rail 5
}
# N-well ring to vdd, at the row's right end beyond the gate straps
set ring_x [expr {[dict get $msw right] + 0.95}]
rect metal1 [expr {$ring_x - 0.46}] [expr {$msw_y - 0.45}] [expr {$ring_x + 0.5}] [expr {$msw_y + 0.45}]
stack $ring_x $msw_y 1 4
rect metal4 [expr {$ring_x - 0.5}] $msw_y [expr {$ring_x + 0.5}] [lindex $rail 1]
via 4 [expr {$ring_x - 0.44}] [expr {[lindex $rail 0] + 0.1}] [expr {$ring_x + 0.44}] [expr {[lindex $rail 1] - 0.1}]

# VDD
rect metal5 -121 [lindex $rail 0] 121 [lindex $rail 1]
# Stripes every 8 um along the bus, clear of the r2hp_b riser and of Msw
lassign $bus_high top_y1 top_y2
set x_end [expr {[lindex $vdd_bus 2] - 1}]
set vdd_stripes {}
for {set x [expr {[lindex $vdd_bus 0] + 4}]} {$x < $x_end} {set x [expr {$x + 8}]} {
    if {abs($x - $r2hp_x) < 2.5 || ($x > 29.5 && $x < 50.5)} continue
    lappend vdd_stripes $x
    rect metal4 [expr {$x - 0.5}] [expr {$top_y1 + 0.1}] [expr {$x + 0.5}] [lindex $rail 1]
    via 3 [expr {$x - 0.44}] [expr {$top_y1 + 0.1}] [expr {$x + 0.44}] [expr {$top_y2 - 0.1}]
    via 4 [expr {$x - 0.44}] [expr {[lindex $rail 0] + 0.1}] [expr {$x + 0.44}] [expr {[lindex $rail 1] - 0.1}]
}

# RFIN
# Metal4, Metal5 and TopMetal1 cover M1's source bar, joined by via arrays, and a
# TopMetal1 neck 10 um wide runs down to the strap to Cc.
lassign [dict get $m1 down] y1 y2
set x1 [expr {[dict get $m1 left] + 0.1}]
set x2 [expr {[dict get $m1 right] - 0.1}]
via_row 3 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
via_row 4 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
# TopVia1 starts 1.7 um clear of vb1's TopMetal1
via_row 5 -69.65 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
rect metal6 -61 [lindex $rfin_strap 0] -51 $y1
rect metal6 -67.5 [lindex $rfin_strap 0] -4 [lindex $rfin_strap 1]
rect metal6 -7 84 -4 [lindex $rfin_strap 1]

# VSS FROM M2
# Metal4 to TopMetal2 cover M2's source bar, joined by via arrays. TopMetal2 takes the
# current to the frame on both sides of Cc: over Cb1 down to the vss pin, and between Cc
# and the right-hand capacitors. Slt.c keeps a plate within 30 um, hence the widths.
lassign [dict get $m2 down] y1 y2
set x1 [expr {[dict get $m2 left] + 0.1}]
set x2 [expr {[dict get $m2 right] - 0.1}]
via_row 3 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
via_row 4 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
via_row 5 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}]
via_row 6 $x1 [expr {$y2 - 2.0}] $x2 [expr {$y2 + 0.1}]
# Mlp's source joins M2's source bar
rect metal3 [dict get $mlp left] $y1 $x1 $y2
rect metal7 -35 95.69 82.5 106.01
rect metal7 -44 0.3 -16 87.5
# 12 um wide where it crosses the rfin strap, to keep rfin's capacitance down
rect metal7 -28 87.5 -16 100
rect metal7 74.5 46 82.5 106.01
rect metal7 74.5 0.3 104 46
# TopMetal1 and TopMetal2 on the frame where the straps land
foreach {x1 x2} {-43.8 1.8 74.8 103.7} {
    via_row 5 $x1 0.35 $x2 2.15
    via_row 6 $x1 0.36 $x2 2.26
}
rect metal5 -60 1 -30 4.5

# VB1
gate_straps $m1 -74 [dict get $m1 right]
stack_box -75.5 102.64 -72.05 109.36 2 5
stack_box -73.85 92 -72.05 109.36 5 6
rect metal6 -74.2 55 -71.7 109.71

# G2 AND RB2
gate_straps $m2 [dict get $m2 left] 71.5
stack_box 65.5 102.39 71.5 109.61 2 5
# Four Metal4 risers from Cc's bottom plate feed the lower gate strap along the row, so the
# strap is not a line fed from one end.
lassign [dict get $m2 gate_bottom] y1 y2
foreach x {-4 16 36 56} {
    rect metal5 [expr {$x - 1.36}] 86 [expr {$x + 1.36}] 90.36
    via 4 [expr {$x - 1.3}] 86.7 [expr {$x + 1.3}] 90.3
    rect metal4 [expr {$x - 1.3}] 86.7 [expr {$x + 1.3}] 102.9
    via 3 [expr {$x - 1.3}] 101.3 [expr {$x + 1.3}] [expr {$y2 - 0.06}]
    via 2 [expr {$x - 1.3}] [expr {$y1 + 0.06}] [expr {$x + 1.3}] [expr {$y2 - 0.06}]
}
rect metal5 65.44 86 71.56 109.67
label g2 c metal5
set rb2_y 96
device rppd [concat $res_bias {bar 0 guard 0}] rb2 72.5 $rb2_y
set rb2_head [expr {[dict get $res_bias l] / 2.0 + 0.24}]
set y_low [expr {$rb2_y - $rb2_head}]
rect metal2 69.1 [expr {$y_low - 0.4}] 72.68 [expr {$y_low + 0.18}]
stack 69.5 [expr {$y_low - 0.1}] 2 5
set y_high [expr {$rb2_y + $rb2_head}]
rect metal2 72.1 [expr {$y_high - 0.18}] 72.9 [expr {$y_high + 1.6}]

# VBC
# The cascodes' gate straps cross the core. On the left a TopMetal2 riser takes them down
# to Cbc, on the right a TopMetal1 riser, because the vss return holds TopMetal2 there.
gate_straps $m1c -81.5 81.5
stack_box -80.9 112.64 -77.2 119.36 2 6
via 6 -81.0 112.4 -77.1 119.6
rect metal7 -81.06 11.04 -77.04 119.66
via 6 -81.0 11.1 -77.1 17.0
rect metal6 -84.5 11.04 -77.04 17.06
stack_box 75.5 112.64 78.9 119.36 2 5
stack_box 76.35 88 77.35 119.36 5 6
rect metal6 76.0 11 77.7 119.71
rect metal6 76.0 11 84.5 17

# VBS
# The sinks' gate line, with a TopMetal1 riser on each side down to Cbs
lassign $vbs_line vbs_y1 vbs_y2
set vbs_mid [expr {($vbs_y1 + $vbs_y2) / 2.0}]
rect metal3 -99 $vbs_y1 99 $vbs_y2
foreach {row sign} [list $mkp -1 $mkn 1] {
    set x [expr {$sign * 98}]
    if {$sign < 0} {
        gate_straps $row [dict get $row left] [expr {$x + 0.5}]
    } else {
        gate_straps $row [expr {$x - 0.5}] [dict get $row right]
    }
    gate_link $row $x $vbs_y1
    stack $x $vbs_mid 2 3 0.88 3.88
    # 4 um of line between the sink and its Cbs riser
    rect metal3 [expr {min($x, $sign * 77) - 0.5}] [expr {$vbs_mid - 2}] [expr {max($x, $sign * 77) + 0.5}] [expr {$vbs_mid + 2}]
}
# Each riser keeps 3.8 um (left) or 1.7 um (right) from Cf's top plate beside it.
via 3 -80.75 98.2 -76.35 101.2
via 4 -80.75 98.2 -76.35 101.2
via 5 -78.65 80 -76.35 101.2
rect metal6 -79.0 33 -76.0 101.55
rect metal6 -84.5 33 -79.0 37
via 3 78.0 98.2 80.76 101.2
via 4 78.0 98.2 80.76 101.2
via 5 79.7 80 80.76 101.2
rect metal6 79.35 33 81.11 101.55
rect metal6 81.11 33 84.5 37

# FOLLOWERS
# Mirrored about x = 0: every coordinate below takes the side's sign.
foreach {side sign mf mk} [list p -1 $mfp $mkp n 1 $mfn $mkn] {
    foreach x $follower_straps { strap_to $mf up [expr {$sign * $x}] {*}$rail 5 }
    foreach x $sink_links { link $mk $mf [expr {$sign * $x}] }
    # sink source to the frame
    set down [dict get $mk down]
    if {$sign < 0} {
        rect metal3 [lindex $frame 0] [lindex $down 0] [dict get $mk left] [lindex $down 1]
        gate_straps $mf [dict get $mf left] -91.5
    } else {
        rect metal3 [dict get $mk right] [lindex $down 0] [lindex $frame 2] [lindex $down 1]
        gate_straps $mf 91.5 [dict get $mf right]
    }
    # gate stopper from gf to the gate straps
    set x_stop [expr {$sign * 92}]
    set y_stop 110
    set stop_head [expr {[dict get $res_stopper l] / 2.0 + 0.2}]
    device rsil [concat $res_stopper {bar 0 guard 0}] rs$side $x_stop $y_stop
    gate_link $mf $x_stop
    label_net gf${side}_gate metal2 [expr {$x_stop - 0.5}] 115 [expr {$x_stop + 0.5}] 116
    # Via1 beside each head, because the generator gives a head two cuts
    set stop_half [expr {[dict get $res_stopper w] / 2.0}]
    set strip [expr {$stop_half - 0.08}]
    rect metal2 [expr {$x_stop - $strip}] [expr {$y_stop + $stop_head - 0.15}] [expr {$x_stop + $strip}] \
        [lindex [dict get $mf gate_bottom] 1]
    rect metal2 [expr {$x_stop - $strip}] 106.8 [expr {$x_stop + $strip}] [expr {$y_stop - $stop_head + 0.15}]
    foreach end {-1 1} {
        set y_head [expr {$y_stop + $end * $stop_head}]
        rect metal1 [expr {$x_stop - $stop_half + 0.02}] [expr {min($y_head, $y_head + $end * 1.5)}] \
            [expr {$x_stop + $stop_half - 0.02}] [expr {max($y_head, $y_head + $end * 1.5)}]
        via 1 [expr {$x_stop - $stop_half + 0.14}] [expr {min($y_head + $end * 0.35, $y_head + $end * 1.44)}] \
            [expr {$x_stop + $stop_half - 0.14}] [expr {max($y_head + $end * 0.35, $y_head + $end * 1.44)}]
    }
    # gf: Cf's bottom plate, Rf and the stopper, on Metal2 and Metal4 2 um wide up to the stopper
    set x [expr {$sign * 86.5}]
    rect metal2 [expr {min($x, $x_stop) - 1}] 105.8 [expr {max($x, $x_stop) + 0.43}] 108.3
    rect metal2 [expr {$x - 1}] 84 [expr {$x + 1}] 108.3
    rect metal4 [expr {$x - 1}] 84 [expr {$x + 1}] 108.3
    stack_box [expr {$x - 0.94}] 104.4 [expr {$x + 0.94}] 108.24 2 4
    set rf [expr {$sign * $rf_x}]
    set rf_y 141
    set rf_head [expr {[dict get $res_follower l] / 2.0 + 0.24}]
    device rppd [concat $res_follower {bar 0 guard 0}] rf$side $rf $rf_y
    rect metal2 [expr {$x - 0.5}] 84 [expr {$x + 0.5}] [expr {$rf_y - $rf_head + 0.45}]
    label_net gf$side metal2 [expr {$x - 0.5}] 95 [expr {$x + 0.5}] 96
    rect metal2 [expr {min($rf, $x) - 0.18}] [expr {$rf_y - $rf_head - 0.2}] [expr {max($rf, $x) + 0.18}] [expr {$rf_y - $rf_head + 0.45}]
    stack_box [expr {$x - 2}] 83.4 [expr {$x + 2}] 88.4 2 5
    rect metal5 [expr {$x - 2.06}] 82.5 [expr {$x + 2.06}] 88.46
    set y_top [expr {$rf_y + $rf_head}]
    rect metal2 [expr {$rf - 0.4}] [expr {$y_top - 0.15}] [expr {$rf + 0.4}] [expr {$y_top + 0.95}]
    stack $rf [expr {$y_top + 0.56}] 2 4
    rect metal4 [expr {$rf - 0.5}] [expr {$y_top + 0.56}] [expr {$rf + 0.5}] [lindex $rail 1]
    via 4 [expr {$rf - 0.44}] [expr {[lindex $rail 0] + 0.1}] [expr {$rf + 0.44}] [expr {[lindex $rail 1] - 0.1}]
    # decoupling plates to the frame
    set edge [expr {$sign * 123}]
    set inner [expr {$sign * 119}]
    rect metal5 [expr {min($edge, $inner)}] 8 [expr {max($edge, $inner)}] 18
    rect metal5 [expr {min($edge, $inner)}] 30 [expr {max($edge, $inner)}] 40
}

# CURRENT PATHS
# Every DC path is listed with its layer, its width or its via area, and its current as
# shares of the branch currents that the core_currents bench prints: m1 (M1, M1c, R1),
# m2 (M2, M2c), r2l and r2h (the two legs of R2), fp and fn (followers), kp and kn
# (sinks). layout/paths.py then counts the cuts of each via area in the GDS. The gates,
# Rb2, Rf, the stoppers and the Clp switch carry no DC.
set paths {}
set column_metal1 0.26                   ;# the generator's strips on each diffusion column
set column_metal2 0.20
set column_contacts {5 14 5.5 16}        ;# contacts on a column, by finger width

proc tag {x} {
    return [format %.1f $x]
}

proc share_add {a b} {
    dict for {branch coefficient} $b {
        dict set a $branch [expr {([dict exists $a $branch] ? [dict get $a $branch] : 0) + $coefficient}]
    }
    return $a
}

proc share_scale {a factor} {
    dict map {branch coefficient} $a {expr {$coefficient * $factor}}
}

proc path_width {name layer width current} {
    set words [lmap {branch coefficient} $current {format "%s:%.6g" $branch $coefficient}]
    lappend ::paths [format "%s %s width %.3f %s" $name $layer $width [join $words]]
}

proc path_via {name layer x1 y1 x2 y2 current} {
    set words [lmap {branch coefficient} $current {format "%s:%.6g" $branch $coefficient}]
    lappend ::paths [format "%s %s area %.3f %.3f %.3f %.3f %s" $name $layer $x1 $y1 $x2 $y2 [join $words]]
}

# A line fed at taps, with loads along it. Each load is taken by its nearest tap, and
# the line beside a tap carries what that tap takes from that side. left_width, if given,
# is the width beyond the first tap. Returns each tap's total.
proc line_paths {name layer width loads taps {left_width ""}} {
    set taps [lsort -real $taps]
    foreach tap $taps {
        set side($tap,left) {}
        set side($tap,right) {}
    }
    foreach {x load} $loads {
        set best [lindex $taps 0]
        foreach tap $taps {
            if {abs($x - $tap) < abs($x - $best)} { set best $tap }
        }
        set key [expr {$x < $best ? "$best,left" : "$best,right"}]
        set side($key) [share_add $side($key) $load]
    }
    set totals {}
    foreach tap $taps {
        foreach direction {left right} {
            set segment $width
            if {$left_width ne "" && $tap == [lindex $taps 0] && $direction eq "left"} {
                set segment $left_width
            }
            if {[dict size $side($tap,$direction)] > 0} {
                path_width [format "%s_%s_of_%.1f" $name $direction $tap] $layer $segment $side($tap,$direction)
            }
        }
        lappend totals $tap [share_add $side($tap,left) $side($tap,right)]
    }
    return $totals
}

# A row's bar, fed by its cells and drained by straps
proc bar_paths {row bar branch taps} {
    set cells [dict get $row cells]
    set loads {}
    foreach x $cells { lappend loads $x [list $branch [expr {1.0 / [llength $cells]}]] }
    lassign [dict get $row $bar] y1 y2
    line_paths [dict get $row name]_$bar Metal3 [expr {$y2 - $y1}] $loads $taps
}

# The inner drain column of a row's first cell, which carries two fingers: Metal1 and
# Metal2 strips, contacts and Via1 of the generator, and our Via2 to the bar.
proc column_paths {row branch} {
    global mos_table finger_pitch column_metal1 column_metal2 column_contacts
    set name [dict get $row name]
    lassign [dict get $mos_table $name] - w nf count
    set current [list $branch [expr {2.0 / ($nf * $count)}]]
    set x [expr {[lindex [dict get $row cells] 0] + (2 - $nf / 2.0) * $finger_pitch}]
    set yc [dict get $row yc]
    # Contacts and Via1 cuts alternate along the whole strip, so Metal1 carries no more
    # than about two contacts' current between them (0.08 of the column at most when the
    # cuts share evenly). Metal2 is taken to carry the whole column to our Via2.
    set contacts [dict get $column_contacts $w]
    path_width ${name}_column Metal1 $column_metal1 [share_scale $current [expr {2.0 / $contacts}]]
    path_via ${name}_column Cont [expr {$x - 0.1}] [expr {$yc - $w / 2.0}] [expr {$x + 0.1}] [expr {$yc + $w / 2.0}] $current
    path_via ${name}_column Via1 [expr {$x - 0.1}] [expr {$yc - $w / 2.0}] [expr {$x + 0.1}] [expr {$yc + $w / 2.0}] $current
    path_width ${name}_column Metal2 $column_metal2 $current
    path_via ${name}_column Via2 [expr {$x - 0.1}] [expr {$yc + 0.25}] [expr {$x + 0.1}] [expr {$yc + $w / 2.0 - 0.25}] $current
}

# A Metal4 stripe as strap and link draw it, with Via3 on each bar it lands on
proc stripe_paths {name x width bars current} {
    set half [expr {$width / 2.0}]
    path_width $name Metal4 $width $current
    set k 0
    foreach {row bar} $bars {
        lassign [dict get $row $bar] y1 y2
        path_via ${name}_[incr k] Via3 [expr {$x - $half + 0.06}] [expr {$y1 + 0.1}] [expr {$x + $half - 0.06}] [expr {$y2 - 0.1}] $current
    }
}

# Far end of strap_to on a line that spans y1 to y2
proc landing_path {name level x y1 y2 current {width 1.0}} {
    set half [expr {$width / 2.0}]
    path_via $name [expr {$level == 3 ? "Via3" : "Via4"}] [expr {$x - $half + 0.06}] [expr {$y1 + 0.1}] \
        [expr {$x + $half - 0.06}] [expr {$y2 - 0.1}] $current
}

# Resistor array: one unit of each group, its body, both heads and both stubs
set unit_share [dict create \
    r1 [list m1 [expr {1.0 / $units_r1}]] \
    r2l [list r2l [expr {1.0 / $units_r2lp}]] \
    r2h [list r2h [expr {1.0 / $units_r2hp}]]]
foreach group {r1 r2l r2h} {
    set x [lindex [dict get $groups $group] 0]
    set current [dict get $unit_share $group]
    path_width ${group}_unit rppd [dict get $res_unit w] $current
    path_width ${group}_unit_head Metal1 0.96 $current
    foreach sign {-1 1} end {low high} bus [dict get $bus_of $group] {
        set y_head [expr {$array_y + $sign * ($head - 0.24)}]
        set y_out [expr {$array_y + $sign * ($head + 0.24)}]
        path_via ${group}_unit_$end Cont [expr {$x - 0.5}] [expr {min($y_head, $y_out)}] [expr {$x + 0.5}] [expr {max($y_head, $y_out)}] $current
        path_via ${group}_unit_$end Via1 [expr {$x - 0.5}] [expr {min($y_head, $y_out)}] [expr {$x + 0.5}] [expr {max($y_head, $y_out)}] $current
        set half [expr {$bus eq "bus_outer_low" ? 0.17 : 0.43}]
        lassign [set $bus] y1 y2
        path_width ${group}_stub_$end Metal2 [expr {2 * $half}] $current
        path_via ${group}_stub_$end Via2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 $current
    }
}

# Buses of the array
set loads {vdd {} vd1 {} vd2 {} r2x {}}
foreach group {r1 r2l r2h} {
    foreach x [dict get $groups $group] {
        set current [dict get $unit_share $group]
        foreach net [dict get {r1 {vdd vd1} r2l {vdd vd2} r2h {r2x vd2}} $group] {
            dict lappend loads $net $x $current
        }
    }
}
set m2c_straps {}
set m2_links {}
for {set k 0} {$k < $m2c_count} {incr k} {
    lappend m2c_straps [expr {$m2c_x0 + $k * $m2c_pitch}]
    lappend m2_links [expr {$m2c_x0 + $k * $m2c_pitch - 0.5}]
}
# A bus with via rows above part of its length is taken as its Metal3 alone.
proc width_of {span} { expr {[lindex $span 1] - [lindex $span 0]} }
set stripe_totals [line_paths vdd_bus Metal3 [width_of $bus_high] [dict get $loads vdd] $vdd_stripes]
line_paths vd1_bus Metal3 [width_of $bus_outer_low] [dict get $loads vd1] $m1c_straps
line_paths vd2_bus Metal3 [width_of $bus_low] [dict get $loads vd2] $m2c_straps \
    [expr {[width_of $bus_low] + $vd2_widening}]
line_paths r2x_bus Metal3 [width_of $bus_outer_high] [dict get $loads r2x] $msw_straps

# Supply rail and its stripes
lassign $rail rail_y1 rail_y2
set rail_loads {}
foreach {x current} $stripe_totals {
    path_width vdd_stripe_[tag $x] Metal4 1.0 $current
    path_via vdd_stripe_[tag $x]_bus Via3 [expr {$x - 0.44}] [expr {$top_y1 + 0.1}] [expr {$x + 0.44}] [expr {$top_y2 - 0.1}] $current
    path_via vdd_stripe_[tag $x]_rail Via4 [expr {$x - 0.44}] [expr {$rail_y1 + 0.1}] [expr {$x + 0.44}] [expr {$rail_y2 - 0.1}] $current
    lappend rail_loads $x $current
}
set msw_share [list r2h [expr {1.0 / [llength $msw_straps]}]]
foreach x $msw_straps { lappend rail_loads $x $msw_share }
foreach x $follower_straps {
    lappend rail_loads [expr {-$x}] [list fp [expr {1.0 / [llength $follower_straps]}]]
    lappend rail_loads $x [list fn [expr {1.0 / [llength $follower_straps]}]]
}
line_paths vdd_rail Metal5 [expr {$rail_y2 - $rail_y1}] $rail_loads {0}

# M1, M1c and vd1
foreach x $m1_links { stripe_paths m1_link_[tag $x] $x 2.0 [list $m1 up $m1c down] [list m1 [expr {1.0 / 3}]] }
foreach x $m1c_straps {
    stripe_paths m1c_strap_[tag $x] $x 2.0 [list $m1c up] [list m1 [expr {1.0 / 3}]]
    landing_path m1c_strap_[tag $x]_bus 3 $x {*}$bus_outer_low [list m1 [expr {1.0 / 3}]] 2.0
}
bar_paths $m1 up m1 $m1_links
bar_paths $m1c down m1 $m1_links
bar_paths $m1c up m1 $m1c_straps
column_paths $m1 m1
column_paths $m1c m1

# M1's source to rfin
lassign [dict get $m1 down] y1 y2
set x1 [expr {[dict get $m1 left] + 0.1}]
set x2 [expr {[dict get $m1 right] - 0.1}]
path_via m1_source Via3 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}] {m1 1}
path_via m1_source Via4 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}] {m1 1}
path_via m1_source TopVia1 -69.65 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}] {m1 1}
path_width m1_source_neck TopMetal1 10.0 {m1 1}
path_width rfin_strap TopMetal1 [expr {[lindex $rfin_strap 1] - [lindex $rfin_strap 0]}] {m1 1}

# M2, M2c and vd2
foreach x $m2_links { stripe_paths m2_link_[tag $x] $x 1.0 [list $m2 up $m2c down] [list m2 [expr {1.0 / $m2c_count}]] }
foreach x $m2c_straps {
    stripe_paths m2c_strap_[tag $x] $x 1.0 [list $m2c up] [list m2 [expr {1.0 / $m2c_count}]]
    landing_path m2c_strap_[tag $x]_bus 3 $x {*}$bus_low [list m2 [expr {1.0 / $m2c_count}]]
}
bar_paths $m2 up m2 $m2_links
bar_paths $m2c down m2 $m2_links
bar_paths $m2c up m2 $m2c_straps
column_paths $m2 m2
column_paths $m2c m2

# M2's source to vss. The TopMetal2 straps and the frame are taken to carry all of it,
# with both sinks, on either side.
lassign [dict get $m2 down] y1 y2
set x1 [expr {[dict get $m2 left] + 0.1}]
set x2 [expr {[dict get $m2 right] - 0.1}]
path_via m2_source Via3 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}] {m2 1}
path_via m2_source Via4 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}] {m2 1}
path_via m2_source TopVia1 $x1 [expr {$y1 + 0.1}] $x2 [expr {$y2 - 0.1}] {m2 1}
path_via m2_source TopVia2 $x1 [expr {$y2 - 2.0}] $x2 [expr {$y2 + 0.1}] {m2 1}
path_width vss_strap_row TopMetal2 10.32 {m2 1}
path_width vss_strap_left TopMetal2 12.0 {m2 1}
path_width vss_strap_right TopMetal2 8.0 {m2 1}
foreach {side x1 x2 current} {left -43.8 1.8 {m2 1 kp 1 kn 1} right 74.8 103.7 {m2 1 kn 1}} {
    path_via vss_landing_$side TopVia1 $x1 0.35 $x2 2.15 $current
    path_via vss_landing_$side TopVia2 $x1 0.36 $x2 2.26 $current
}
# The frame's layers share its current by their sheet resistance (110 mohm on Metal1,
# 88 on Metal2 to Metal5).
set frame_metal [expr {$frame_width - 0.68}]
set conductance [expr {$frame_metal / 0.110 + 3 * $frame_metal / 0.088 + $frame_width / 0.088}]
foreach {side current} {bottom {m2 1 kn 1} left {kp 1} right {kn 1}} {
    foreach level {1 2 3 4 5} {
        set width [expr {$level == 5 ? $frame_width : $frame_metal}]
        set fraction [expr {$width / ($level == 1 ? 0.110 : 0.088) / $conductance}]
        path_width frame_$side Metal$level $width [share_scale $current $fraction]
    }
}

# Msw and r2x
foreach x $msw_straps {
    stripe_paths msw_strap_[tag $x]_up $x 1.0 [list $msw up] $msw_share
    landing_path msw_strap_[tag $x]_rail 5 $x {*}$rail $msw_share
    stripe_paths msw_strap_[tag $x]_down $x 1.0 [list $msw down] $msw_share
    landing_path msw_strap_[tag $x]_bus 3 $x {*}$bus_outer_high $msw_share
}
bar_paths $msw up r2h $msw_straps
bar_paths $msw down r2h $msw_straps
column_paths $msw r2h

# Followers and sinks
foreach {side sign mf mk} [list p -1 $mfp $mkp n 1 $mfn $mkn] {
    set straps [lmap x $follower_straps {expr {$sign * $x}}]
    set links [lmap x $sink_links {expr {$sign * $x}}]
    foreach x $straps {
        stripe_paths mf${side}_strap_[tag $x] $x 1.0 [list $mf up] [list f$side [expr {1.0 / 3}]]
        landing_path mf${side}_strap_[tag $x]_rail 5 $x {*}$rail [list f$side [expr {1.0 / 3}]]
    }
    foreach x $links { stripe_paths mk${side}_link_[tag $x] $x 1.0 [list $mk up $mf down] [list k$side [expr {1.0 / 3}]] }
    bar_paths $mf up f$side $straps
    bar_paths $mf down k$side $links
    bar_paths $mk up k$side $links
    lassign [dict get $mk down] y1 y2
    path_width mk${side}_source Metal3 [expr {$y2 - $y1}] [list k$side 1]
    column_paths $mf f$side
    column_paths $mk k$side
}

# PORTS
# In the schematic's order; every pin box lies inside its metal.
pin rfin metal6 -50 [expr {[lindex $rfin_strap 0] + 0.5}] -46 [expr {[lindex $rfin_strap 1] - 0.5}] 1
pin outp metal4 -106.4 110 -105.6 112 2
pin outn metal4 105.6 110 106.4 112 3
pin vb1 metal6 -74.0 70 -72.0 72 4
pin vb2 metal2 72.2 [expr {$y_high + 0.8}] 72.8 [expr {$y_high + 1.5}] 5
pin vbc metal7 -80.5 60 -77.5 62 6
pin vbs metal3 -1 [expr {$vbs_y1 + 0.1}] 1 [expr {$vbs_y2 - 0.1}] 7
pin r2hp_b metal5 0 [expr {[lindex $r2hp_line 0] + 0.1}] 2 [expr {[lindex $r2hp_line 1] - 0.1}] 8
pin vdd metal5 -2 [expr {[lindex $rail 0] + 0.5}] 2 [expr {[lindex $rail 1] - 0.5}] 9
pin vss metal7 -32 0.5 -28 2.1 10

# OUTPUT
select top cell
expand
file mkdir build/layout
cd build/layout
writeall force
gds write lna_core.gds
set channel [open lna_core.drawn_paths w]
puts $channel "cell lna_core"
puts $channel [join $paths \n]
close $channel
quit -noprompt
