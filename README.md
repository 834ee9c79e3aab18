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

The table below gives every row of the specification as the clean-clone run of `.ci/run` on commit ab7113d measured
it (`signoff run` on every configuration in `signoff/`). `extracted` means that cirf_core comes from its layout with
Magic's wiring capacitance, and the DAC, bias, replica control, comparator and pull-up from their schematics with
estimated wire loads. `model` means the real-number model, with its parameters from block simulations in the view
named. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.08 V, 0 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs
passives). Every whole-circuit figure comes from one transient a corner, the calibrated bench, and the calibrated
codes were 19 at typical, 58 at slow and 6 at fast. The clean-clone run of commit 42e0f82 gave the same figures and took 22 min 03 s on 8 cores and
131.8 CPU-minutes, as .ci/run prints them. The datasheet, `doc/datasheet.rst`, still gives the results of
the CI run of commit 2e97776 at the three corners, and the misses of `make box` of commit ab7113d beyond them.
Every failing item stands in `signoff/pending`.

| row of the specification | limit | typical | slow | fast | view | status |
|---|---|---|---|---|---|---|
| cutoff after calibration (MHz) | 0.95 to 1.05 | 1.0127 | 1.0149 | 1.0168 | extracted | met (stretch 3 % met) |
| whole circuit: gain at 1 MHz against 100 kHz (dB) | -3.73 to -2.42 | -2.880 | -2.854 | -2.838 | extracted | met |
| calibration time (cycles of 10 MHz) | at most 80 | 68.3 | 68.3 | 68.3 | extracted | met |
| third harmonic, 200 kHz, 200 mVpp (dBc) | at most -38 | -50.0 | -50.6 | -46.5 | extracted | met (stretch -44 met) |
| input noise, 10 kHz to 1 MHz (uVrms) | at most 200 | 147.9 | 161.7 | 154.3 | extracted | met |
| supply current, replica off (uA) | at most 300 | 248.0 | | | extracted | met |
| common-mode loop phase margin, least of six (deg) | at least 45 | 59.7 | 60.7 | 58.6 | extracted | met |
| bias current 2 us after the supply ramp (uA) | at least 2 | 4.53 | 3.31 | 6.72 | extracted (startup bench) | met |
| replica input offset, sigma of 30 samples (mV) | at most 1.5 | 0.041 | | | extracted | met (CI run of commit 42e0f82; in the run of ab7113d one sample found no operating point, mended by node shunts) |
| comparator offset, sigma of 30 samples (mV) | at most 3 | 1.97 | | | schematic (strongarm) | met |
| integrator phase at 1 MHz, node 2 at the calibrated code (deg) | -93 to -87 | -91.06 | -89.69 | -91.82 | extracted | met |
| model cutoff against the transistors at the model's code (%) | -2 to 2 | -0.01 | 0.51 | 0.14 | model (extracted) | met |
| model's own calibrated cutoff (MHz), a row of the project | 0.95 to 1.05 | 1.0223 | 1.0135 | 1.0182 | model (extracted) | met |
| yield at slow, 1.08 V, 85 C, 40 samples (share) | at least 0.95 | | 0 of 40 | | model (schematic) | not met, pending |
| held common mode, worst loop (mV), a row of the project | at most 80 | 20.6 | 26.5 | 4.7 | extracted | met |
| common-mode settling after the earliest reset release, code 63 (mV), a row of the project | at most 10 | 15.9 | 26.1 | 7.3 | extracted | not met, pending |
| logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | logic | met |
| flow: route violations; setup and hold slack (ns) | 0; at least 0 | 0; 9.64; 0.114 | | | routed | met |

The drawn core has its own configuration, `signoff/cirf_core.toml` (same run: SIGNOFF PASS). Its
kit DRC is clean, LVS matches, and the phase of the node-2 integrator of the extracted core alone, with the tuning
current set for a 1.00 MHz cutoff, is -91.15, -89.85 and -91.92 degrees at typical, slow and fast (-93 to -87).

The calibrated response and the whole-circuit transient at the three corners are plotted in `doc/response.png` and
`doc/function.png` (made by `doc/plot_response.py --extracted` from the CI run of commit 2e97776, before the
benches were merged into one transient a corner; not yet redrawn).

Beyond the three corners, `signoff/crossings.toml` holds ten limiting corners of the box in CI, on the schematic,
with a calibration that stops once done is high and the held analyses after it. In the same run the cutoff is met at
four of them (fast_low 1.018, fast_wcs 0.981, fast_cold 1.023 and slow_bcs 1.036 MHz) and missed at six, up to
1.483 MHz at fs, 1.08 V, 85 C with typical passives, where the search runs to code 63. At ss, 1.08 V, 85 C, the corner
of the yield row, the cutoff is 1.222 MHz at code 63, and the filter nodes no longer collapse there: the pull-up holds
them, and the DC gain is -2.0 dB where it was -11.3 dB. The replica reads low at high current (`make window`, record
in `doc/window_record.txt`, design notes 2.22), which is also why the yield row fails (0 of 40 samples). The model
agrees with the transistors within 0.70 % at that corner. Every missed row is listed in `signoff/pending` with its
figure.

### The box

`make box` runs the calibrated bench, with a calibration that stops once done is high and the held analyses after
it, over every process corner with the passives that matter, at 1.08, 1.20 and 1.32 V and at 0, 27, 50 and 85 C,
on the schematic. Its record is `doc/box_record.txt`, made from commit ab7113d (the table below is made from it by
`benches/box_record.py --table`). 86 of the 108 runs meet every limit. Each cell gives the calibrated cutoff in MHz
at 1.08 / 1.20 / 1.32 V, and a star marks a run that misses a limit (cutoff, code window, HD3, noise or the 80 mV
common-mode check), which the record names.

| process, passives | 0 C | 27 C | 50 C | 85 C |
|---|---|---|---|---|
| ff, bcs | 1.0231* / 1.0293* / 1.0291* | 1.0322 / 1.0107 / 1.0091* | 1.0172 / 1.0227 / 1.0224 | 1.0178 / 0.9992 / 0.9975 |
| ff, wcs | 0.9885 / 0.9812 / 0.9738 | 1.0037 / 0.9831 / 0.9776 | 1.0919* / 0.9852 / 0.9754 | 1.1649* / 1.0137 / 0.9806 |
| fs, bcs | 1.0217* / 1.0328* / 1.0372* | 1.0296 / 1.0147 / 1.0174 | 1.0374 / 1.0250 / 1.0017 | 1.0534* / 1.0021 / 1.0045 |
| fs, wcs | 1.0386 / 0.9825 / 0.9791 | 1.0690* / 0.9885 / 0.9749 | 1.0751* / 1.0301 / 0.9779 | 1.1828* / 1.0916* / 0.9999 |
| sf, bcs | 1.0427 / 1.0275* / 1.0312* | 1.0260 / 1.0102 / 1.0122 | 1.0123 / 1.0210 / 1.0240 | 1.0129 / 0.9990 / 1.0007 |
| sf, wcs | 0.9942 / 0.9855 / 0.9751 | 0.9993 / 0.9863 / 0.9780 | 1.0241 / 0.9877 / 0.9811 | 1.1389* / 1.0057 / 0.9846 |
| ss, bcs | 1.0365 / 1.0279 / 1.0361 | 1.0209 / 1.0113 / 1.0175 | 1.0285 / 1.0208 / 1.0027 | 1.0259 / 0.9994 / 1.0048 |
| ss, wcs | 1.0073 / 0.9845 / 0.9783 | 1.0677* / 0.9843 / 0.9740 | 1.1577* / 1.0038 / 0.9816 | 1.2222* / 1.1384* / 0.9934 |
| tt, typ | 1.0010 / 1.0057 / 0.9884 | 1.0079 / 1.0018 / 0.9855 | 1.0143 / 0.9992 / 0.9843 | 1.0619* / 0.9986 / 0.9868 |

The misses fall in two groups. With heat at 1.08 V, and at 1.20 V and 85 C, the cutoff ends 5.3 to 22 % high,
because the replica reads low at high current (design notes 2.22): with wcs passives the search runs to codes 55
to 63, tt at 1.08 V and 85 C ends at code 28 and 1.062 MHz, and fs with bcs passives at 1.08 V and 85 C at code
10 and 1.053 MHz. fs with wcs passives at 85 C also misses the noise row (208.8 and 201.6 uVrms at 1.08 and
1.20 V), and ss and fs with wcs passives at 1.08 V and 85 C miss the common-mode check (106.2 and 82.1 mV). At ff, fs and sf
with bcs passives in the cold the codes fall to 3 to 6 and HD3 reaches -36.6 to -37.9 dBc against -38 dBc.

### Layout

The core is drawn by one klayout.db script, `layout/cirf_core.py`, on the kit's PCells: the ten gm cells in one row
with the replica in the middle, the MIM units of C1, C2, C3 and Crep interleaved in one array with a ring of dummies,
and the degeneration and sense resistors as straight segments. It measures 764.7 x 336.7 um (257,500 um^2, CI run of commit ab7113d) and
carries 7.43 pF of extracted wiring capacitance. The plot below is made by `doc/plot_layout.py`.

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
