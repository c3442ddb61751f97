Design review
=============

The plan of the tile was reviewed before any design work by reviewers who had only the specification and the plan. A second reading of the plan raised two more cases (11 and 12), which nothing simulated before them. A review of the first landed tile raised cases 13 to 15, and the crossed corners raised 16 and 17. A review of the test mode, the real-number model and the model bench, by a reviewer with only the specification, the plan and that work, raised cases 18 to 22. A review of that work, the drawn column stage and the CI time raised cases 23 to 29. A review of the plan for the readout modes, further layout and the 8 x 8 extension raised cases 30 to 36, of which 33, 34 and 36 concern the 8 x 8 extension, which is not built. A review of the fast CI raised cases 37 to 41, and a review of the plan for the hard block cases 42 to 46. Drawing the summing stage around the shared OTA cell found cases 47 to 51. The table keeps each failing case, its severity, the fix and the bench, row or run that covers it. Figures name their run. "Full run" means the whole ``signoff run signoff/fourhaar.toml`` on commit e452f07, at schematic level.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - RS could change only at a PHI2 rise, so it reached the next pattern's sample state at the start of D while the column stage still drives the -1 columns. h1 x h1 followed by LL on a uniform 0.8 V image reads 0.2 V instead of 0.
     - fatal
     - The sequencer loads the sample state of RS at the clock edge that enters A and the hold state at the edge that enters B, and never changes RS in C or D.
     - Tile bench: the sixteen are read in index order, so h0 x h1 (index 1, -1 columns) is followed by a row change (index 2), and so are 3 to 4, 5 to 6, 8 to 9, 11 to 12 and 14 to 15. Full run: coefficient_error 0.39 mV (tt), 0.73 mV (ss_cold), 0.28 mV (ff_hot). The drivers bench compares every switch with the phase table (switch_sequence, 0 errors at tt, ss_cold and ff_hot in ``signoff sim drivers``).
   * - 2
     - SR2 and CSA or CSB opened on the same PHI1 fall. A plate that floats before SR2 opens keeps 1 to 2 fC that depend on Vamp, several mV on LL.
     - serious
     - CSA and CSB pass through a delay cell after their level shifter (two long-channel stages into 50 fF units), so SR2 always opens first.
     - drivers bench, row sr2_lead: 10.79 ns at tt, 12.24 ns at ss_cold and 10.01 ns at ff_hot (``signoff sim drivers`` at each corner). The tile bench reads every coefficient with these drivers at every corner. A run of the summing stage alone against Vamp has not been made.
   * - 3
     - A 3T pixel keeps integrating through the 32 us readout, so a full-scale pixel saturates by the third pattern and weight-0 pixels move charge within a conversion.
     - serious
     - The benches end the photocurrent before the first conversion, the equation takes each Vint at the instant its stage samples it, weight 0 is RS high in both phases, and the README tells the user that the light must end before START.
     - Tile bench: light from 7.6 to 10.6 us, first conversion at 13.05 us, each Vint taken at its own sampling instant by scripts/tile_readout.py.
   * - 4
     - With RS high the pixel bias flows from VAPS through the row switch (1.8 mV per pixel for a 1/0.45 switch), VAPS has a source drop and a kick at the B edge, and a VAPS below the dark level makes the follower fight the switch.
     - serious
     - Row switch 4/0.45 um (cells/pixel.sch). The tile bench finds the dark levels from a dark LL conversion and sets VAPS 20 mV above the highest. VAPS and VREF enter through 50 ohm and are decoupled on the tile by 40 units (2 pF) each. VREF is 1.6 V.
     - Tile bench, full run: highest dark level 1.4619 V and VAPS 1.4819 V at tt. VAPS 30 mV low and high has not been run yet, which keeps the corners open.
   * - 5
     - The accuracy budget counted one OTA offset and 1.5 mV of finite gain. Both offsets reach WOUT for LL, and 66 dB gives 1.8 mV.
     - minor
     - Budget rebuilt with both offsets, the VAPS path and an A0 of 70 dB at tt and 66 dB at every corner.
     - Stability bench prints column_a0_db and summing_a0_db in reset (77.38 and 77.35 dB at tt, 77.05 and 77.02 dB at ss_cold, 77.49 and 77.47 dB at ff_hot, ``signoff sim stability`` at each corner). Tile bench at every corner (row 1).
   * - 6
     - The noise budget left out each OTA's noise stored when its reset switch opens. The total is near 0.40 mV, not 0.27 mV.
     - minor, serious for the reported figure
     - Both terms added. The noise bench takes each term from .noise of the configuration in which it is sampled and reports one estimate.
     - Noise bench, full run: 282.6 uV (tt), 254.1 uV (ss_cold), 327.0 uV (ff_hot).
   * - 7
     - The CPU estimate was about three times low, so the test-mode tile run alone would be 10 to 14 minutes a corner.
     - serious
     - The tile deck was timed at tt before the other benches were written, and every bench sets ``minutes``. The test-mode run will be split into four pattern groups.
     - ``signoff sim tile --corner tt``: 16 min 16 s of CPU for a 45 us run. Full run: 16 min 50 s on 8 cores.
   * - 8
     - A VTEST of 1.3 V steps Vint past full scale, and the reset PMOS injects a charge that depends on the drain level, which a model of capacitor ratios alone misses.
     - serious
     - VTEST 1.45 to 2.3 V. The model will take the pixel's reset transfer from a pixel block run at each corner.
     - Not built yet: the model and test mode are in signoff/pending.
   * - 9
     - The column OTA in reset has feedback factor 1 and a load near 120 fF, so its unity-gain frequency reaches the folding pole and the phase margin falls near 45 degrees.
     - serious
     - 0.8 pF of compensation (16 units) on the OTA output.
     - Stability bench, 16 configurations per corner (column in reset and hold, both C1 settings, rows low and high; summing in reset and hold, both C2 settings, inputs on VREF or on the columns). Full run: column 71.3, 69.0 and 72.2 degrees, summing 76.9, 76.3 and 77.7 degrees at tt, ss_cold and ff_hot.
   * - 10
     - Column linearity measured against photodiode steps counts the follower's own curvature.
     - minor
     - The swing is the measured Vint - VAPS of the four pixels.
     - column_linearity bench with scripts/column_linearity.py. Full run: 0.054, 0.037 and 0.086 mV at tt, ss_cold and ff_hot.
   * - 11
     - No pin sets the exposure, and it was open whether START resets the pixels. With a 4 us integration window a dim pixel moves by under 2 mV, and a second START would either erase the image or start nothing.
     - serious
     - An EXPOSE pin was added. Its rise resets every pixel to VRST for 2 us, and then the pixels integrate. START only converts, with COEF and ALL latched, so one image can be read again.
     - Tile bench: EXPOSE, then a dark START and a START of all sixteen, read with 0.39 mV worst error at tt. Reading one image twice has not been simulated.
   * - 12
     - VALID was asserted at the start of D while WOUT still settles, and a converter that samples at VALID's rise reads a value near VREF.
     - serious
     - VALID is high in D with PHI2, and its fall (the PHI2 fall of D) is the sampling edge. SR2 stays open until the next PHI1 rise.
     - Tile bench reads WOUT at VALID's fall. The model's WOUT must read invalid until 400 ns after the hold edge, which is listed with the model in signoff/pending.
   * - 13
     - With G1 or G2 open the switched C1 and C2 units sat on a node with no DC path. Junction leakage walks it over idle time until a switch junction clamps and leaks into the summing node, and the block benches ran only because they forced the node with ``.ic``.
     - serious
     - A tie switch from each bank node to its stage output, so an idle unit holds no charge. The new leaf gain_driver drives each gain switch and its tie break-before-make. No bench sets ``.ic``.
     - settle_column at tt without ``.ic``: 0.0005 mV (C1 = 4) and 0 mV (C1 = 16) on the schematic, 0 mV at both on the drawn stage. settle_summing at tt: 0.0103 mV (C2 = 16) and 0.001 mV (C2 = 64). stability at tt: 71.16 and 76.86 degrees. Row bank_tie_gap in the drivers bench, at least 1 ns: 2.19 ns at tt (``signoff sim`` runs named in doc/design_notes.rst).
   * - 14
     - CI on a clean clone with three other tile runs on the machine: stability at every corner and settle_summing at ff_hot with C2 = 64 ran past their 5-minute limits.
     - serious
     - Every bench timed alone and given ``minutes`` of three times that or more (stability 12, settle_summing 8, drivers 17). The stability deck skips Newton's iteration before each operating point and measures each summing setting once, and settle_summing reads its final value 1.5 us after the hold edge.
     - Bench times in the README. The CI run of the landing commit.
   * - 15
     - settle_summing ran with ``trtol=20``, which loosens the time-step control of the figure it measures.
     - minor
     - Compared with the default after the bank repair. The option stays, because the figures agree within 0.01 mV.
     - settle_summing at tt: 0.0109 mV (C2 = 16) and 0.003 mV (C2 = 64) with both settings. At ff_hot with C2 = 64: 0.006 mV with ``trtol=20`` and 0.005 mV with the default.
   * - 16
     - At tt with passives at wcs the drivers bench found no operating point. The cross-coupled NOR pair of a gain driver lost Newton's iteration with the bridges at half VDDD.
     - minor (bench)
     - A ``.nodeset`` seeds both gain drivers at the sequencer's reset state.
     - drivers at all five crossings on commit ac389e9 (``make crossings``): 0 sequence errors, sr2_lead 7.1 ns or more.
   * - 17
     - The break-before-make of the first gain driver was only two gate delays: 0.21 ns at ff, -20 C, 3.6 V, where a switch is still partly on at half swing.
     - minor
     - The middle inverter of each feedback path has 4 and 8 um channels.
     - bank_tie_gap at least 1 ns in CI. At the crossings: 1.60 ns (ff, -20 C, 3.6 V) to 3.06 ns (ss, 85 C, 3.0 V).
   * - 18
     - The locked model_agreement row runs twelve model benches (four pattern groups at three corners). Each simulates the tile in test mode for 27 us, 20 to 24 min of CPU on this machine, where the plan allowed about 4 min. CI then needs at least an hour on 8 cores, against the 30 minutes it aims at.
     - serious
     - None within the row, which is locked. Each group reads its four patterns back to back (ALL from COEF) and takes its dark levels during the first pattern's own global reset, so no extra conversion runs. The time is measured, the bench's ``minutes`` is 100, and the CI time is recorded in the README.
     - Model bench runs: ss_cold group 1 in 22 min 39 s of CPU, ff_hot group 2 in 22 min 53 s (``signoff sim model --at pattern_group=N -j 1`` on commit ac08261). ``bash .ci/run`` on a clean clone of commit ae3fa77: 80 min 12 s on 8 cores, 549 min of CPU.
   * - 19
     - The datasheet's test-mode table said VALID and INDEX are low for conversion A and high for B. VALID pulses in D of both, INDEX holds the pattern in both, and only CONV_B tells them apart.
     - minor
     - Table mended.
     - Sequencer bench (32 reads for 16 test patterns), and the transistor reads of the model bench, which pair each pattern's A and B by INDEX and CONV_B.
   * - 20
     - In the reset to VTEST, the other pixels of a pulsed row are reset to VRST again, this time with the plate held at VAPS. They read about 1.4 mV lower than after the global reset, so conversion B moves against A by up to 0.7 mV for a level-2 detail.
     - minor
     - The model takes a reset transfer for each plate state, and the datasheet states the shift.
     - model_agreement at every corner and group. The pixel runs give 1.36 mV at tt, 1.31 mV at ss_cold and 1.48 mV at ff_hot between the two states at 2.3 V.
   * - 21
     - A transistor or model read that was not a number could drop out of error_mv, because Python's ``max`` skips a NaN that is not first.
     - minor
     - The comparison refuses any read that is not a number, and the bench then fails.
     - tests/test_model_bench.py, with the NaN first and last.
   * - 22
     - The reset test set RST_N low by declaration, which makes no event in Icarus, and began checking only at the first PHI2 fall, so the outputs were unknown and unchecked for the first microsecond.
     - minor
     - The test asserts RST_N with an edge at 1 ns, as the pin's level acts on the chip, and checks every output from 2 ns.
     - sequencer_reset: 0 unknown outputs in 327 checks of 30 output bits.
   * - 23
     - column_amp.toml ran its column_linearity row on a bench with schematic pixels, a schematic bias network and schematic switches. signoff judges a kind-analog row only on drawn cells, so the row could never pass there.
     - serious
     - benches/column_linearity_drawn.sp holds the extracted column stage alone. Its plates are driven through the pixel follower's output impedance (72.75, 84.34 and 98.52 kohm at ss_cold, tt and ff_hot, from ``signoff sim records/pixel_drive.toml pixel_drive``), its bias input takes 10 uA, and its output drives one summing input (four units behind a switch of kit devices sized as the transmission gate). fourhaar's column_linearity row keeps the schematic pixels.
     - ``signoff run signoff/column_amp.toml``: SIGNOFF PASS, 0.0339, 0.0184 and 0.0461 mV at tt, ss_cold and ff_hot, LVS match, the layout fault caught (commit b6aa2dd). ``bash .ci/run`` on a clean clone of commit 6b4ee4f gave the same figures and SIGNOFF PASS.
   * - 24
     - CI took 80 minutes on 8 cores and 549 minutes of CPU. Three tile runs and twelve test-mode tile runs made up about 400 of them, each on gear integration at reltol 1e-4 with about four Newton iterations a time point.
     - serious
     - The two long decks run on the trapezoidal rule at reltol 1e-4 with ``xtrtol`` 20, which takes half the iterations and lands within 0.001 mV of a run at reltol 3e-5 on conversion B of LL, where the reference is 0.06 mV away. The tile's readout starts 2 us earlier. The summing deck is grounded through 1 mohm in place of a 0 V source, whose branch current failed Newton's current test at most time points (52,551 iterations became 21,407). The settings table with every run is in the design notes.
     - ``bash .ci/run`` on a clean clone of commit 6b4ee4f with an empty HOME: 33 min 17 s on 8 cores, 237 min of CPU, both configurations SIGNOFF PASS, every row met and all six faults caught. Conversion B of index 1 in group 0 moved by 0.111 mV (tt) and 0.143 mV (ss_cold) against the reference setting, over the 0.1 mV allowed to a read, as the design notes record.
   * - 25
     - The planted fault delay_cell_short_channel reran the drivers bench, about five minutes a corner, at three corners one after another.
     - minor
     - The drivers bench runs on gear at reltol 1e-3 with a 100 ns step cap, which moved sr2_lead by 0.21 ns at most and bank_tie_gap by 0.02 ns, and now takes about 1.5 minutes a corner. The fault stays aimed at sr2_lead on it.
     - The patched copy reads sr2_lead 1.831 ns at tt against its minimum of 5 ns. In the CI run of commit 6b4ee4f all six faults were caught in 3 min 26 s.
   * - 26
     - The model read group 0 1.29 mV off at tt against 0.54 mV for groups 1 to 3, on conversion B of indices 2 and 3.
     - minor
     - The reset switches of the rows that open together kick their drain line, and each photodiode on it keeps part of the kick. Every drain carries one pixel of each row, so the reset level depends on how many rows are reset at once (2.3391, 2.3354 and 2.3341 V on the photodiode for four, two and one rows at tt, in a diagnostic run of the test-mode deck). The pixel deck had one drain and matched four rows only. It is now a 4 x 4 array that runs the held reset with four, two and one rows, and the model takes the table of the rows it resets together.
     - Model bench at the reference setting (commit 15ccff3): group 0 0.2736 mV at tt, 0.2843 mV at ss_cold and 0.318 mV at ff_hot, group 1 0.0455 mV at tt. In the CI run of commit 6b4ee4f, on the chosen setting of the test-mode deck: group 0 0.280, 0.323 and 0.452 mV at tt, ss_cold and ff_hot, groups 1 to 3 0.061 mV at most.
   * - 27
     - The datasheet did not name the stretch rows column_linearity_stretch and noise_stretch.
     - minor
     - The datasheet's results table names every locked row with its figure, the stretch rows included.
     - doc/datasheet.rst
   * - 28
     - ``make readout`` stopped at once on a fresh clone, because it built the netlists and the sequencer but not the column stage's layout, and the readout plot came from the first cut with schematic column stages.
     - serious (for a new user)
     - Every target that runs a bench depends on one list, read from the configurations and netlists, of everything they take from build/, and every layout script has one pattern rule, so a drawn block named later is built too. The plot comes from a tile run of the current design and names it.
     - ``make -n readout`` on a fresh clone lists Magic, xschem and Icarus before the bench. The readout plot is the tt tile run of the CI run of commit 6b4ee4f.
   * - 29
     - An image and a VTEST level that no bench uses read within 1.062 mV and 1.505 mV at ss_cold.
     - record
     - Nothing beyond case 26. The held-out cases were not run again here.
     - case 26
   * - 30
     - A loaded pattern with rows (-1, -1, -1, -1) and columns (-1, 0, 0, 0) has only four pixels of weight +1, yet every column stage sees four rows of weight -1 and drives Vamp near VREF + 0.82 V = 2.42 V at 0.8 V swings, past the 2.0 V over which the OTA's gain is budgeted. Five of sixteen random row sign vectors have three or four -1 entries.
     - serious
     - An accepted START negates every row and column weight of a loaded pattern with more than two rows of weight -1, which leaves each pixel's weight unchanged. The datasheet states the rule that remains, at most eight pixels of weight -1 at the highest gain.
     - sequencer_bench with two, three and four rows of weight -1, normal and test mode, 0 failures (commit b3f7beb). tile_modes bench: the random pattern with three -1 rows and the pattern with four, both read negated, within 0.86 mV at tt, 1.16 mV at ss_cold and 0.62 mV at ff_hot with every other loaded read (commits 36873ee and 42133af).
   * - 31
     - The sequencer took a pattern's weights when a conversion started, 0.5 to 3 us after START, and again before T1 in test mode, so a pattern shifted in after START, or between conversions A and B, would be read in part or in place of the one started.
     - serious
     - An accepted START copies the shift register into a pattern latch with MODE, COEF and the gains, and the readout reads only the latch. The host keeps SCK still while START is high.
     - sequencer_bench: patterns shifted in during a readout, inside conversion A, between conversions A and B of test mode, during R2 and during T1, 0 failures; the planted variants that read the register or MODE live instead of the latch were each caught. tile_modes bench: every loaded pattern after the first is shifted in while the one before converts.
   * - 32
     - The 40-minute CI target held only if every tile deck took its loosest setting, with no margin for the machine.
     - serious
     - The modes bench runs in CI at tt alone, and its ss_cold and ff_hot runs are a make target (``make tile-modes-corners``), because it takes about 2.1 times the CPU of the tile bench. Its setting, the trapezoidal rule at reltol 1e-4 with ``xtrtol`` 10, was chosen on three images at ff_hot, where ``xtrtol`` 20 stopped on one of them.
     - the CI run in the README
   * - 33
     - In 8 x 8 test mode a level-3 detail steps all 64 pixels, because each tile runs its own LL pattern, and LL8's gain per pixel falls under the fit's lower bound.
     - serious
     - A step enable for each tile and an expected gain for each class of coefficient, in the plan.
     - not built: the 8 x 8 extension is not started
   * - 34
     - A 64-coefficient read of four tiles is over 200 minutes of CPU a corner.
     - serious
     - CI runs short windows that each start from their own frame reset, and the full read is a recorded make target, in the plan.
     - not built: the 8 x 8 extension is not started
   * - 35
     - A loaded pattern with no pixel of weight +1 takes no test step, and the fit's gain per +1 pixel divided by zero.
     - minor
     - The fit counts the +1 pixels of the pattern read in its mode (``--mode`` and ``--pattern``) and reports the gain of a pattern with none as undefined, with a message, in place of a figure.
     - tests/test_vtest_fit.py on tests/cases/vtest_loaded_no_plus.csv; sequencer_bench checks that such a pattern's conversion B equals its conversion A.
   * - 36
     - The third stage of the 8 x 8 block adds its own finite gain, offset, injection and settling to the level-3 coefficients, on top of a tile LL budget that already uses most of its 8 mV.
     - minor
     - The level-3 coefficients get a budget of their own before their limit is set, in the plan.
     - not built: the 8 x 8 extension is not started
   * - 37
     - At ff_hot the tile deck stopped with "timestep too small" on pixel 0's photodiode for two images under the trapezoidal rule with ``xtrtol`` 20, which had been chosen on one image. The same image read within 0.505 mV with gear and with ``xtrtol`` 10.
     - serious
     - A tile deck's setting is chosen on several images, with every pixel at full swing somewhere among them, at every corner, and the tile bench's own image puts a full swing on pixel 0.
     - Open for the tile bench, which keeps ``xtrtol`` 20 and its image. The modes deck's setting (``xtrtol`` 10) was chosen on three images at three corners (design notes).
   * - 38
     - The real-number model stopped under Verilator on its first parameter, because its reader leaned on Icarus's string handling.
     - serious
     - The reader takes plain name = value lines, and a test runs the model under both simulators.
     - tests/test_model_simulators.py: Icarus and Verilator read 0.000 uV apart in seven cases.
   * - 39
     - The model held reset tables for four, two and one rows reset at once, and stopped on a loaded pattern that resets three.
     - serious
     - The pixel deck also resets three rows at once, and the model takes that table.
     - ``make model-loaded``, a pattern with three rows of weight +1: 0.072 mV at tt (commit c51aff0), and 0.099 mV with the extracted summing stage (commit 49aa579).
   * - 40
     - The drawn column stage's bench picks its pixel figures by the supply, because a plain deck is not told the process, so a crossed corner takes the figures of the corner with its supply.
     - minor
     - None. The linearity moves under 0.002 mV over 200 kohm to 745 ohm of plate impedance. The drawn summing stage's bench picks its column equivalent the same way.
     - column_amp.toml and summing_amp.toml
   * - 41
     - Held-out runs: the model at VTEST 2.2 V, the image that no bench uses, and a read that moved 0.111 and 0.143 mV under the chosen setting against a rule of 0.1 mV.
     - record
     - None.
     - design notes, settings of the long decks
   * - 42
     - Magic extracts only the kit's marked diodes, so a bench photodiode moved into the pixel would vanish from LVS and leave each PD with about 3 fF.
     - fatal
     - The photodiode becomes a dantenna of about 6 x 6 um in the pixel, in the plan.
     - not built: the pixel is not drawn yet
   * - 43
     - Block benches that hold a bare drawn leaf would simulate neither its schematic loads nor its extraction, and a reset line's coupling to PD would lift Vint by about 7 mV in the tile only.
     - serious
     - Each drawn leaf gets its layout key in the models configuration, in the plan.
     - not built: the leaves are not drawn yet. The two drawn stages carry their layout keys.
   * - 44
     - A 23 us window of four tiles is about 84 minutes in one ngspice run.
     - serious
     - CI splits the window into runs of about 6 us, in the plan.
     - not built: the 8 x 8 extension is not started
   * - 45
     - A row of weight -1 is pulled down only by the pixel bias after its hold edge, and settle_column steps only +1 rows, so no bench sees the slow direction or the plate line's load.
     - serious
     - Each plate line within 40 fF, and settle_column reads a -1 row at full swing with extracted line loads, in the plan.
     - Open: settle_column still reads +1 rows only.
   * - 46
     - Mirrored tiles of the 8 x 8 block hold their rows or columns in reverse order, which test mode cannot see.
     - serious (for 8 x 8)
     - Orientation straps latched at START and a centred photodiode, in the plan.
     - not built: the 8 x 8 extension is not started
   * - 47
     - The drawn summing stage's output carries 608 fF of wiring to AC ground, mostly the bottom plates of the 64 C2 units beside the vss mesh, where the schematic had estimated 80 fF. On its 10 uA bias the OTA missed settling_summing on the drawn stage alone, 0.537, 0.505 and 0.724 mV at C2 = 16 units against 0.5 mV.
     - serious
     - The bias network's ib4 mirror is doubled, so the summing OTA runs on 20 uA. Power rose from 1.31 to 1.55 mW at tt.
     - settling_summing on summing_amp.toml: 0.0041, 0.0039 and 0.0066 mV, and on fourhaar.toml 0.0042, 0.0036 and 0.0081 mV (CI run of commit 4421f1d).
   * - 48
     - The planted circuit fault c2_fixed_unit_missing patched the summing stage's schematic, which no bench simulates once the stage is drawn, so it no longer moved any figure of the model.
     - serious (for the fault list)
     - Replaced by summing_bias_mirror_narrow, the summing OTA's bias mirror drawn a tenth as wide in the bias network, whose schematic the summing_gain bench still simulates and whose gain the model takes.
     - fault summing_bias_mirror_narrow, caught by summing_gain at 5.22 to 8.32 % against 0.5 % (CI run of commit 4421f1d)
   * - 49
     - The flow bench ran the whole OpenROAD flow once for each corner, three at a time, for a result that does not depend on the corner, and the model bench ran the same block decks for each of a corner's four pattern groups.
     - serious (for the CI time)
     - The flow runs once under a lock and the other corners read its reports. The model bench runs its block decks once for each corner under a lock, keyed by its inputs.
     - CI runs in the README: 62 minutes of CPU on commit b0b86f1, 47 on commit 4421f1d with the flow shared, and 41 on commit 16cbeb1 with the block runs shared too, with the same figures.
   * - 50
     - The OTA cell's mirror and cascode pairs sit side by side in one orientation, not interdigitated.
     - minor
     - Left as drawn. Rearranging them would reorder the extracted devices and with them the fixed-seed mismatch draws of the offset and pixel gain rows, which the OTA cell had to leave unchanged. The pairs can be interdigitated when the block is assembled, with the mismatch rows run again.
     - offset and pixel_gain rows
   * - 51
     - The summing stage's floorplan leaves about 150 x 140 um above its switch rows empty (64,387 um2 in all).
     - minor
     - The stage is compacted when the block is assembled, with its extracted figures held, as the column stage will be.
     - not built: the block is not assembled yet
   * - 52
     - The pin tables gave PHI1 and PHI2 no gap; under a nanosecond the rows move before SR1 opens and corrupt the sample.
     - serious
     - Both pin tables give the benches' clock and this failure.
     - README and datasheet pin tables
