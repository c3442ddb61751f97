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

Every figure below is from the schematic with junction areas and estimated wire loads. None is from an extracted layout or from the model yet, because neither exists. Unless a row says otherwise, the figures come from one whole `signoff run signoff/fourhaar.toml` on commit e452f07 (16 min 50 s on 8 cores, 69 min of CPU), which ended in SIGNOFF OPEN with every transistor row met. The worst corner is named.

| row | figure | limit | worst at | source |
| --- | --- | --- | --- | --- |
| readout_tt (tile bench) | 0.39 mV | at most 8 mV | tt | schematic |
| coefficient_error (tile bench) | 0.73 mV | at most 8 mV | ss_cold (tt 0.39, ff_hot 0.28) | schematic |
| power (tile bench) | 1.31 mW | at most 2.2 mW | tt | schematic |
| column_linearity | 0.086 mV | at most 4 mV (stretch 2 mV) | ff_hot | schematic, not yet extracted |
| settling_column | 0.022 mV | at most 0.5 mV | ff_hot, C1 = 4 units | schematic, not yet extracted |
| settling_summing | 0.022 mV | at most 0.5 mV | ff_hot, C2 = 16 units | schematic |
| pixel_gain_sigma | 0.218 % | at most 0.3 % | tt, 30 mismatch samples | schematic |
| noise (estimate from .noise) | 327 uV rms | at most 800 uV (stretch 400 uV) | ff_hot | schematic |
| stability_column | 69.0 degrees | at least 60 | ss_cold | schematic |
| stability_summing | 76.3 degrees | at least 60 | ss_cold | schematic |
| startup | 0 % | at most 5 % | every corner | schematic |
| sr2_lead (drivers bench, `signoff sim` at each corner) | 10.0 ns (tt 10.8, ss_cold 12.2) | at least 5 ns | ff_hot | schematic |
| switch_sequence (drivers bench, same runs) | 0 | 0 | every corner | schematic |
| model_agreement, sequencer_bench, sequencer_reset, flow_routing, flow_setup, flow_hold | not measured | | | not built yet, listed in signoff/pending |

The tile deck takes 16 min of CPU at tt (`signoff sim signoff/fourhaar.toml tile --corner tt`, 16 min 16 s), so every bench carries a `minutes` limit and the tile's is 45. The image below is the tt tile run of the same sign-off run, with each coefficient beside the equation. The errors are all below 0.4 mV at tt.

![Sixteen coefficients at tt](doc/readout_tt.png)

What is not built yet is listed in signoff/pending: the real-number model, the test mode (TEST is latched and ignored), the self-checking sequencer bench and reset test, the OpenROAD flow of the sequencer, the column amplifier layout, the datasheet and the planted faults. The corners are not closed either, because the crossed corners and VAPS 30 mV off have not been run outside CI.

## Running

You need ngspice 45 with d_cosim and Icarus Verilog, xschem, IHP SG13G2 under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy and matplotlib, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list in signoff/pending.

| command | what it does |
| --- | --- |
| `make readout` | runs the whole tile at tt on its test image, prints the sixteen coefficients beside the equation and writes build/readout.png |
| `make check` | what CI runs: builds the netlists and the sequencer, runs the Python tests, runs `signoff run signoff/fourhaar.toml` and prints signoff/pending |
| `make bench-NAME CORNER=tt` | one bench at one corner (NAME is tile, column_linearity, settle_column, settle_summing, pixel_gain, noise, stability, startup or drivers) |

CI runs `bash .ci/run`, which installs the Python packages and calls `make check`.
