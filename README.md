# CIRF: self-calibrating 1 MHz gm-C channel filter

CIRF is a third-order Butterworth gm-C low-pass filter for the zero-IF receive path of a wearable
health-patch radio, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, 0 to 85 C).
Its cutoff of 1.00 MHz is set each time the patch wakes by an on-chip calibration. A replica integrator
made of two of the filter's own transconductor cells integrates a fixed 200 mV step for four periods of
the 10 MHz clock, a StrongARM comparator judges the result against the 400 mV reference, and a 6-bit
successive-approximation search in SystemVerilog sets the tuning DAC that biases every cell. The block
is a hard macro that firmware never tunes.

```
 inp/inn ──► [ leapfrog filter: 8 gm cells, 3 CMFB, C1 C2 C3 ] ──► outp/outn
                      ▲ tail bias (all 10 cells)
 refp/refn ─► [replica_ctl: ladder, switches] ─► [replica: 2 gm cells, CMFB, Crep] ─► [strongarm] ─┐
                      ▲                                                                           │
 bias_gen ──► [tune_dac 6 b] ◄── code ── [cal_sar (SystemVerilog)] ◄── cmp ──────────────────────┘
   vcm ◄─┘                                      ▲ clk, rst_n
```

## 1. Results

The table below gives every row of the specification as the CI run of commit 2e97776 measured it (`.ci/run` on
a clean clone, which runs `signoff run` on every configuration in `signoff/`). `extracted` means that cirf_core comes
from its layout with Magic's wiring capacitance, and the DAC, bias, replica control and comparator from their
schematics with estimated wire loads. `model` means the real-number model, with its parameters from block
simulations in the view named. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, wcs passives) and
fast (ff, 1.32 V, 85 C, bcs passives). The calibrated codes were 19 at typical, 57 at slow and 6 at fast. The
datasheet, `doc/datasheet.rst`, gives the same results with the model's parameters. Every failing item stands in
`signoff/pending`.

| row of the specification | limit | typical | slow | fast | view | status |
|---|---|---|---|---|---|---|
| cutoff after calibration (MHz) | 0.95 to 1.05 | 1.0141 | 1.0130 | 1.0183 | extracted | met (stretch 3 % met) |
| whole circuit: gain at 1 MHz against 100 kHz (dB) | -3.73 to -2.42 | -2.862 | -2.877 | -2.819 | extracted | met |
| calibration time (cycles of 10 MHz) | at most 80 | 68.3 | 68.3 | 68.3 | extracted | met |
| third harmonic, 200 kHz, 200 mVpp (dBc) | at most -38 | -50.1 | -50.7 | -46.5 | extracted | met (stretch -44 met) |
| input noise, 10 kHz to 1 MHz (uVrms) | at most 200 | 147.9 | 161.5 | 154.2 | extracted | met |
| supply current, replica off (uA) | at most 300 | 249.7 | | | extracted | met |
| common-mode loop phase margin, least of six (deg) | at least 45 | 58.7 | 60.1 | 57.5 | extracted | met |
| bias current 2 us after the supply ramp (uA) | at least 2 | 4.54 | 3.32 | 6.74 | schematic (bias_gen) | met |
| replica input offset, sigma of 30 samples (mV) | at most 1.5 | 0.046 | | | extracted | met |
| comparator offset, sigma of 30 samples (mV) | at most 3 | 1.97 | | | schematic (strongarm) | met |
| integrator phase at 1 MHz, node 2 at the calibrated code (deg) | -93 to -87 | -91.06 | -89.72 | -91.82 | extracted | met |
| model cutoff against the transistors at the model's code (%) | -2 to 2 | -0.15 | 0.38 | -0.00 | model (extracted) | met |
| model's own calibrated cutoff (MHz), a row of the project | 0.95 to 1.05 | 1.0223 | 1.0136 | 1.0183 | model (extracted) | met |
| yield at slow, 1.08 V, 85 C, 40 samples (share) | at least 0.95 | | 0 of 40 | | model (schematic) | not met, pending |
| logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | logic | met |
| flow: route violations; setup and hold slack (ns) | 0; at least 0 | 0; 9.64; 0.114 | | | routed | met |

The drawn core has its own configuration, `signoff/cirf_core.toml` (same run: SIGNOFF PASS). Its
kit DRC is clean, LVS matches, and the phase of the node-2 integrator of the extracted core alone, with the tuning
current set for a 1.00 MHz cutoff, is -91.15, -89.85 and -91.92 degrees at typical, slow and fast (-93 to -87).

The calibrated response and the whole-circuit transient at the three corners are plotted in `doc/response.png` and
`doc/function.png` (made by `doc/plot_response.py --extracted` from the same run).

Beyond the three corners, the crossings of the specification's ranges were run on the schematic by `make crossings`
(record in `doc/crossings_record.txt`), and the rows that miss there are kept in `signoff/crossings.toml`. The
calibration holds the cutoff within 2.4 % at fast transistors with 1.08 V, at slow transistors with bcs passives and
at fast transistors with wcs passives. At slow transistors, 1.08 V and 85 C, the corner of the yield row, the search
still pins at code 63 and the cutoff falls to 0.489 MHz: the chopped replica cannot reach the reference at any code
there, and at code 63 the whole circuit's filter nodes collapse. The yield row fails for the same reason (0 of 40
samples). That row and the review's budgets still missed are listed in `signoff/pending` with their figures.

### Layout

The core is drawn by one klayout.db script, `layout/cirf_core.py`, on the kit's PCells: the ten gm cells in one row
with the replica in the middle, the MIM units of C1, C2, C3 and Crep interleaved in one array with a ring of dummies,
and the degeneration and sense resistors as straight segments. It measures 737.8 x 335.1 um (247,000 um^2) and
carries 7.3 pF of extracted wiring capacitance. The plot below is made by `doc/plot_layout.py`.

![cirf_core layout](doc/layout.png)

Two of the kit's rules are measured by the project's own scripts as the specification states them: LU.b
(`layout/lu_b.py`, every N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide metal
(`layout/wide_spacing.py`). Both find 0 violations on the core.


## 2. Use

Two commands run the project on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog 13,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command installed):

| command | what it runs |
|---|---|
| `make function` | the main job: the whole circuit from the supply ramp through calibration and two tones, then the .ac, .noise and tone held at its code, at the typical corner on the extracted core (the calibrated bench) |
| `bash .ci/run` | the tests: installs the Python packages, builds the logic and the layout, runs the unit tests, the two rule scripts and `signoff run` on every configuration in `signoff/` |

Other targets, outside CI:

| target | what it runs |
|---|---|
| `make layout` | writes build/gds/cirf_core.gds |
| `make layout-rules` | LU.b and the wide-metal spacing on the core, with their counts |
| `make layout-plot` | redraws doc/layout.png |
| `make review` | the characterisation benches of the design review, recorded in doc/review_record.txt |
| `make crossings` | each block's shortest bench at the crossings of the ranges, recorded in doc/crossings_record.txt |
| `make box` | the calibrated bench (short calibration, then the held analyses) over the whole box on the schematic, recorded in doc/box_record.txt |
| `make window` | the replica's reading against the filter's cutoff at codes 4, 30 and 59 at 1.08 V, 85 C, recorded in doc/window_record.txt |
| `make startup-code0` | the startup bench with the code held at 0 instead of 63 |
| `make logic` | the logic's self-checking bench and reset test in Icarus |
| `make flow` | cal_sar through the stock OpenROAD flow, with its route violations and slack |

The datasheet's plots are drawn from a run folder by `doc/plot_response.py --extracted build/signoff/cirf`
(response, function), `doc/plot_calibration.py build/signoff/cirf` (calibration trace, model sweep, yield) and
`make layout-plot` (layout).

`.ci/run` calls `make test`, which is the test command. The project needs the `signoff` command, which
judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 3. Layout of the repository

| folder | contents |
|---|---|
| netlist/ | hand-written SPICE, one block a file |
| rtl/ | cal_sar and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model: node equations, replica and comparator |
| tb/ | the logic's self-checking testbench and reset test |
| flow/ | the OpenROAD flow script of cal_sar, its settings and constraints, and its report reader |
| benches/ | ngspice decks, the command benches and the measurement code (benches/measure) |
| layout/ | the klayout.db script of the drawn core and the two rule scripts |
| signoff/ | the sign-off configurations (cirf, cirf_core, crossings), the locked limits and the pending list |
| tests/ | unit tests of the measurement code, and tests/faults with the planted faults |
| doc/ | datasheet, design review, design notes, the review and crossings records, and the plots with their generators |
