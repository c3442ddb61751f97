# Column stage layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl
cellname rename (UNNAMED) column_amp
set line_net coln

# Place the OTA cell at the origin
set edge [place_ota column_amp]

# Switches: name, enable, contact columns of the pass NMOS and of the pass PMOS. SR1 comes
# first, so that the bank line never passes it. The column line takes the first column,
# with no via there, and leaves the row straight outward. The tie's PMOS puts out first,
# so that the out_p track stops short of its bank stub.
set gates {
    xsr1 sr1 {coln out}  {coln out_p}
    xtie tie {bank out}  {out_p bank}
    xg1a g1  {coln bank} {coln bank}
    xg1b g1  {coln bank} {coln bank}
    xg1c g1  {coln bank} {coln bank}
    xg1d g1  {coln bank} {coln bank}
}

# The extracted PMOS carries less gate overlap than the schematic's, so SR1 would open with
# less of the complement's feedthrough. Each pass PMOS runs its gate line alongside the
# column strap for this far (um), which brings the two halves back into balance.
set gate_trim 0.45

# Give each enable its own stretch of the en track
foreach net {g1 tie sr1} { set track_y($net) $track_y(en) }

# Give each switch its own stretch of the en_b track
foreach {name enable n_nets p_nets} $gates {
    set track_y(${name}_en_b) $track_y(en_b)
}

# Place the switches 4 um past the OTA's east side, which keeps SR1's gate stubs clear of
# the output stage
set row_end [switch_row $gates [expr {$edge + 4.0}]]

# Draw the column line around the rings and join both lines at the main array's column
# trunk, beyond the switches
set coln_x [expr {$row_end + 4.0}]
set coln_below [sensitive_line $edge $row_end $coln_x]

# Draw the main array: Cpix (pixN) and C1 fixed (F) in the column line's rows, C1 switched
# (S) in the bank's rows between them, and a ring of dummies (D)
set names {D vss/vss S bank/out F coln/out}
set layout_rows {
    {D D D D D D}
    {D S S S S D}
    {D F pix0 pix1 F D}
    {D S S S S D}
    {D F pix2 pix3 F D}
    {D S S S S D}
    {D D D D D D}
}
set array_y 9.0
lassign [stage_array $layout_rows $names "" $coln_x $coln_below $array_y] rows main

# Take the out trunk down to its track, and tie the mesh to the vss track beyond it
lassign [dict get $main out] x low high
vwire m3 $x $track_y(out) $low 0.3
add_pin out $x
set x [expr {$x + 1.5}]
via {3 4} $x $track_y(vss)
add_pin vss $x

# Bring the pixel lines out above the array
set top [expr {$array_y + [llength $rows] * $row_pitch + 4.0}]
foreach net {pix0 pix1 pix2 pix3} {
    lassign [dict get $main $net] x low high
    vwire m3 $x $low $top 0.3
    pin m3 [expr {$x - 0.15}] [expr {$top - 0.4}] [expr {$x + 0.15}] $top $net
}

# Continue the OTA's out, out_p, vdd and vss tracks from its east side
foreach net {out out_p vdd vss} {
    add_pin $net $edge
}
draw_tracks

# Label the ports: the enables at their tracks' west ends, the others over the OTA's ports
foreach net {out vref ib sr1 g1 tie vdd vss} {
    if {$net in {sr1 g1 tie}} {
        set x [lindex $span($net) 0]
        set y $track_y($net)
    } else {
        set x $edge
        set y $track_y([expr {$net eq "vref" ? "inp" : $net}])
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    }
    pin m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] $net
}

# Write the layout
select top cell
puts "column_amp: [box values]"
cd $out_dir
gds write column_amp.gds
quit -noprompt
