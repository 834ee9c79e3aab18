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

@RESULTS@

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
