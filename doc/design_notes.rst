Design notes
============

Each entry is a failure met while the tile was designed: what failed, why, and the fix.

Tile operating point
--------------------
The first tile run stopped with every node at nan. Gmin and source stepping both failed because the sequencer's outputs sit at an unknown level (half VDDD from the bridges) at the operating point, so the level shifters and every switch are half on. Both tile runs now ramp the supplies from 0 V over 300 ns and start with ``uic``, which is also how the chip powers up.

Sequencer after ``reset``
-------------------------
The tile bench first found the dark levels in one transient and then re-ran the circuit after ``alterparam`` and ``reset``. ngspice's Icarus co-simulation cannot be started twice in one session ("This VVP simulation has already run"), so the second run had no sequencer. The bench now runs one transient, stops it after a dark LL conversion, sets VAPS with ``alter`` and resumes.

Sequencer phase alignment
-------------------------
The phase register is cleared into phase D, so the first clock edge after reset must be a PHI1 rise. A reset released while PHI1 was high made every phase decode run against the wrong clock. The reset is now released inside the sequencer at a PHI2 fall, so any rise of RST_N works.

Dark conversion ignored
-----------------------
The first single-run tile bench asked for the dark conversion while the frame reset was still in progress, and the sequencer ignores START then. The dark START now comes after the reset has ended, which the deck's timeline leaves room for at every phase alignment.

A node called ``all``
---------------------
A testbench node named ``all`` made ``save ... all`` write every vector (3280 columns, 650 MB). The ALL pin is fed from a node named ``all_in`` in every deck.

XSPICE halves the time step tolerance
-------------------------------------
ngspice lowers ``trtol`` to 1 for any circuit with XSPICE devices, which doubled the run time of the driver and tile benches. Both set ``xtrtol=7`` to keep the default. The driver figures moved by under 0.01 ns.

Delay cell fast when cold
-------------------------
With channel lengths of 3 and 1.5 um the CSA and CSB delay was 6.75 ns at ff_hot but 4.7 ns at the fast process, -20 C and 3.6 V, in a run of the delay cell alone with a 30 fF load, because long-channel devices are fastest when cold. The lengths were raised to 4 and 2 um, which gives 6.4 ns in that cold case (same run) and 9.06 ns at ff_hot in the drivers bench.

Photodiode leakage
------------------
The first photodiode model used the kit's n+ to p-well junction (``dantenna``, 5.6 x 5.6 um). Its model has a soft breakdown term, so it leaks 107 pA at 1.37 V and 221 pA at 2.3 V at tt and up to 744 pA at ff_hot (operating points of the diode alone). On a 22 fF node that droops 4.7 to 17 mV per microsecond in a transient run, hundreds of mV over a readout. The photodiode is now the n-well to substrate junction (``ddnwpsub``, 12 x 12 um, about 21 fF), as in a real 3T pixel. At 14 x 14 um the same operating point gave 9.2 pA at 27 C and 14 pA at 85 C.

Floating gain banks
-------------------
With G1 or G2 open the switched C1 or C2 units had no DC path, so the operating point of a block bench failed and ngspice fell back to a transient start that left the circuit unsettled (0.096 mV instead of 0.001 mV in settle_summing at ss_cold). The block benches forced the bank nodes with ``.ic``, which hid a real fault: on the chip junction leakage walks such a node over idle time until a switch junction clamps it and leaks into the summing node. Each bank now has a tie switch (one transmission gate) from the bank node to the stage output. Both plates of an idle unit then sit on the output, so the units hold no charge and the tie carries only the bank's own parasitic current. A new leaf, ``gain_driver``, turns each level-shifted gain select into the gain switch line and the tie line, break-before-make through two cross-coupled NOR gates. An overlap would be harmless anyway, because G1 and G2 move only while SR1 and SR2 short the stage. No bench sets ``.ic`` any more. settle_column at tt reads 0.0005 mV (C1 = 4 units) and 0 mV (C1 = 16 units) without it (``signoff sim settle_column --corner tt`` on commit d00b42f).

Stalled summing bench
---------------------
settle_summing at ff_hot with C2 = 64 units timed out. The internal node of a G2 switch's driver, fully on with no voltage across it, chattered near 4e-12 V and held the time step at 2.4 ps. The deck sets ``trtol=20``. On settle_column at ff_hot the same option moved Vamp by 48 uV and left the figure unchanged.

Column phase margin
-------------------
With 0.39 pF of compensation the column OTA in reset with all rows high had 65 degrees of phase margin. The compensation is now 16 units of 50 fF (0.8 pF) on the OTA output, which gives 69 degrees at ss_cold and also lowers the output noise of that configuration from 265 to 189 uV at tt.

Pixel reset noise read too high
-------------------------------
The noise bench first took the pixel reset term from the PD voltage in ``.noise``, which read 3.7 times too high (350 uV at WOUT at tt), because it counts charge that only moves inside the photodiode. The term is now the charge that flows through each pixel's reset drain.

Short bank tie gap
------------------
The first gain driver let each NOR start to switch as soon as the other line left its rail, so the lock-out was only about two gate delays: 0.27 ns on the G2 line at tt and 0.21 ns at the fast, cold, high-supply crossing, in the drivers bench (``signoff sim drivers`` and the crossings runs on commit 8cc8603). The middle inverter of each feedback path now has 4 um (PMOS) and 8 um (NMOS) channels. The gap is 2.19 ns at tt, 1.60 ns at ff, -20 C and 3.6 V, and 3.06 ns at ss, 85 C and 3.0 V (``signoff sim crossings/fourhaar_crossings.toml drivers`` on commit ac389e9), and the row bank_tie_gap holds it to 1 ns.

Operating point of the drivers bench
------------------------------------
The drivers bench finds its operating point with the sequencer's bridges at half VDDD. The cross-coupled NOR pair of a gain driver then lost Newton's iteration at tt with res, cap and hbt at wcs ("timestep too small" at ``xctl.x_gain1.qa``), and after the gain driver's middle stages were lengthened, at tt and at ff, -20 C, 3.6 V too. The deck now sets a ``.nodeset`` on both gain drivers at the reset state (gain switch open, tie closed), which only seeds the operating point.

Second reset in the drivers bench
---------------------------------
To switch a gain line in both directions inside its 9.2 us, the drivers bench resets the sequencer a second time. The first attempt released that reset in phase A, where it opened SR2 asynchronously and sr2_lead read -98.7 ns. The second reset now falls in the clock gap after the last checked phase, where every gated switch is already open.

Stability operating points
--------------------------
Plain Newton iteration never converges on the stability circuit, so every analysis fell back to gmin stepping after 100 wasted iterations. The deck sets ``noopiter``, and each CSB setting of the summing stage is measured once instead of twice, which cut the run from 4 min 18 s to 3 min 53 s at tt with every margin unchanged within 0.0004 degrees.

Layout rules met while drawing the column stage
-----------------------------------------------
The kit's Magic via procedures read the box in internal units and refused every via until the script switched units around each call. Narrow switch contact pads and the middle metals of via stacks broke the minimum-area rules (M1.d, M2/M3.d) and were padded. Gaps under 0.86 um between the guard rings and the devices were bridged into thin-oxide slivers (TGO.f), so the rings stand 1.5 um off the devices and their diffusion is 0.2 um wider. The widened n-well tie then lost its 0.62 um well enclosure (NW.e1) and was widened inward instead. The dummy units put vss on both sides of one gap, and two vss buses overwrote each other in the script until the buses were keyed by zone.

Column line coupling in the first layout
----------------------------------------
The first drawn column stage had a gain of 0.2382 against 0.25001 on the schematic and an offset of 5.35 mV against -0.05 mV at tt (``signoff sim signoff/column_amp.toml column_linearity``, extracted and ``--schematic``, on commit d6b9062). About 10 fF from the column line to the bank and the output added to C1 (with G1 open the bank is tied to the output), which reaches a full-scale LL coefficient as about 38 mV. SR1's gate lines coupled unequally to the column line (0.376 fF from sr1 against 0.230 fF from its complement) and sr1 coupled to the output by 1.95 fF, which together gave most of the offset. The column line now leaves each switch outward on TopMetal1 and crosses the channel over a metal5 vss shield. The capacitor units sit in holes of a vss mesh, with a vss line between every top-plate bus and the next row, column-line rows alternate with bank rows, and the column buses leave on the opposite side from the bank buses. The G1 pass devices have one contact per column on the column-line side. The gain is now 0.249836 (-0.07%) and the offset -0.082 mV at tt, and both stay within 0.07% and 0.1 mV of the schematic at ss_cold and ff_hot and with C1 = 16 units.

The extracted devices carry ``pre_layout=0``, which removes most of the PMOS gate overlap from the model on the expectation that extraction adds the gate-to-contact fringe back. Magic adds back less of it, so SR1 opened with too little complement feedthrough and left 0.65 mV of offset with every wiring capacitor deleted. Each pass PMOS on the column line runs its gate line 0.45 um along the column strap (``gate_trim`` in layout/column_amp.tcl, about 0.06 fF), which balances the residual at all three corners. The trim is sized on Magic's extraction, so if silicon carries the whole fringe that the kit model assumes it would over-balance, by about 0.7 mV at Vamp.

Noise terms on the drawn column stage
-------------------------------------
Once column_amp carried its layout, the noise bench's post script failed at ff_hot ("the closed switch ... xsr1 adds no noise"), because it finds each noise term by device name and the extracted netlist renumbers the devices. The noise row is a schematic figure, so the bench now builds each column stage from its schematic OTA and column network, with the drawn stage's extracted wiring to AC ground added on the column line (78 fF) and the output (243 fF). The stability bench does the same. The LL noise at ff_hot is 337.35 uV with these loads (``signoff sim noise --corner ff_hot``), against 326.73 uV with no column wiring at all.

Vref beside the summing stage's output
--------------------------------------
The summing stage continues the OTA cell's channel tracks east. At first vref stayed on the OTA's inp track as far as the CSB switches, beside the out track for about 140 um, and the extraction gave 20.5 fF from out to vref (``signoff extract signoff/summing_amp.toml summing_amp`` on commit da60c87). That loads the output and, in the tile, kicks the shared reference at every output step. Vref now leaves the inp track 1.5 um past the cell's east side and runs on its own track above the plate and amp tracks, and the coupling is 6.2 fF (commit 7c4b9be).

Tile run time
-------------
The tile deck took 39 min 34 s of CPU at tt with the drawn column stage (``signoff sim tile --corner tt`` on commit aba2bf6), against 16 min 16 s for the schematic tile of commit e452f07 in an earlier measurement. To split the cause, the first 8 us of the tile deck were run side by side on the same machine: 396 s for commit e452f07, 433 s for the current schematic and 458 s with the drawn column stage, with nearly the same number of time points (6669 to 6722). The bank ties and gain drivers cost about 9% and the extraction about 6%, and the rest is the machine, which ran about twice as slow as in the earlier measurement. The tile's ``minutes`` is 120, three times its time alone here. The readout at tt read every coefficient within 0.85 mV (0.39 mV before), and its largest errors are in detail coefficients near zero, each 0.2 to 0.8 mV below the equation.

Crossed corners
---------------
The sign-off corners pair the slow process with the cold end and the fast process with the hot end. Before the corners count as closed, the shortest bench of each block was run once at five crossed corners, and the tile bench at tt with VAPS 30 mV below and 30 mV above the level that it calibrates. These runs are not part of CI. You start them with ``make crossings``, which runs at most three simulations at once and writes the tables below to build/crossings/table.rst (``scripts/crossings_table.py``). Each run leaves build/crossings/BENCH.CROSSING.log with the command, the commit and the number of changed files, the number of estimated wire loads in spice/column_amp.spice, everything that ``signoff sim`` printed, its exit status and its times. A log that exists is not run again, so you delete it to repeat a run, and a run that fails still gets a log and a row.

The crossed corners are defined in crossings/fourhaar_crossings.toml, which includes signoff/fourhaar.toml and so shares its benches, cells, options and rows. It lives outside signoff/ because CI runs every configuration there. The tile runs set ``vaps_offset``, a parameter of benches/tile.sp that is added to the calibrated level and is 0 in sign-off.

============  =======  =====  ===========  =============  ======
Corner        Process  VDD    Temperature  res, cap, hbt  VDDD
============  =======  =====  ===========  =============  ======
ss_hot_low    ss       3.0 V  85 C         wcs            1.08 V
ff_hot_low    ff       3.0 V  85 C         bcs            1.08 V
ff_cold_high  ff       3.6 V  -20 C        bcs            1.32 V
tt_wcs        tt       3.3 V  27 C         wcs            1.2 V
tt_bcs        tt       3.3 V  27 C         bcs            1.2 V
============  =======  =====  ===========  =============  ======

Every figure below is from the schematic, and the column stage had no estimated wire loads (as committed with its layout in d6b9062). The drawn column stage was not yet simulated in these runs. Every row is met at every crossing. The drivers bench first failed at tt_wcs, where its operating point was lost in a gain driver (see "Operating point of the drivers bench"), and its bank_tie_gap read 0.21 to 0.38 ns before the gain driver was slowed (see "Short bank tie gap"). The drivers runs below are the repeat on commit ac389e9, after both fixes. The largest settling figure is settle_summing at ss_hot_low with C2 = 16 units (0.0896 mV), and at VAPS 30 mV below and above its calibrated level the tile read every coefficient within 0.406 mV and 0.405 mV.

================  ============  ========================  ============================================  ===========  ====================  =============================
Bench             Crossing      Row                       Figures                                       Limit        Result                Run
================  ============  ========================  ============================================  ===========  ====================  =============================
column_linearity  ss_hot_low    column_linearity          0.0398 mV                                     at most 4    met on the schematic  column_linearity.ss_hot_low
column_linearity  ss_hot_low    column_linearity_stretch  0.0398 mV                                     at most 2    met on the schematic  column_linearity.ss_hot_low
column_linearity  ff_hot_low    column_linearity          0.0879 mV                                     at most 4    met on the schematic  column_linearity.ff_hot_low
column_linearity  ff_hot_low    column_linearity_stretch  0.0879 mV                                     at most 2    met on the schematic  column_linearity.ff_hot_low
column_linearity  ff_cold_high  column_linearity          0.0778 mV                                     at most 4    met on the schematic  column_linearity.ff_cold_high
column_linearity  ff_cold_high  column_linearity_stretch  0.0778 mV                                     at most 2    met on the schematic  column_linearity.ff_cold_high
column_linearity  tt_wcs        column_linearity          0.0486 mV                                     at most 4    met on the schematic  column_linearity.tt_wcs
column_linearity  tt_wcs        column_linearity_stretch  0.0486 mV                                     at most 2    met on the schematic  column_linearity.tt_wcs
column_linearity  tt_bcs        column_linearity          0.0815 mV                                     at most 4    met on the schematic  column_linearity.tt_bcs
column_linearity  tt_bcs        column_linearity_stretch  0.0815 mV                                     at most 2    met on the schematic  column_linearity.tt_bcs
settle_column     ss_hot_low    settling_column           0.0054 (c1_units=4), 0.003 (c1_units=16) mV   at most 0.5  met on the schematic  settle_column.ss_hot_low
settle_column     ff_hot_low    settling_column           0.0076 (c1_units=4), 0.003 (c1_units=16) mV   at most 0.5  met on the schematic  settle_column.ff_hot_low
settle_column     ff_cold_high  settling_column           0.0041 (c1_units=4), 0.0 (c1_units=16) mV     at most 0.5  met on the schematic  settle_column.ff_cold_high
settle_column     tt_wcs        settling_column           0.0004 (c1_units=4), 0.001 (c1_units=16) mV   at most 0.5  met on the schematic  settle_column.tt_wcs
settle_column     tt_bcs        settling_column           0.0009 (c1_units=4), 0.0 (c1_units=16) mV     at most 0.5  met on the schematic  settle_column.tt_bcs
settle_summing    ss_hot_low    settling_summing          0.0896 (c2_units=16), 0.001 (c2_units=64) mV  at most 0.5  met on the schematic  settle_summing.ss_hot_low
settle_summing    ff_hot_low    settling_summing          0.0146 (c2_units=16), 0.002 (c2_units=64) mV  at most 0.5  met on the schematic  settle_summing.ff_hot_low
settle_summing    ff_cold_high  settling_summing          0.0011 (c2_units=16), 0.001 (c2_units=64) mV  at most 0.5  met on the schematic  settle_summing.ff_cold_high
settle_summing    tt_wcs        settling_summing          0.02 (c2_units=16), 0.001 (c2_units=64) mV    at most 0.5  met on the schematic  settle_summing.tt_wcs
settle_summing    tt_bcs        settling_summing          0.0038 (c2_units=16), 0.0 (c2_units=64) mV    at most 0.5  met on the schematic  settle_summing.tt_bcs
stability         ss_hot_low    stability_column          69.1105 deg                                   at least 60  met on the schematic  stability.ss_hot_low
stability         ss_hot_low    stability_summing         76.4567 deg                                   at least 60  met on the schematic  stability.ss_hot_low
stability         ff_hot_low    stability_column          69.7331 deg                                   at least 60  met on the schematic  stability.ff_hot_low
stability         ff_hot_low    stability_summing         76.2525 deg                                   at least 60  met on the schematic  stability.ff_hot_low
stability         ff_cold_high  stability_column          72.3106 deg                                   at least 60  met on the schematic  stability.ff_cold_high
stability         ff_cold_high  stability_summing         78.1025 deg                                   at least 60  met on the schematic  stability.ff_cold_high
stability         tt_wcs        stability_column          71.8724 deg                                   at least 60  met on the schematic  stability.tt_wcs
stability         tt_wcs        stability_summing         77.1212 deg                                   at least 60  met on the schematic  stability.tt_wcs
stability         tt_bcs        stability_column          70.3119 deg                                   at least 60  met on the schematic  stability.tt_bcs
stability         tt_bcs        stability_summing         76.5854 deg                                   at least 60  met on the schematic  stability.tt_bcs
tile              vaps_low      readout_tt                0.4062 mV                                     at most 8    met on the schematic  tile.vaps_low
tile              vaps_low      coefficient_error         0.4062 mV                                     at most 8    met on the schematic  tile.vaps_low
tile              vaps_low      power                     1.3148 mW                                     at most 2.2  met on the schematic  tile.vaps_low
tile              vaps_high     readout_tt                0.4054 mV                                     at most 8    met on the schematic  tile.vaps_high
tile              vaps_high     coefficient_error         0.4054 mV                                     at most 8    met on the schematic  tile.vaps_high
tile              vaps_high     power                     1.31264 mW                                    at most 2.2  met on the schematic  tile.vaps_high
startup           ss_hot_low    startup                   0 %                                           at most 5    met on the schematic  startup.ss_hot_low
startup           ff_hot_low    startup                   0 %                                           at most 5    met on the schematic  startup.ff_hot_low
startup           ff_cold_high  startup                   0 %                                           at most 5    met on the schematic  startup.ff_cold_high
startup           tt_wcs        startup                   0 %                                           at most 5    met on the schematic  startup.tt_wcs
startup           tt_bcs        startup                   0 %                                           at most 5    met on the schematic  startup.tt_bcs
drivers           ss_hot_low    sr2_lead                  16.928 ns                                     at least 5   met on the schematic  drivers.ss_hot_low
drivers           ss_hot_low    switch_sequence           0                                             at most 0    met on the schematic  drivers.ss_hot_low
drivers           ss_hot_low    bank_tie_gap              3.055 ns                                      at least 1   met on the schematic  drivers.ss_hot_low
drivers           ff_hot_low    sr2_lead                  12.297 ns                                     at least 5   met on the schematic  drivers.ff_hot_low
drivers           ff_hot_low    switch_sequence           0                                             at most 0    met on the schematic  drivers.ff_hot_low
drivers           ff_hot_low    bank_tie_gap              2.645 ns                                      at least 1   met on the schematic  drivers.ff_hot_low
drivers           ff_cold_high  sr2_lead                  7.1 ns                                        at least 5   met on the schematic  drivers.ff_cold_high
drivers           ff_cold_high  switch_sequence           0                                             at most 0    met on the schematic  drivers.ff_cold_high
drivers           ff_cold_high  bank_tie_gap              1.595 ns                                      at least 1   met on the schematic  drivers.ff_cold_high
drivers           tt_wcs        sr2_lead                  11.57 ns                                      at least 5   met on the schematic  drivers.tt_wcs
drivers           tt_wcs        switch_sequence           0                                             at most 0    met on the schematic  drivers.tt_wcs
drivers           tt_wcs        bank_tie_gap              2.193 ns                                      at least 1   met on the schematic  drivers.tt_wcs
drivers           tt_bcs        sr2_lead                  10.015 ns                                     at least 5   met on the schematic  drivers.tt_bcs
drivers           tt_bcs        switch_sequence           0                                             at most 0    met on the schematic  drivers.tt_bcs
drivers           tt_bcs        bank_tie_gap              2.194 ns                                      at least 1   met on the schematic  drivers.tt_bcs
================  ============  ========================  ============================================  ===========  ====================  =============================

The runs, with the state of the tree and their times (wall and user time with three simulations sharing the machine):

=============================  =============================================================================================================================================  =============================  =====================  ====  ================================
Run                            Command                                                                                                                                        Tree                           column_amp wire loads  Exit  Times
=============================  =============================================================================================================================================  =============================  =====================  ====  ================================
column_linearity.ss_hot_low    signoff sim crossings/fourhaar_crossings.toml column_linearity --corner ss_hot_low -j 1 --out build/crossings/column_linearity.ss_hot_low      d6b9062 with 10 changed files  0                      0     25.603 s wall, 25.422 s user
column_linearity.ff_hot_low    signoff sim crossings/fourhaar_crossings.toml column_linearity --corner ff_hot_low -j 1 --out build/crossings/column_linearity.ff_hot_low      d6b9062 with 10 changed files  0                      0     33.365 s wall, 33.234 s user
column_linearity.ff_cold_high  signoff sim crossings/fourhaar_crossings.toml column_linearity --corner ff_cold_high -j 1 --out build/crossings/column_linearity.ff_cold_high  d6b9062 with 10 changed files  0                      0     33.488 s wall, 33.191 s user
column_linearity.tt_wcs        signoff sim crossings/fourhaar_crossings.toml column_linearity --corner tt_wcs -j 1 --out build/crossings/column_linearity.tt_wcs              d6b9062 with 10 changed files  0                      0     32.679 s wall, 32.380 s user
column_linearity.tt_bcs        signoff sim crossings/fourhaar_crossings.toml column_linearity --corner tt_bcs -j 1 --out build/crossings/column_linearity.tt_bcs              d6b9062 with 10 changed files  0                      0     26.034 s wall, 25.832 s user
settle_column.ss_hot_low       signoff sim crossings/fourhaar_crossings.toml settle_column --corner ss_hot_low -j 1 --out build/crossings/settle_column.ss_hot_low            d6b9062 with 10 changed files  0                      0     19.778 s wall, 19.737 s user
settle_column.ff_hot_low       signoff sim crossings/fourhaar_crossings.toml settle_column --corner ff_hot_low -j 1 --out build/crossings/settle_column.ff_hot_low            d6b9062 with 10 changed files  0                      0     19.826 s wall, 19.716 s user
settle_column.ff_cold_high     signoff sim crossings/fourhaar_crossings.toml settle_column --corner ff_cold_high -j 1 --out build/crossings/settle_column.ff_cold_high        d6b9062 with 10 changed files  0                      0     20.904 s wall, 20.563 s user
settle_column.tt_wcs           signoff sim crossings/fourhaar_crossings.toml settle_column --corner tt_wcs -j 1 --out build/crossings/settle_column.tt_wcs                    d6b9062 with 10 changed files  0                      0     21.342 s wall, 21.201 s user
settle_column.tt_bcs           signoff sim crossings/fourhaar_crossings.toml settle_column --corner tt_bcs -j 1 --out build/crossings/settle_column.tt_bcs                    d6b9062 with 10 changed files  0                      0     19.901 s wall, 19.805 s user
settle_summing.ss_hot_low      signoff sim crossings/fourhaar_crossings.toml settle_summing --corner ss_hot_low -j 1 --out build/crossings/settle_summing.ss_hot_low          d6b9062 with 10 changed files  0                      0     133.663 s wall, 131.534 s user
settle_summing.ff_hot_low      signoff sim crossings/fourhaar_crossings.toml settle_summing --corner ff_hot_low -j 1 --out build/crossings/settle_summing.ff_hot_low          d6b9062 with 11 changed files  0                      0     111.669 s wall, 111.655 s user
settle_summing.ff_cold_high    signoff sim crossings/fourhaar_crossings.toml settle_summing --corner ff_cold_high -j 1 --out build/crossings/settle_summing.ff_cold_high      d6b9062 with 11 changed files  0                      0     123.745 s wall, 123.747 s user
settle_summing.tt_wcs          signoff sim crossings/fourhaar_crossings.toml settle_summing --corner tt_wcs -j 1 --out build/crossings/settle_summing.tt_wcs                  d6b9062 with 11 changed files  0                      0     133.752 s wall, 133.513 s user
settle_summing.tt_bcs          signoff sim crossings/fourhaar_crossings.toml settle_summing --corner tt_bcs -j 1 --out build/crossings/settle_summing.tt_bcs                  d6b9062 with 11 changed files  0                      0     170.608 s wall, 167.226 s user
stability.ss_hot_low           signoff sim crossings/fourhaar_crossings.toml stability --corner ss_hot_low -j 1 --out build/crossings/stability.ss_hot_low                    d6b9062 with 11 changed files  0                      0     217.586 s wall, 216.731 s user
stability.ff_hot_low           signoff sim crossings/fourhaar_crossings.toml stability --corner ff_hot_low -j 1 --out build/crossings/stability.ff_hot_low                    d6b9062 with 11 changed files  0                      0     230.637 s wall, 220.202 s user
stability.ff_cold_high         signoff sim crossings/fourhaar_crossings.toml stability --corner ff_cold_high -j 1 --out build/crossings/stability.ff_cold_high                d6b9062 with 11 changed files  0                      0     206.478 s wall, 206.203 s user
stability.tt_wcs               signoff sim crossings/fourhaar_crossings.toml stability --corner tt_wcs -j 1 --out build/crossings/stability.tt_wcs                            d6b9062 with 11 changed files  0                      0     202.558 s wall, 202.845 s user
stability.tt_bcs               signoff sim crossings/fourhaar_crossings.toml stability --corner tt_bcs -j 1 --out build/crossings/stability.tt_bcs                            d6b9062 with 11 changed files  0                      0     192.007 s wall, 192.565 s user
tile.vaps_low                  signoff sim crossings/fourhaar_crossings.toml tile --corner tt --at vaps_offset=-0.03 -j 1 --out build/crossings/tile.vaps_low                 d00b42f with 6 changed files   0                      0     2109.701 s wall, 2066.773 s user
tile.vaps_high                 signoff sim crossings/fourhaar_crossings.toml tile --corner tt --at vaps_offset=0.03 -j 1 --out build/crossings/tile.vaps_high                 d00b42f with 6 changed files   0                      0     2061.451 s wall, 2020.700 s user
startup.ss_hot_low             signoff sim crossings/fourhaar_crossings.toml startup --corner ss_hot_low -j 1 --out build/crossings/startup.ss_hot_low                        d6b9062 with 11 changed files  0                      0     17.600 s wall, 17.615 s user
startup.ff_hot_low             signoff sim crossings/fourhaar_crossings.toml startup --corner ff_hot_low -j 1 --out build/crossings/startup.ff_hot_low                        d6b9062 with 11 changed files  0                      0     15.641 s wall, 15.706 s user
startup.ff_cold_high           signoff sim crossings/fourhaar_crossings.toml startup --corner ff_cold_high -j 1 --out build/crossings/startup.ff_cold_high                    d6b9062 with 11 changed files  0                      0     18.727 s wall, 18.879 s user
startup.tt_wcs                 signoff sim crossings/fourhaar_crossings.toml startup --corner tt_wcs -j 1 --out build/crossings/startup.tt_wcs                                d6b9062 with 11 changed files  0                      0     18.759 s wall, 18.834 s user
startup.tt_bcs                 signoff sim crossings/fourhaar_crossings.toml startup --corner tt_bcs -j 1 --out build/crossings/startup.tt_bcs                                d6b9062 with 11 changed files  0                      0     18.404 s wall, 18.441 s user
drivers.ss_hot_low             signoff sim crossings/fourhaar_crossings.toml drivers --corner ss_hot_low -j 1 --out build/crossings/drivers.ss_hot_low                        ac389e9 with 0 changed files   0                      0     280.519 s wall, 254.081 s user
drivers.ff_hot_low             signoff sim crossings/fourhaar_crossings.toml drivers --corner ff_hot_low -j 1 --out build/crossings/drivers.ff_hot_low                        ac389e9 with 0 changed files   0                      0     280.228 s wall, 255.255 s user
drivers.ff_cold_high           signoff sim crossings/fourhaar_crossings.toml drivers --corner ff_cold_high -j 1 --out build/crossings/drivers.ff_cold_high                    ac389e9 with 0 changed files   0                      0     295.695 s wall, 266.014 s user
drivers.tt_wcs                 signoff sim crossings/fourhaar_crossings.toml drivers --corner tt_wcs -j 1 --out build/crossings/drivers.tt_wcs                                ac389e9 with 4 changed files   0                      0     252.405 s wall, 251.566 s user
drivers.tt_bcs                 signoff sim crossings/fourhaar_crossings.toml drivers --corner tt_bcs -j 1 --out build/crossings/drivers.tt_bcs                                ac389e9 with 4 changed files   0                      0     245.444 s wall, 244.531 s user
=============================  =============================================================================================================================================  =============================  =====================  ====  ================================

A first pass ran column_linearity and settle_column at every crossing while spice/column_amp.spice still had its 11 estimated wire loads. Its column_linearity figures were 0.0338, 0.0755, 0.0652, 0.0522 and 0.0462 mV in the order of the corner table, and settling moved by 1 uV at most. The tile runs at the crossings took 34.4 and 33.7 minutes of CPU on the loaded machine, about twice the 16 minutes that the tile deck needs alone.

ALL started at coefficient 0
----------------------------
The test-mode bench must read one group of four patterns in one run, with no START overhead between them. ALL used to read coefficients 0 through 15 whatever COEF was, so ALL now reads COEF through 15, which is the same for COEF = 0. The drivers bench holds COEF at 5 with ALL high, and its phase-table check still expected coefficients 0 and 1, so it counted 91 switch states as wrong (``signoff sim drivers --corner tt`` on the tree of commit d4c1b30 before the check was mended). The check now reads COEF at the accepted START, and the same waveforms give 0 errors.

Pixel run faster than the tile's row
------------------------------------
The first pixel block run for the model had one pixel on its reset line. Its reset gate opened faster than the tile's, which drives four pixels per row, so the reset PMOS left less charge on the photodiode. Vint after a reset to VRST read 1.4556 V where the tile's test-mode run read 1.4616 V at tt, and conversion A of LL in the model read 5.9 mV below the transistors (the model bench's own block decks on the tile run of group 0 at tt, before this fix). The pixel deck now has a row of four pixels on one reset line and one drain, which reads 1.4613 V (follower on) and 1.4599 V (plate held at VAPS) at tt. The two states also differ, because the follower's gate charge changes when its plate is held above its own level, so the model takes one reset transfer for a reset that ends with the plate on its follower (the global reset) and one for a reset that ends with it held at VAPS (the reset to VTEST). The worst error of group 0 at tt fell from 5.9 mV to 1.29 mV.

Model output invalid at VALID's fall
------------------------------------
The first model opened CSA and CSB on the same PHI2 fall that ends VALID, so WOUT read invalid at every VALID fall in the sequencer bench (281 failures). On the tile the CSA and CSB lines lag SR2 by their level shifters and delay cells. The model now delays its CSA and CSB lines by 5 ns.

Reset without an edge in Icarus
-------------------------------
A bench that sets RST_N low by declaration makes no event, and a release before the first PHI2 fall then leaves the sequencer uncleared (one read with an unknown INDEX, then a time-out). On the chip the reset acts on its level, and d_cosim gives the sequencer an edge at time 0. The Icarus benches drive RST_N low at time 0 with an assignment.

KLU is slower on the tile
-------------------------
ngspice's KLU solver took 5 min 27 s of CPU for the first 4 us of the tile deck at tt where the default solver took 3 min 51 s, with the same power figure. A ``perf`` profile of the same deck spent half of its time in the PSP model's evaluation, not in the matrix, so the benches keep the default solver. A larger maximum time step (50 or 100 ns in place of 20 ns) saved under 4 % of the time points, because they are set by the clock and switch edges.

Clock tree on the OR'd clock
----------------------------
In the stock OpenROAD flow the clock tree builder balanced the latency of the PHI2-fall reset register against the rising edges that reach the other registers through the OR of PHI1 and PHI2. It inserted 9111 delay buffers for PHI2 and 851 for PHI1, and detailed placement then failed (DPL-0036). flow/config.mk passes ``-no_insertion_delay`` to the tree builder, which builds the OR'd clock cleanly. With ``CTS_BUF_DISTANCE`` at 100 the root buffer drove 16 loads against the kit's fanout limit of 8, so it is 50. At a placement density of 0.6 the router needed its slow last pass (7 min 12 s in all), and at 0.5 it converges in four passes (about 3.7 min).

Corners sharing a build folder
------------------------------
``signoff sim`` starts a command bench once for each corner, all at the same time, even with ``no_corners``. The first flow script and the first sequencer script each worked in one shared folder, so two of the three flow runs failed and one sequencer vvp file was corrupted. Both scripts now work in a folder of their corner's name under build/. The flow's result does not depend on the corner, and the two repeated flows took about a quarter of CI's CPU (62 minutes in the CI run of commit b0b86f1, 47 minutes in that of commit 4421f1d, which runs one flow and adds the extracted summing stage), so the flow script now runs one flow under a lock in build/flow/shared. The first corner's run builds the macro and stamps the folder with a hash of rtl/sequencer.sv and the flow's files, and the other runs read the same reports while the stamp matches. ``make signoff`` removes build/flow first, so every signoff run starts one fresh flow.

Block runs shared by the pattern groups
---------------------------------------
Each model bench run characterises the blocks (pixel, column, summing and OTA decks) after its test-mode tile run, and the four pattern groups of a corner ran the same four decks with the same VAPS, because the dark calibration does not depend on the group (vaps_v was 1.481660 V in all four groups at tt in the CI run of commit 4421f1d). The block decks took 38 s of the 104 s of one run there, so 9 of the 12 block runs of a CI run were repeats. The model bench now runs them once for each corner under a lock in build/model_blocks, keyed by a hash of the corner's header without its pattern group, the cells, the block decks, the script and VAPS, and the other groups read the stored parameters and logs. Groups 0 and 1 at tt printed every figure exactly as in the CI run of commit 4421f1d, one group running the decks and the other reading them (``signoff sim signoff/fourhaar.toml model --corner tt --at pattern_group=0,1``). ``make signoff`` removes build/model_blocks first.

Simulator settings of the long decks
------------------------------------
The tile deck and the model bench's test-mode tile deck make up most of the CI time. Each ran on the project's reference setting (gear integration at reltol 1e-4, ``xtrtol`` 7), which spends about four Newton iterations on each time point and rejects a quarter of its time points. Settings were compared on ngspice's own counts (``rusage all``), which do not depend on the machine's load, and on the figures. The reference runs are ``signoff sim`` on commit b21e6cc with ``rusage all`` added, and every other run differs from them only in the lines named. All were made on a machine loaded with eight to fourteen other simulations, so the CPU times read high.

The first 9.05 us of the test-mode deck (group 0 at tt, its calibration stop included) reads conversion A and conversion B of LL. The table gives each setting against the reference and against a run at reltol 3e-5, which stands in for the converged answer.

================================  ==========  ======  ==========  ==========
setting                           iterations  CPU     LL B, mV    from 3e-5
================================  ==========  ======  ==========  ==========
gear, reltol 1e-4 (reference)     31,206      378 s   -639.3316   +0.060
gear, reltol 3e-5                 45,705      492 s   -0.0597     0
trapezoidal, reltol 3e-5          30,967      337 s   -0.0555     +0.004
trapezoidal, 1e-4, xtrtol 10      21,274      230 s   -0.0343     +0.025
trapezoidal, 1e-4, xtrtol 20      16,402      203 s   -0.0592     +0.001
trapezoidal, 1e-4, xtrtol 50      11,386      133 s   +0.2981     +0.358
trapezoidal, reltol 3e-4          15,822      193 s   +0.0683     +0.128
trapezoidal, reltol 1e-3          9,377       135 s   +0.6028     +0.663
================================  ==========  ======  ==========  ==========

The LL B column gives the reference's read and each other setting's change from it. Conversion A moved by at most 0.011 mV at every setting. Trapezoidal integration at reltol 1e-4 with ``xtrtol`` 20 lands within 0.001 mV of the tight run, where the reference itself is 0.06 mV away, and it takes half the reference's iterations. A looser Newton tolerance (reltol 3e-4 or 1e-3) or a looser time step (``xtrtol`` 50) moves the large reads of test mode by 0.1 to 0.7 mV, because conversion B of LL swings WOUT by 0.64 V and its charge transfer is only as exact as the tolerance.

Both long decks now set ``.option method=trap reltol=1e-4`` and ``xtrtol`` 20. Whole runs against the reference:

=====================  ========================  ========================  ==========================================
deck and corner        reference iterations      chosen iterations         largest change of a figure
=====================  ========================  ========================  ==========================================
tile, tt               154,277 (3,144 s)         79,244 (1,294 s)          coefficient error 0.003 mV
tile, ss_cold          159,531 (3,242 s)         78,340 (1,285 s)          coefficient error 0.005 mV
model, tt, group 0     93,452 (1,590 s)          49,684 (926 s)            B of index 1 by 0.111 mV
model, tt, groups 1-3  92,365 to 93,506          49,228 to 49,350          0.0067 mV
model, ss_cold, 0      96,604 (1,652 s)          49,129 (930 s)            B of index 1 by 0.143 mV
model, ss_cold, 1-3    95,450 to 95,853          49,011 to 49,126          0.0223 mV
=====================  ========================  ========================  ==========================================

Conversion B of index 1, read second in group 0, moved by more than the 0.1 mV that a read was allowed to move (0.111 mV at tt and 0.143 mV at ss_cold). The first two patterns of group 0 at tt were run again at reltol 3e-5 (gear, 75,400 iterations): that read lies 0.020 mV from the reference and 0.132 mV from the chosen setting, so for this read the chosen setting is the less exact one, where for conversion B of LL it is the more exact one (0.001 against 0.060 mV). Read first, index 1 agreed within 0.033 mV at every setting. The chosen setting stays, because the model's figure (error_mv) moved by 0.03 and 0.08 mV against a tenth of its margin of about 0.26 mV, and the next looser choice (``xtrtol`` 10) takes 0.68 of the reference's iterations. It stands as a known miss of the 0.1 mV rule on that one read.

The tile runs were made with the 2 us shorter lead-in below, so their coefficients moved by up to 0.63 mV (LL, the dark droop of the 2 us removed), while each coefficient's error against the equation moved by 0.005 mV at most. The model's error_mv moved from 1.289 to 1.319 mV (tt, group 0) and from 1.398 to 1.475 mV (ss_cold), against its 4 mV limit.

Other settings were tried and dropped. Trapezoidal integration at reltol 1e-3 stopped with "timestep too small" on the photodiode junction of pixel 0 (xd0) at ss_cold, at 0.24 us in the test-mode deck, where the level shifters snap at power-up, and at 35 us in the tile deck. Ramping VDD in 10 ns pieces got it past power-up (ngspice takes a backward-Euler step after each PWL corner) but not past 35 us. Damping the trapezoidal rule with ``xmu=0.4`` passed power-up in one run and failed in another, and moved the tile's dark level by 1.56 mV at tt. An ``option`` command between ``stop`` and ``resume`` does not change the method or the tolerance of a running transient (the counts matched the reference's), so a deck cannot start on gear and go on with the trapezoidal rule. Breakpoints every 2 ns for 100 ns after each test-mode reset edge left conversion B of LL where it was (+0.6138 against +0.6028 mV at reltol 1e-3), so its error does not come from the reset edges.

Lead-in of the long decks
-------------------------
The tile bench now starts its readout 2 us earlier. The sequencer ignores START while the dark conversion runs, which ends on leaving D at 9.05 us, so the image START now rises at 9.25 us and is taken at 10.05 us, and the readout runs from 11.05 to 43.05 us. The light now ends at 9.2 us, before START, as the datasheet asks of a user. Nothing earlier can go: the sequencer releases its reset at the first PHI2 fall (0.99 us), the frame reset then fills the 2 us slot from 3.05 us, the slot after a frame reset starts no conversion, and the dark conversion fills the next one. The model bench's first pattern starts at 3.05 us, the first conversion slot after a START taken at 1.55 us, which is the earliest edge after the reset release that sees START rise, so its lead-in stays.

Block bench settings
--------------------
Each block bench was tried at several settings on its reference deck at tt and at its worst corner, with ``rusage all`` after each analysis and the figures compared (``signoff sim`` decks copied into a scratch harness, on commit beb4eff, on the loaded machine). A setting was taken only where every printed figure moved by under a tenth of its margin. Each chosen option is on the deck's own ``.option`` line, which overrides the header: settle_column at tt gave the same counts (1,940 points, 6,046 iterations) with reltol 1e-3 in the deck and in the header.

==============  ========================================  ================================  ==================================  ===================================
bench           chosen setting                            reference (points, iterations)    chosen (points, iterations)         largest change (margin)
==============  ========================================  ================================  ==================================  ===================================
drivers, tt     gear, reltol 1e-3, tran step 100 ns       8,572, 29,974 (165 s)             3,395, 13,698 (97 s)                sr2_lead -0.097 ns (5.794)
drivers, ss     same                                      8,814, 30,995 (206 s)             3,226, 12,844 (102 s)               sr2_lead -0.207 ns (7.244)
drivers, ff     same                                      8,560, 29,797 (169 s)             3,425, 13,922 (99 s)                bank_tie_gap -0.017 ns (1.214)
stability, tt   gminfactor 1.7                            43,051 iterations (163 s)         22,549 (87 s)                       0 degrees
stability, ss   same                                      32,446 (129 s)                    24,022 (86 s)                       0 degrees
settle_summing  abstol 10 pA, reltol 3e-4                 2,351, 17,623 (tt, C2 = 64)       1,883, 6,724                        0.0001 mV (0.49)
noise, tt       gminfactor 2                              4,638 iterations (35 s)           2,761 (20 s)                        0 uV
pixel_gain      reltol 3e-4, tran step 10 ns              93,861, 289,957 (30 samples)      56,848, 196,902                     sigma/mean +2.9e-5 (9.9e-4)
offset          reltol 1e-3, gminfactor 2, tran 20 ns     20,431, 79,335 (30 samples)       7,522, 37,145                       0.1 uV on a sigma (no limit)
summing deck    ground through 1 mohm, trtol 20           7,462, 52,551 (tt)                4,953, 21,407                       1 uV on any printed figure
summing, drawn  trtol 20, abstol 10 pA, reltol 3e-4       946, 9,000 (ff_hot, C2 = 64)      575, 1,752                          0.001 mV (0.487)
                ground through 1 mohm
==============  ========================================  ================================  ==================================  ===================================

The drivers bench's accuracy rests on the delay cell's slow ramps. Trapezoidal integration at reltol 1e-3, chgtol 1e-13, ``xtrtol`` 20 and reltol 2e-3 each moved sr2_lead by 0.3 to 0.7 ns, and the trapezoidal rule also moved bank_tie_gap by 0.22 ns, so gear at reltol 1e-3 is the loosest setting that holds. A drivers timeline shifted 0.5 us earlier saved 27 of 8,572 time points, because the bursts at the clock edges set nearly all of them, so the bench keeps its 9.2 us. It now runs in about 1.5 minutes a corner, and the planted delay-cell fault, still aimed at sr2_lead on it, reads 1.831 ns at tt against its minimum of 5 ns (a patched copy of the tree). pixel_gain moved one sample's gain by 2.2e-4 at reltol 1e-3, so it takes 3e-4. settle_column, startup and column_linearity would each save under half a minute a corner and keep the reference.

Newton stall with G2 closed
---------------------------
At the default abstol of 1 pA, settle_summing with C2 = 64 units took 7.5 (tt) to 11 (ff_hot) Newton iterations per time point, against 3.5 with G2 open. At 10 pA it takes about 3.4, with the same waveform within 1 uV, and its dark level with C2 = 64 (1.44954 V) then matches the C2 = 16 run (1.44937 V), so the old difference was numerical. The deck keeps its 5 ns step, because it runs with trtol 20 and the step cap holds its waveform: with a 20 ns step WOUT at ff_hot and C2 = 16 read 5.5 mV where it reads 8.19 mV 200 ns after the hold edge, and dipped to -0.07 mV at 300 ns, although the 400 ns figure agreed within 20 uV.

Ground through a 0 V source
---------------------------
The summing characterisation deck tied vss to ground with ``vvss vss 0 0``. Every source is referenced to vss, so that source carries no current in fact, and the solver leaves a few pA of residue in it (between -2.6 and +6.2 pA, changing sign at 3,662 of 5,475 saved points at tt). Newton's 1 pA current test failed on that residue at most time points, which made 52,551 iterations over 7,462 points at tt. Grounding vss through 1 mohm cut this to 25,280 iterations over 6,800 points, and with trtol 20 to 21,407 over 4,953, while no printed figure moved by more than 1 uV at tt, ss_cold and ff_hot (``signoff sim summing_gain`` at each corner on commit fcbcd93). The same change in the test-mode tile deck left its counts where they were (16,331 against 16,402 iterations over 9.05 us), so the other decks keep their source.

Gmin stepping in the AC benches
-------------------------------
Every ``ac`` in the stability deck repeats its operating point, at about 750 iterations each, and those operating points take about 95% of the run (the AC sweeps take 8 s of 162 s at tt). A gminfactor of 1.7 halves the iterations in stability and 2 does so in noise, with the same margins and noise to the last printed digit. With ``noopiter`` added, the noise bench's operating points went to NaN and the run stalled for 14 minutes of CPU, so that option is not used.

Reset level depends on the rows reset at once
---------------------------------------------
Group 0 of the model bench read 1.29 mV off at tt, and groups 1 to 3 read 0.54 mV, on conversion B of details with pixels re-reset to VRST. A scratch copy of the model bench's tile deck (one pattern, trapezoidal integration at reltol 1e-3, photodiodes and drains saved) showed why. Rows 2 and 3 of index 2, reset in T2, left their photodiodes at 2.3354 V, where the global reset leaves 2.3391 V and the pixel deck's held reset 2.3390 V, and index 4, with one row, left 2.3341 V. The reset switches that open together kick their drain line, which only its drain select holds, and each photodiode keeps part of the kick. A drain carries one pixel of every row, so the level depends on how many rows are reset at once, and the pixel deck's single drain matched four rows only. A 4 x 4 array deck at gear 1e-4 gave 2.33914, 2.33604 and 2.33400 V for four, two and one rows. The pixel deck is now a 4 x 4 array with one drain for each column. It runs the held reset for four, two and one rows and the follower reset for four rows, and the model takes the table of the rows that it resets together (a combination that the sequencer never makes stops the model). At tt and 2.3 V the held plate reads 1.46004, 1.45733 and 1.45554 V for four, two and one rows. The model bench at the reference setting then read group 0 at 0.2736 mV (tt), 0.2843 mV (ss_cold) and 0.318 mV (ff_hot), and group 1 at 0.0455 mV (tt) (commit 15ccff3). The deck takes 137 s of CPU at tt against 19 s before. Note that at trapezoidal reltol 1e-3 the drain and photodiode nodes ring by 1.5 mV from one time point to the next during a reset, so single samples of those nodes are noisy there.

Drawn column stage on its own bench
-----------------------------------
The drawn stage's linearity bench drives each plate through the pixel follower's output impedance. Three things were met on the way. Removing the OTA and transmission gate cells from column_amp.toml gave "SIGNOFF ERROR: the schematic of column_amp has no .subckt ota", because LVS reads those leaves from the other cells, so they stay listed as the stage's schematic leaves. A pixel whose photodiode is held by a DC source misses its reset's injection and leaves the plate 18 to 29 mV below the tile's dark level, so the dark levels come from the schematic-pixel bench, and the follower impedance, which moves by under 0.5% per 0.1 V, from a pixel run (``signoff sim records/pixel_drive.toml pixel_drive``). The offset depends on the plate's source impedance, because opening SR1 kicks the plate at the instant the script samples it: at tt it read -0.852 mV through 745 ohm, -0.362 mV through 84 kohm and -0.274 mV through 200 kohm, while the linearity read 0.0335, 0.0339 and 0.0325 mV. Offsets from this bench are therefore not compared with the schematic-pixel bench's.

Drawn summing stage on its own bench
------------------------------------
The drawn summing stage's settling bench (benches/settle_summing_drawn.sp) drives each input through an equivalent of the column stage in hold, a resistance to the held level with a capacitance on the output. A 1 uA step into the output of the extracted column stage, held 0.8 V below VREF, settles as a single pole within 0.1% of the exponential at every point read, and gives 16.2 kohm and 1.28 pF at tt, 14.9 kohm and 1.36 pF at ss_cold and 18.2 kohm and 1.19 pF at ff_hot, with 30 fF of wire included (``signoff sim records/column_drive.toml column_drive``). In a scratch copy of that deck that switches a summing input (four units at VREF) onto the stage in C, the extracted stage and the equivalent both kicked by 99.7 mV at tt and stayed within 0.5 mV of each other while they recovered.

The bench's setting was chosen on all six runs, as in the table above. With a 20 ns step cap error_mv moved by at most 17 uV, but WOUT read 3 mV low 200 ns after the hold edge and dipped below its final value at 300 ns, as on the chain's bench, so the bench keeps a 5 ns cap. Removing the schematic's estimated wire loads moved error_mv by at most 5 uV. On the extracted stage the setting still holds: a copy of the bench without its option line and with a 0 V ground source, on the configuration's gear at reltol 1e-4, read 0.0041, 0.0039 and 0.0067 mV at C2 = 16 units and 0.001, 0 and 0.001 mV at C2 = 64 units (tt, ss_cold, ff_hot), within 1 uV, the last printed digit, of the chosen setting's 0.0041, 0.0039 and 0.0066 mV and 0, 0.001 and 0.001 mV in the CI run of commit 16cbeb1. The reference took 3,132 to 41,479 iterations (``signoff sim`` on commit 2ebc216).

Summing stage settling after extraction
---------------------------------------
The drawn summing stage missed settling_summing on its own bench at C2 = 16 units: 0.537 mV at tt, 0.505 mV at ss_cold and 0.724 mV at ff_hot against 0.5 mV (``signoff run signoff/summing_amp.toml`` on the first merged layout), where the schematic had read 0.006 to 0.009 mV. The extraction puts 608 fF of wiring from the output to AC ground, against the 80 fF that the schematic had estimated. Most of it is the bottom plates of the 64 C2 units, each close to the vss mesh around it. The output then carries about 2.4 pF with the 1 pF load and the compensation units, and the OTA on its 10 uA bias slewed for over 100 ns and settled with a time constant near 45 ns (WOUT read 45 mV from its final value 200 ns after the hold edge at tt). In scratch runs of the same bench, taking 0.3 pF off the output left 0.228 mV at tt, a bias of 15 uA left 0.030 to 0.051 mV, and 20 uA left 0.004 to 0.007 mV at all three corners. The bias network's ib4 mirror is therefore doubled (two copies of MR and MRC, 20 uA), and the summing OTA runs at twice the column OTAs' current. The tile's power rose from 1.314 to 1.552 mW at tt (tile bench). The column OTAs keep 10 uA.

Sequencer path lowercased
-------------------------
A CI run in a clone under a temporary folder with capitals in its name (``mktemp -d``) stalled in the model bench. ngspice lowercases the strings of a .model card, so the sequencer path that the bench wrote into its copy of spice/control.spice named no file ("Unable to open input file"). d_cosim then started with no sequencer ("mismatched XSPICE/co-simulator input counts: 13/0"), and ngspice waited on it for 37 minutes with 3 s of CPU until the run was stopped. Decks that signoff writes link the sequencer into the run folder under a lowercase name, which is why the tile bench ran. The model bench now does the same: its copies of the upper levels point the co-simulation at ./sequencer.vvp, a link in the run folder. Earlier CI runs passed only because their clone paths were lowercase.

Icarus and the mode checks
--------------------------
Three limits of Icarus 13.0 were met while the sequencer testbench learnt the modes. A ``return`` from inside two nested ``for`` loops of an automatic function makes vvp stop with a segmentation fault and no message (one loop is fine), so the bench's functions set a result variable and fall through. Icarus rejects a variable ``+:`` part-select of a packed struct member, so the bench reads a step's weights by shifting. ``sequence`` is a keyword of SystemVerilog and cannot name a variable.

The swapped Walsh sequences of the planted fault sequencer_walsh_swapped leave every Haar read untouched, so only the Walsh checks catch it: 3,237 failures, the first a CSA state in phase C of Walsh pattern 2. Two loaded-pattern reads fail as well, because the faulty test-mode Walsh readout before each of them had reset the wrong pixels to VTEST.

Model under Verilator
---------------------
The model stopped under Verilator 5.046 on its first parameter ("'6818.18' is not a number"). Its reader split a value with ``$sscanf(value, "%f%s", ...)`` and took a count of 1 as a number, but Verilator returns -1 when ``%s`` finds nothing where Icarus returns 1, and the parser of the reset-point names failed the same way. The reader now checks a number character by character and converts it with ``atoreal``. Icarus 13 has no associative arrays (``real values[string]`` does not compile), so the names and values read stand in two queues, looked up by name, and each parameter is taken out of them by name, so that a name left over is refused as unknown. Two more differences were met on the run bench: ``$finish`` does not stop a Verilator process at once, so the time-out that followed it fired (an ``else`` now guards it), and a lint warning stops a ``--binary`` build, so the bench's intended ``initial rst_n <= 1'b0`` and its computed time-out carry ``lint_off`` comments. tests/test_model_simulators.py runs the model in both simulators on one parameter file from a model-bench block run at tt, in seven readouts over the three modes, and compares their reads (0.000 uV apart), and it checks that both refuse the same six bad files with the same message.

Three rows reset at once
------------------------
A loaded pattern with three rows of weight +1, or three of weight -1 read in T2, resets three rows at once, for which the model had no reset table and stopped. The pixel deck now also runs the held reset with three rows, and the model takes that table. At tt the deck grew from 19,091 to 24,113 time points, 67,850 to 85,742 iterations and 36.6 to 49.8 s of CPU (``rusage all`` on the deck of the model bench's group 0 run, run by hand before and after). On a mode-2 run with rows (+1, +1, +1, 0), taking the four-row table in place of the three-row one moves conversion B by 0.18 mV and the two-row table by 0.22 mV.

Setting of the modes deck
-------------------------
The tile_modes deck first took the tile bench's setting, the trapezoidal rule at reltol 1e-4 with ``xtrtol`` 20. Tried on three images at ff_hot (its own; the tile bench's image with pixel 0 at 0.8 V; one with full swings on pixels 2 to 7, 9 and 13, so that every pixel swings 0.8 V in one of them), it stopped on the second with "timestep too small" on pixel 0's photodiode (xd0) at 58.56 us, at the start of phase D of the negated pattern, after 28,274 time points and 217,569 iterations. ``xtrtol`` 15 read all three at ff_hot (145,328 to 145,754 iterations), and ``xtrtol`` 10 read all three at all three corners (169,628 to 173,539 iterations). The deck takes ``xtrtol`` 10, a factor of two from the setting that failed, at about 1.19 times the iterations of 15. At ff_hot on its own image every read stayed within 0.014 mV across 10, 15 and 20, and at tt the default (184,785 iterations) moved its two figures by 0.003 mV at most. Its three runs took 170,072, 172,776 and 173,461 iterations at tt, ss_cold and ff_hot, against 79,129 for the tile bench at tt, because the deck is 67 us long against 43 us and takes the tighter time-step control.

Loaded pattern cadence
----------------------
The plan counted about 3 us for each loaded pattern read with its own START. A START is accepted only once the tile is idle, in phase B of the first idle slot, and its conversion runs in the slot after, so one loaded pattern takes 4 us, twice a conversion. The modes deck raises START every 4 us and keeps SCK still while START is high. A sensor that reads many random patterns for compressive sampling therefore reads at half the rate of ALL in modes 0 and 1.

OTA cell placed by the stages
-----------------------------
The OTA is drawn once by layout/ota.tcl and placed by each stage. The first column stage script that read the cell from build/layout wrote every cell in memory after moving into that folder, so Magic failed on the cells it had read through the search path ("Cannot open file build/layout/cap_cmim_C32NGX.mag for writing") and rewrote the OTA cell's own files, which a second stage built in parallel may be reading. A stage now writes only its GDS and leaves the OTA cell's files as its own script wrote them. Magic's ``findlabel`` needs a layout window and fails in batch mode ("Put the box in a window first"), so the stage reads the cell's ring boxes from the cell's properties and places the column line the fixed distance (``line_gap``) outside them.

The offset and pixel gain rows are mismatch runs with fixed seeds, and their draws follow the device order of the extracted netlist, which follows where the devices are drawn. The cell therefore keeps every OTA device at the position the stage had drawn it, with the cell's origin at the stage's origin, and the extracted device list is unchanged. The offset sigma moved by 0.00004 mV at tt and the pixel gain sigma by 0.0034% (``signoff sim offset`` and ``signoff sim pixel_gain`` before and after). Note that settle_column's ``swing_v`` samples VAPS at the row line's edge, where the time steps fall differently after any change of the extracted netlist. It moved by 0.12 mV with the cell placed, and by 0.11 mV in a trial layout whose extraction differed by 0.08 fF at most, while the stage's output (``amp_early``, ``amp_final``) moved by 1.4 uV at most. Compare the output instead.
