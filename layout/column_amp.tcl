# Column stage layout

set out_dir build/layout
file mkdir $out_dir
source layout/common.tcl
cellname rename (UNNAMED) column_amp
set line_net coln

# Read the OTA cell's ring boxes. Its files belong to its own script, so they are
# listed here and left unwritten at the end.
addpath [file normalize $out_dir]
load ota
set ring_n [property ring_n]
set ring_p [property ring_p]
set ota_cells [lsearch -all -inline -not -exact [cellname list allcells] column_amp]
load column_amp

# Place the OTA cell at the origin
set edge [lindex $ring_n 2]
box values 0um 0um 0um 0um
getcell ota child 0 0 parent 0 0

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

# Place the switches in 8 um slots 4 um past the OTA's east side, which keeps SR1's gate
# stubs clear of the output stage. The NMOS switch sits right and the PMOS switch left, so
# that their long stubs to the far side of the channel lie apart.
set x [expr {$edge + 4.0}]
foreach {name enable n_nets p_nets} $gates {
    set track_y(${name}_en_b) $track_y(en_b)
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

# Draw the column line on TopMetal1, below the NMOS ring from the OTA's inn port and above
# the PMOS ring, and join both lines at the main array's column trunk, beyond the switches
set coln_y(n) [expr {[lindex $ring_n 1] - $line_gap}]
set coln_y(p) [expr {[lindex $ring_p 3] + $line_gap}]
set coln_x [expr {$row_end + 4.0}]
foreach tap $line_taps(n) {
    lassign $tap x y
    vwire m2 $x $y $coln_y(n)
    via {2 3 4 5} $x $coln_y(n)
}
foreach tap $line_taps(p) {
    lassign $tap x y
    vwire m4 $x $y $coln_y(p)
    via {4 5} $x $coln_y(p)
}
hwire m6 $coln_y(n) $edge [expr {$coln_x + 0.82}] 1.64
set first [tcl::mathfunc::min {*}[lmap tap $line_taps(p) {lindex $tap 0}]]
hwire m6 $coln_y(p) [expr {$first - 0.82}] [expr {$coln_x + 0.82}] 1.64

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
set rows {}
foreach row $layout_rows {
    lappend rows [lmap code $row {
        expr {[dict exists $names $code] ? [dict get $names $code] : "coln/$code"}
    }]
}
set array_y 9.0
set main [cap_array $rows [expr {$coln_x + 8.4 - $unit / 2.0}] $array_y {coln left bank right} $array_y]

# Run the column trunk down to the line below the NMOS ring, over a vss shield where it
# crosses the channel tracks
lassign [dict get $main coln] x low high
vwire m6 $x [expr {$coln_y(n) - 0.82}] $high 1.64
rect m5 [expr {$x - 4.0}] 0.0 [expr {$x + 4.0}] [expr {$array_y + 1.0}]

# Take the bank trunk down to its track
lassign [dict get $main bank] x low high
vwire m6 $x [expr {$track_y(bank) - 0.82}] $low 1.64
via {3 4 5} $x $track_y(bank)
add_pin bank $x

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
writeall force {*}[lmap cell [cellname list allcells] {expr {$cell in $ota_cells ? [continue] : $cell}}]
gds write column_amp.gds
quit -noprompt
