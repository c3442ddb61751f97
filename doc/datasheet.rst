fourhaar datasheet
==================

fourhaar is a 4 x 4 active-pixel tile on IHP SG13G2 that reads any of the sixteen two-level 2-D Haar
coefficients of its pixels, one per conversion, in the charge domain. Each pixel drives a 50 fF MIM unit
(Cpix) onto the line of its column stage, a switched-capacitor amplifier with feedback capacitor C1. A
second switched-capacitor stage sums the four column outputs through 4 Cpix each into C2. The weights
+1, -1 and 0 of a coefficient come only from when the row selects (RS) and the summing-stage input
switches (CSA, CSB) toggle against each stage's sample and hold phases. The output is

.. code-block:: text

   WOUT = VREF + 4 Cpix^2 / (C1 C2) * sum_j sum_i (Vint(i,j) - VAPS) RS(i) CS(j)

where Vint(i,j) is the follower output of pixel (i, j) and RS(i), CS(j) are the row and column weights.
The column stage holds its four Cpix and its C1 bank as one common-centroid array of identical units,
so that the gain of a pixel is a ratio of matched units. The tile is delivered as a hard block with its
sequencer, and has a production test mode in which the tester drives a known step into every
coefficient.

Gain settings
-------------

GAIN1 and GAIN2 are latched at START.

.. list-table::
   :header-rows: 1

   * - GAIN1
     - C1
     - GAIN2
     - C2
     - gain per pixel 4 Cpix^2 / (C1 C2)
   * - 1
     - 4 Cpix
     - 1
     - 16 Cpix
     - 1/16 (highest, full-scale LL of 0.8 V)
   * - 0
     - 16 Cpix
     - 1
     - 16 Cpix
     - 1/64
   * - 1
     - 4 Cpix
     - 0
     - 64 Cpix
     - 1/64
   * - 0
     - 16 Cpix
     - 0
     - 64 Cpix
     - 1/256

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - level
     - function
   * - VDD, VSS
     - 3.0 to 3.6 V
     - analog supply and the only ground
   * - VDDD
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - IBIAS
     - 10 uA
     - reference current sunk out of the tile
   * - VREF
     - 1.6 V, 50 ohm or less
     - virtual ground of both stages and output zero
   * - VAPS
     - dark level + 20 mV, near 1.48 V, 50 ohm or less
     - plate level of a row that is held (RS high)
   * - VRST
     - 2.3 V
     - pixel reset level
   * - VTEST
     - 1.45 to 2.3 V
     - tester level for the production test
   * - PD[15:0]
     -
     - photodiode nodes, pixel (i, j) on PD[4i + j]
   * - PHI1, PHI2
     - VDDD
     - two-phase non-overlapping 1 MHz clock. Every ngspice bench that drives PHI1 and PHI2 holds each
       phase high for 438 ns between 2 ns edges, with 60 ns from one phase's fall to the other's rise at
       mid-swing, each through 100 ohm; the figures are for that clock, and shorter gaps are not verified.
       SR1 must open after PHI1's fall before the rows move at PHI2's rise, and its path is the slower, so
       a gap under a nanosecond corrupts the sample and the coefficients fail. In test mode the same gap
       separates a reset gate's opening from its drain select's move
   * - RST_N
     - VDDD
     - asynchronous reset, released inside at a PHI2 fall
   * - EXPOSE
     - VDDD
     - a rise resets every pixel to VRST for 2 us, then the pixels integrate
   * - START
     - VDDD
     - reads coefficient COEF, or COEF through 15 in index order when ALL is high
   * - COEF[3:0], ALL, GAIN1, GAIN2, TEST, MODE[1:0]
     - VDDD
     - latched at an accepted START
   * - SCK, SDI
     - VDDD
     - pattern register clock (up to 10 MHz) and data, taken at SCK's rise
   * - WOUT
     - VREF - 0.85 V to VREF + 0.4 V
     - coefficient output, for a load of 1 pF
   * - VALID, INDEX[3:0], CONV_B
     - VDDD
     - VALID is high for the last 440 ns of a conversion. Sample WOUT at its fall, when it holds
       coefficient INDEX. CONV_B is high for the signal sample of a test-mode pattern.
   * - FLAG
     - VDDD
     - high from an accepted START in mode 2 whose pattern has a row or column with both bits set, until
       the next accepted START

Operation
---------

EXPOSE resets every pixel to VRST through its column's reset drain for one 2 us slot, after which the
pixels integrate. A 3T pixel integrates until it is sampled, so the light must end before START (a
shutter or pulsed light). START reads coefficient COEF, or coefficients COEF through 15 when ALL is
high. It never resets a pixel, so you can read one image as many times as you like. A START that
arrives while a readout or a frame reset is pending or running is ignored, and an EXPOSE rise drops a
readout in progress.

VAPS must be set 20 mV above the highest dark level of the tile's pixels reset to VRST. A follower whose
plate is held above its own dark level is cut off, so it never fights its row switch.

One conversion takes two clock periods (2 us) in four phases. A coefficient is ready at VALID's fall.

.. list-table:: Conversion timing
   :header-rows: 1

   * - phase
     - clock
     - column stage
     - summing stage
     - selects
   * - A
     - PHI1
     - sample, SR1 closed
     - reset, CSB on
     - RS at its sample state from PHI1's rise
   * - B
     - PHI2
     - hold
     - reset
     - RS at its hold state from PHI2's rise, to the end of D
   * - C
     - PHI1
     - hold
     - sample, SR2 closed
     - CSA or CSB at its sample state
   * - D
     - PHI2
     - hold
     - hold
     - CSA or CSB at its hold state, VALID high

A row or column of weight +1 is at its follower (RS low) or on Vamp (CSA) in its sample phase and at VAPS
(RS high) or VREF (CSB) in its hold phase. Weight -1 is the reverse, and weight 0 stays at VAPS or VREF.
CSA and CSB switch through a delay cell, so SR2 always opens first.

Readout modes
-------------

MODE selects the set of patterns that START reads. Every mode uses the same conversion timing, gains,
test mode and equation, and only the weights RS(i) and CS(j) change.

.. list-table::
   :header-rows: 1

   * - MODE
     - patterns
     - INDEX
   * - 0
     - the sixteen Haar patterns
     - COEF, or COEF through 15 with ALL
   * - 1
     - the sixteen 2-D Walsh patterns in sequency order
     - 4p + q for row sequence w_p and column sequence w_q, COEF through 15 with ALL
   * - 2
     - the loaded pattern, read once (ALL is ignored)
     - 0
   * - 3
     - none: START is ignored, as a START during a readout is, and nothing is latched
     -

The Walsh sequences, element 0 first, are w0 = (+1, +1, +1, +1), w1 = (+1, +1, -1, -1), w2 = (+1, -1,
-1, +1) and w3 = (+1, -1, +1, -1). W0,0 is LL. Every other Walsh pattern has eight pixels of weight +1
and eight of weight -1. Random separable +-1 patterns (two random sign vectors) are the measurements of
compressive sampling, and a loaded ternary pattern also gives a separable filter, such as rows (+1, 0,
-1, 0) for a vertical edge.

Pattern register
~~~~~~~~~~~~~~~~

A loaded pattern is a 16-bit word of four masks, shifted in on SDI at the rise of SCK, most significant
bit first. Bit k of each mask belongs to row k or column k.

.. list-table::
   :header-rows: 1

   * - bits
     - mask
   * - 15 to 12
     - rows of weight +1, row 3 first
   * - 11 to 8
     - rows of weight -1, row 3 first
   * - 7 to 4
     - columns of weight +1, column 3 first
   * - 3 to 0
     - columns of weight -1, column 3 first

A row or column with neither bit set has weight 0. One with both bits set also reads as weight 0, and
the START that latches it raises FLAG. RST_N clears the register, which is then the all-zero pattern.
Change SDI at SCK's fall, and keep SCK still while START is high. START must stay high for at least
1 us, because it is taken at the second clock rise after it rises, and an accepted START copies the
register into a pattern latch together with MODE, COEF, ALL, TEST and the gains. The readout reads only
the latch, in both conversions of a test-mode pattern too, so you can shift the next pattern in while a
readout runs.

Swing rules
~~~~~~~~~~~

The column stage sees the row weights alone, and each row of weight -1 moves Vamp up by as much as 0.2 V
at the highest gain. Three or four such rows would take Vamp past 2.0 V, above the range over which the
OTA's gain holds. An accepted START therefore negates every row and column weight of a loaded pattern
with more than two rows of weight -1, which leaves the weight of every pixel unchanged. WOUT stays within
its upper swing only if at most eight pixels have weight -1 at the highest gain. For a pattern with more,
load it with its row weights negated and negate the result, or take a lower gain. Haar and Walsh
patterns have at most two rows and eight pixels of weight -1.

Test mode
---------

With TEST high at START, each pattern runs a global reset to VRST, conversion A (the reset sample), a
reset of the pattern's +1 pixels to VTEST, and conversion B (the signal sample). A pattern takes 6 us and
a sweep point of sixteen patterns 96 us. The +1 pixels are reset in two steps. Rows of weight +1 are
reset while the columns of weight +1 hold VTEST on their drains, and then rows of weight -1 while the
columns of weight -1 do. Every other drain stays at VRST, so the other pixels of a reset row are reset to
VRST again, and they then read below their level in conversion A. This reset ends with the plate held at
VAPS, which leaves a little less charge on the follower's gate than the global reset does, and the reset
switches of the rows that open together kick their column's drain line, of which each photodiode keeps a
part. At tt and a 2.3 V drain the held plate reads 1.36, 4.07 and 5.86 mV below the level after the
global reset when four, two and one rows are reset at once. Conversion B moves against A by that shift
times the count of such pixels over 16. Each reset gate opens at its phase's fall, one clock gap before
its drain select moves.

.. list-table:: Test-mode pattern
   :header-rows: 1

   * - phase
     - clock
     - rows
     - drains
     - stages
   * - R1
     - PHI1
     - every row reset, every plate on its follower (RS low)
     - VRST
     - both in reset
   * - R2
     - PHI2
     - every plate on its follower
     - VRST
     - hold
   * - A B C D
     - 
     - conversion A of the pattern
     - VRST
     - VALID in D, INDEX holds the pattern, CONV_B low
   * - T1
     - PHI1
     - rows of weight +1 reset, every plate at VAPS
     - VTEST on columns of weight +1
     - both in reset
   * - T2
     - PHI2
     - rows of weight -1 reset, every plate at VAPS
     - VTEST on columns of weight -1
     - hold
   * - A B C D
     - 
     - conversion B of the pattern
     - VRST
     - VALID in D, INDEX holds the pattern, CONV_B high

Conversion B against VTEST gives each coefficient's gain, and conversion A its offset. The fit
(scripts/vtest_fit.py) takes a sweep of at least eight VTEST levels from 1.45 to 2.3 V and flags a
coefficient whose gain or offset lies outside these bounds.

.. list-table:: Test-mode bounds
   :header-rows: 1

   * - quantity
     - low
     - high
   * - gain per pixel of weight +1 (slope of conversion B against VTEST, divided by the count of such pixels)
     - 0.045 V/V
     - 0.060 V/V
   * - offset (conversion A, before any correction)
     - -45 mV
     - +15 mV

LL has sixteen pixels of weight +1, the three level-2 details eight, and the twelve level-1 details two.
In mode 1, W0,0 has sixteen and every other Walsh pattern eight. A loaded pattern with no pixel of weight
+1 takes no step from VTEST, and the fit reports its gain as undefined.

Results
-------

Every figure below comes from ``bash .ci/run`` on a clean clone of commit 16cbeb1 with an empty HOME,
in which ``signoff run`` ended in SIGNOFF PASS on signoff/fourhaar.toml, signoff/column_amp.toml and
signoff/summing_amp.toml (9 min 3 s on 8 cores, 41 min of CPU), unless a row names another run. The CI run of commit
4421f1d, before the model bench shared its block runs, gave the same figures. Figures are given at tt,
ss_cold and ff_hot in that order. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs)
and ff_hot (3.6 V, 85 C, passives bcs), each with VDDD at 1.2, 1.08 and 1.32 V. The source says what was
simulated: the column and summing stages are their extracted layouts wherever a bench instantiates
them, and the pixels, the bias network and the drivers are schematics with junction areas and estimated
wire loads.

.. list-table::
   :header-rows: 1
   :widths: 22 30 14 34

   * - row
     - figure
     - limit
     - source
   * - readout_tt (tile bench)
     - 0.98 mV
     - at most 8 mV
     - whole tile, extracted stages
   * - coefficient_error (tile bench)
     - 0.98, 1.27, 0.65 mV
     - at most 8 mV
     - whole tile, extracted stages
   * - walsh_error (project row, tile_modes bench)
     - 1.10 mV at tt; 1.38, 0.77 mV at ss_cold and ff_hot, recorded
     - at most 8 mV
     - whole tile, extracted stages
   * - pattern_error (project row, tile_modes bench)
     - 0.99 mV at tt; 1.27, 0.80 mV at ss_cold and ff_hot, recorded
     - at most 8 mV
     - whole tile, extracted stages
   * - pattern_flag (project row, tile_modes bench)
     - 0 at tt; 0, 0 at ss_cold and ff_hot, recorded
     - 0
     - whole tile, extracted stages
   * - power (tile bench)
     - 1.55 mW at tt
     - at most 2.2 mW
     - whole tile, extracted stages
   * - column_linearity (fourhaar.toml)
     - 0.0266, 0.0142, 0.0556 mV
     - at most 4 mV
     - extracted column stage, schematic pixels
   * - column_linearity_stretch (stretch row, gates nothing)
     - 0.0266, 0.0142, 0.0556 mV
     - at most 2 mV
     - extracted column stage, schematic pixels
   * - column_linearity (column_amp.toml)
     - 0.0311, 0.0165, 0.0455 mV
     - at most 4 mV
     - extracted column stage alone, plates through the follower's impedance
   * - settling_column (C1 = 4, 16 units)
     - 0.0011 and 0, 0.0019 and 0, 0.0131 and 0.004 mV
     - at most 0.5 mV
     - extracted column stage
   * - settling_summing (C2 = 16, 64 units)
     - 0.0042 and 0.001, 0.0036 and 0, 0.0081 and 0.002 mV
     - at most 0.5 mV
     - extracted stages, schematic pixels
   * - settling_summing (summing_amp.toml, C2 = 16, 64 units)
     - 0.0041 and 0, 0.0039 and 0.001, 0.0066 and 0.001 mV
     - at most 0.5 mV
     - extracted summing stage alone, inputs through the held column stage's equivalent
   * - pixel_gain_sigma
     - 0.199 % at tt, 30 mismatch samples
     - at most 0.3 %
     - extracted column stage
   * - noise (estimate from .noise plus sampled kT/C)
     - 293, 261, 340 uV rms
     - at most 800 uV
     - schematic, extracted wiring of both stages as loads
   * - noise_stretch (stretch row, gates nothing)
     - 293, 261, 340 uV rms
     - at most 400 uV
     - schematic, extracted wiring of both stages as loads
   * - stability_column
     - 72.2, 69.1, 73.6 degrees
     - at least 60
     - schematic, extracted wiring of both stages as loads
   * - stability_summing
     - 73.7, 73.7, 74.3 degrees
     - at least 60
     - schematic, extracted wiring of both stages as loads
   * - startup
     - 0, 0, 0 %
     - at most 5 %
     - schematic
   * - model_agreement (groups 0 to 3)
     - 0.272, 0.081, 0.083, 0.061 mV; 0.328, 0.089, 0.090, 0.067 mV; 0.450, 0.098, 0.100, 0.081 mV
     - at most 4 mV
     - model against the whole tile in test mode, extracted stages
   * - sequencer_bench
     - 0 failures
     - 0
     - logic (Icarus)
   * - sequencer_reset
     - 0 unknown outputs
     - 0
     - logic (Icarus)
   * - flow_routing
     - 0 violations
     - 0
     - stock OpenROAD flow
   * - flow_setup
     - 1.880 ns
     - at least 0
     - stock OpenROAD flow, slow and fast corners, 5% derate
   * - flow_hold
     - 0.123 ns
     - at least 0
     - stock OpenROAD flow, slow and fast corners, 5% derate
   * - sr2_lead (project row)
     - 10.70, 12.04, 9.96 ns
     - at least 5 ns
     - schematic drivers and sequencer
   * - switch_sequence (project row)
     - 0, 0, 0
     - 0
     - schematic drivers and sequencer
   * - bank_tie_gap (project row)
     - 2.19, 2.25, 2.20 ns
     - at least 1 ns
     - schematic
   * - summing_gain (project row)
     - 0.046, 0.044, 0.047 %
     - at most 0.5 %
     - extracted summing stage
   * - offset sigmas (project rows, recorded)
     - column 4.07 mV, summing 3.49 mV, LL 4.12 mV at tt, 30 mismatch samples
     - no limit
     - extracted stages

The model_agreement figure is the worst of conversion A, conversion B and B - A over the group's four
patterns, model against transistors, at VTEST = 1.6 V. Group 0 is the worst at every corner, through
conversion B of LL and of index 1, whose reads swing WOUT furthest. The model takes a reset table for
each number of rows reset at once, because the rows whose reset opens together kick their drains.

The tile_modes bench (benches/tile_modes.sp, written by tools/tile_modes_deck.py) reads another image,
with eight pixels at the full 0.8 V swing, in the Walsh set and then in six loaded patterns, each shifted
in on SCK and SDI while the pattern before it converts and read with one START in mode 2. The walsh_error
and pattern_error rows are judged at tt in CI, which gave the figures above. ss_cold and ff_hot are
recorded by ``make tile-modes-corners`` (commit 0c0e696, same deck),
because the deck takes 2.1 to 2.4 times the CPU of the tile bench, and on a loaded CI machine two more
runs of that length would take CI past 40 minutes.

.. list-table:: Loaded patterns of the tile_modes bench
   :header-rows: 1

   * - read
     - rows loaded
     - columns loaded
     - read by the tile as
     - pixels of weight -1
   * - random
     - (+1, -1, -1, -1)
     - (-1, +1, -1, -1)
     - rows (-1, +1, +1, +1), columns (+1, -1, +1, +1), negated at START
     - 6
   * - zeros
     - (+1, 0, -1, +1)
     - (0, +1, -1, 0)
     - as loaded
     - 3
   * - eight
     - (+1, +1, -1, -1)
     - (+1, -1, +1, +1)
     - as loaded
     - 8
   * - negated
     - (-1, -1, -1, -1)
     - (+1, -1, -1, 0)
     - rows (+1, +1, +1, +1), columns (-1, +1, +1, 0), negated at START
     - 4
   * - flagged
     - row 0 with both bits, (both, -1, +1, +1)
     - column 1 with both bits, (+1, both, -1, +1)
     - rows (0, -1, +1, +1), columns (+1, 0, -1, +1), FLAG high
     - 4
   * - filter
     - (+1, 0, -1, 0)
     - (+1, +1, +1, +1)
     - as loaded
     - 4

FLAG read high through the flagged pattern and low at every other read (flag_errors = 0 at every
corner, the pattern_flag row). The largest outputs were LL at 546.0 mV below VREF and the eight-pixel
pattern at 246.5 mV above it, at tt. Each loaded pattern takes 4 us, because a START is accepted only in an idle slot and its
conversion runs in the slot after.

The model reads the Walsh set in test mode as the transistors do. ``make model-walsh`` (the model bench
in mode 1, outside CI) gave 0.252, 0.156, 0.162 and 0.213 mV for pattern groups 0 to 3 at tt, and
``make model-loaded``, a loaded pattern with three rows of weight +1 (rows (+1, +1, +1, 0), columns (+1,
-1, +1, 0)), gave 0.099 mV, against a target of 4 mV (both on commit 49aa579, with the extracted
stages).

On the drawn column stage alone, signoff/column_amp.toml gives DRC 0 errors, an LVS match with 81 devices
and 12 ports, an area of 25,444 um2 and the column_linearity row above, on a bench that holds only the
extracted stage: its plates are driven through the pixel follower's output impedance (84.34, 72.75 and
98.52 kohm at tt, ss_cold and ff_hot, from a pixel run) and its output drives one summing input. The
same configuration checks the OTA cell that both stages place (DRC and LVS, 9,312 um2).

On the drawn summing stage alone, signoff/summing_amp.toml gives DRC 0 errors, an LVS match with 189
devices and 20 ports, an area of 64,387 um2, 1,826 fF of extracted wiring and the settling_summing row
above. Its bench drives each input through the held column stage's equivalent, 16.23, 14.89 and 18.24
kohm to the held level with 1.277, 1.365 and 1.190 pF on the node at tt, ss_cold and ff_hot (``signoff
sim records/column_drive.toml column_drive``), and loads the output with 1 pF. The summing OTA runs on
20 uA, twice the column OTAs' bias, because the extracted output carries 608 fF of wiring.

.. list-table:: Summing stage, extracted against schematic (summing_gain bench, ``signoff sim`` with and without ``--schematic`` on commit 4421f1d)
   :header-rows: 1

   * - figure
     - extracted, tt, ss_cold, ff_hot
     - schematic
   * - gain at C2 = 16 units (0.25)
     - 0.249886, 0.249889, 0.249883
     - 0.249918, 0.249915, 0.249919
   * - gain at C2 = 64 units (0.0625)
     - 0.0625158, 0.0625133, 0.0625192
     - 0.0624883, 0.0624892, 0.0624883
   * - offset in reset
     - -0.132, -0.122, -0.153 mV
     - -0.132, -0.122, -0.153 mV
   * - output at weight 0 after hold
     - -0.282, -0.332, -0.229 mV
     - -0.152, -0.216, -0.089 mV

The offset sigmas are the spread of one stage's output with no signal, before any correction. Without
mismatch, the offset of each coefficient is the test-mode fit's offset in the next section.

One image read twice on the transistors at tt gave 1.6928 V for coefficient 6 both times, 75 uV
apart, and no reset gate fell below 3.299 V between the reads (benches/read_twice.sp through ``signoff
sim`` at tt, on the tree of commit d4c1b30 with the deck as later committed, now ``make read-twice``).

Fit of a VTEST sweep at tt
--------------------------

``make sweep`` runs the block decks of the model bench at tt, then the model over ten VTEST levels from
1.45 to 2.3 V for all sixteen coefficients, and fits the sweep (``signoff sim
records/fourhaar_records.toml sweep --corner tt``, the command of ``make sweep``, on commit 15ccff3). No
coefficient is flagged. The residual is the bend of the pixel's reset transfer. A detail whose +1 rows are
reset one or two at a time gains a little less per pixel, because those resets read lower.

=====  =========  ==========  ====================  ===========  ===================
Index  +1 pixels  Gain (V/V)  Gain per pixel (V/V)  Offset (mV)  Worst residual (mV)
=====  =========  ==========  ====================  ===========  ===================
0      16         0.87909     0.05494               -20.77       +2.405
1      8          0.43955     0.05494               -0.15        +1.202
2      8          0.43798     0.05475               -0.80        +1.065
3      8          0.43798     0.05475               -0.15        +1.065
4      2          0.10924     0.05462               -0.47        +0.240
5      2          0.10949     0.05475               -0.15        +0.266
6      2          0.10924     0.05462               -0.15        +0.240
7      2          0.10924     0.05462               -0.47        +0.240
8      2          0.10949     0.05475               -0.15        +0.266
9      2          0.10924     0.05462               -0.15        +0.240
10     2          0.10924     0.05462               -0.47        +0.240
11     2          0.10949     0.05475               -0.15        +0.266
12     2          0.10924     0.05462               -0.15        +0.240
13     2          0.10924     0.05462               -0.47        +0.240
14     2          0.10949     0.05475               -0.15        +0.266
15     2          0.10924     0.05462               -0.15        +0.240
=====  =========  ==========  ====================  ===========  ===================

The LL offset of -20.8 mV is the 20 mV by which VAPS sits above the dark level, as the equation says.

.. image:: vtest_fit.png
   :alt: gain per +1 pixel and offset of each coefficient against the test-mode bounds, model at tt

Crossed corners
---------------

Before the corners were closed, the shortest bench of each block ran once at five crossed corners (ss at
85 C and 3.0 V; ff at 85 C and 3.0 V; ff at -20 C and 3.6 V; tt with passives at wcs and at bcs), and the
tile at tt with VAPS 30 mV below and above its calibrated level (``make crossings``, outside CI, on the
schematic column stage). Every row of every block bench was met at every crossing. The worst settling
figure was 0.0896 mV (summing stage at ss, 85 C, 3.0 V), the lowest phase margin 69.1 degrees, the
shortest SR2 lead 7.1 ns and the shortest bank tie gap 1.60 ns, and the tile read every coefficient
within 0.406 mV at both VAPS offsets. The design notes list every figure with its run.

Area and power
--------------

The drawn column stage is 25,444 um2 (signoff/column_amp.toml) and the drawn summing stage 64,387 um2
(signoff/summing_amp.toml), of which about 21,000 um2 above its switch rows is still empty. Each places
the OTA cell of 9,312 um2. The sequencer routes on a 185.6 x 185.6 um die (666 cells, of which 97
flip-flops), from ``bash flow/run.sh`` on commit 25b5b62. The other blocks are not drawn yet. The tile
draws 1.55 mW from VDD and VDDD during a readout at 3.3 V and 27 C (tile bench), against 1.31 mW before
the summing OTA's bias was doubled and its stage drawn.

Plots
-----

.. image:: readout_tt.png
   :alt: the sixteen coefficients of the test image at tt beside the equation

The sixteen coefficients of the tile bench's test image at tt, beside the equation, with extracted
column and summing stages (the tile run at tt of ``bash .ci/run`` on commit 4421f1d, drawn by
scripts/plot_readout.py).

.. image:: walsh_tt.png
   :alt: the sixteen Walsh coefficients and six loaded patterns at tt beside the equation

The sixteen Walsh coefficients and the six loaded patterns of the tile_modes bench's image at tt,
beside the equation, with extracted column and summing stages (the tile_modes run at tt of ``bash
.ci/run`` on commit 4421f1d, drawn by scripts/plot_readout.py with ``--modes``).

.. image:: column_linearity.png
   :alt: column stage output against the summed pixel swing at tt, with its deviation from the best-fit line

The column stage's output against the summed swing of its four pixels, and its deviation from the
best-fit line (column_linearity bench at tt on commit d4c1b30, scripts/plot_linearity.py).

.. image:: settling.png
   :alt: column stage output minus its final value after the hold edge, both C1 settings, at tt

The column stage settling after its hold edge at both C1 settings (settle_column bench at tt on commit
d4c1b30, scripts/plot_settling.py). The step near 510 ns is phase C, when the stage starts to drive the
summing input. It settles back inside 0.5 mV by 700 ns, long before the summing stage samples it.

.. image:: column_amp_layout.png
   :alt: layout of the column stage

The drawn column stage (tools/layout_png.py from the GDS that ``make layout`` writes).

.. image:: summing_amp_layout.png
   :alt: layout of the summing stage

The drawn summing stage, with the same OTA cell at its left, its switch rows and its common-centroid
array of 80 units with a ring of dummies (tools/layout_png.py, ``make layout-png``).

Real-number model
-----------------

rtl/tile_model.sv is a real-number SystemVerilog model of the whole tile. It runs the real sequencer and
follows its switch outputs event by event, so the weights come from timing as on the transistors. Each
block is written as its equation:

.. list-table::
   :header-rows: 1

   * - block
     - model
   * - pixel
     - at the end of a reset, Vint = reset transfer of its drain level (VTEST while its column's drain
       select is high, else VRST), from the table for a plate on its follower, or for a plate held at VAPS
       with as many rows reset at once as the sequencer resets together. Vint then
       falls by the light the bench gives it. The plate is VAPS while RS is high and Vint while RS is low.
   * - column stage
     - Vamp = VREF + Vos1 while SR1 is closed, then VREF + Vos1 + Qinj1(C1) - G1 sum_i (plate - plate at
       SR1 opening), with G1 = (Cpix/C1) / (1 + (1 + 4 Cpix/C1) / A0)
   * - summing stage
     - each input plate follows Vamp(j) while CSA is closed, VREF while CSB is closed, and holds
       otherwise. WOUT = VREF + Vos2 while SR2 is closed, then VREF + Vos2 + Qinj2(C2) - G2 sum_j (plate -
       plate at SR2 opening), with G2 = (4 Cpix/C2) / (1 + (1 + 16 Cpix/C2) / A0)
   * - output
     - WOUT reads invalid (NaN) from any switch edge of the summing stage until 400 ns after the last one

The model follows every mode of the sequencer with no parameter of its own for them, because it runs the
sequencer's own weights. It reads its parameters from a file of ``name = value`` lines given by
``+params=FILE``, and refuses an unknown, repeated or missing name and a value that is not a number. It
runs the same under Icarus and under Verilator (``verilator --binary --timing``): tests/test_model_simulators.py
runs both on one parameter file from a block run at tt, in the three modes, and their reads agree to
within 1 uV. benches/model_run.sv runs the model from the command line with ``+mode=N`` and, in mode 2,
``+pattern=HHHH``, the pattern word in hexadecimal.

Its parameters come from block runs at the corner in question, made by the model bench
(scripts/model_bench.py) with the decks under benches/model. The pixel deck resets a 4 x 4 array, with
one drain for each column, to eight drain levels from 1.4 to 2.4 V. It runs the reset with every plate on
its follower and four rows reset together, and with the plates held at VAPS and four, three, two or one
rows reset together, and samples a plate 1 us after its reset as test mode does. The column deck runs one
extracted column stage with its four pixels through two conversions at each C1 setting, one with every
row at weight 0 (offset and injection) and one with every row +1 (gain). The summing deck does the same
with its column inputs at VREF and 0.3 V below, and its figures also give the summing_gain row. An
open-loop sweep of both OTAs gives A0 over the output range of 1.0 to 1.6 V, and each capacitor ratio is
the measured stage gain with the finite-gain factor taken out.

Sequencer
---------

rtl/sequencer.sv is synthesisable SystemVerilog. On the tile it runs inside ngspice through d_cosim with
Icarus, and its outputs reach the level shifters through kit buffer cells (sg13g2_buf_2 at VDDD).
benches/sequencer_bench.sv is a self-checking testbench around the sequencer and the model. It runs
every Haar and Walsh pattern in normal and test mode, 32 loaded patterns drawn with a fixed seed, both
settings of each gain, ALL and single coefficients, START during a conversion, EXPOSE during a readout,
one image read twice, and RST_N asserted in each of the eight phases. For the modes it also runs the
all-zero pattern, rows and columns with both bits set, two, three and four rows of weight -1, a pattern
shifted in during a readout and between conversions A and B of test mode, MODE changed between STARTs,
MODE 3, and RST_N during a shift. The bench keeps its own copy of the pattern register and decodes the
latched word itself. At every clock level it compares every switch output and FLAG with a phase table
that it builds itself, checks VALID, INDEX and CONV_B, asserts that RS never moves in C or D and that
SR2 is open whenever a CSA or CSB line opens, and at every VALID fall it holds WOUT of the model to the
readout equation within 4 mV. benches/sequencer_reset.sv asserts RST_N at power-up, during readouts and
during a shift, runs a loaded readout before any pattern is shifted in, and counts every one of the 31
output bits that is unknown. ``bash benches/sequencer.sh bench reset`` runs both (651 reads, 272,805
output checks and 999 reset checks, 0 failures and 0 unknown outputs on commit b3f7beb).

flow/run.sh takes the sequencer through the kit's stock OpenROAD flow (ihp-sg13g2 platform) up to the
final report, with CORNERS = slow fast and a 5% derate, and stops before the flow's ``make lvs``, which
fails as installed. flow/sequencer.sdc defines PHI1 and PHI2 on their ports with their real waveforms,
and SCK as a 10 MHz clock of its own, asynchronous to them, because the host keeps SCK still while START
is high.
Both reach most registers through the OR gate, so register paths are timed between the rising edges of
both. The controls are asynchronous and bounded to 10 ns from their pins. Every output must follow its
clock edge within 5 ns, because the switch outputs are registers gated by the level of PHI1 or PHI2 and
SR2 must lead CSA and CSB.
