# fourhaar

fourhaar is a 4 x 4 active-pixel tile on IHP SG13G2 whose readout computes any of the sixteen 2-D Haar coefficients of its pixels in the charge domain, or any of the sixteen 2-D Walsh coefficients, or a separable ternary pattern that you load. Each pixel couples through a 50 fF MIM unit onto a switched-capacitor column stage, and a second switched-capacitor stage sums the four columns. The weights +1, -1 and 0 are set only by when the row and column selects toggle against each stage's sample and hold phases. It is delivered as a hard block with a production test mode, in which the tester resets the pixels of weight +1 to a level VTEST between two conversions of each coefficient.

## Block diagram

```
            VRST/VTEST                                   VREF (1.6 V)      IBIAS (10 uA)
                |                                             |                  |
        +-------v--------+                                    |           +------v-------+
        | drain_select x4 |--rd(j)--+                         |           | bias_network |--ib0..ib4, vpix
        +----------------+          |                         |           +--------------+
                             +------v-------+  pix(i,j)  +----v--------+  Vamp(j)  +-------------+
 PD(4i+j) ------------------>| pixel 4 x 4  |----------->| column_amp  |---------->| summing_amp |---> WOUT
                             | (RST, RS)    |  Cpix in   | x4 (C1, SR1)|  CSA/CSB  | (C2, SR2)   |
                             +------^-------+  column_amp+------^------+           +------^------+
                                    | rs, rst_b                 | sr1, g1                  | sr2, csa, csb, g2
                             +------+---------------------------+--------------------------+------+
 PHI1, PHI2, RST_N, START,   |  sequencer (SystemVerilog) -> kit buffers -> level shifters         |--> VALID, INDEX, CONV_B,
 EXPOSE, TEST, COEF, ALL,--->|  (CSA and CSB through a delay cell, so SR2 always opens first)       |    FLAG
 GAIN1, GAIN2, MODE, SCK, SDI+--------------------------------------------------------------------+
```

The output follows

    WOUT = VREF + 4 Cpix^2 / (C1 C2) * sum_j sum_i (Vint(i,j) - VAPS) RS(i) CS(j)

where RS(i) and CS(j) are the row and column weights of the coefficient. At the highest gain (C1 = 4 Cpix, C2 = 16 Cpix) the factor is 1/16, so a 0.8 V swing on all sixteen pixels gives an LL output 0.8 V below VREF.

## Pins

| pin | level | meaning |
| --- | --- | --- |
| VDD, VSS | 3.0 to 3.6 V | analog supply and the only ground |
| VDDD | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| IBIAS | 10 uA | reference current sunk out of the tile |
| VREF | 1.6 V | virtual ground of both stages and output zero, 50 ohm or less |
| VRST | 2.3 V | pixel reset level |
| VAPS | dark level + 20 mV, near 1.48 V | plate level of a selected row, 50 ohm or less |
| VTEST | 1.45 to 2.3 V | tester level for the production test |
| PD[15:0] | | photodiode nodes, pixel (i, j) on PD[4i + j] |
| PHI1, PHI2 | VDDD | two-phase non-overlapping 1 MHz clock. Every ngspice bench that drives PHI1 and PHI2 holds each phase high for 438 ns between 2 ns edges, with 60 ns from one phase's fall to the other's rise at mid-swing, each through 100 ohm; the figures are for that clock, and shorter gaps are not verified. SR1 must open after PHI1's fall before the rows move at PHI2's rise, and its path is the slower, so a gap under a nanosecond corrupts the sample and the coefficients fail. In test mode the same gap separates a reset gate's opening from its drain select's move |
| RST_N | VDDD | asynchronous reset, released inside at a PHI2 fall |
| EXPOSE | VDDD | a rise resets every pixel to VRST for 2 us, then the pixels integrate |
| START | VDDD | reads coefficient COEF, or COEF through 15 in index order when ALL is high |
| COEF[3:0], ALL, GAIN1, GAIN2, TEST, MODE[1:0] | VDDD | latched at START; GAIN1 and GAIN2 high select C1 = 4 Cpix and C2 = 16 Cpix; MODE selects the Haar set (0), the Walsh set (1) or the loaded pattern (2) |
| SCK, SDI | VDDD | pattern register clock (up to 10 MHz) and data, taken at SCK's rise |
| WOUT | VREF - 0.85 V to VREF + 0.4 V | coefficient output, for a load of 1 pF |
| VALID, INDEX[3:0], CONV_B | VDDD | VALID is high for the last 440 ns of a conversion, and WOUT must be sampled at its fall, when it holds coefficient INDEX. CONV_B is high for the signal sample of a test-mode pattern |
| FLAG | VDDD | high from an accepted START in mode 2 whose pattern has a row or column with both bits set, until the next accepted START |

A 3T pixel integrates until it is sampled, so the light must end before START (a shutter or pulsed light). START never resets the pixels, so you can read one image several times. VAPS is calibrated on the chip 20 mV above the highest dark level of the tile's pixels, so that a follower whose plate is held at VAPS is cut off. One conversion takes 2 us, in four phases A to D, and the sixteen take 32 us.

## Readout modes

| MODE | patterns | INDEX |
| --- | --- | --- |
| 0 | the sixteen Haar patterns | COEF, or COEF through 15 with ALL |
| 1 | the sixteen 2-D Walsh patterns in sequency order, rows w_p and columns w_q | 4p + q, or COEF through 15 with ALL |
| 2 | the loaded pattern, read once | 0 |
| 3 | none: START is ignored, as during a readout | |

The Walsh sequences are w0 = (+,+,+,+), w1 = (+,+,-,-), w2 = (+,-,-,+) and w3 = (+,-,+,-), element 0 first. A loaded pattern is a 16-bit word shifted in on SDI at SCK's rise, most significant bit first: bits 15 to 12 mark the rows of weight +1, 11 to 8 the rows of weight -1, 7 to 4 the columns of weight +1 and 3 to 0 the columns of weight -1, bit k of each mask for row or column k. A row or column with both bits set reads as weight 0 and raises FLAG. An accepted START copies the register into a latch that the readout alone reads, so you can shift the next pattern in during a readout. Keep SCK still while START is high. A loaded pattern with more than two rows of weight -1 is read with every row and column weight negated, which leaves each pixel's weight unchanged and keeps the column stages within their output range. At the highest gain a pattern must have at most eight pixels of weight -1. doc/datasheet.rst gives the timing and the swing rules.

## Layout

Both switched-capacitor stages are drawn by short Magic scripts, which `make layout` turns into GDS under build/layout. layout/ota.tcl draws the OTA once as its own cell, and layout/column_amp.tcl and layout/summing_amp.tcl each place that cell and draw their switches and capacitor array around it. layout/common.tcl holds the drawing procedures and the channel track table that the three scripts share. The scripts place the kit's devices through Magic's sg13g2 generators and wire them with plain boxes and vias.

### OTA cell

The OTA's NMOS and PMOS rows share one routing channel on metal3. The input pair is drawn ABBA, the mirror and cascode pairs sit side by side in one orientation, and a p+ ring to vss and an n-well ring to vdd surround the two rows. The sixteen compensation units form a plain array above the PMOS row. Every port leaves on the cell's east side, where a stage continues the channel tracks and the rings. The inverting input (the column line or the summing node) runs on TopMetal1 below the NMOS ring, away from the output and the switch enables.

| figure | value | run |
| --- | --- | --- |
| size | 87.41 x 106.53 um (9,312 um2) | `signoff run signoff/column_amp.toml`, which checks the cell on its own (DRC, LVS) |
| ports | inp, inn, out, ib, vdd, vss | |

### Column stage

![Column stage layout](doc/column_amp_layout.png)

The four Cpix units, the four fixed C1 units and the twelve switched C1 units form one common-centroid array of 50 fF units (right), with a ring of dummy units. Rows of column-line units alternate with rows of bank units, every unit sits in a hole of a vss mesh, and a vss line runs between each top-plate bus and the next row, so that the column line faces only its own plates and ground. The column buses leave the array on the opposite side from the bank buses. The OTA cell sits at the left, and the switches (SR1, the tie and four G1 gates) continue its rows. The column line leaves each switch outward on TopMetal1 and crosses the channel over a metal5 vss shield.

| figure | value | run |
| --- | --- | --- |
| area | 25,444 um2 | `signoff run signoff/column_amp.toml` on commit ac389e9, unchanged with the OTA cell placed |
| DRC (kit KLayout deck) | 0 errors | same run |
| LVS | match, 81 devices and 12 ports | same run |
| extracted wiring | 784 fF | same layout, `signoff run signoff/column_amp.toml` during the layout work |
| gain, extracted against schematic | 0.249836 against 0.250007 at tt (-0.07 %), within 0.072 % at ss_cold and ff_hot | `signoff sim signoff/column_amp.toml column_linearity` with and without `--schematic`, run while that bench still held schematic pixels |
| offset at Vamp, extracted against schematic | -0.082 against -0.054 mV at tt, within 0.1 mV at ss_cold and ff_hot | same runs |

signoff/column_amp.toml signs off the drawn stage alone (DRC, LVS, extraction, its locked column_linearity row and the planted layout fault, a C1 unit wired to a pixel line, which LVS catches), and the OTA cell on its own (DRC and LVS). In signoff/fourhaar.toml column_amp carries its layout, so every bench that instantiates column_amp simulates the extracted netlist. The stability and noise benches build both stages from their schematic parts, because stability breaks the loop inside a stage and the noise terms are found by device name. They add each drawn stage's extracted wiring to AC ground as loads: 78 fF on the column line and 242 fF on the column output, 201 fF on the summing node and 608 fF on the summing output.

Moving the OTA into its own cell kept every OTA device where the column stage had drawn it, so the extracted device list, and with it the fixed-seed mismatch draws, stayed the same. The column stage's rows before and after, from the CI run of commit b0b86f1 and from `signoff sim signoff/fourhaar.toml BENCH` on the tree of commit 0a56249 (offset and pixel_gain at ss_cold and ff_hot before the change from the same command on commit b0b86f1):

| row | corner | before | after | change |
| --- | --- | --- | --- | --- |
| column_linearity | tt, ss_cold, ff_hot | 0.0273, 0.0162, 0.0455 mV | 0.0323, 0.0132, 0.0476 mV | at most 0.005 mV |
| settling_column (C1 = 4, 16 units) | tt | 0, 0 mV | 0, 0.001 mV | 0.001 mV |
| settling_column | ss_cold | 0.0028, 0.001 mV | 0.0028, 0.001 mV | 0 |
| settling_column | ff_hot | 0.0121, 0.004 mV | 0.0122, 0.004 mV | 0.0001 mV |
| pixel_gain_sigma | tt, ss_cold, ff_hot | 0.20365, 0.20059, 0.20179 % | 0.20022, 0.20331, 0.20092 % | at most 0.0034 % |
| offset_column_sigma | tt, ss_cold, ff_hot | 4.069156, 4.055123, 4.083444 mV | 4.069200, 4.055150, 4.083474 mV | at most 0.00004 mV |

### Summing stage

![Summing stage layout](doc/summing_amp_layout.png)

The sixteen input units (four for each column) and the C2 bank (16 fixed and 48 switched units) form one common-centroid array of 80 units (right) with a ring of dummy units, ten columns by twelve rows. Each input group has one unit in each half of its row and the point-mirrored pair in the other input row, and the fixed and switched C2 rows lie symmetrically about the centre, so that every group's centroid is the array's centre. Mirroring the array about its vertical axis swaps groups 0 and 3, and 1 and 2. The array keeps the column stage's method: a vss mesh around every unit, a vss line between each top-plate bus and the next row, and the summing node's buses on the side opposite the bank's. The OTA cell sits at the left, followed by SR2, the tie, the eight G2 gates and the CSA and CSB switches of each column, so that the plate lines stay short and never pass a switch on the summing node. The summing node leaves each switch outward on TopMetal1 and crosses the channel over a metal5 vss shield. The area above the switch rows is still empty and will be filled when the block is assembled.

| figure | value | run |
| --- | --- | --- |
| area | 64,387 um2 (346.26 x 185.95 um) | `signoff run signoff/summing_amp.toml` on commit 4421f1d |
| DRC (kit KLayout deck) | 0 errors | same run |
| LVS | match, 189 devices and 20 ports | same run |
| extracted wiring | 1,826 fF | same run |
| wiring to AC ground | summing node 201 fF, output 608 fF, bank 259 fF | `signoff extract signoff/summing_amp.toml summing_amp` |
| coupling from each plate line to the summing node | 2.36, 2.37, 2.38, 2.41 fF | same extraction |

Most of the output's wiring is the bottom plates of the 64 C2 units beside the vss mesh. The schematic had estimated 80 fF, and on its 10 uA bias the OTA missed the settling row on the drawn stage (0.54 to 0.72 mV), so the bias network gives the summing OTA 20 uA (doc/design_notes.rst). Each plate line's coupling to the summing node is about 0.58 fF of a unit's own fringe for each of its four units, which scales the inputs and C2 alike, and the four lines differ by 0.05 fF, 0.024 % of an input.

The summing_gain bench (benches/model/summing.sp) gives the stage's gain and offset, extracted against its schematic, with the schematic on the same 20 uA (`signoff sim signoff/fourhaar.toml summing_gain` with and without `--schematic` on commit 4421f1d):

| figure | corner | extracted | schematic |
| --- | --- | --- | --- |
| gain at C2 = 16 units (4 Cpix/C2 = 0.25) | tt, ss_cold, ff_hot | 0.249886, 0.249889, 0.249883 | 0.249918, 0.249915, 0.249919 |
| gain at C2 = 64 units (0.0625) | tt, ss_cold, ff_hot | 0.0625158, 0.0625133, 0.0625192 | 0.0624883, 0.0624892, 0.0624883 |
| offset in reset (WOUT - VREF) | tt, ss_cold, ff_hot | -0.132, -0.122, -0.153 mV | -0.132, -0.122, -0.153 mV |
| output at weight 0 after hold (offset and SR2's charge) | tt, ss_cold, ff_hot | -0.282, -0.332, -0.229 mV | -0.152, -0.216, -0.089 mV |

signoff/summing_amp.toml signs off the drawn stage alone: DRC, LVS, extraction, its locked settling_summing row and the planted layout fault, a fixed C2 unit wired to the plate of column 2, which LVS catches. Its bench, benches/settle_summing_drawn.sp, holds the extracted stage and kit devices only. Each input is driven through an equivalent of the column stage in hold, a resistance to the held level with a capacitance on the node, which a 1 uA step into the extracted column stage's output gives at each corner (`signoff sim records/column_drive.toml column_drive`):

| corner | resistance | capacitance | time constant |
| --- | --- | --- | --- |
| tt | 16.23 kohm | 1.277 pF | 20.7 ns |
| ss_cold | 14.89 kohm | 1.365 pF | 20.3 ns |
| ff_hot | 18.24 kohm | 1.190 pF | 21.7 ns |

The output drives 1 pF, ib takes 20 uA from a current source, and the switches move with 3 ns edges in the tile's phase order, CSA and CSB 10 ns after SR2. In signoff/fourhaar.toml summing_amp carries its layout too, so the tile, model, settle_summing, summing_gain and offset benches simulate its extraction. The planted circuit fault that removed a C2 unit from the summing stage's schematic could no longer reach any figure once the stage was drawn, so the circuit fault that moves a figure of the model is now summing_bias_mirror_narrow: the summing OTA's mirror in the bias network drawn a tenth as wide, which the summing_gain bench, whose gains the model takes, catches at every corner.

### Linearity of the drawn column stage

The locked column_linearity row of signoff/column_amp.toml runs benches/column_linearity_drawn.sp, which holds the extracted column stage and kit devices only. Each plate is driven by a PWL source through a resistor equal to the pixel follower's output impedance, with the timing of fourhaar's benches/column_linearity.sp: the plate follows its pixel in A and returns to VAPS in B to D, and the pixel is reset in C and D, so the nine conversions swing 0 to 0.8 V below the dark level, with VAPS 20 mV above it. The OTA's ib input takes 10 uA from a current source. The output drives one summing-stage input, four 50 fF units behind CSA and CSB switches written with the kit's devices at the sizes and junction areas of transmission_gate, because that cell has no layout. scripts/column_linearity.py reads the waveforms as before.

The pixel figures differ by corner, and the deck picks them by the corner's supply. `signoff sim records/pixel_drive.toml pixel_drive --corner C` runs benches/pixel_drive.sp, one schematic pixel with the bias network and an OTA on ib0, and prints the follower impedance at nine plate levels 0.1 V apart and the OTA's bias current. The dark levels are those printed by `signoff sim signoff/fourhaar.toml column_linearity --corner C`.

| corner | follower impedance, mid swing (range) | OTA bias | dark level | INL, drawn bench | INL, schematic pixels |
| --- | --- | --- | --- | --- | --- |
| tt | 84.34 kohm (82.97 to 86.21) | 10.000 uA | 1.4498 V | 0.0339 mV | 0.0273 mV |
| ss_cold | 72.75 kohm (71.45 to 74.65) | 10.000 uA | 1.3648 V | 0.0184 mV | 0.0162 mV |
| ff_hot | 98.52 kohm (97.10 to 100.33) | 10.000 uA | 1.5462 V | 0.0461 mV | 0.0455 mV |

The drawn-bench figures come from `signoff run signoff/column_amp.toml` on commit b6aa2dd, which ended in SIGNOFF PASS with the planted fault caught by LVS. The schematic-pixel figures and the dark levels are from fourhaar's column_linearity bench on commit beb4eff, the parent of b6aa2dd, which changes neither that bench nor its cells. In B to D the row switch holds the real plate through about 0.75 kohm (745 ohm at tt). The figure hardly depends on the resistor: ngspice on the tt run deck with 745 ohm and with 200 kohm gave 0.0335 and 0.0325 mV.

## Results

The datasheet, doc/datasheet.rst, has every row of the specification with its figure at each corner, its source (model, schematic or extracted layout) and its run, the test-mode timing and fit, the crossed corners and the plots.

In `bash .ci/run` on a clean clone of commit 16cbeb1 with an empty HOME (9 min 3 s on 8 cores, 41 min of user CPU and 1 min of system CPU), `signoff run` ended in SIGNOFF PASS on all three configurations: signoff/column_amp.toml, with the OTA cell checked on its own and the layout fault caught; signoff/summing_amp.toml, with its layout fault caught; and signoff/fourhaar.toml, with all 24 rows met and all seven planted faults caught. signoff/pending lists only the locked block that is not built yet (the drawn analog block). Every bench that holds a stage simulates its extraction. The spec/values.csv of all three configurations is identical to that of the CI run of commit 4421f1d, which the tables below also name, and to that of commit 44671b1 (9 min 22 s, 42 min of CPU), whose layout scripts share more procedures and write the same geometry.

| row | tt, ss_cold, ff_hot | limit |
| --- | --- | --- |
| coefficient_error (whole tile, extracted stages) | 0.98, 1.27, 0.65 mV | at most 8 mV |
| walsh_error (Walsh set, whole tile) | 1.10 mV in CI; 1.38, 0.77 mV recorded by `make tile-modes-corners` | at most 8 mV |
| pattern_error (six loaded patterns, whole tile) | 0.99 mV in CI; 1.27, 0.80 mV recorded | at most 8 mV |
| pattern_flag (FLAG against the loaded patterns) | 0 in CI; 0, 0 recorded | 0 |
| model_agreement (worst of four pattern groups) | 0.27, 0.33, 0.45 mV | at most 4 mV |
| model in the Walsh set, test mode (recorded, `make model-walsh`) | 0.25 mV at tt | 4 mV |
| settling_summing (drawn stage alone, summing_amp.toml, C2 = 16 units) | 0.0041, 0.0039, 0.0066 mV | at most 0.5 mV |
| column_linearity (drawn stage alone, column_amp.toml) | 0.0311, 0.0165, 0.0455 mV | at most 4 mV |
| power at 3.3 V and 27 C | 1.55 mW | at most 2.2 mW |
| noise (estimate from .noise) | 293, 261, 340 uV | at most 800 uV |
| sequencer_bench, sequencer_reset | 0 failures, 0 unknown outputs | 0 |
| flow_routing, flow_setup, flow_hold | 0 violations, 1.880 ns, 0.123 ns | 0, at least 0, at least 0 |

The recorded ss_cold and ff_hot figures of the modes bench come from `make tile-modes-corners` on commit 0c0e696, with the extracted stages, and the model's Walsh figure from `make model-walsh` on commit 49aa579 (0.252, 0.156, 0.162 and 0.213 mV for pattern groups 0 to 3 at tt).

![Sixteen coefficients at tt](doc/readout_tt.png)

The sixteen coefficients of the tile bench's image at tt, each beside the equation, with extracted column and summing stages (the tt tile run of the CI run of commit 4421f1d).

![Walsh set and loaded patterns at tt](doc/walsh_tt.png)

The Walsh set and the six loaded patterns of the modes bench at tt, from the same CI run.

## Bench run times

Each bench's `minutes` is at least three times its time alone. The table gives the CI run of commit 4421f1d, on a quiet machine, where a figure comes from it, and otherwise the CI run of commit 6b4ee4f, on a machine that other simulations shared and about five times as slow, with its user CPU of one `signoff sim` with `-j 1`.

| bench | runs per corner | time of one run | slowest | minutes |
| --- | --- | --- | --- | --- |
| tile | 1 | 101.5 s of transient analysis at tt in the CI run of commit 4421f1d, 77,769 Newton iterations (12 min 44 s and 79,244 iterations in the loaded run of commit 6b4ee4f, with the schematic summing stage) | ff_hot, 104.7 s | 120 |
| tile_modes | 1, at tt only in CI | 215.8 s of transient analysis at tt in the CI run of commit 4421f1d, 159,646 iterations, about 2.1 times the tile deck | 199.8 s at ss_cold and 195.8 s at ff_hot, two runs side by side (`make tile-modes-corners` on commit 0c0e696) | 120 |
| model | 4 (pattern groups) | test-mode tile deck 61 to 68 s of transient analysis in the CI run of commit 4421f1d, about 48,400 iterations each, plus the block decks (7 min 41 s to 8 min 9 s for the tile deck at tt in the loaded run) | ff_hot, 10 min 14 s for the tile deck in the loaded run | 100 |
| column_linearity | 1 | 33 s at tt | ss_cold, 36 s | 5 |
| column_linearity in column_amp.toml | 1 | 14 s at tt (`signoff sim signoff/column_amp.toml column_linearity --corner tt`) | ss_cold, 16 s | 2 |
| settle_summing in summing_amp.toml | 2 (C2 settings) | under 1 s for both at tt on the schematic (`signoff sim` with a schematic-only configuration), 3.2 s for all six runs of the spec check in the CI run of commit 4421f1d | | 3 |
| settle_column | 2 (C1 settings) | 9 s and 11 s at tt | ss_cold C1 = 4, 15 s | 5 |
| settle_summing | 2 (C2 settings) | 1 min 23 s for both at tt | ss_cold, 2 min 57 s for both | 6 |
| summing_gain | 1 | 1 min 31 s at tt | ff_hot, 1 min 50 s | 8 |
| pixel_gain | 30 samples at tt | 3 min 5 s for the 30, about 6 s a sample | tt only | 5 |
| noise | 1 | 18 s at tt | ss_cold, 50 s | 5 |
| stability | 1 | 1 min 13 s at tt | ff_hot, 1 min 33 s | 6 |
| startup | 1 | 21 s at tt | ss_cold, 30 s | 5 |
| drivers | 1 | 1 min 27 s at tt | ss_cold, 1 min 33 s | 6 |
| offset | 30 samples at tt | 3 min 4 s for the 30, about 6 s a sample | tt only | 5 |
| sequencer | 1 (no corner) | 7.3 s with the modes (commit b3f7beb) | | 1 |
| flow | 1 for all corners | about 5 min wall on 2 cores for the one flow in the CI run of commit 4421f1d, which the other two corners' runs read | | 20 |
| column_amp.toml, whole run | | 30 s wall, 1 min 11 s of CPU (DRC 17 s) | | |

The CI run of commit 16cbeb1 took 9 min 3 s on 8 cores and 41 minutes of user CPU. On the same machine the CI run of commit b0b86f1, the last before the summing stage was drawn, took 9 min 52 s and 62 minutes, and the same commit took 52 min 13 s when it landed on the CI machine, over the 40 minutes that CI must keep. Two kinds of repeated work are gone. The flow bench ran the whole OpenROAD flow once for each corner, three at a time on two cores each, and now runs it once under a lock while the other corners read its reports (47 minutes of CPU in the CI run of commit 4421f1d). The model bench ran the same block decks for each of a corner's four pattern groups, and now runs them once for each corner. The extracted summing stage costs the tile deck about 15% more CPU for the same number of iterations (tile at tt: 101.5 s against 89.4 s of transient analysis on the same machine). If the CI machine's time scales with the CPU, a landing there takes about 52 x 41/62, or 35 minutes. The spec check of signoff/fourhaar.toml took 7 min 45 s and its seven planted faults 37 s. The two long decks run on the trapezoidal rule at reltol 1e-4 with a looser time-step tolerance, and each block bench on the loosest setting that moved none of its figures by more than a tenth of its margin, which halves their Newton iterations; doc/design_notes.rst has the settings table with its runs.

## Running

You need ngspice 45 with d_cosim and Icarus Verilog, xschem, Magic, Netgen and KLayout, Yosys, OpenROAD and OpenROAD-flow-scripts (`FLOW_HOME`, default /opt/orfs/flow), IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and matplotlib, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list in signoff/pending.

| command | what it does |
| --- | --- |
| `make readout` | runs the whole tile at tt on its test image, prints the sixteen coefficients beside the equation and writes build/readout.png |
| `make check` | what CI runs: builds the netlists, the sequencer and the layouts, runs the Python tests, runs `signoff run` on signoff/column_amp.toml, signoff/fourhaar.toml and signoff/summing_amp.toml and prints signoff/pending |
| `make layout` | draws the OTA cell and then both stages with Magic into build/layout (ota.gds, column_amp.gds, summing_amp.gds) |
| `make layout-png` | redraws doc/column_amp_layout.png and doc/summing_amp_layout.png from the GDS with KLayout's Python module (`PYTHON_EXE`) |
| `make crossings` | runs the block benches at the five crossed corners and the tile at VAPS 30 mV off, outside CI, and writes build/crossings/table.rst (about 1 hour on 3 cores) |
| `make bench-NAME CORNER=tt` | one bench at one corner (NAME is tile, tile_modes, column_linearity, settle_column, settle_summing, pixel_gain, noise, stability, startup, drivers, offset, summing_gain, model or sequencer); add `GROUP=N` for the model's pattern group |
| `make sweep` | runs the model bench's block decks at tt, the model over ten VTEST levels for every coefficient, and the fit; prints the table and writes its plot under build/sweep |
| `make tile-modes-corners` | reads the Walsh set and the loaded patterns on the transistors at ss_cold and ff_hot, outside CI, and prints walsh_error and pattern_error |
| `make model-walsh` | the model against the transistors in test mode on the Walsh set, pattern groups 0 to 3 at tt, outside CI |
| `make model-loaded` | the same for one loaded pattern with three rows of weight +1 |
| `make read-twice` | reads one image twice on the transistors at tt, with no EXPOSE between (about 15 minutes) |
| `bash benches/sequencer.sh bench reset` | the sequencer's self-checking bench and its reset test in Icarus |
| `bash flow/run.sh` | the sequencer through the kit's stock OpenROAD flow, with its router violations and worst slacks |

CI runs `bash .ci/run`, which installs the Python packages and calls `make check`.
