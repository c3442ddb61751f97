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
With G1 or G2 open the switched C1 or C2 units have no DC path, so the operating point of a block bench fails and ngspice falls back to a transient start that left the circuit unsettled (0.096 mV instead of 0.001 mV in settle_summing at ss_cold). The block benches set ``.ic`` on the bank nodes at VREF, and the tile bench starts with ``uic``. A switch that ties an idle bank to VREF would remove the need and is not built.

Stalled summing bench
---------------------
settle_summing at ff_hot with C2 = 64 units timed out. The internal node of a G2 switch's driver, fully on with no voltage across it, chattered near 4e-12 V and held the time step at 2.4 ps. The deck sets ``trtol=20``. On settle_column at ff_hot the same option moved Vamp by 48 uV and left the figure unchanged.

Column phase margin
-------------------
With 0.39 pF of compensation the column OTA in reset with all rows high had 65 degrees of phase margin. The compensation is now 16 units of 50 fF (0.8 pF) on the OTA output, which gives 69 degrees at ss_cold and also lowers the output noise of that configuration from 265 to 189 uV at tt.

Pixel reset noise read too high
-------------------------------
The noise bench first took the pixel reset term from the PD voltage in ``.noise``, which read 3.7 times too high (350 uV at WOUT at tt), because it counts charge that only moves inside the photodiode. The term is now the charge that flows through each pixel's reset drain.
