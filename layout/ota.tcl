# OTA layout on the kit's device generators, run by make in build/layout
#
# Two rows of single-finger devices: PMOS on top in one well on vdd, NMOS below on the
# substrate. Every finger is a device of its own, so the pairs can be interleaved: the
# input pair M1p/M1n and the loads M4p/M4n are ABBA ABBA with a dummy at each end, and
# the other pairs (M2, M3, M6, M7) are ABBA too. Four channels of metal3 tracks, one
# track a net, take the terminals: PMOS drains and sources above their row (A), PMOS
# gates (B) and NMOS gates (C) between the rows, NMOS drains and sources below (D).
# Metal2 trunks right of the rows join the tracks of one net. The two Miller capacitors
# sit above channel A and come down to it on metal4.

# An ota.mag left by an earlier run would be loaded and painted over.
file delete -force ota.mag
drc off
load ota
box 0 0 0 0
units microns

source [file join [file dirname [info script]] common.tcl]

# A row is a list of groups. Each group is {gap_before finger ...}, a finger being
# {name w l drain gate source}. Fingers stand l + 1.4 um apart, groups gap_before more.
proc place_row {row type y gate_side} {
    set x 0.0
    set names {}
    foreach group $row {
        set x [expr {$x + [lindex $group 0]}]
        foreach finger [lrange $group 1 end] {
            lassign $finger name w l drain gate source
            set half [expr {$l / 2.0 + 0.5}]
            set x [expr {$x + $half}]
            device $name $type $x $y $w $l $drain $gate $source $gate_side
            set x [expr {$x + $half + 0.4}]
            lappend names $name
        }
    }
    return [list $x $names]
}

# fingers of a pair in the order of a pattern such as ABBAABBA, numbered per device
proc pair {pattern a b w l drain_a drain_b gate_a gate_b source_a source_b} {
    set fingers {}
    set na 0
    set nb 0
    foreach letter [split $pattern ""] {
        if {$letter eq "A"} {
            incr na
            lappend fingers [list ${a}_$na $w $l $drain_a $gate_a $source_a]
        } else {
            incr nb
            lappend fingers [list ${b}_$nb $w $l $drain_b $gate_b $source_b]
        }
    }
    return $fingers
}

proc fingers {name count w l drain gate source} {
    set result {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend result [list ${name}_$i $w $l $drain $gate $source]
    }
    return $result
}


# NMOS row, gates up. Dummies have every terminal on vss, so LVS drops them.
set nmos_row [list \
    [list 0.0 {Mn_1 8 2 vl vl vss}] \
    [list 1.0 {MDn_1 4 2 vss vss vss} \
        {*}[pair ABBAABBAABBAABBA M4p M4n 4 2 d3p d3n vl vl vss vss] \
        {MDn_2 4 2 vss vss vss}] \
    [list 1.0 {*}[pair ABBAABBAABBAABBA M6p M6n 1.25 0.13 outp outn o1p o1n vss vss]] \
    [list 1.0 {Rzp_1 4 1 o1p vrz zp} {Msp_1 1.25 0.13 vpref o1p vss} \
        {Msn_1 1.25 0.13 vpref o1n vss} {Rzn_1 4 1 o1n vrz zn}] \
    [list 1.0 {*}[pair ABBAABBA M3p M3n 4 1 o1p o1n vcn vcn d3p d3n]] \
]
set nmos_y 10.0
lassign [place_row $nmos_row nmos $nmos_y up] nmos_right nmos_names
lassign [row_extent $nmos_names] nmos_low nmos_high

# PMOS row, gates down, one well on vdd. Dummies have every terminal on vdd.
set pmos_row [list \
    [list 0.0 {*}[fingers Mtail 4 4 1 tail vbp vdd]] \
    [list 1.0 {MDp_1 3 0.3 vdd vdd vdd} \
        {*}[pair ABBAABBA M1p M1n 3 0.3 d1p d1n inp inn tail tail] \
        {MDp_2 3 0.3 vdd vdd vdd}] \
    [list 1.0 {Md_1 5 0.5 vpref vpref vdd} {Md_2 5 0.5 vpref vpref vdd} {Mm_1 4 0.5 vl vpref vdd}] \
    [list 1.0 {*}[pair ABBAABBAABBAABBA M7p M7n 5 0.5 outp outn ctl ctl vdd vdd]] \
    [list 1.0 {*}[pair ABBAABBA M2p M2n 7 0.5 o1p o1n vcp vcp d1p d1n]] \
]
# room for both gate channels between the rows
set pmos_y [expr {$nmos_high + 17.0}]
lassign [place_row $pmos_row pmos $pmos_y down] pmos_right pmos_names
lassign [row_extent $pmos_names] pmos_low pmos_high
set row_right [expr {max($pmos_right, $nmos_right)}]

# well and its tap above the PMOS row
set tap_x2 [expr {$row_right + 0.2}]
rect nsd -0.3 [expr {$pmos_high + 0.45}] $tap_x2 [expr {$pmos_high + 0.95}]
rect nsc -0.2 [expr {$pmos_high + 0.55}] [expr {$tap_x2 - 0.1}] [expr {$pmos_high + 0.85}]
rect metal1 -0.25 [expr {$pmos_high + 0.5}] [expr {$tap_x2 - 0.05}] [expr {$pmos_high + 0.9}]
rect nwell -0.6 [expr {$pmos_low - 0.1}] [expr {$tap_x2 + 0.3}] [expr {$pmos_high + 1.25}]
set tap_via_x [expr {$tap_x2 - 0.3}]
via via1 metal1 metal2 $tap_via_x [expr {$pmos_high + 0.7}]
lappend routes [list vdd $tap_via_x [expr {$pmos_high + 0.7}] A]

# substrate tap below the NMOS row
rect psd -0.3 [expr {$nmos_low - 0.95}] $tap_x2 [expr {$nmos_low - 0.45}]
rect psc -0.2 [expr {$nmos_low - 0.85}] [expr {$tap_x2 - 0.1}] [expr {$nmos_low - 0.55}]
rect metal1 -0.25 [expr {$nmos_low - 0.9}] [expr {$tap_x2 - 0.05}] [expr {$nmos_low - 0.5}]
via via1 metal1 metal2 $tap_via_x [expr {$nmos_low - 0.7}]
lappend routes [list vss $tap_via_x [expr {$nmos_low - 0.7}] D]

# Channels, one metal3 track a net
set pitch 0.8
# The two sides of each differential net never share a neighbour track.
set tracks(A) {zp o1p vdd o1n d1p tail d1n outp vpref outn vl zn}
set tracks(B) {inp vdd inn vbp vcp vpref ctl}
set tracks(C) {o1p vss o1n vcn vrz vl}
set tracks(D) {zp o1p vss o1n d3p vl d3n outp vpref outn zn}
set channel_a_low [expr {$pmos_high + 1.8}]
set channel_b_high [expr {$pmos_low - 0.8}]
set channel_c_low [expr {$nmos_high + 0.8}]
set channel_d_high [expr {$nmos_low - 1.6}]
if {[track_y B [lindex $tracks(B) end]] < [track_y C [lindex $tracks(C) end]] + 1.0} {
    error "the gate channels overlap"
}

# Miller capacitors above channel A, mirrored about the middle of the M7 and M2 pairs,
# each with a bottom-plate tab on metal5 and a top-plate tab on TopMetal1, both dropped
# to metal4 and from there to their track in channel A
set cap_side 22.7
set cap_gap 2.0
set cap_y [expr {[track_y A [lindex $tracks(A) end]] + 3.4}]
lassign $placed(M7p_1) m7_x1
lassign $placed(M2n_4) m2_x1 m2_y1 m2_x2
set centre [expr {($m7_x1 + $m2_x2) / 2.0}]
capacitor XCcp $cap_side [expr {$centre - $cap_gap / 2.0 - $cap_side}] zp outp 0
capacitor XCcn $cap_side [expr {$centre + $cap_gap / 2.0}] zn outn 1

# Every terminal runs straight to its net's metal3 track, on metal2 from a device or on
# metal4 from a capacitor.
array set span {}
foreach route $routes {
    lassign $route net x y channel layer
    if {$layer eq ""} { set layer metal2 }
    set ty [track_y $channel $net]
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty)}]
    rect $layer [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    if {$layer eq "metal2"} {
        via via2 metal2 metal3 $x $ty
    } else {
        via via3 metal3 metal4 $x $ty
    }
    set key $channel,$net
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Trunks on metal2, right of the rows, join the tracks of a net in different channels.
# A quiet trunk stands between the two sides of each differential net.
set trunk_x [expr {$row_right + 1.5}]
set trunk_pitch 0.8
array set trunk {}
foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    lappend trunk($net) $channel
}
set trunk_order {zp o1p vdd o1n vl outp vss outn vpref zn}
foreach net [array names trunk] {
    if {[llength $trunk($net)] > 1 && [lsearch -exact $trunk_order $net] < 0} {
        error "net $net has no place among the trunks"
    }
}
foreach net $trunk_order {
    if {![info exists trunk($net)] || [llength $trunk($net)] < 2} { continue }
    set low 1e9
    set high -1e9
    foreach channel $trunk($net) {
        set ty [track_y $channel $net]
        set low [expr {min($low, $ty)}]
        set high [expr {max($high, $ty)}]
        lassign $span($channel,$net) x1 x2
        set span($channel,$net) [list $x1 $trunk_x]
        via via2 metal2 metal3 $trunk_x $ty
    }
    rect metal2 [expr {$trunk_x - 0.1}] $low [expr {$trunk_x + 0.1}] $high
    set trunk_x [expr {$trunk_x + $trunk_pitch}]
}

# Tracks, each from its first terminal to its last or to its trunk. They are as wide as
# the via pads, so two close pads leave no notch.
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x1 x2
    set ty [track_y $channel $net]
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}

# port labels on the metal3 tracks, at the left end, in the schematic's order
set ports {vdd vss inp inn outp outn vbp vcp vcn vrz ctl vpref}
set index 0
foreach port $ports {
    incr index
    set found 0
    foreach channel {A B C D} {
        if {[info exists span($channel,$port)]} {
            lassign $span($channel,$port) x1 x2
            set ty [track_y $channel $port]
            box values [snap5 [expr {$x1 - 0.1}]] [snap5 [expr {$ty - 0.1}]] [snap5 [expr {$x1 + 0.1}]] [snap5 [expr {$ty + 0.1}]]
            label $port FreeSans 0.1 0 0 0 c metal3
            port make $index
            set found 1
            break
        }
    }
    if {!$found} { error "port $port has no track" }
}

select top cell
port renumber
save ota
gds write ota.gds
quit -noprompt
