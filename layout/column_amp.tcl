# Column stage layout

set out_dir build/layout
file mkdir $out_dir
cellname rename (UNNAMED) column_amp
units microns

# Geometry helpers
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {levels x y} {
    # Pad the middle metals of a stack to their minimum area
    foreach {lower upper layer} {1 2 m2 2 3 m2 2 3 m3} {
        if {$lower in $levels && $upper in $levels} {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach level $levels {
        if {$level == 5} {
            box values [um [expr {$x - 0.31}]] [um [expr {$y - 0.31}]] [um [expr {$x + 0.31}]] [um [expr {$y + 0.31}]]
        } else {
            box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
        }
        # The kit's via procedures read the box in internal units
        units internal
        sg13g2::via${level}_draw
        units microns
    }
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc pin {layer x1 y1 x2 y2 name} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Place a hv MOS at x with its gate contacts toward the channel. Contact columns are
# computed, not read back: the generator puts the first 0.15 um inside the diffusion
# (0.77 um inside a PMOS's own well) and repeats them every l + 0.38 um.
proc mos {name kind w l nf x y_edge} {
    if {$kind eq "n"} {
        set face {topc 1 botc 0}
    } else {
        set face {topc 0 botc 1}
    }
    box values [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $nf m 1 guard 0 \
        {*}$face conn_gates 1 viagate 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set height [expr {$y2 - $y1}]
    set shift [expr {$kind eq "n" ? $y_edge - $y2 : $y_edge - $y1}]
    if {$shift > 0} { move n [um $shift] } elseif {$shift < 0} { move s [um [expr {-$shift}]] }
    if {$kind eq "n"} {
        set top $y_edge
        set diff_top [expr {$top - 0.37}]
        set diff_mid [expr {$diff_top - $w / 2.0}]
        set bar [expr {$top - 0.15}]
        set first [expr {$x + 0.15}]
    } else {
        set diff_mid [expr {$y_edge + 0.62 + $w / 2.0}]
        set bar [expr {$y_edge + 0.40}]
        set first [expr {$x + 0.77}]
    }
    select clear
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$first + $i * $pitch}]
    }
    return [dict create stripes $stripes diff_mid $diff_mid bar $bar w $w \
        gate [expr {$first + $pitch / 2.0}] right [expr {$x + $x2 - $x1}] height $height]
}

# OTA devices: name, kind, w per finger, l, fingers, nets of the contact columns, gate net.
# XM1 and XM2 (ng=4) are each drawn as two 2-finger halves in ABBA order.
set nmos_ota {
    xmb1   n 5    2   1 {ib vss}               ib
    xmb2   n 5    2   1 {vbp vss}              ib
    xmb3   n 2.5  2   1 {vbpc vss}             ib
    xmt    n 5    2   2 {vss tail vss}         ib
    xmnra  n 1.4  2   1 {rn vss}               vbnc
    xmnrb  n 7.2  2   2 {rn vbnc rn}           vbnc
    xm1a   n 6    1   2 {tail f1 tail}         vref
    xm2a   n 6    1   2 {tail f2 tail}         coln
    xm2b   n 6    1   2 {tail f2 tail}         coln
    xm1b   n 6    1   2 {tail f1 tail}         vref
    xmn1   n 8    1   2 {vss y1 vss}           x1
    xmn2   n 8    1   2 {vss y2 vss}           x1
    xmn3   n 8    2   4 {y1 x1 y1 x1 y1}       vbnc
    xmn4   n 8    2   4 {y2 out y2 out y2}     vbnc
}
set pmos_ota {
    xmpn   p 8    1   1 {vbnc vdd}             vbp
    xmpb   p 8    1   2 {vdd zb vdd}           vbp
    xmpbc  p 8    0.5 1 {vbp zb}               vbpc
    xmpra  p 2.6  1.5 1 {rp vdd}               vbpc
    xmprb  p 6    0.5 2 {rp vbpc rp}           vbpc
    xmp1   p 8    1   4 {vdd f1 vdd f1 vdd}    vbp
    xmp2   p 8    1   4 {vdd f2 vdd f2 vdd}    vbp
    xmc1   p 6    0.5 4 {f1 x1 f1 x1 f1}       vbpc
    xmc2   p 6    0.5 4 {f2 out f2 out f2}     vbpc
}

# Switches: name, side a, side b, enable
set gates {
    xg1a coln bank g1
    xg1b coln bank g1
    xg1c coln bank g1
    xg1d coln bank g1
    xtie bank out  tie
    xsr1 coln out  sr1
}

# Channel tracks on metal3, bottom to top. The six switch inverters share the en_b track.
# The column line runs between empty tracks, and out and bank lie next to the PMOS row,
# so that the switch stubs of coln and of out or bank run side by side only briefly.
set tracks {vss - coln - - vref ib tail vbp vbpc vbnc zb rp rn f1 f2 x1 y1 y2 g1 tie sr1 en_b - out bank vdd}
set track_pitch 0.7
set track_base 3.0
set index 0
foreach net $tracks {
    set track_y($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
set channel_top [expr {$track_base + ($index - 1) * $track_pitch}]
set nmos_top 0.0
set pmos_bottom [expr {$channel_top + 3.5}]
set device_gap 1.5

# Record the x of each stub, so that each track spans only its own stubs
proc add_pin {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) low high
        set span($net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Wire an NMOS up to the channel on metal2
proc wire_nmos {dev nets gate_net} {
    global track_y
    foreach x [dict get $dev stripes] net $nets {
        # A narrow device's contact pad is below the metal1 minimum area: lengthen it downward
        if {[dict get $dev w] < 0.5} {
            set mid [dict get $dev diff_mid]
            rect m1 [expr {$x - 0.15}] [expr {$mid - 0.35}] [expr {$x + 0.15}] [expr {$mid + 0.1}]
        }
        vwire m2 $x [dict get $dev diff_mid] $track_y($net)
        via 2 $x $track_y($net)
        add_pin $net $x
    }
    set x0 [lindex [dict get $dev stripes] 0]
    set xg [expr {$x0 - 0.65}]
    set bar [dict get $dev bar]
    rect m1 $xg [expr {$bar - 0.08}] [dict get $dev gate] [expr {$bar + 0.08}]
    via 1 $xg $bar
    vwire m2 $xg $bar $track_y($gate_net)
    via 2 $xg $track_y($gate_net)
    add_pin $gate_net $xg
}

# Wire a PMOS down to the channel on metal4
proc wire_pmos {dev nets gate_net} {
    global track_y
    foreach x [dict get $dev stripes] net $nets {
        via {2 3} $x [dict get $dev diff_mid]
        vwire m4 $x [dict get $dev diff_mid] $track_y($net)
        via 3 $x $track_y($net)
        add_pin $net $x
    }
    set x0 [lindex [dict get $dev stripes] 0]
    set xg [expr {$x0 - 0.65}]
    set bar [dict get $dev bar]
    rect m1 $xg [expr {$bar - 0.08}] [dict get $dev gate] [expr {$bar + 0.08}]
    via {1 2 3} $xg $bar
    vwire m4 $xg $bar $track_y($gate_net)
    via 3 $xg $track_y($gate_net)
    add_pin $gate_net $xg
}

# Place the OTA rows
set x 2.0
set nmos_low 0.0
foreach {name kind w l nf nets gate} $nmos_ota {
    set dev [mos $name $kind $w $l $nf $x $nmos_top]
    wire_nmos $dev $nets $gate
    set nmos_low [expr {min($nmos_low, $nmos_top - [dict get $dev height])}]
    set x [expr {[dict get $dev right] + $device_gap}]
}
set nmos_end $x
set x 2.0
set pmos_high $pmos_bottom
foreach {name kind w l nf nets gate} $pmos_ota {
    set dev [mos $name $kind $w $l $nf $x $pmos_bottom]
    wire_pmos $dev $nets $gate
    set pmos_high [expr {max($pmos_high, $pmos_bottom + [dict get $dev height])}]
    set x [expr {[dict get $dev right] + $device_gap}]
}
set x [expr {max($nmos_end, $x) + 1.0}]

# Place the switches in 8 um slots. The NMOS switch sits right and the PMOS switch left,
# so that their long stubs to the far side of the channel lie 2.4 um apart.
foreach {name a b enable} $gates {
    set track_y(${name}_en_b) $track_y(en_b)
    set dev [mos ${name}_m2 n 0.3 0.45 1 $x $nmos_top]
    wire_nmos $dev [list ${name}_en_b vss] $enable
    set dev [mos ${name}_m3 n 0.3 0.45 1 [expr {$x + 3.8}] $nmos_top]
    wire_nmos $dev [list $b $a] $enable
    set dev [mos ${name}_m4 p 0.6 0.4 1 $x $pmos_bottom]
    wire_pmos $dev [list $b $a] ${name}_en_b
    set dev [mos ${name}_m1 p 0.6 0.4 1 [expr {$x + 3.8}] $pmos_bottom]
    wire_pmos $dev [list ${name}_en_b vdd] $enable
    set x [expr {$x + 8.0}]
}
set row_end $x

# Ring the NMOS with a p+ tie to vss and the PMOS with an n-well tie to vdd. The rings
# stay 1.5 um off the devices, so that no thick-oxide gap under 0.86 um gets bridged, and
# each ring's diffusion is widened by 0.2 um, because the kit's band is narrower than that
# minimum: outward for the p+ ring, inward for the n-well tie, which needs 0.62 um of well.
set ring_left 0.0
proc ring {x1 y1 x2 y2 procedure diffusion side} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sg13g2::$procedure
    set a [expr {$side * 0.15}]
    set b [expr {$side * 0.35}]
    set reach [expr {$side > 0 ? $b : $a}]
    rect $diffusion [expr {$x1 - $reach}] [expr {$y1 - $b}] [expr {$x2 + $reach}] [expr {$y1 - $a}]
    rect $diffusion [expr {$x1 - $reach}] [expr {$y2 + $a}] [expr {$x2 + $reach}] [expr {$y2 + $b}]
    rect $diffusion [expr {$x1 - $b}] [expr {$y1 - $reach}] [expr {$x1 - $a}] [expr {$y2 + $reach}]
    rect $diffusion [expr {$x2 + $a}] [expr {$y1 - $reach}] [expr {$x2 + $b}] [expr {$y2 + $reach}]
}
ring $ring_left [expr {$nmos_low - 1.5}] $row_end [expr {$nmos_top + 1.5}] hvsubconn_guard_draw hvpsd 1
set tie_x [expr {$ring_left + 0.8}]
via 1 $tie_x [expr {$nmos_top + 1.5}]
vwire m2 $tie_x [expr {$nmos_top + 1.5}] $track_y(vss)
via 2 $tie_x $track_y(vss)
add_pin vss $tie_x
set pmos_ring [expr {$pmos_bottom - 1.5}]
ring $ring_left $pmos_ring $row_end [expr {$pmos_high + 1.5}] hvnwell_draw hvnsd -1
via {1 2 3} $tie_x $pmos_ring
vwire m4 $tie_x $pmos_ring $track_y(vdd)
via 3 $tie_x $track_y(vdd)
add_pin vdd $tie_x

# Capacitor arrays. Every unit's top plate is strapped up and its bottom plate down to
# metal4 buses between the rows, and the buses end on vertical metal2 trunks beside the
# array. Units sit 10 um apart: at 8 um neighbouring top plates couple 0.29 fF, at 10 um 0.17 fF.
set unit 6.92
set cap_count 0
set unit_pitch 10.0
set array_x [expr {$row_end + 16.0}]

# Set the trunks of the main array; the column line's is the farthest out, 3 um off the others
foreach {net offset} {pix0 1.5 pix1 2.5 pix2 3.5 pix3 4.5 out 5.5 bank 6.5 vss 7.5 coln 10.5} {
    dict set main_trunks $net [expr {$array_x - $offset}]
}

proc bus_slots {nets order} {
    set slots {}
    foreach net $order {
        if {$net in $nets} { lappend slots $net }
    }
    return $slots
}

# Draw one array from its rows, bottom row first, each entry top_net/bottom_net. A gap holds
# the top-plate buses of the row below, at fixed slots of top_order ("-" leaves a slot empty),
# and above them the bottom-plate buses of the row above, packed in the order of bottom_order.
proc cap_array {rows x0 y0 top_order bottom_order bottom_slots trunks} {
    global unit unit_pitch trunk_span
    set top_slots [llength $top_order]
    set gap [expr {2.6 + 0.8 * ($top_slots + $bottom_slots)}]
    set row_pitch [expr {$unit + $gap}]
    set columns [llength [lindex $rows 0]]
    set bus_start [expr {$x0 - $unit / 2.0 - 0.5}]
    set bus_end [expr {$x0 + ($columns - 1) * $unit_pitch + $unit / 2.0 + 0.5}]
    set nrows [llength $rows]
    for {set r 0} {$r <= $nrows} {incr r} {
        set gap_bottom [expr {$y0 + $r * $row_pitch}]

        # Run the buses of this gap to their trunks
        set buses {}
        if {$r > 0} {
            foreach cell [lindex $rows [expr {$r - 1}]] {
                set net [lindex [split $cell /] 0]
                dict set buses top/$net [expr {$gap_bottom + 2.2 + 0.8 * [lsearch $top_order $net]}]
            }
        }
        if {$r < $nrows} {
            set nets [lmap cell [lindex $rows $r] {lindex [split $cell /] 1}]
            set k 0
            foreach net [bus_slots $nets $bottom_order] {
                dict set buses bottom/$net [expr {$gap_bottom + 2.8 + 0.8 * ($top_slots + $k)}]
                incr k
            }
        }
        dict for {key y} $buses {
            set net [lindex [split $key /] 1]
            set x [dict get $trunks $net]
            hwire m4 $y [expr {min($x, $bus_start)}] [expr {max($x, $bus_end)}] 0.4
            via {3 2} $x $y
            lappend trunk_span($net,$x) $y
        }
        if {$r == $nrows} { continue }

        # Place the units of row r, bottom plate strapped down, top plate up to the next gap
        set row_bottom [expr {$gap_bottom + $gap}]
        set next_gap [expr {$row_bottom + $unit}]
        set c 0
        foreach cell [lindex $rows $r] {
            lassign [split $cell /] top_net bottom_net
            set cx [expr {$x0 + $c * $unit_pitch}]
            box values [um [expr {$cx - $unit / 2.0}]] [um $row_bottom] [um [expr {$cx - $unit / 2.0}]] [um $row_bottom]
            magic::gencell sg13g2::cap_cmim cap_${r}_${c}_[incr ::cap_count] w 5.72 l 5.72 doports 0
            set y [dict get $buses bottom/$bottom_net]
            rect m5 [expr {$cx - 0.5}] [expr {$y - 0.2}] [expr {$cx + 0.5}] $row_bottom
            via 4 $cx $y
            set y [expr {$next_gap + 2.2 + 0.8 * [lsearch $top_order $top_net]}]
            rect m6 [expr {$cx - 0.82}] [expr {$next_gap - 0.8}] [expr {$cx + 0.82}] [expr {$next_gap + 1.64}]
            rect m5 [expr {$cx - 0.5}] [expr {$next_gap + 0.6}] [expr {$cx + 0.5}] [expr {$y + 0.2}]
            via 5 $cx [expr {$next_gap + 1.01}]
            via 4 $cx $y
            incr c
        }
    }
}

# Draw the main array: Cpix (pixN) and C1 fixed (F) symmetric about the centre, C1 switched
# (S) around them, and a ring of dummies (D)
set names {D vss/vss S bank/out F coln/out}
set layout_rows {
    {D D D D D D D}
    {D S S F S S D}
    {D S pix2 F pix3 S D}
    {D S pix0 F pix1 S D}
    {D S S F S S D}
    {D D D D D D D}
}
set rows {}
foreach row $layout_rows {
    set cells {}
    foreach code $row {
        if {[dict exists $names $code]} {
            lappend cells [dict get $names $code]
        } else {
            lappend cells coln/$code
        }
    }
    lappend rows $cells
}
set main_bottom [expr {$pmos_bottom - 1.0}]
cap_array $rows $array_x $main_bottom {coln - vss bank} {vss out pix0 pix1 pix2 pix3} 4 $main_trunks

# Draw the compensation array above the PMOS row, with its own trunks right of both rows
set comp_trunks [dict create out [expr {$row_end + 1.5}] vss [expr {$row_end + 2.5}]]
set comp_x [expr {$row_end - 1.0 - $unit / 2.0 - 3 * $unit_pitch}]
cap_array [lrepeat 4 [lrepeat 4 out/vss]] $comp_x [expr {$pmos_high + 4.0}] {out} {vss} 1 $comp_trunks

# Join the trunks to the channel tracks
foreach key [array names trunk_span] {
    lassign [split $key ,] net x
    if {[info exists track_y($net)]} {
        via 2 $x $track_y($net)
        lappend trunk_span($key) $track_y($net)
        set span($net) [list [lindex $span($net) 0] [expr {max($x, [lindex $span($net) 1])}]]
    }
    set ys [lsort -real $trunk_span($key)]
    vwire m2 $x [expr {[lindex $ys 0] - 0.2}] [expr {[lindex $ys end] + 1.0}] 0.3
}

# Draw the channel tracks
foreach net [array names span] {
    lassign $span($net) low high
    hwire m3 $track_y($net) [expr {$low - 0.2}] [expr {$high + 0.2}]
}

# Label the ports
foreach net {out vref ib sr1 g1 tie vdd vss} {
    set low [lindex $span($net) 0]
    set y $track_y($net)
    pin m3 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$low + 0.2}] [expr {$y + 0.15}] $net
}
foreach net {pix0 pix1 pix2 pix3} {
    set x [dict get $main_trunks $net]
    set y [lindex [lsort -real $trunk_span($net,$x)] end]
    pin m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}] $net
}

# Write the layout
select top cell
puts "column_amp: [box values]"
cd $out_dir
writeall force
gds write column_amp.gds
quit -noprompt
