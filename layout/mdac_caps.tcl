# MDAC capacitor array: sets A and B, both sides, in one array with a dummy ring

set pitch_x 9.91
set pitch_y 11.31
set plate 9.31
set patch_inset 0.8
set strap_half 1.0
set top_edge [expr {5 * $pitch_y + $plate + 3.0}]

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc unit_x {column} { return [expr {$column * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }
proc centre_x {column} { return [expr {[unit_x $column] + $::plate / 2.0}] }
proc centre_y {row} { return [expr {[unit_y $row] + $::plate / 2.0}] }

# Unit capacitor from the kit's generator. Half Vmim coverage narrows the
# TopMetal1 patch to 3.86 um, so neighbouring summing columns sit 6 um apart
# instead of 2.2 um.
set params [dict merge [sg13g2::cap_cmim_defaults] {w 8.11 l 8.11 ccov 50 doports 0}]
set params [sg13g2::cap_cmim_check $params]
load mdac_caps_unit -silent
sg13g2::cap_cmim_draw $params

load mdac_caps -silent
select top cell
box values 0 0 0 0

# Column plan, left to right. The sets alternate so that no summing plate sits
# next to its own partner of the other side, which would load the differential
# feedback factor twice.
set groups {
    {1 a_p sa_p ca1_p ca2_p fa_p}
    {2 b_p sb_p cb1_p cb2_p outp}
    {3 a_n sa_n ca1_n ca2_n fa_n}
    {4 b_n sb_n cb1_n cb2_n outn}
}

# Rows from the bottom: Cf, Cs half 2, Cs half 1, Cf. Cs and Cf then share
# their centroid in every column.
foreach group $groups {
    lassign $group column tag sum cs1 cs2 cf
    foreach {row name} [list 1 XCf2$tag 2 XCs2$tag 3 XCs1$tag 4 XCf1$tag] {
        box position [unit_x $column]um [unit_y $row]um
        getcell mdac_caps_unit child ll
        identify $name
    }
}

# dummy ring
for {set column 0} {$column < 6} {incr column} {
    foreach row {0 5} {
        box position [unit_x $column]um [unit_y $row]um
        getcell mdac_caps_unit child ll
        identify XD_${column}_$row
    }
}
foreach column {0 5} {
    for {set row 1} {$row < 5} {incr row} {
        box position [unit_x $column]um [unit_y $row]um
        getcell mdac_caps_unit child ll
        identify XD_${column}_$row
    }
}

# Dummy plates are merged into one vss ring on Metal5, and their top plates
# into a second ring on TopMetal1.
set ring_right [expr {[unit_x 5] + $plate}]
set ring_top [expr {[unit_y 5] + $plate}]
rect m5 0 0 $ring_right $plate
rect m5 0 [unit_y 5] $ring_right $ring_top
rect m5 0 0 $plate $ring_top
rect m5 [unit_x 5] 0 $ring_right $ring_top

foreach row {0 5} {
    set y [centre_y $row]
    rect m6 [centre_x 0] [expr {$y - $strap_half}] [centre_x 5] [expr {$y + $strap_half}]
}
foreach column {0 5} {
    set x [centre_x $column]
    rect m6 [expr {$x - $strap_half}] [centre_y 0] [expr {$x + $strap_half}] [centre_y 5]
}

# dummy top plates to vss
rect m5 -3.0 0 0 $ring_top
for {set row 0} {$row < 6} {incr row} {
    set y [centre_y $row]
    rect m6 -2.4 [expr {$y - $strap_half}] [centre_x 0] [expr {$y + $strap_half}]
    rect via5 -2.0 [expr {$y - 0.31}] -1.38 [expr {$y + 0.31}]
}
pin vss m5 -3.0 [centre_y 2] -2.6 [centre_y 3]

# Summing plates stay on TopMetal1 down the middle of their own column and
# leave below the array on TopMetal2, above the dummy ring's top plates.
# TopVia2 goes in the gap under the Cf unit, off the MIM, because Magic will
# not stack it on the TopMetal1 of a Vmim array.
foreach group $groups {
    lassign $group column tag sum cs1 cs2 cf
    set x [centre_x $column]
    set bottom [expr {[unit_y 1] + $patch_inset}]
    rect m6 [expr {$x - $strap_half}] $bottom [expr {$x + $strap_half}] [expr {[unit_y 4] + $plate - $patch_inset}]
    rect via6 [expr {$x - 0.95}] [expr {$bottom - 1.9}] [expr {$x + 0.95}] $bottom
    rect m7 [expr {$x - 1.0}] -3.0 [expr {$x + 1.0}] [expr {$bottom + 0.05}]
    pin $sum m7 [expr {$x - 1.0}] -3.0 [expr {$x + 1.0}] -1.0
}

# Signal plates go down to Metal4 on a tab above each plate and leave at the
# top of the array under the dummy row. Via4 must stay 0.81 um off the MIM,
# which is further than the plate reaches.
foreach group $groups {
    lassign $group column tag sum cs1 cs2 cf
    set x [centre_x $column]
    foreach {net offset rows} [list $cs1 -3.5 {3} $cs2 -2.5 {2} $cf 3.0 {1 4}] {
        set riser [expr {$x + $offset}]
        set first [lindex $rows 0]
        rect m4 [expr {$riser - 0.15}] [expr {[unit_y $first] + $plate + 0.2}] [expr {$riser + 0.15}] $top_edge
        foreach row $rows {
            set edge [expr {[unit_y $row] + $plate}]
            rect m5 [expr {$riser - 0.15}] [expr {$edge - 0.1}] [expr {$riser + 0.15}] [expr {$edge + 0.5}]
            rect via4 [expr {$riser - 0.1}] [expr {$edge + 0.25}] [expr {$riser + 0.1}] [expr {$edge + 0.45}]
        }
        pin $net m4 [expr {$riser - 0.15}] [expr {$top_edge - 2.0}] [expr {$riser + 0.15}] $top_edge
    }
}

select top cell
gds write mdac_caps.gds
quit -noprompt
