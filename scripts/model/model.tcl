#!/usr/bin/env tclsh

set script_name {model.tcl}
set scripts [file dirname [file dirname [file normalize [info script]]]]
source [file join $scripts lib post_common.tcl]
source [file join $scripts lib fourier.tcl]
source [file join $scripts lib compression.tcl]
source [file join $scripts model model_fit.tcl]

# ENVIRONMENT
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set: run this bench through signoff"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root benches lib port.sp]] {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
}

# DECKS
# Every deck has the benches' supply, mode pin, reference, 50-ohm port and mixer loads.
# The block decks place lna_bias, lna_core and lna_ls on their own, so the core's drains
# and Ls's current can be reached. The comparison deck places the whole lna. mode is the
# value of the pin's source.
proc deck_text {title mode body} {
    global env root
    set text "$title\n"
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            [file join $root circuits lna.sp] [file join $root benches lib port.sp] \
            [file join $root benches lib iref.sp] [file join $root benches lib mixer.sp]] {
        append text ".include $path\n"
    }
    append text [string map [list @MODE@ $mode] {
vdd vdd 0 dc {vdd} ac 0
vlo lo 0 {vdd}
vmode mode_drv 0 @MODE@
rmode mode_drv mode 1k
xref iref vdd 0 iref_src
xport rfin src rf_port
xloadp outp lo 0 mixer_load
xloadn outn lo 0 mixer_load
}]
    append text $body
    append text "\n.end\n"
    return $text
}

set blocks {
xbias iref mode vb1 vb2 vbc vbs r2hp_b vdd 0 lna_bias
xcore rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd 0 lna_core
xls rfin ls_return lna_ls
vls ls_return 0 dc 0
}

set smallSignal [string cat $blocks {
vsrc src 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* CORE AND FOLLOWERS
* The drains' transfers are the core's, and outp over vd1 and outn over vd2 are the
* followers' into the mixer load. Every transfer is taken from the pin voltage.
ac lin 21 0.7e9 2.7e9
let d1 = v(xcore.vd1)/v(rfin)
let d2 = v(xcore.vd2)/v(rfin)
let f1 = v(outp)/v(xcore.vd1)
let f2 = v(outn)/v(xcore.vd2)
let ycore = (-i(vsrc) - i(vls))/v(rfin)
let yls = i(vls)/v(rfin)
let d1_re = real(d1)
let d1_im = imag(d1)
let d2_re = real(d2)
let d2_im = imag(d2)
let f1_re = real(f1)
let f1_im = imag(f1)
let f2_re = real(f2)
let f2_im = imag(f2)
let ycore_re = real(ycore)
let ycore_im = imag(ycore)
let yls_re = real(yls)
let yls_im = imag(yls)
wrdata @PREFIX@_ac.txt d1_re d1_im d2_re d2_im f1_re f1_im f2_re f2_im ycore_re ycore_im yls_re yls_im

* ADDED NOISE AT 2 GHZ
* The source's own share is taken out, so what is left is (F - 1)/F of the output density.
noise v(outp,outn) vsrc lin 1 2e9 2e9 1
let added = onoise_spectrum^2 - onoise_r.xport.rs^2
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let source = 4*1.380649e-23*290*50*gain2
let nf = 10*log10((added + source)/source)
echo "added_density2 = $&added"
echo "nf_db = $&nf"

* SUPPLY RIPPLE
alter @vsrc[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 1e6 100e6
let ripple = v(outp) - v(outn)
let ripple_re = real(ripple)
let ripple_im = imag(ripple)
wrdata @PREFIX@_ripple.txt ripple_re ripple_im
.endc
}]

# Each tone's EMF is 30 mV (-26.5 dBm available), about 15 mV at the pin, where IM3 lies
# 50 to 60 dB below the tones. The window is whole periods of 200 MHz and of every tone.
# At tt the IM3 phasors over 5 to 10 ns and over 10 to 15 ns agreed within 0.3 %.
set twoTone [string cat $blocks {
vsrc src mid dc 0 sin(0 0.03 2e9)
vtone2 mid 0 dc 0 sin(0 0.03 2.2e9)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(rfin)
tran 10p 10n 0 10p
linearize v(outp) v(outn) v(rfin)
let vout = v(outp) - v(outn)
let vpin = v(rfin)
wrdata @PREFIX@_wave.txt vout vpin
.endc
}]

# Each deck starts from the operating point of one mode, and the pin changes at 0.1 us.
# Entering high mode from a settled low-power mode gives the longest close, because Msw's
# delay node then sits at vdd. vb2 carries Cc through Rb2, so it settles as in the whole
# circuit. The threshold is computed first, because a brace expression on a meas line is
# read as the vector v(vdd).
set entry {
vsrc src 0 dc 0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(r2hp_b) v(vb2)
tran 5n @STOP@ 0 20n

* MSW
let half = 0.5*vecmax(v(vdd))
meas tran t_msw when v(r2hp_b)=$&half @EDGE@=1
let msw_s = t_msw - 0.101u
echo "msw_s = $&msw_s"

* VB2 WITHIN 5 PERCENT OF ITS NEW LEVEL
meas tran vb2_before avg v(vb2) from=0 to=0.1u
meas tran vb2_after avg v(vb2) from=@LAST@ to=@STOP@
let level = vb2_after + 0.05*(vb2_before - vb2_after)
meas tran t_vb2 when v(vb2)=$&level td=0.101u cross=1
let vb2_s = t_vb2 - 0.101u
echo "vb2_s = $&vb2_s"
.endc
}

set whole {
xdut rfin outp outn mode iref vdd 0 lna
vsrc src 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 21 0.7e9 2.7e9
let gain = (v(outp) - v(outn))/v(rfin)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata @PREFIX@_ac.txt gain_re gain_im
.endc
}

# Starts a command in the background with its output in a log, and returns a channel that
# close waits for. Tcl can't open a pipe whose output goes to a file, so sh redirects it.
proc start_logged {log args} {
    open |[list sh -c {exec "$@" > "$0" 2>&1} $log {*}$args] r
}

# The same, with sh kept as the pipe's writer until the command ends, so the channel
# reaches its end only then.
proc start_watched {log args} {
    open |[list sh -c {"$@" > "$0" 2>&1; exit $?} $log {*}$args] r
}

# DECK POOL
# At most three decks run at once. A deck's channel turns readable at its end, which the
# event loop notes, so a new deck waits for whichever ends first.
set deckLimit 3
set decksRunning {}

proc deck_ended {channel} {
    read $channel
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ::decksRunning [lsearch -all -inline -not -exact $::decksRunning $channel]
        set ::deckEnded $channel
    }
}

proc wait_for_slot {} {
    while {[llength $::decksRunning] >= $::deckLimit} {
        vwait ::deckEnded
    }
}

# Starts one deck in the run folder, or in a folder of its own below it when the deck's
# text names its files without a prefix.
proc start_deck {name title mode body {subfolder ""}} {
    global folder
    set body [string map [list @PREFIX@ $name] $body]
    set where [file join $folder $subfolder]
    file mkdir $where
    set path [file join $where $name.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck_text $title $mode $body]
    close $channel

    wait_for_slot
    set log [file join $where $name.log]
    set here [pwd]
    cd $where
    set channel [start_watched $log ngspice -b $path]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list deck_ended $channel]
    lappend ::decksRunning $channel
    list $channel $path $log
}

# Waits for a deck and returns its "name = number" lines as a dict.
proc finish_deck {run} {
    lassign $run channel path log
    fileevent $channel readable {}
    set ::decksRunning [lsearch -all -inline -not -exact $::decksRunning $channel]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        fail "ngspice failed on $path ($message), see $log"
    }
    set figures {}
    foreach line [read_lines $log] {
        if {[regexp -nocase {^\s*error|\merror:|simulation interrupted|timestep too small} $line]} {
            fail "$log: \"[string trim $line]\""
        }
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key [parse_number $value "$log: $key"]
        }
    }
    return $figures
}

proc run_deck {args} {
    finish_deck [start_deck {*}$args]
}

# BACKGROUND
# The model's build and the mode-change decks need nothing from the other runs, so they
# go on beside them.
set build [file join $folder model_build]
set buildLog [file join $folder model_build.log]
set buildRun [start_logged $buildLog make -s -C $root model MODEL_BUILD=$build]

set entryRuns {}
foreach mode {lp hp} pin {"pwl(0 {vdd} 0.1u {vdd} 0.101u 0)" "pwl(0 0 0.1u 0 0.101u {vdd})"} \
        edge {rise fall} last {7.1u 4.1u} stop {7.6u 4.6u} label {"low at 0.1 us" "high at 0.1 us"} {
    set body [string map [list @EDGE@ $edge @LAST@ $last @STOP@ $stop] [string cat $blocks $entry]]
    lappend entryRuns [start_deck entry_$mode "model blocks: mode pin $label" $pin $body]
}

# COMPRESSION
# The whole circuit runs the compression bench's own stimulus and measurement
# (benches/lib/compress.sp), each mode in its own folder because the text names its files.
set compressBody "
xdut rfin outp outn mode iref vdd 0 lna
.include [file join $root benches lib compress.sp]
"
set compressRuns {}
foreach mode {hp lp} level {1 0} label {"high mode" "low-power mode"} {
    lappend compressRuns [start_deck compress_$mode "model comparison: single-tone compression, $label" \
            "{$level*vdd}" $compressBody compress_$mode]
}

# BLOCK RUNS AND PARAMETERS
set spice {}
set parameters {}
foreach mode {hp lp} level {1 0} label {"high mode" "low-power mode"} {
    set pin "{$level*vdd}"
    set figures [run_deck blocks_$mode "model blocks: core, followers, input, noise and ripple, $label" \
            $pin $smallSignal]
    foreach name {added_density2 nf_db} {
        if {![dict exists $figures $name]} {
            fail "blocks_$mode.log: $name is missing"
        }
    }

    # Drain paths
    # M2's path inverts, and y is outp - outn, so its sign is turned.
    set table [read_table [file join $folder blocks_${mode}_ac.txt] \
            {d1_re d1_im d2_re d2_im f1_re f1_im f2_re f2_im ycore_re ycore_im yls_re yls_im}]
    set frequencies [dict get $table frequency]
    set path1 {}
    set path2 {}
    foreach d1 [column_pairs $table d1] f1 [column_pairs $table f1] \
            d2 [column_pairs $table d2] f2 [column_pairs $table f2] {
        lappend path1 [cmul $d1 $f1]
        lappend path2 [cscale [cmul $d2 $f2] -1.0]
    }
    lassign [fit_pole $frequencies $path1 "$label, M1's drain"] gain1 pole1
    lassign [fit_pole $frequencies $path2 "$label, M2's drain"] gain2 pole2
    dict set parameters gain_d1_$mode $gain1
    dict set parameters pole_d1_hz_$mode $pole1
    dict set parameters gain_d2_$mode $gain2
    dict set parameters pole_d2_hz_$mode $pole2
    dict set spice fit_err_${mode}_db [fit_error_db $frequencies $path1 $path2 $gain1 $pole1 $gain2 $pole2]
    set delay [fit_delay $frequencies $path1 $path2 $gain1 $pole1 $gain2 $pole2 $label]
    dict set parameters delay_s_$mode $delay
    dict set spice delay_${mode}_ps [expr {$delay * 1e12}]

    # Input network at 2 GHz
    set at [index_of $frequencies 2e9]
    set network [input_network [lindex [column_pairs $table ycore] $at] \
            [lindex [column_pairs $table yls] $at] 2e9 $label]
    foreach name {rin_ohm cin_f} {
        dict set parameters ${name}_$mode [dict get $network $name]
    }
    if {$mode eq "hp"} {
        dict set parameters rs_ohm 50.0
        dict set parameters ls_h [dict get $network ls_h]
        dict set parameters ls_ohm [dict get $network ls_ohm]
    }

    # Added noise
    set added [dict get $figures added_density2]
    if {$added <= 0} {
        fail "$label: the added output noise density is not positive ($added V^2/Hz)"
    }
    dict set parameters noise_$mode [expr {sqrt($added)}]
    dict set spice nf_${mode}_db [dict get $figures nf_db]

    # Supply ripple, the largest gain over 1 to 100 MHz
    set table [read_table [file join $folder blocks_${mode}_ripple.txt] {ripple_re ripple_im}]
    dict set parameters ripple_gain_$mode [largest_signed [column_pairs $table ripple]]

    # Third-order term
    # The pin's own IM3 (M1's input against the 50-ohm source) is folded into a3, so the
    # model driven by clean tones at the pin gives the port's IM3.
    run_deck twotone_$mode "model blocks: two tones at the pin, $label" $pin $twoTone
    set wave [file join $folder twotone_${mode}_wave.txt]
    lassign [phasors $wave 5e-9 10e-9 {2e9 2.2e9} vpin] x1 x2
    lassign [phasors $wave 5e-9 10e-9 {2e9 1.8e9 2.4e9} vout] tone lower upper
    set linear {}
    foreach frequency {1.8e9 2.4e9} {
        set index [index_of $frequencies $frequency]
        lappend linear [cadd [lindex $path1 $index] [lindex $path2 $index]]
    }
    lassign [third_order $x1 $x2 $tone $lower $upper {*}$linear] a3 phase
    dict set parameters a3_$mode $a3
    dict set spice a3_phase_${mode}_deg $phase

    # Whole circuit, for the comparison only
    run_deck whole_$mode "model comparison: whole circuit, pin to differential output, $label" \
            $pin $whole
    set table [read_table [file join $folder whole_${mode}_ac.txt] {gain_re gain_im}]
    dict set spice band_$mode [dict get $table frequency]
    dict set spice whole_$mode [column_pairs $table gain]
    foreach frequency {0.7e9 2e9 2.7e9} tag {0g7 2g 2g7} {
        set value [lindex [column_pairs $table gain] [index_of [dict get $table frequency] $frequency]]
        dict set spice gain_${tag}_${mode}_db [expr {20 * log10([cabs $value])}]
    }
}

# MODE CHANGE
# Entering low-power mode takes effect when Msw opens, and entering high mode when it closes.
foreach mode {lp hp} run $entryRuns {
    set figures [finish_deck $run]
    foreach name {msw_s vb2_s} {
        if {![dict exists $figures $name]} {
            fail "entry_$mode.log: $name is missing"
        }
        if {[dict get $figures $name] <= 0} {
            fail "entry_$mode.log: $name is [dict get $figures $name], not after the pin's edge"
        }
        dict set spice ${name}_$mode [dict get $figures $name]
    }
    dict set parameters entry_delay_s_$mode [dict get $figures msw_s]
}

# LARGE-SIGNAL FIT
# The transistors' gain loss against level is fitted with the saturation after the model's
# cubic, at the pin amplitudes that the model's linear input network gives at 2 GHz, so
# the pin's own compression is folded into the saturation.
foreach mode {hp lp} run $compressRuns label {"high mode" "low-power mode"} {
    finish_deck $run
    set where [file join $folder compress_$mode]
    set settings [read_compression_settings [file join $where compress.txt]]
    set steps [compression_steps [file join $where compress_wave.txt] $settings]
    set losses [gain_losses $steps]
    set p1db [input_p1db $losses]
    dict set spice compress_levels_$mode [lmap pair $losses {lindex $pair 0}]
    dict set spice compress_losses_$mode $losses
    dict set spice p1db_spice_${mode}_dbm $p1db
    dict set spice loss3_spice_${mode}_db [loss_at $losses [expr {$p1db + 3.0}]]
    dict set spice peak_spice_${mode}_v [lindex $steps end 3]

    lassign [dict get $settings check] start stop
    set wave [file join $where compress_wave.txt]
    set frequency [dict get $settings freq_hz]
    set checkGain [expr {20 * log10([lindex [amplitudes_of $wave $start $stop $frequency vout] 0] \
            / [lindex [amplitudes_of $wave $start $stop $frequency vsrc] 0])}]
    dict set spice compress_settle_${mode}_db [expr {[lindex $steps end 1] - $checkGain}]

    set transfer [pin_transfer $frequency [dict get $parameters rs_ohm] [dict get $parameters rin_ohm_$mode] \
            [dict get $parameters cin_f_$mode] [dict get $parameters ls_h] [dict get $parameters ls_ohm]]
    set pins [lmap pair $losses {expr {$transfer * [emf_of_dbm [lindex $pair 0] [dict get $settings rs_ohm]]}}]
    set targets [lmap pair $losses {lindex $pair 1}]
    lassign [fit_saturation $pins $targets [dict get $parameters a3_$mode] $label] satV order rms
    dict set parameters sat_v_$mode $satV
    dict set parameters sat_order_$mode $order
    dict set spice sat_fit_rms_${mode}_db $rms
}

# BLOCKER DECKS
# A -40 dBm tone at 2 GHz, and from 5 ns on a 2.4 GHz blocker at the transistors' input
# P1dB of the mode. Both start at a zero, and each window holds whole periods of both tones.
# The second window with the blocker is the settling check. Typical corner only.
set blockerRuns {}
set wantedDbm -40.0
if {$corner eq "tt"} {
    foreach mode {hp lp} level {1 0} label {"high mode" "low-power mode"} {
        set blockerEmf [emf_of_dbm [dict get $spice p1db_spice_${mode}_dbm] 50.0]
        set body [string map [list @WANTED@ [format %.6g [emf_of_dbm $wantedDbm 50.0]] \
                @BLOCKER@ [format %.6g $blockerEmf]] {
xdut rfin outp outn mode iref vdd 0 lna
vwanted src mid dc 0 sin(0 @WANTED@ 2e9)
venv env 0 pwl(0 0 5n 0 5.05n @BLOCKER@)
bblocker mid 0 v = v(env)*sin(2*3.14159265358979*2.4e9*time)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src)
tran 10p 12.5n 0 10p
linearize v(outp) v(outn) v(src)
let vout = v(outp) - v(outn)
let vsrc = v(src)
wrdata @PREFIX@_wave.txt vout vsrc
.endc
}]
        lappend blockerRuns [start_deck blocker_$mode "model comparison: -40 dBm tone with a blocker at P1dB, $label" \
                "{$level*vdd}" $body]
    }
}

# PARAMETER FILE
set paramsPath [file join $folder model_params.txt]
set channel [open $paramsPath w]
puts $channel "# Written by scripts/model/model.tcl from the block runs at corner $corner."
foreach mode {hp lp} {
    foreach name {gain_d1 pole_d1_hz gain_d2 pole_d2_hz a3 sat_v sat_order noise ripple_gain rin_ohm \
            cin_f delay_s entry_delay_s} {
        puts $channel [format "%s_%s %.9g" $name $mode [dict get $parameters ${name}_$mode]]
    }
}
foreach name {rs_ohm ls_h ls_ohm} {
    puts $channel [format "%s %.9g" $name [dict get $parameters $name]]
}
close $channel

# MODEL BUILD
if {[catch {close $buildRun} message]} {
    fail "the model did not build ($message), see $buildLog"
}
set testbench [file join $build lna_tb]

# The testbench runs as a pipe, so the long noise runs can go on beside the tones.
proc start_model {args} {
    global testbench paramsPath
    list [open |[list $testbench +lna_params=$paramsPath {*}$args 2>@1] r] $args
}

# Waits for a run and returns its "name = number" lines as a dict.
proc finish_model {run} {
    global folder
    lassign $run channel arguments
    set output [read $channel]
    if {[catch {close $channel} message]} {
        fail "the model run $arguments failed: $output$message"
    }
    set channel [open [file join $folder model_run.log] a]
    puts $channel "== $arguments\n$output"
    close $channel
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key [parse_number $value "model run $arguments: $key"]
        }
    }
    return $figures
}

proc run_model {args} {
    finish_model [start_model {*}$args]
}

proc model_figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the model run printed no $name"
    }
    dict get $figures $name
}

# MODEL AGAINST TRANSISTORS
# The model is driven at the pin, as the transistors were, with 1 mV, far below where
# the third-order term counts. The gain is compared at 0.7, 2 and 2.7 GHz, and the phase
# at every point of the whole circuit's sweep.
set noiseRuns {}
foreach level {1 0} {
    lappend noiseRuns [start_model +test=nf +mode=$level +freq_hz=2e9]
}
set entryRun [start_model +test=entry +mode=1]

set worstBand 0.0
foreach mode {hp lp} level {1 0} {
    set worstPhase 0.0
    foreach frequency [dict get $spice band_$mode] transistors [dict get $spice whole_$mode] {
        set figures [run_model +test=tone +mode=$level +freq_hz=$frequency +amp_v=0.001]
        set error [phase_difference [model_figure $figures phase_deg] [phase_deg $transistors]]
        set worstPhase [expr {max($worstPhase, abs($error))}]
        foreach target {0.7e9 2e9 2.7e9} tag {0g7 2g 2g7} {
            if {abs($frequency - $target) > 1e-6 * $target} {
                continue
            }
            if {$tag eq "2g"} {
                dict set spice phase_err_${mode}_deg [expr {abs($error)}]
            }
            set model [model_figure $figures gain_db]
            set error [expr {abs($model - [dict get $spice gain_${tag}_${mode}_db])}]
            dict set spice model_gain_${tag}_${mode}_db $model
            set worstBand [expr {max($worstBand, $error)}]
            if {$tag eq "2g"} {
                dict set spice gain_err_${mode}_db $error
            }
        }
    }
    foreach name [list phase_err_${mode}_deg model_gain_0g7_${mode}_db model_gain_2g_${mode}_db \
            model_gain_2g7_${mode}_db] {
        if {![dict exists $spice $name]} {
            fail "the whole circuit's sweep has no point for $name"
        }
    }
    dict set spice phase_err_band_${mode}_deg $worstPhase
}

foreach mode {hp lp} run $noiseRuns {
    set figures [finish_model $run]
    dict set spice model_nf_${mode}_db [model_figure $figures nf_db]
    dict set spice nf_spread_${mode}_db [model_figure $figures nf_spread_db]
    dict set spice nf_err_${mode}_db [expr {abs([model_figure $figures nf_db] - [dict get $spice nf_${mode}_db])}]
}
set figures [finish_model $entryRun]
dict set spice model_entry_lp_s [model_figure $figures entry_lp_s]
dict set spice model_entry_hp_s [model_figure $figures entry_hp_s]

set figures [run_model +test=twotone +mode=1 +amp_v=0.01]
dict set spice model_iip3_hp_dbm [model_figure $figures iip3_dbm]

# COMPRESSION OF THE MODEL
# The model is driven from the source through its input network at each level of the
# transistors' run, and its P1dB and loss are read the same way.
foreach mode {hp lp} level {1 0} {
    set gains {}
    foreach dbm [dict get $spice compress_levels_$mode] {
        set figures [run_model +test=source +mode=$level +freq_hz=2e9 +amp_v=[format %.9g [emf_of_dbm $dbm 50.0]]]
        lappend gains [list $dbm [model_figure $figures gain_src_db]]
    }
    dict set spice peak_${mode}_v [model_figure $figures peak_v]
    set losses [gain_losses $gains]
    set p1db [input_p1db $losses]
    set spiceP1db [dict get $spice p1db_spice_${mode}_dbm]
    dict set spice p1db_${mode}_dbm $p1db
    dict set spice p1db_err_${mode}_db [expr {abs($p1db - $spiceP1db)}]
    set loss3 [loss_at $losses [expr {$spiceP1db + 3.0}]]
    dict set spice loss3_${mode}_db $loss3
    dict set spice loss3_err_${mode}_db [expr {abs($loss3 - [dict get $spice loss3_spice_${mode}_db])}]
}

# BLOCKER
# The wanted tone's gain over 2.5 to 5 ns alone, and over 7.5 to 10 ns with the blocker.
if {$corner eq "tt"} {
    foreach mode {hp lp} level {1 0} run $blockerRuns {
        finish_deck $run
        set wave [file join $folder blocker_${mode}_wave.txt]
        set gain {}
        foreach {start stop} {2.5e-9 5e-9 7.5e-9 10e-9 10e-9 12.5e-9} {
            lassign [amplitudes_of $wave $start $stop 2e9 vout] output
            lassign [amplitudes_of $wave $start $stop 2e9 vsrc] source
            lappend gain [expr {[amplitude_db $output "$wave: output at 2 GHz"] - [amplitude_db $source "$wave: source at 2 GHz"]}]
        }
        set change [expr {[lindex $gain 1] - [lindex $gain 0]}]
        dict set spice blocker_spice_${mode}_db $change
        dict set spice blocker_settle_${mode}_db [expr {[lindex $gain 2] - [lindex $gain 1]}]

        set figures [run_model +test=blocker +mode=$level +freq_hz=2e9 +amp_v=[format %.9g [emf_of_dbm $wantedDbm 50.0]] \
                +blocker_hz=2.4e9 +blocker_v=[format %.9g [emf_of_dbm [dict get $spice p1db_spice_${mode}_dbm] 50.0]]]
        set model [model_figure $figures change_db]
        dict set spice blocker_${mode}_db $model
        dict set spice blocker_err_${mode}_db [expr {abs($model - $change)}]
        if {$change == 0} {
            fail "$wave: the blocker leaves the transistors' gain exactly unchanged, so no sign can be compared"
        }
        dict set spice blocker_ratio_$mode [expr {$model / $change}]
    }
}

# REPORT
puts [format "gain_err_db = %.6f" [dict get $spice gain_err_hp_db]]
puts [format "gain_err_lp_db = %.6f" [dict get $spice gain_err_lp_db]]
puts [format "gain_err_band_db = %.6f" $worstBand]
foreach mode {hp lp} {
    puts [format "gain_%s_db = %.6f" $mode [dict get $spice model_gain_2g_${mode}_db]]
    puts [format "gain_spice_%s_db = %.6f" $mode [dict get $spice gain_2g_${mode}_db]]
    puts [format "phase_err_%s_deg = %.3f" $mode [dict get $spice phase_err_${mode}_deg]]
    puts [format "phase_err_band_%s_deg = %.3f" $mode [dict get $spice phase_err_band_${mode}_deg]]
    puts [format "delay_%s_ps = %.3f" $mode [dict get $spice delay_${mode}_ps]]
    puts [format "nf_%s_db = %.6f" $mode [dict get $spice model_nf_${mode}_db]]
    puts [format "nf_spread_%s_db = %.6f" $mode [dict get $spice nf_spread_${mode}_db]]
    puts [format "nf_spice_%s_db = %.6f" $mode [dict get $spice nf_${mode}_db]]
    puts [format "nf_err_%s_db = %.6f" $mode [dict get $spice nf_err_${mode}_db]]
    puts [format "fit_err_%s_db = %.6f" $mode [dict get $spice fit_err_${mode}_db]]
    puts [format "a3_phase_%s_deg = %.3f" $mode [dict get $spice a3_phase_${mode}_deg]]
}
puts [format "msw_open_us = %.4f" [expr {1e6 * [dict get $spice msw_s_lp]}]]
puts [format "msw_close_ns = %.3f" [expr {1e9 * [dict get $spice msw_s_hp]}]]
puts [format "vb2_fall_us = %.4f" [expr {1e6 * [dict get $spice vb2_s_lp]}]]
puts [format "vb2_rise_us = %.4f" [expr {1e6 * [dict get $spice vb2_s_hp]}]]
puts [format "model_entry_lp_us = %.4f" [expr {1e6 * [dict get $spice model_entry_lp_s]}]]
puts [format "model_entry_hp_ns = %.3f" [expr {1e9 * [dict get $spice model_entry_hp_s]}]]
puts [format "iip3_hp_dbm = %.6f" [dict get $spice model_iip3_hp_dbm]]
foreach mode {hp lp} {
    puts [format "p1db_%s_dbm = %.4f" $mode [dict get $spice p1db_${mode}_dbm]]
    puts [format "p1db_spice_%s_dbm = %.4f" $mode [dict get $spice p1db_spice_${mode}_dbm]]
    puts [format "p1db_err_%s_db = %.4f" $mode [dict get $spice p1db_err_${mode}_db]]
    puts [format "loss3_%s_db = %.4f" $mode [dict get $spice loss3_${mode}_db]]
    puts [format "loss3_spice_%s_db = %.4f" $mode [dict get $spice loss3_spice_${mode}_db]]
    puts [format "loss3_err_%s_db = %.4f" $mode [dict get $spice loss3_err_${mode}_db]]
    puts [format "peak_%s_v = %.4f" $mode [dict get $spice peak_${mode}_v]]
    puts [format "peak_spice_%s_v = %.4f" $mode [dict get $spice peak_spice_${mode}_v]]
    puts [format "sat_v_%s = %.6g" $mode [dict get $parameters sat_v_$mode]]
    puts [format "sat_order_%s = %.4f" $mode [dict get $parameters sat_order_$mode]]
    puts [format "sat_fit_rms_%s_db = %.4f" $mode [dict get $spice sat_fit_rms_${mode}_db]]
    puts [format "compress_settle_%s_db = %.4f" $mode [dict get $spice compress_settle_${mode}_db]]
    if {$corner eq "tt"} {
        puts [format "blocker_%s_db = %.4f" $mode [dict get $spice blocker_${mode}_db]]
        puts [format "blocker_spice_%s_db = %.4f" $mode [dict get $spice blocker_spice_${mode}_db]]
        puts [format "blocker_err_%s_db = %.4f" $mode [dict get $spice blocker_err_${mode}_db]]
        puts [format "blocker_ratio_%s = %.4f" $mode [dict get $spice blocker_ratio_$mode]]
        puts [format "blocker_settle_%s_db = %.4f" $mode [dict get $spice blocker_settle_${mode}_db]]
    }
}
