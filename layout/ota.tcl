# OTA cell

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl
cellname rename (UNNAMED) ota
set line_net inn

# OTA devices: name, kind, w per finger, l, fingers, nets of the contact columns, gate net.
# XM1 and XM2 (ng=4) are each drawn as two 2-finger halves in ABBA order.
set nmos_ota {
    xmb1   n 5    2   1 {ib vss}               ib
    xmb2   n 5    2   1 {vbp vss}              ib
    xmb3   n 2.5  2   1 {vbpc vss}             ib
    xmt    n 5    2   2 {vss tail vss}         ib
    xmnra  n 1.4  2   1 {rn vss}               vbnc
    xmnrb  n 7.2  2   2 {rn vbnc rn}           vbnc
    xm1a   n 6    1   2 {tail f1 tail}         inp
    xm2a   n 6    1   2 {tail f2 tail}         inn
    xm2b   n 6    1   2 {tail f2 tail}         inn
    xm1b   n 6    1   2 {tail f1 tail}         inp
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
    xmc2   p 6    0.5 4 {f2 out_p f2 out_p f2} vbpc
}

# Place the rows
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

# The ports face east at the rings' east side, where a stage's switch rows continue the
# channel tracks and can share that side of both rings
set edge [expr {max($nmos_end, $x)}]

# Ring the NMOS with a p+ tie to vss and the PMOS with an n-well tie to vdd
set ring_left 0.0
set ring_n [list $ring_left [expr {$nmos_low - 1.5}] $edge [expr {$nmos_top + 1.5}]]
set ring_p [list $ring_left [expr {$pmos_bottom - 1.5}] $edge [expr {$pmos_high + 1.5}]]
ring {*}$ring_n hvsubconn_guard_draw hvpsd 1
set tie_x [expr {$ring_left + 0.8}]
via 1 $tie_x [expr {$nmos_top + 1.5}]
vwire m2 $tie_x [expr {$nmos_top + 1.5}] $track_y(vss)
via 2 $tie_x $track_y(vss)
add_pin vss $tie_x
set pmos_ring [lindex $ring_p 1]
ring {*}$ring_p hvnwell_draw hvnsd -1
via {1 2 3} $tie_x $pmos_ring
vwire m4 $tie_x $pmos_ring $track_y(vdd)
via 3 $tie_x $track_y(vdd)
add_pin vdd $tie_x

# Draw inn on TopMetal1 below the NMOS ring, from the input pair's gates to the east side
set line_y [expr {[lindex $ring_n 1] - $line_gap}]
foreach tap $line_taps(n) {
    lassign $tap x y
    vwire m2 $x $y $line_y
    via {2 3 4 5} $x $line_y
}
set first [tcl::mathfunc::min {*}[lmap tap $line_taps(n) {lindex $tap 0}]]
hwire m6 $line_y [expr {$first - 0.82}] $edge 1.64

# Draw the compensation array above the PMOS row. Its out trunk comes down left of the
# rings and joins both out tracks.
set comp_y [expr {$pmos_high + 8.0}]
set comp [cap_array [lrepeat 4 [lrepeat 4 out/vss]] 2.94 $comp_y {out left} 3.0]
lassign [dict get $comp out] x low high
set y [expr {$comp_y - 4.0}]
vwire m6 $x [expr {$y - 0.82}] $low 1.64
via {2 3 4 5} $x $y
vwire m2 $x $y $track_y(out)
via 2 $x $track_y(out)
via 2 $x $track_y(out_p)
add_pin out $x
add_pin out_p $x

# Tie the compensation mesh to the vss track, left of the out trunk
set x [expr {$x - 2.5}]
set y [expr {$comp_y - 2.0}]
hwire m5 $y [expr {$x - 0.3}] [expr {$x + 6.0}] 0.8
via {2 3 4} $x $y
vwire m2 $x $y $track_y(vss)
via 2 $x $track_y(vss)
add_pin vss $x

# Run the port tracks and out_p to the east side
foreach net {inp ib out out_p vdd vss} {
    add_pin $net $edge
}
draw_tracks

# Label the ports at the east side, in the schematic's order
foreach net {inp inn out ib vdd vss} {
    if {$net eq "inn"} {
        pin m6 [expr {$edge - 0.4}] [expr {$line_y - 0.82}] $edge [expr {$line_y + 0.82}] inn
        continue
    }
    set y $track_y($net)
    pin m3 [expr {$edge - 0.2}] [expr {$y - 0.15}] [expr {$edge + 0.2}] [expr {$y + 0.15}] $net
}

# Keep the ring boxes for the stage that places the cell
property ring_n [lmap value $ring_n {format %.3f $value}]
property ring_p [lmap value $ring_p {format %.3f $value}]

# Write the layout
select top cell
puts "ota: [box values]"
cd $out_dir
writeall force
gds write ota.gds
quit -noprompt
