# CMFB layout on the kit's device generators, run by make in build/layout

# A cmfb.mag left by an earlier run would be loaded and painted over.
file delete -force cmfb.mag
drc off
load cmfb
box 0 0 0 0
units microns

source [file join [file dirname [info script]] common.tcl]


# NMOS row, gates up
# Ma1 to Ma4 as ABBA, so the outp/outn pair and the vcm pair share one centroid
set nmos_row {
    Mn2ap  0.5   0.13 rap  cm_p2   outp
    Ma1    1     2    da   outp    dt
    Ma3    1     2    ctl  vcm     dt
    Ma4    1     2    ctl  vcm     dt
    Ma2    1     2    da   outn    dt
    Mn2an  0.5   0.13 ran  cm_p2   outn
    Mas    1     0.13 dt   cm_init tc
    Mac    4     0.25 tc   ibias   ta
    Mab    1     8    ta   ibias   vss
}
set nmos_y 10.0
set x 0.0
foreach {name w l drain gate source} $nmos_row {
    set half [expr {$l / 2.0 + 0.5}]
    set x [expr {$x + $half}]
    device $name nmos $x $nmos_y $w $l $drain $gate $source up
    set x [expr {$x + $half + 0.4}]
}
set nmos_right $x

# PMOS row, one well
# refresh and init switches of each side outside, start-up amplifier loads in the middle
set pmos_row {
    Miap   1     0.13 rap cm_init_b vcm
    Mp1ap  1     0.13 rap cm_p1_b   vcm
    Mp2ap  1     0.13 rap cm_p2_b   outp
    Mibp   1     0.13 rbp cm_init_b vpref
    Mp1bp  1     0.13 rbp cm_p1_b   vpref
    Mp2bp  1     0.13 rbp cm_p2_b   ctl
    Ma5    1     1    da  da        vdd
    Ma7    0.5   0.13 da  cm_init   vdd
    Ma6    1     1    ctl da        vdd
    Mp2bn  1     0.13 rbn cm_p2_b   ctl
    Mp1bn  1     0.13 rbn cm_p1_b   vpref
    Mibn   1     0.13 rbn cm_init_b vpref
    Mp2an  1     0.13 ran cm_p2_b   outn
    Mp1an  1     0.13 ran cm_p1_b   vcm
    Mian   1     0.13 ran cm_init_b vcm
}
set nmos_names {}
foreach {name w l drain gate source} $nmos_row { lappend nmos_names $name }

# room for both gate channels between the rows
lassign [row_extent $nmos_names] nmos_low nmos_high
set pmos_y [expr {$nmos_high + 9.2}]
set x 0.0
foreach {name w l drain gate source} $pmos_row {
    set half [expr {$l / 2.0 + 0.5}]
    set x [expr {$x + $half}]
    device $name pmos $x $pmos_y $w $l $drain $gate $source down
    set x [expr {$x + $half + 0.4}]
}
set pmos_right $x
set row_right [expr {max($pmos_right, $nmos_right)}]

set pmos_names {}
foreach {name w l drain gate source} $pmos_row { lappend pmos_names $name }
lassign [row_extent $pmos_names] pmos_low pmos_high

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

# Four channels of metal3 tracks, one track a net: drain and source of the PMOS above
# their row (A), PMOS gates (B), NMOS gates (C), drain and source of the NMOS (D)
set pitch 0.6
set tracks(A) {vdd vcm vpref rap rbp outp ctl outn rbn ran da}
set tracks(B) {cm_init da cm_init_b cm_p1_b cm_p2_b cm_p1}
set tracks(C) {cm_p2 outp vcm outn cm_init ibias}
set tracks(D) {rap outp da ctl dt outn ran tc ta vss}
set channel_a_low [expr {$pmos_high + 1.8}]
set channel_b_high [expr {$pmos_low - 0.8}]
set channel_c_low [expr {$nmos_high + 0.8}]
set channel_d_high [expr {$nmos_low - 1.6}]

# Capacitor row above channel A, mirrored about the centre of the rows. Refresh
# capacitors sit outside the sense capacitors.
set cap_y [expr {[track_y A da] + 3.4}]
set centre [expr {$row_right / 2.0}]
set gap 1.2
set sense_side 9.4
set refresh_side 7.0

set caps_width [expr {2 * $refresh_side + 2 * $sense_side + 3 * $gap}]
set x0 [expr {$centre - $caps_width / 2.0}]
capacitor XCrp $refresh_side $x0 rbp rap 0
set x0 [expr {$x0 + $refresh_side + $gap}]
capacitor XCsp $sense_side $x0 ctl outp 0
set x0 [expr {$x0 + $sense_side + $gap}]
capacitor XCsn $sense_side $x0 ctl outn 1
set x0 [expr {$x0 + $sense_side + $gap}]
capacitor XCrn $refresh_side $x0 rbn ran 1

# Channels. Every terminal runs straight to its net's metal3 track, on metal2 from a
# device or on metal4 from a capacitor.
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

# Trunks on metal2, right of the rows, join the tracks of a net in different channels
set trunk_x [expr {$row_right + 1.5}]
array set trunk {}
foreach key [lsort [array names span]] {
    lassign [split $key ,] channel net
    lappend trunk($net) $channel
}
foreach net [lsort [array names trunk]] {
    if {[llength $trunk($net)] < 2} { continue }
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
    set trunk_x [expr {$trunk_x + $pitch}]
}

# Tracks, each from its first terminal to its last or to its trunk. They are as wide as
# the via pads, so two close pads leave no notch.
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x1 x2
    set ty [track_y $channel $net]
    rect metal3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
}

# cm_p1 has no device in the CMFB, so its port is a short piece of track
set ty [track_y B cm_p1]
rect metal3 -0.5 [expr {$ty - 0.1}] 1.5 [expr {$ty + 0.1}]
set span(B,cm_p1) {-0.35 1.35}

# port labels on the metal3 tracks, at the left end
set ports {vdd vss outp outn vcm ctl vpref ibias cm_p1 cm_p1_b cm_p2 cm_p2_b cm_init cm_init_b}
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
save cmfb
gds write cmfb.gds
quit -noprompt
