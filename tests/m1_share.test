package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# HELPERS
proc run_script {folder} {
    set outFile [file join $::scratch stdout.txt]
    set errFile [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root scripts bench m1_share.tcl] $folder \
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

proc figures {folder} {
    lassign [run_script $folder] status out err
    if {$status != 0} {
        return -code error "exit $status: $err"
    }
    set result {}
    foreach line [split $out \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            return -code error "bad output line \"$line\""
        }
        dict set result $name $value
    }
    return $result
}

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

proc write_file {folder name text} {
    file mkdir $folder
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# A core with M1 as two fingers in opposite orientations, a replica on vb1 whose channel
# is elsewhere, a device between s1 and rfin with its gate elsewhere, and a top-level
# device named like a finger.
set cells {* The cells of bench noise_hp
.subckt lna_bias iref vb1 vdd vss
xrep vb1 vb1 rfin vss sg13_lv_nmos w=5u l=0.13u
.ends lna_bias
.subckt lna_core rfin outp outn vb1 vb2 vbc vbs r2hp_b vdd vss
X0 s1 vb1 rfin vss sg13_lv_nmos ad=0.95p w=5u l=0.13u
X1 rfin vb1 s1 vss sg13_lv_nmos ad=0.95p w=5u
+ l=0.13u rfmode=1
X2 s1 vbc rfin vss sg13_lv_nmos w=5u l=0.13u
X3 vd1 vb1 s1 vss sg13_lv_nmos w=5u l=0.13u
X4 s1 vb1 rfin vss sg13_lv_pmos w=5u l=0.13u
.ends lna_core
X0 s1 vb1 rfin 0 sg13_lv_nmos w=5u l=0.13u
}

# Contributions in V/sqrt(Hz): M1's fingers 3 and 4, so 25 of a total of 1000 is 2.5 %.
set noise {frequency = 2.0000000000e+09
onoise_n.xdut.xcore.x0.nsg13_lv_nmos = 3.0000000000e+00
onoise_n.xdut.xcore.x0.nsg13_lv_nmos_idid = 2.0000000000e+00
onoise_n.xdut.xcore.x1.nsg13_lv_nmos = 4.0000000000e+00
onoise_n.xdut.xcore.x2.nsg13_lv_nmos = 9.0000000000e+00
onoise_n.xdut.xcore.x3.nsg13_lv_nmos = 9.0000000000e+00
onoise_n.xdut.xcore.x4.nsg13_lv_nmos = 9.0000000000e+00
onoise_n.xdut.xbias.xrda.nr1_body thermal noise = 1.0000000000e+00
output_total = 1.0000000000e+03
}

# KNOWN ANSWERS
test m1_share-1.1 {two fingers in either orientation, others left out} -body {
    set path [file join $scratch known]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt $noise
    figures $path
} -result {m1_fingers 2 m1_share_pct 2.5}

test m1_share-1.2 {schematic instance names and RC net pieces} -body {
    set path [file join $scratch pieces]
    write_file $path cells.spice [string map {"X0 s1 vb1 rfin vss" "xm1_0 s1__label11xt3 vb1__label1xt2 rfin vss"
        "X1 rfin vb1 s1 vss" "XM1_1 rfin__label0xt8 vb1 s1__label11xt4 vss"} $cells]
    write_file $path noise_2g.txt [string map {.x0. .xm1_0. .x1. .xm1_1.} $noise]
    figures $path
} -result {m1_fingers 2 m1_share_pct 2.5}

test m1_share-1.3 {contributions are added as powers} -body {
    set path [file join $scratch powers]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt [string map {"x1.nsg13_lv_nmos = 4.0" "x1.nsg13_lv_nmos = 3.0"
        "output_total = 1.0000000000e+03" "output_total = 1.8000000000e+02"} $noise]
    figures $path
} -result {m1_fingers 2 m1_share_pct 10.0}

# BAD INPUT
test m1_share-2.1 {no noise dump} -body {
    set path [file join $scratch nodump]
    write_file $path cells.spice $cells
    fails $path {*noise_2g.txt: no such file*}
} -result {}

test m1_share-2.2 {no netlist} -body {
    set path [file join $scratch nocells]
    write_file $path noise_2g.txt $noise
    fails $path {*cells.spice: no such file*}
} -result {}

test m1_share-2.3 {a core without M1} -body {
    set path [file join $scratch nom1]
    write_file $path cells.spice [string map {"vb1 rfin vss sg13_lv_nmos ad" "vbc rfin vss sg13_lv_nmos ad"
        "X1 rfin vb1 s1" "X1 rfin vbc s1"} $cells]
    write_file $path noise_2g.txt $noise
    fails $path {*no device with its gate on vb1 between s1 and rfin*}
} -result {}

test m1_share-2.4 {no lna_core in the netlist} -body {
    set path [file join $scratch nocore]
    write_file $path cells.spice [string map {lna_core lna_other} $cells]
    write_file $path noise_2g.txt $noise
    fails $path {*no subcircuit lna_core*}
} -result {}

test m1_share-2.5 {a finger's contribution is missing} -body {
    set path [file join $scratch missing]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt [string map {"onoise_n.xdut.xcore.x1.nsg13_lv_nmos = 4.0000000000e+00\n" ""} $noise]
    fails $path {*no contribution onoise_n.xdut.xcore.x1.nsg13_lv_nmos*}
} -result {}

test m1_share-2.6 {a garbled value} -body {
    set path [file join $scratch garbled]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt [string map {"= 4.0000000000e+00" "= 4.0.0"} $noise]
    fails $path {*not a finite number*}
} -result {}

test m1_share-2.7 {a line that is not name = value} -body {
    set path [file join $scratch unparsed]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt "$noise\nError: no such vector\n"
    fails $path {*not a 'name = value' line*}
} -result {}

test m1_share-2.8 {no total} -body {
    set path [file join $scratch nototal]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt [string map {"output_total = 1.0000000000e+03\n" ""} $noise]
    fails $path {*no output_total*}
} -result {}

test m1_share-2.9 {a total that is not positive} -body {
    set path [file join $scratch zerototal]
    write_file $path cells.spice $cells
    write_file $path noise_2g.txt [string map {"output_total = 1.0000000000e+03" "output_total = 0"} $noise]
    fails $path {*not positive*}
} -result {}

file delete -force $scratch
cleanupTests
