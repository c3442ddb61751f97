# Summing stage layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl
cellname rename (UNNAMED) summing_amp
set line_net sumn

# Place the OTA cell at the origin
set edge [place_ota summing_amp]

# Switches: name, enable, contact columns of the pass NMOS and of the pass PMOS. The
# summing node takes the first column and leaves the row straight outward. SR2, the tie
# and G2 sit nearest the OTA and the input switches nearest the array, so that the plate
# lines stay short and never run past a switch on the summing node.
set gates {
    xsr2 sr2 {sumn out}  {sumn out_p}
    xtie tie {bank out}  {out_p bank}
}
foreach suffix {a b c d e f g h} {
    lappend gates xg2$suffix g2 {sumn bank} {sumn bank}
}
foreach j {0 1 2 3} {
    lappend gates xcsa$j csa$j [list amp$j plate$j] [list amp$j plate$j]
    lappend gates xcsb$j csb$j [list vref plate$j] [list vref plate$j]
}

# The extracted PMOS carries less gate overlap than the schematic's. Each pass PMOS on the
# summing node runs its gate line this far (um) along its strap, as in the column stage.
set gate_trim 0.45

# Give the plate, amp and vref lines the tracks that the OTA uses only inside its cell.
# The plate tracks run on to their trunks in the array, so the plate whose trunk lies
# farthest east takes the lowest track and no trunk crosses another plate's track. Each
# amp line and each enable spans one slot only, so they share a track. Vref leaves the
# OTA's inp track just past the cell, because beside out it would load out by about 20 fF.
foreach {net shared} {plate3 tail plate2 vbp plate1 vbpc plate0 vbnc vref rp} {
    set track_y($net) $track_y($shared)
}
foreach j {0 1 2 3} {
    set track_y(amp$j) $track_y(zb)
}
foreach {name enable n_nets p_nets} $gates {
    set track_y($enable) $track_y(en)
    set track_y(${name}_en_b) $track_y(en_b)
}

# Place the switches 4 um past the OTA's east side
set row_end [switch_row $gates [expr {$edge + 4.0}]]

# Draw the summing node around the rings and join both lines at the array's summing trunk
set sumn_x [expr {$row_end + 4.0}]
set sumn_below [sensitive_line $edge $row_end $sumn_x]

# Draw the array as one common-centroid block of 8 x 10 units in a ring of dummies (D).
# The sixteen input units (digit j for plate j) fill the two rows on either side of the
# centre and the fixed C2 units (F) the two rows symmetric further out. Each input group
# has one unit in each half of its first row and the pair mirrored through the centre in
# the second, so every group's centroid is the array's centre, and mirroring the array
# about its vertical axis swaps groups 0 and 3, and 1 and 2. Every summing node row lies
# between two rows of switched C2 units (B), whose six rows are symmetric too.
set bottom_order {vss plate0 plate1 plate2 plate3 out}
set names {D vss/vss B bank/out F sumn/out}
set layout_rows {
    {D D D D D D D D D D}
    {D B B B B B B B B D}
    {D F F F F F F F F D}
    {D B B B B B B B B D}
    {D 0 1 2 3 0 1 2 3 D}
    {D B B B B B B B B D}
    {D B B B B B B B B D}
    {D 3 2 1 0 3 2 1 0 D}
    {D B B B B B B B B D}
    {D F F F F F F F F D}
    {D B B B B B B B B D}
    {D D D D D D D D D D}
}
set array_y 9.0
lassign [stage_array $layout_rows $names plate $sumn_x $sumn_below $array_y] rows main

# Take the plate and out trunks down to their tracks, and tie the mesh to the vss track
# beyond them
foreach net {plate0 plate1 plate2 plate3 out} {
    lassign [dict get $main $net] x low high
    vwire m3 $x $track_y($net) $low 0.3
    add_pin $net $x
}
set x [expr {$x + 1.5}]
via {3 4} $x $track_y(vss)
add_pin vss $x

# Lift vref from the OTA's inp track to its own
set x [expr {$edge + 1.5}]
hwire m3 $track_y(inp) [expr {$edge - 0.2}] [expr {$x + 0.2}]
via 2 $x $track_y(inp)
vwire m2 $x $track_y(inp) $track_y(vref)
via 2 $x $track_y(vref)
add_pin vref $x

# Continue the OTA's other port tracks from its east side, ib just far enough for its label
foreach net {out out_p vdd vss ib} {
    add_pin $net $edge
}
add_pin ib [expr {$edge + 1.0}]
draw_tracks

# Label the ports at their tracks' west ends
foreach net {amp0 amp1 amp2 amp3 out vref ib sr2 csa0 csa1 csa2 csa3 csb0 csb1 csb2 csb3 g2 tie vdd vss} {
    set x [expr {$net in {out vref ib vdd vss} ? $edge + 0.6 : [lindex $span($net) 0]}]
    set y $track_y([expr {$net eq "vref" ? "inp" : $net}])
    pin m3 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] $net
}

# Write the layout
select top cell
puts "summing_amp: [box values]"
cd $out_dir
gds write summing_amp.gds
quit -noprompt
