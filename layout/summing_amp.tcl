# Summing stage layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl
cellname rename (UNNAMED) summing_amp
set line_net sumn

# Read the OTA cell and its ring boxes, and keep its files as its own script wrote them
addpath [file normalize $out_dir]
load ota
set ring_n [property ring_n]
set ring_p [property ring_p]
load summing_amp

# Place the OTA cell at the origin
set edge [lindex $ring_n 2]
box values 0um 0um 0um 0um
getcell ota child 0 0 parent 0 0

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

# Place the switches in 8 um slots 4 um past the OTA's east side
set x [expr {$edge + 4.0}]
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
set row_end $x

# Continue the OTA's rings east around the switches, sharing their east side
ring $edge [lindex $ring_n 1] $row_end [lindex $ring_n 3] hvsubconn_guard_draw hvpsd 1
ring $edge [lindex $ring_p 1] $row_end [lindex $ring_p 3] hvnwell_draw hvnsd -1

# Draw the summing node on TopMetal1, below the NMOS ring from the OTA's inn port and
# above the PMOS ring, and join both lines at the array's summing trunk
set sumn_y(n) [expr {[lindex $ring_n 1] - $line_gap}]
set sumn_y(p) [expr {[lindex $ring_p 3] + $line_gap}]
set sumn_x [expr {$row_end + 4.0}]
foreach tap $line_taps(n) {
    lassign $tap x y
    vwire m2 $x $y $sumn_y(n)
    via {2 3 4 5} $x $sumn_y(n)
}
foreach tap $line_taps(p) {
    lassign $tap x y
    vwire m4 $x $y $sumn_y(p)
    via {4 5} $x $sumn_y(p)
}
hwire m6 $sumn_y(n) $edge [expr {$sumn_x + 0.82}] 1.64
set first [tcl::mathfunc::min {*}[lmap tap $line_taps(p) {lindex $tap 0}]]
hwire m6 $sumn_y(p) [expr {$first - 0.82}] [expr {$sumn_x + 0.82}] 1.64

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
set rows {}
foreach row $layout_rows {
    lappend rows [lmap code $row {
        expr {[dict exists $names $code] ? [dict get $names $code] : "sumn/plate$code"}
    }]
}
set array_y 9.0
set main [cap_array $rows [expr {$sumn_x + 8.4 - $unit / 2.0}] $array_y {sumn left bank right} $array_y]

# Run the summing trunk down to the line below the NMOS ring, over a vss shield where it
# crosses the channel tracks
lassign [dict get $main sumn] x low high
vwire m6 $x [expr {$sumn_y(n) - 0.82}] $high 1.64
rect m5 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] [expr {$array_y + 1.0}]

# Take the bank trunk down to its track
lassign [dict get $main bank] x low high
vwire m6 $x [expr {$track_y(bank) - 0.82}] $low 1.64
via {3 4 5} $x $track_y(bank)
add_pin bank $x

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
