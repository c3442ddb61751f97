# Stage layout helpers

units microns

# Read the OTA cell's ring boxes and place the cell at the origin of the stage being drawn.
# A stage writes only its GDS, so the OTA's files stay as its own script wrote them, for a
# second stage built at the same time. Returns the x of the cell's east side.
proc place_ota {stage} {
    global out_dir ring_n ring_p
    addpath [file normalize $out_dir]
    load ota
    set ring_n [property ring_n]
    set ring_p [property ring_p]
    load $stage
    box values 0um 0um 0um 0um
    getcell ota child 0 0 parent 0 0
    return [lindex $ring_n 2]
}

# Geometry helpers
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {levels x y} {
    # Pad the middle metals of a stack to their minimum area
    foreach {lower upper layer} {1 2 m2 2 3 m2 2 3 m3 3 4 m4 4 5 m5} {
        if {$lower in $levels && $upper in $levels} {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
    foreach level $levels {
        set half [expr {$level == 5 ? 0.31 : 0.1}]
        box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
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
proc mos {name kind w l nf x y_edge {pass 0}} {
    if {$kind eq "n"} {
        set face {topc 1 botc 0}
    } else {
        set face {topc 0 botc 1}
    }
    # A pass device gets one contact in each column and no vias, which the wiring adds
    # where they keep clear of the other column
    set contacts [expr {$pass ? {diffcov 30 viasrc 0 viadrn 0} : {}}]
    box values [um $x] 0um [um $x] 0um
    magic::gencell sg13g2::sg13_hv_${kind}mos $name w $w l $l nf $nf m 1 guard 0 \
        {*}$face conn_gates 1 viagate 0 {*}$contacts doports 0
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
        gate [expr {$first + $pitch / 2.0}] right [expr {$x + $x2 - $x1}] height $height \
        pass $pass]
}

# Channel tracks on metal3, bottom to top, shared by the OTA cell and the switch rows
# beside it, so that each track continues across the cell's edge. The sensitive line
# (line_net, the OTA's inn) has no track. Out has a track at each row (out_p for the
# PMOS), so that no out stub runs along an enable stub or along bank, which joins the
# line at the highest gain. Vss lies between bank and out.
set tracks {bank vss out inp ib tail vbp vbpc vbnc zb rp rn f1 f2 x1 y1 y2 en en_b vdd out_p}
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

# The sensitive line runs on TopMetal1 this far outside the rings
set line_gap 2.5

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

# Run a contact column down or up to its net's channel track, stepping sideways first if asked
proc to_track {metal level net x y {step 0}} {
    global track_y
    if {$step > 0} {
        hwire $metal $y [expr {$x - 0.1}] [expr {$x + $step + 0.1}] 0.2
        set x [expr {$x + $step}]
    }
    vwire $metal $x $y $track_y($net)
    via $level $x $track_y($net)
    add_pin $net $x
}

# The sensitive line leaves each row straight outward, below the NMOS ring or above the
# PMOS ring, where it is drawn once the rows are placed
proc tap_line {x y side} {
    global line_taps
    lappend line_taps($side) [list $x $y]
}

# Bring the gate contact out toward the channel and across to the gate stub left of the
# device. The bar runs clear of the first contact column, not just above it.
proc lift_gate {dev lift} {
    set contact [dict get $dev bar]
    set bar [expr {$contact + $lift}]
    set x0 [lindex [dict get $dev stripes] 0]
    vwire m1 [dict get $dev gate] $contact $bar 0.16
    rect m1 [expr {$x0 - 0.65}] [expr {$bar - 0.08}] [expr {[dict get $dev gate] + 0.08}] [expr {$bar + 0.08}]
    return $bar
}

# A pass device whose columns both run to the channel steps its second stub outward,
# so that the two stubs do not run side by side
proc spread {dev nets x} {
    set last [expr {$x == [lindex [dict get $dev stripes] end]}]
    return [expr {[dict get $dev pass] && $last && $::line_net ni $nets ? 0.85 : 0.0}]
}

# Wire an NMOS up to the channel on metal2
proc wire_nmos {dev nets gate_net} {
    foreach x [dict get $dev stripes] net $nets {
        set mid [dict get $dev diff_mid]
        if {$net eq $::line_net} {
            rect m1 [expr {$x - 0.13}] [expr {$mid - 1.25}] [expr {$x + 0.13}] [expr {$mid + 0.08}]
            via 1 $x [expr {$mid - 1.1}]
            tap_line $x [expr {$mid - 1.1}] n
            continue
        }
        # A narrow device's contact pad is below the metal1 minimum area: widen it away
        # from the other contact, which keeps source to drain coupling low
        if {[dict get $dev w] < 0.5} {
            set side [expr {$x == [lindex [dict get $dev stripes] 0] ? -1 : 1}]
            rect m1 [expr {$x - 0.13 * $side}] [expr {$mid - 0.105}] [expr {$x + 0.5 * $side}] [expr {$mid + 0.105}]
        }
        if {[dict get $dev pass]} { via 1 $x $mid }
        to_track m2 2 $net $x $mid [spread $dev $nets $x]
    }
    set x0 [lindex [dict get $dev stripes] 0]
    set xg [expr {$x0 - 0.65}]
    set bar [lift_gate $dev 0.5]
    via 1 $xg $bar
    if {$gate_net eq $::line_net} {
        tap_line $xg $bar n
        return
    }
    to_track m2 2 $gate_net $xg $bar
}

# Wire a PMOS down to the channel on metal4. A pass PMOS on the sensitive line runs its
# gate stub gate_trim um along the line's strap.
proc wire_pmos {dev nets gate_net} {
    global track_y
    foreach x [dict get $dev stripes] net $nets {
        set mid [dict get $dev diff_mid]
        if {$net eq $::line_net} {
            rect m1 [expr {$x - 0.13}] [expr {$mid - 0.05}] [expr {$x + 0.13}] [expr {$mid + 1.35}]
            via {1 2 3} $x [expr {$mid + 1.2}]
            tap_line $x [expr {$mid + 1.2}] p
            continue
        }
        if {[dict get $dev pass]} {
            rect m1 [expr {$x - 0.13}] [expr {$mid - 0.18}] [expr {$x + 0.13}] [expr {$mid + 0.18}]
            via {1 2 3} $x $mid
        } else {
            via {2 3} $x $mid
        }
        to_track m4 3 $net $x $mid [spread $dev $nets $x]
    }
    set x0 [lindex [dict get $dev stripes] 0]
    set xg [expr {$x0 - 0.65}]
    set bar [lift_gate $dev -0.5]
    via {1 2 3} $xg $bar
    to_track m4 3 $gate_net $xg $bar
    if {[lindex $nets 0] eq $::line_net} {
        vwire m4 $xg $bar [expr {[dict get $dev diff_mid] + 1.2 + $::gate_trim}]
    }
}

# Ring a box with a p+ tie (side 1) or an n-well tie (side -1). The rings stay 1.5 um off
# the devices, so that no thick-oxide gap under 0.86 um gets bridged, and each ring's
# diffusion is widened by 0.2 um, because the kit's band is narrower than that minimum:
# outward for the p+ ring, inward for the n-well tie, which needs 0.62 um of well.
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

# Place the switches in 8 um slots from x, each with its enable's inverter, and return the
# x past the last slot. The NMOS switch sits right and the PMOS switch left, so that their
# long stubs to the far side of the channel lie apart.
proc switch_row {gates x} {
    global nmos_top pmos_bottom
    foreach {name enable n_nets p_nets} $gates {
        set dev [mos ${name}_m2 n 0.3 0.45 1 $x $nmos_top]
        wire_nmos $dev [list ${name}_en_b vss] $enable
        set dev [mos ${name}_m3 n 0.3 0.45 1 [expr {$x + 3.8}] $nmos_top 1]
        wire_nmos $dev $n_nets $enable
        set dev [mos ${name}_m4 p 0.6 0.4 1 $x $pmos_bottom 1]
        wire_pmos $dev $p_nets ${name}_en_b
        set dev [mos ${name}_m1 p 0.6 0.4 1 [expr {$x + 3.8}] $pmos_bottom]
        wire_pmos $dev [list ${name}_en_b vdd] $enable
        set x [expr {$x + 8.0}]
    }
    return $x
}

# Continue the OTA cell's rings east from its edge to the end of the switch rows, and draw
# the sensitive line on TopMetal1 below the NMOS ring, from the cell's inn port, and above
# the PMOS ring, out to line_x. Returns the y of the line below the rings, where the
# array's trunk joins it.
proc sensitive_line {edge row_end line_x} {
    global ring_n ring_p line_gap line_taps
    ring $edge [lindex $ring_n 1] $row_end [lindex $ring_n 3] hvsubconn_guard_draw hvpsd 1
    ring $edge [lindex $ring_p 1] $row_end [lindex $ring_p 3] hvnwell_draw hvnsd -1
    set below [expr {[lindex $ring_n 1] - $line_gap}]
    set above [expr {[lindex $ring_p 3] + $line_gap}]
    foreach tap $line_taps(n) {
        lassign $tap x y
        vwire m2 $x $y $below
        via {2 3 4 5} $x $below
    }
    foreach tap $line_taps(p) {
        lassign $tap x y
        vwire m4 $x $y $above
        via {4 5} $x $above
    }
    hwire m6 $below $edge [expr {$line_x + 0.82}] 1.64
    set first [tcl::mathfunc::min {*}[lmap tap $line_taps(p) {lindex $tap 0}]]
    hwire m6 $above [expr {$first - 0.82}] [expr {$line_x + 0.82}] 1.64
    return $below
}

# Draw a stage's main array at array_y, east of the sensitive line's join at line_x, from its
# rows of codes. A code in names gives a unit's top/bottom nets, and any other code is a unit
# from the line to the bottom plate prefix followed by the code. The line's trunk runs down
# to the line below the NMOS ring, over a vss shield where it crosses the channel tracks,
# and the bank trunk down to its track. Returns the array's rows of nets and its trunks.
proc stage_array {layout_rows names prefix line_x below array_y} {
    global line_net unit track_y
    set rows {}
    foreach row $layout_rows {
        lappend rows [lmap code $row {
            expr {[dict exists $names $code] ? [dict get $names $code] : "$line_net/$prefix$code"}
        }]
    }
    set trunks [cap_array $rows [expr {$line_x + 8.4 - $unit / 2.0}] $array_y \
        [list $line_net left bank right] $array_y]

    lassign [dict get $trunks $line_net] x low high
    vwire m6 $x [expr {$below - 0.82}] $high 1.64
    rect m5 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] [expr {$array_y + 1.0}]

    lassign [dict get $trunks bank] x low high
    vwire m6 $x [expr {$track_y(bank) - 0.82}] $low 1.64
    via {3 4 5} $x $track_y(bank)
    add_pin bank $x
    return [list $rows $trunks]
}

# Draw the channel tracks
proc draw_tracks {} {
    global span track_y
    foreach net [array names span] {
        lassign $span($net) low high
        hwire m3 $track_y($net) [expr {$low - 0.2}] [expr {$high + 0.2}]
    }
}

# Capacitor arrays. The units sit in holes of a metal5 mesh on vss, which shields the
# bottom plate wiring from the top plate wiring. Each unit's bottom plate drops through
# via4 onto a metal4 bus of its net under its row, and its top plate is strapped up on
# TopMetal1 to a bus of its net in the gap above, or down to the vss line of the gap below
# for a dummy. Each gap holds one bus and, between that bus and the next row, a vss line,
# so that every top plate and bus faces vss or its own net, and every unit of a net sees
# the same structure.
set unit 6.92
set column_pitch 10.0
set row_pitch 13.52
set bottom_order {vss out pix0 pix1 pix2 pix3}
set cap_count 0

# Widen a trunk to reach y
proc reach {trunks net x y} {
    if {[dict exists $trunks $net]} {
        lassign [dict get $trunks $net] x low high
        set y [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set y [list $y $y]
    }
    return [dict set trunks $net [list $x {*}$y]]
}

# Draw one array from its rows, bottom row first, each entry top_net/bottom_net, with the
# lower left plate's corner at x0 y0. A row's top bus leaves through an opening in the vss
# frame for a TopMetal1 trunk on the side given in sides. Bottom buses other than vss join
# metal3 trunks in the column gaps, one gap for each net of bottom_order after vss. The
# mesh reaches mesh_below under the first row. Returns the trunks as net {x low high}.
proc cap_array {rows x0 y0 sides mesh_below} {
    global unit column_pitch row_pitch bottom_order
    set columns [llength [lindex $rows 0]]
    set nrows [llength $rows]
    set half [expr {$unit / 2.0}]
    set cx0 [expr {$x0 + $half}]
    set cxn [expr {$cx0 + ($columns - 1) * $column_pitch}]
    set frame(left) [expr {$cx0 - 5.12}]
    set frame(right) [expr {$cxn + 5.12}]
    set trunk_x(left) [expr {$cx0 - 8.4}]
    set trunk_x(right) [expr {$cxn + 8.4}]
    set cy0 [expr {$y0 + $half}]
    set low [expr {$cy0 - 5.12}]
    set high [expr {$cy0 + ($nrows - 1) * $row_pitch + 8.4}]
    set trunks {}

    # Lay the mesh, then open a hole for every plate
    rect m5 [expr {$frame(left) - 1.5}] [expr {$y0 - $mesh_below}] \
        [expr {$frame(right) + 1.5}] [expr {$high + 3.0}]
    for {set r 0} {$r < $nrows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set cx [expr {$cx0 + $c * $column_pitch}]
            set cy [expr {$cy0 + $r * $row_pitch}]
            box values [um [expr {$cx - $half - 0.3}]] [um [expr {$cy - $half - 0.3}]] \
                [um [expr {$cx + $half + 0.3}]] [um [expr {$cy + $half + 0.3}]]
            erase m5
        }
    }

    # Draw the vss frame and the vss line below each row and above the top row
    foreach side {left right} {
        vwire m6 $frame($side) [expr {$low - 0.82}] [expr {$high + 0.82}] 1.64
    }
    for {set r 0} {$r <= $nrows} {incr r} {
        set y [expr {$cy0 + $r * $row_pitch - 5.12}]
        hwire m6 $y $frame(left) $frame(right) 1.64
        for {set c 0} {$c < $columns - 1} {incr c} {
            via 5 [expr {$cx0 + ($c + 0.5) * $column_pitch}] $y
        }
    }

    for {set r 0} {$r < $nrows} {incr r} {
        set cy [expr {$cy0 + $r * $row_pitch}]
        set row [lindex $rows $r]

        # Run the row's top bus through an opening in the frame to its trunk
        set top_net ""
        foreach cell $row {
            set net [lindex [split $cell /] 0]
            if {$net ne "vss"} { set top_net $net }
        }
        if {$top_net ne ""} {
            set side [dict get $sides $top_net]
            set bus [expr {$cy + 5.12}]
            box values [um [expr {$frame($side) - 0.82}]] [um [expr {$bus - 2.46}]] \
                [um [expr {$frame($side) + 0.82}]] [um [expr {$bus + 2.46}]]
            erase m6
            set far [expr {$side eq "left" ? $cxn + 2.66 : $cx0 - 2.66}]
            hwire m6 $bus $trunk_x($side) $far 1.64
            set trunks [reach $trunks $top_net $trunk_x($side) $bus]
        }

        # Lay the row's bottom buses under the plates
        set nets {}
        foreach net $bottom_order {
            if {[lsearch -glob $row */$net] >= 0} { lappend nets $net }
        }
        set k 0
        foreach net $nets {
            set bus_y($net) [expr {$cy + ($k - ([llength $nets] - 1) / 2.0) * 1.6}]
            hwire m4 $bus_y($net) [expr {$cx0 - $half - 1.5}] [expr {$cxn + $half + 1.5}] 0.4
            if {$net eq "vss"} {
                via 4 [expr {$cx0 - $half - 1.2}] $bus_y($net)
                via 4 [expr {$cxn + $half + 1.2}] $bus_y($net)
            } else {
                set x [expr {$cx0 + ([lsearch $bottom_order $net] - 0.5) * $column_pitch}]
                via 3 $x $bus_y($net)
                set trunks [reach $trunks $net $x $bus_y($net)]
            }
            incr k
        }

        # Place the units and strap their plates
        set c 0
        foreach cell $row {
            lassign [split $cell /] top_net bottom_net
            set cx [expr {$cx0 + $c * $column_pitch}]
            box values [um [expr {$cx - $half}]] [um [expr {$cy - $half}]] [um [expr {$cx - $half}]] [um [expr {$cy - $half}]]
            magic::gencell sg13g2::cap_cmim cap_${r}_${c}_[incr ::cap_count] w 5.72 l 5.72 doports 0
            via 4 [expr {$cx - 3.16}] $bus_y($bottom_net)
            if {$top_net eq "vss"} {
                vwire m6 $cx [expr {$cy - 4.3}] [expr {$cy - 2.16}] 1.64
            } else {
                vwire m6 $cx [expr {$cy + 2.16}] [expr {$cy + 4.4}] 1.64
            }
            incr c
        }
    }

    # Draw the trunks, on TopMetal1 for top buses and on metal3 for bottom buses
    dict for {net trunk} $trunks {
        lassign $trunk x low high
        if {[dict exists $sides $net]} {
            vwire m6 $x [expr {$low - 0.82}] [expr {$high + 0.82}] 1.64
        } else {
            vwire m3 $x $low $high 0.3
        }
    }
    return $trunks
}
