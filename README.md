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

The table below gives every row of the specification as the last sign-off run measured it (`signoff run signoff/cirf.toml` of commit 0fa410d, schematic). Every figure is
simulated on the schematic, with transistors, junction areas and estimated wire loads; none is extracted, since the core
is not drawn yet, and none comes from the model, which is not built yet. Corners are typical (tt, 1.20 V, 27 C), slow (ss,
1.08 V, 0 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives). The verdict of that run is SIGNOFF OPEN: every
failing item stands in `signoff/pending`. The calibrated codes were 17 at typical, 58 at slow and 4 at fast.

| row of the specification | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| cutoff after calibration (MHz) | 0.95 to 1.05 | 1.0086 | 1.0095 | 1.0176 | met (stretch 3 % met) |
| whole circuit: gain at 1 MHz against 100 kHz (dB) | -3.73 to -2.42 | -2.93 | -2.90 | -2.83 | met |
| calibration time (cycles of 10 MHz) | at most 80 | 62.3 | 62.3 | 62.3 | met |
| third harmonic, 200 kHz, 200 mVpp (dBc) | at most -38 | -50.3 | -59.0 | -46.1 | met (stretch -44 met) |
| input noise, 10 kHz to 1 MHz (uVrms) | at most 200 | 188.3 | 210.0 | 194.1 | missed at slow, pending |
| supply current, replica off (uA) | at most 300 | 166.7 | | | met |
| common-mode loop phase margin, least of six (deg) | at least 45 | 69.6 | 70.6 | 66.6 | met |
| bias current 2 us after the supply ramp (uA) | at least 2 | 4.83 | 3.52 | 7.21 | met |
| replica input offset, sigma of 30 samples (mV) | at most 1.5 | 7.27 | | | missed, pending |
| comparator offset, sigma of 30 samples (mV) | at most 3 | 1.97 | | | met |
| integrator phase at 1 MHz (deg) | -93 to -87 | -90.42 | -88.92 | -91.06 | met |
| model agreement, yield, logic bench, reset test, flow | | | | | not built, pending |

The calibrated response and the whole-circuit transient at the three corners are plotted in
`doc/response.png` and `doc/function.png` (made by `doc/plot_response.py` from the same run).


## 2. Use

Two commands run the project on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog 13,
the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` command installed):

| command | what it runs |
|---|---|
| `make function` | the main job: the whole circuit calibrating and filtering at the typical corner (about 6 minutes) |
| `bash .ci/run` | the tests: installs the Python packages, builds the logic, runs the unit tests and `signoff run` on every configuration in `signoff/` |

`.ci/run` calls `make test`, which is the test command. The project needs the `signoff` command, which
judges every row of the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 3. Layout of the repository

| folder | contents |
|---|---|
| netlist/ | hand-written SPICE, one block a file |
| rtl/ | cal_sar and its d_cosim wrapper |
| benches/ | ngspice decks, the command benches and the measurement code (benches/measure) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement code, and tests/faults with the planted faults |
| doc/ | datasheet, design review and design notes |
