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

Crossed corners
---------------
The sign-off corners pair the slow process with the cold and the fast process with the hot end. Before the corners count as closed, the shortest bench of each block is run once at five crossed corners, and the tile bench is run at tt with VAPS 30 mV below and 30 mV above the level that it calibrates. These runs are not part of CI. You start them with ``make crossings``, which runs at most three simulations at once and then writes the tables below to build/crossings/table.rst (``scripts/crossings_table.py``). Each run leaves build/crossings/BENCH.CROSSING.log with the command, the commit and the number of changed files, the number of estimated wire loads (``cw_`` lines) in spice/column_amp.spice, everything that ``signoff sim`` printed, its exit status and its times, next to its own ``--out`` folder. A log that exists is not run again, so you delete it to repeat a run. A run that fails still has a log and becomes a row of the table.

The crossed corners are defined in crossings/fourhaar_crossings.toml, which includes signoff/fourhaar.toml and so shares its benches, cells, options and rows. It lives outside signoff/ because CI runs every configuration there.

============  =======  =====  ===========  =============  ======
Corner        Process  VDD    Temperature  res, cap, hbt  VDDD
============  =======  =====  ===========  =============  ======
ss_hot_low    ss       3.0 V  85 C         wcs            1.08 V
ff_hot_low    ff       3.0 V  85 C         bcs            1.08 V
ff_cold_high  ff       3.6 V  -20 C        bcs            1.32 V
tt_wcs        tt       3.3 V  27 C         wcs            1.2 V
tt_bcs        tt       3.3 V  27 C         bcs            1.2 V
============  =======  =====  ===========  =============  ======

The tile runs set ``vaps_offset``, a parameter of benches/tile.sp that is added to the calibrated level (20 mV above the highest dark level). It is 0 by default, so the sign-off run is unchanged. A crossing can also be reached from a sign-off corner with one ``--at`` option for each name, for example ``signoff sim signoff/fourhaar.toml startup --corner ss_cold --at vdd=3.0 --at temp=85``. A comma inside one option makes a sweep, so ``--at vdd=3.0,temp=85`` is refused.

Every figure below is from the schematic. The column stage had no estimated wire loads (``cw_`` count 0), as committed with its layout in d6b9062. The block benches ran on d6b9062 with uncommitted edits in the tree, and each bench ran the same deck and cells at its five crossings (compared in the run.sp and cells.spice that each run leaves). The tile runs started earlier, on d00b42f with the wire loads already removed. Every row is met except the three rows of the drivers bench at tt_wcs, which gave no figure.

================  ============  ========================  ============================================  ===========  ======================================================================================================================================  =============================
Bench             Crossing      Row                       Figures                                       Limit        Result                                                                                                                                  Run
================  ============  ========================  ============================================  ===========  ======================================================================================================================================  =============================
column_linearity  ss_hot_low    column_linearity          0.0398 mV                                     at most 4    met on the schematic                                                                                                                    column_linearity.ss_hot_low
column_linearity  ss_hot_low    column_linearity_stretch  0.0398 mV                                     at most 2    met on the schematic                                                                                                                    column_linearity.ss_hot_low
column_linearity  ff_hot_low    column_linearity          0.0879 mV                                     at most 4    met on the schematic                                                                                                                    column_linearity.ff_hot_low
column_linearity  ff_hot_low    column_linearity_stretch  0.0879 mV                                     at most 2    met on the schematic                                                                                                                    column_linearity.ff_hot_low
column_linearity  ff_cold_high  column_linearity          0.0778 mV                                     at most 4    met on the schematic                                                                                                                    column_linearity.ff_cold_high
column_linearity  ff_cold_high  column_linearity_stretch  0.0778 mV                                     at most 2    met on the schematic                                                                                                                    column_linearity.ff_cold_high
column_linearity  tt_wcs        column_linearity          0.0486 mV                                     at most 4    met on the schematic                                                                                                                    column_linearity.tt_wcs
column_linearity  tt_wcs        column_linearity_stretch  0.0486 mV                                     at most 2    met on the schematic                                                                                                                    column_linearity.tt_wcs
column_linearity  tt_bcs        column_linearity          0.0815 mV                                     at most 4    met on the schematic                                                                                                                    column_linearity.tt_bcs
column_linearity  tt_bcs        column_linearity_stretch  0.0815 mV                                     at most 2    met on the schematic                                                                                                                    column_linearity.tt_bcs
settle_column     ss_hot_low    settling_column           0.0054 (c1_units=4), 0.003 (c1_units=16) mV   at most 0.5  met on the schematic                                                                                                                    settle_column.ss_hot_low
settle_column     ff_hot_low    settling_column           0.0076 (c1_units=4), 0.003 (c1_units=16) mV   at most 0.5  met on the schematic                                                                                                                    settle_column.ff_hot_low
settle_column     ff_cold_high  settling_column           0.0041 (c1_units=4), 0.0 (c1_units=16) mV     at most 0.5  met on the schematic                                                                                                                    settle_column.ff_cold_high
settle_column     tt_wcs        settling_column           0.0004 (c1_units=4), 0.001 (c1_units=16) mV   at most 0.5  met on the schematic                                                                                                                    settle_column.tt_wcs
settle_column     tt_bcs        settling_column           0.0009 (c1_units=4), 0.0 (c1_units=16) mV     at most 0.5  met on the schematic                                                                                                                    settle_column.tt_bcs
settle_summing    ss_hot_low    settling_summing          0.0896 (c2_units=16), 0.001 (c2_units=64) mV  at most 0.5  met on the schematic                                                                                                                    settle_summing.ss_hot_low
settle_summing    ff_hot_low    settling_summing          0.0146 (c2_units=16), 0.002 (c2_units=64) mV  at most 0.5  met on the schematic                                                                                                                    settle_summing.ff_hot_low
settle_summing    ff_cold_high  settling_summing          0.0011 (c2_units=16), 0.001 (c2_units=64) mV  at most 0.5  met on the schematic                                                                                                                    settle_summing.ff_cold_high
settle_summing    tt_wcs        settling_summing          0.02 (c2_units=16), 0.001 (c2_units=64) mV    at most 0.5  met on the schematic                                                                                                                    settle_summing.tt_wcs
settle_summing    tt_bcs        settling_summing          0.0038 (c2_units=16), 0.0 (c2_units=64) mV    at most 0.5  met on the schematic                                                                                                                    settle_summing.tt_bcs
stability         ss_hot_low    stability_column          69.1105 deg                                   at least 60  met on the schematic                                                                                                                    stability.ss_hot_low
stability         ss_hot_low    stability_summing         76.4567 deg                                   at least 60  met on the schematic                                                                                                                    stability.ss_hot_low
stability         ff_hot_low    stability_column          69.7331 deg                                   at least 60  met on the schematic                                                                                                                    stability.ff_hot_low
stability         ff_hot_low    stability_summing         76.2525 deg                                   at least 60  met on the schematic                                                                                                                    stability.ff_hot_low
stability         ff_cold_high  stability_column          72.3106 deg                                   at least 60  met on the schematic                                                                                                                    stability.ff_cold_high
stability         ff_cold_high  stability_summing         78.1025 deg                                   at least 60  met on the schematic                                                                                                                    stability.ff_cold_high
stability         tt_wcs        stability_column          71.8724 deg                                   at least 60  met on the schematic                                                                                                                    stability.tt_wcs
stability         tt_wcs        stability_summing         77.1212 deg                                   at least 60  met on the schematic                                                                                                                    stability.tt_wcs
stability         tt_bcs        stability_column          70.3119 deg                                   at least 60  met on the schematic                                                                                                                    stability.tt_bcs
stability         tt_bcs        stability_summing         76.5854 deg                                   at least 60  met on the schematic                                                                                                                    stability.tt_bcs
tile              vaps_low      readout_tt                0.4062 mV                                     at most 8    met on the schematic                                                                                                                    tile.vaps_low
tile              vaps_low      coefficient_error         0.4062 mV                                     at most 8    met on the schematic                                                                                                                    tile.vaps_low
tile              vaps_low      power                     1.3148 mW                                     at most 2.2  met on the schematic                                                                                                                    tile.vaps_low
tile              vaps_high     readout_tt                0.4054 mV                                     at most 8    met on the schematic                                                                                                                    tile.vaps_high
tile              vaps_high     coefficient_error         0.4054 mV                                     at most 8    met on the schematic                                                                                                                    tile.vaps_high
tile              vaps_high     power                     1.31264 mW                                    at most 2.2  met on the schematic                                                                                                                    tile.vaps_high
startup           ss_hot_low    startup                   0 %                                           at most 5    met on the schematic                                                                                                                    startup.ss_hot_low
startup           ff_hot_low    startup                   0 %                                           at most 5    met on the schematic                                                                                                                    startup.ff_hot_low
startup           ff_cold_high  startup                   0 %                                           at most 5    met on the schematic                                                                                                                    startup.ff_cold_high
startup           tt_wcs        startup                   0 %                                           at most 5    met on the schematic                                                                                                                    startup.tt_wcs
startup           tt_bcs        startup                   0 %                                           at most 5    met on the schematic                                                                                                                    startup.tt_bcs
drivers           ss_hot_low    sr2_lead                  16.928 ns                                     at least 5   met on the schematic                                                                                                                    drivers.ss_hot_low
drivers           ss_hot_low    switch_sequence           0                                             at most 0    met on the schematic                                                                                                                    drivers.ss_hot_low
drivers           ss_hot_low    bank_tie_gap              0.384 ns                                      at least 0   met on the schematic                                                                                                                    drivers.ss_hot_low
drivers           ff_hot_low    sr2_lead                  12.297 ns                                     at least 5   met on the schematic                                                                                                                    drivers.ff_hot_low
drivers           ff_hot_low    switch_sequence           0                                             at most 0    met on the schematic                                                                                                                    drivers.ff_hot_low
drivers           ff_hot_low    bank_tie_gap              0.299 ns                                      at least 0   met on the schematic                                                                                                                    drivers.ff_hot_low
drivers           ff_cold_high  sr2_lead                  7.1 ns                                        at least 5   met on the schematic                                                                                                                    drivers.ff_cold_high
drivers           ff_cold_high  switch_sequence           0                                             at most 0    met on the schematic                                                                                                                    drivers.ff_cold_high
drivers           ff_cold_high  bank_tie_gap              0.205 ns                                      at least 0   met on the schematic                                                                                                                    drivers.ff_cold_high
drivers           tt_wcs        sr2_lead                                                                at least 5   not measured: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully.  drivers.tt_wcs
drivers           tt_wcs        switch_sequence                                                         at most 0    not measured: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully.  drivers.tt_wcs
drivers           tt_wcs        bank_tie_gap                                                            at least 0   not measured: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully.  drivers.tt_wcs
drivers           tt_bcs        sr2_lead                  10.015 ns                                     at least 5   met on the schematic                                                                                                                    drivers.tt_bcs
drivers           tt_bcs        switch_sequence           0                                             at most 0    met on the schematic                                                                                                                    drivers.tt_bcs
drivers           tt_bcs        bank_tie_gap              0.274 ns                                      at least 0   met on the schematic                                                                                                                    drivers.tt_bcs
================  ============  ========================  ============================================  ===========  ======================================================================================================================================  =============================

The runs, with the state of the tree and their times:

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
drivers.ss_hot_low             signoff sim crossings/fourhaar_crossings.toml drivers --corner ss_hot_low -j 1 --out build/crossings/drivers.ss_hot_low                        d6b9062 with 11 changed files  0                      0     232.697 s wall, 232.269 s user
drivers.ff_hot_low             signoff sim crossings/fourhaar_crossings.toml drivers --corner ff_hot_low -j 1 --out build/crossings/drivers.ff_hot_low                        d6b9062 with 11 changed files  0                      0     192.783 s wall, 192.429 s user
drivers.ff_cold_high           signoff sim crossings/fourhaar_crossings.toml drivers --corner ff_cold_high -j 1 --out build/crossings/drivers.ff_cold_high                    d6b9062 with 11 changed files  0                      0     289.119 s wall, 277.177 s user
drivers.tt_wcs                 signoff sim crossings/fourhaar_crossings.toml drivers --corner tt_wcs -j 1 --out build/crossings/drivers.tt_wcs                                d6b9062 with 11 changed files  0                      1     34.161 s wall, 32.012 s user
drivers.tt_bcs                 signoff sim crossings/fourhaar_crossings.toml drivers --corner tt_bcs -j 1 --out build/crossings/drivers.tt_bcs                                d6b9062 with 11 changed files  0                      0     292.686 s wall, 281.876 s user
=============================  =============================================================================================================================================  =============================  =====================  ====  ================================

The drivers bench at tt_wcs stops before its first time point. Gmin and source stepping fail, as they also do at ss_hot_low and tt_bcs, and the transient operating point then fails with "timestep too small" at ``xctl.x_gain1.qa``, inside the cross-coupled NOR pair of the G1 gain driver. The same deck and cells get through the transient operating point at the other four crossings. With the gain driver's inverters lengthened (a later edit of cells/gain_driver.sch), the same deck finds no operating point at plain tt either, so the fault is a fragile operating point of the bench and not a limit of the design at this crossing. Two changes to a copy of the deck each got through at tt_wcs:

* a ``.nodeset`` of both gain drivers and their level-shifter outputs to the reset state (gain switch open, tie closed), which gave ``sequence_errors = 0``, ``sr2_lead_ns = 11.57`` and ``bank_tie_gap_ns = 1.037`` with the lengthened inverters
* a 300 ns supply ramp with ``uic``, as in the tile bench, which gave ``sequence_errors = 0`` with the same cells as the failing run. Its edge timing was not reported, because scripts/drivers_check.py takes its levels from the first time point.

The ``.nodeset`` is the smaller change to benches/drivers.sp and keeps every figure of the bench.

At VAPS 30 mV below and above its calibrated level the worst coefficient error was 0.406 mV and 0.405 mV, and the power 1.315 mW and 1.313 mW. The README gives 0.39 mV at the calibrated level (commit e452f07). With VAPS 10 mV below the dark level the followers on the selected rows are no longer cut off, and the coefficient error stayed within 0.001 mV of the run 30 mV above. The largest settling figure was settle_summing at ss_hot_low with C2 = 16 units (0.0896 mV), 5.6 times below its row.

A first pass ran column_linearity and settle_column at every crossing while spice/column_amp.spice still had its 11 estimated wire loads (commit 3361af4 with 17 changed files). Their decks differed from the runs above only by those loads, so the two sets compare directly. Settling moved by 1 uV at most.

============  ============================  ===============================
Crossing      column_linearity, with loads  column_linearity, without loads
============  ============================  ===============================
ss_hot_low    0.0338 mV                     0.0398 mV
ff_hot_low    0.0755 mV                     0.0879 mV
ff_cold_high  0.0652 mV                     0.0778 mV
tt_wcs        0.0522 mV                     0.0486 mV
tt_bcs        0.0462 mV                     0.0815 mV
============  ============================  ===============================

The block benches took 16 s to 293 s each with three simulations running on a shared machine. The drivers bench took 193 s to 293 s against its limit of 5 minutes, and an earlier version of its deck timed out at ss_hot_low in two runs, so that limit leaves no margin on a loaded machine. The tile runs took 35 and 34 minutes (34.4 and 33.7 minutes of CPU), about twice the 16 minutes of CPU that the tile deck needs alone, against their limit of 45 minutes.
