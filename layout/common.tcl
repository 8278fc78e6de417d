# Drawing procedures shared by the OTA and CMFB layout scripts

# grid of 5 nm
proc snap5 {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap5 $x1] [snap5 $y1] [snap5 $x2] [snap5 $y2]
    paint $layer
}

# square via with its landing pads on both metals
proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# label positions of a generated cell, read back from its own .mag file
array set terminals {}
proc read_terminals {def} {
    global terminals
    if {[info exists terminals($def)]} { return $terminals($def) }
    writeall force $def
    set handle [open $def.mag]
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text match numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set result {}
    foreach {match x y name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\w+)} $text] {
        dict set result $name [list [expr {$x * $unit}] [expr {$y * $unit}]]
    }
    set terminals($def) $result
    return $result
}

# One device with its cell origin at (x, y). Drain and source go to the channel on the
# side away from the gate contact, the gate to the channel on its own side.
set routes {}
array set placed {}
proc device {name type x y w l drain gate source gate_side} {
    global routes placed
    if {$gate_side eq "down"} {
        set contacts {topc 0 botc 1}
        set step -0.5
    } else {
        set contacts {topc 1 botc 0}
        set step 0.5
    }
    set sd_channel [expr {$type eq "pmos" ? "A" : "D"}]
    set gate_channel [expr {$type eq "pmos" ? "B" : "C"}]
    set def [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 viagate 0 {*}$contacts]
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
    set pins [read_terminals $def]
    foreach {pin net} [list D $drain S $source] {
        lassign [dict get $pins $pin] px py
        lappend routes [list $net [expr {$x + $px}] [expr {$y + $py}] $sd_channel]
    }
    # The gate leaves on metal1 and takes its via half a micron away from the device.
    lassign [dict get $pins G] px py
    set gx [expr {$x + $px}]
    set gy [expr {$y + $py}]
    set via_y [expr {$gy + $step}]
    rect metal1 [expr {$gx - 0.1}] [expr {min($gy, $via_y)}] [expr {$gx + 0.1}] [expr {max($gy, $via_y)}]
    via via1 metal1 metal2 $gx $via_y
    lappend routes [list $gate $gx $via_y $gate_channel]
    select cell $name
    set placed($name) [box values]
}

# row extents
proc row_extent {names} {
    global placed
    set low 1e9
    set high -1e9
    foreach name $names {
        lassign $placed($name) x1 y1 x2 y2
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    return [list $low $high]
}

# y of a net's metal3 track in a channel
proc track_y {channel net} {
    global tracks pitch channel_a_low channel_b_high channel_c_low channel_d_high
    set index [lsearch -exact $tracks($channel) $net]
    if {$index < 0} { error "net $net has no track in channel $channel" }
    switch $channel {
        A { return [expr {$channel_a_low + $index * $pitch}] }
        B { return [expr {$channel_b_high - $index * $pitch}] }
        C { return [expr {$channel_c_low + $index * $pitch}] }
        D { return [expr {$channel_d_high - $index * $pitch}] }
    }
}

# one capacitor with a bottom-plate tab on metal5 and a top-plate tab on TopMetal1,
# both dropped to metal4 and from there to their track in channel A
proc capacitor {name side x0 top_net bottom_net mirror} {
    global cap_y routes
    set def [magic::gencell_makecell sg13g2::cap_cmim w [expr {$side - 1.2}] l [expr {$side - 1.2}]]
    box values 0 0 0 0
    getcell $def child 0 0 parent [expr {$x0 + $side / 2.0}] [expr {$cap_y + $side / 2.0}]
    identify $name
    set x1 [expr {$x0 + $side}]
    if {$mirror} {
        set bottom_x [expr {$x1 - 1.0}]
        set top_x [expr {$x0 + 2.0}]
    } else {
        set bottom_x [expr {$x0 + 1.0}]
        set top_x [expr {$x1 - 2.0}]
    }

    # bottom plate
    rect metal5 [expr {$bottom_x - 0.3}] [expr {$cap_y - 1.0}] [expr {$bottom_x + 0.3}] [expr {$cap_y + 0.1}]
    via via4 metal4 metal5 $bottom_x [expr {$cap_y - 0.75}]
    lappend routes [list $bottom_net $bottom_x [expr {$cap_y - 0.75}] A metal4]

    # top plate
    rect metal6 [expr {$top_x - 0.82}] [expr {$cap_y - 2.8}] [expr {$top_x + 0.82}] [expr {$cap_y + 1.2}]
    set island_y [expr {$cap_y - 1.95}]
    rect metal5 [expr {$top_x - 0.41}] [expr {$island_y - 0.41}] [expr {$top_x + 0.41}] [expr {$island_y + 0.41}]
    rect via5 [expr {$top_x - 0.31}] [expr {$island_y - 0.31}] [expr {$top_x + 0.31}] [expr {$island_y + 0.31}]
    via via4 metal4 metal5 $top_x $island_y
    lappend routes [list $top_net $top_x $island_y A metal4]
}
