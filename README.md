# fourhaar

fourhaar is a 4 x 4 active-pixel tile on IHP SG13G2 whose readout computes any of the sixteen 2-D Haar coefficients of its pixels in the charge domain. Each pixel couples through a 50 fF MIM unit onto a switched-capacitor column stage, and a second switched-capacitor stage sums the four columns. The weights +1, -1 and 0 are set only by when the row and column selects toggle against each stage's sample and hold phases. It is delivered as a hard block with a production test mode.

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
 PHI1, PHI2, RST_N, START,   |  sequencer (SystemVerilog) -> kit buffers -> level shifters         |--> VALID, INDEX[3:0]
 EXPOSE, TEST, COEF, ALL,--->|  (CSA and CSB through a delay cell, so SR2 always opens first)       |
 GAIN1, GAIN2                +--------------------------------------------------------------------+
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
| PHI1, PHI2 | VDDD | two-phase non-overlapping 1 MHz clock |
| RST_N | VDDD | asynchronous reset, released inside at a PHI2 fall |
| EXPOSE | VDDD | a rise resets every pixel to VRST for 2 us, then the pixels integrate |
| START | VDDD | reads coefficient COEF, or all sixteen in index order when ALL is high |
| COEF[3:0], ALL, GAIN1, GAIN2, TEST | VDDD | latched at START; GAIN1 and GAIN2 high select C1 = 4 Cpix and C2 = 16 Cpix |
| WOUT | VREF - 0.85 V to VREF + 0.4 V | coefficient output, for a load of 1 pF |
| VALID, INDEX[3:0] | VDDD | VALID is high for the last 440 ns of a conversion, and WOUT must be sampled at its fall, when it holds coefficient INDEX |

A 3T pixel integrates until it is sampled, so the light must end before START (a shutter or pulsed light). START never resets the pixels, so you can read one image several times. VAPS is calibrated on the chip 20 mV above the highest dark level of the tile's pixels, so that a follower whose plate is held at VAPS is cut off. One conversion takes 2 us, in four phases A to D, and the sixteen take 32 us.

## Results

RESULTS_TABLE

## Running

You need ngspice 45 with d_cosim and Icarus Verilog, xschem, IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and matplotlib, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list in signoff/pending.

| command | what it does |
| --- | --- |
| `make readout` | runs the whole tile at tt on its test image, prints the sixteen coefficients beside the equation and writes build/readout.png |
| `make check` | what CI runs: builds the netlists and the sequencer, runs the Python tests, runs `signoff run signoff/fourhaar.toml` and prints signoff/pending |
| `make bench-NAME CORNER=tt` | one bench at one corner (NAME is tile, column_linearity, settle_column, settle_summing, pixel_gain, noise, stability, startup or drivers) |

CI runs `bash .ci/run`, which installs the Python packages and calls `make check`.
