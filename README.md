# Rinzo

Rinzo is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for IHP SG13G2, built from sg13_lv devices only. It
samples at 10 MHz and is specified for 70 dB SNDR in a 78.125 kHz band (OSR
64) from 1.08 to 1.32 V and -40 to 85 C. The clock, a 0.5 V differential
reference and the common-mode voltage come from outside; nothing is trimmed.
Power-down is a full reset that leaves only leakage.

The loop is a feedback structure with two delaying integrators and a local
resonator, which moves the two noise-transfer zeros from DC to plus and minus
45 kHz:

    x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n]      a1 = 0.5  (Cs1/Ci1 = 0.5 pF / 1 pF)
    x2[n+1] = x2[n] + a2 (x1[n] - v[n])               a2 = 0.25 (Cs2/Ci2 = 0.125 pF / 0.5 pF)
    v[n]    = sign(x2[n]),  v = +1 after reset        g  = 3.2e-3 (Cg = 3.2 fF)

The design rests on the Z-domain integrator model of Ma and Wu, "Z-domain
Analysis about the Impact of Op-Amp FDCG, NLDCG, GBW and SR on Performance of
Switched-Capacitor Integrator" (sections 2 to 4): finite and output-dependent
OTA gain, settling and slewing. The Python package in `model/` implements it,
and the `selftest` bench fits its parameters at each corner from OTA and
integrator runs of the same netlist.

## Block diagram

```
              VREFP VREFN VCM                          VREFP VREFN VCM
                  |    |   |                               |    |   |
  INP  ---+   +---v----v---v----+   X1P/N   +--------------v----v---v--+  X2P/N   +------------+
  INN  ---+-->| integ1          |---------->| integ2                   |--------->| comparator |--+--> DOUT
   TZ, TH --->| ota1 cmfb sc1   |<----------| ota2 cmfb sc2            |    |     | StrongARM  |  |
              +--------^--------+  resonator+-----------^--------------+    |     | + SR latch |  |
                       |           (Cg, x2)             |                   |     +-----^------+  |
              IB1 VCMI VBCM                     IB2 VCMI VBCM               |           | STROBE  | D, DB
              +--------+--------+                                          |     +-----+------+  |
  PD ------>  | bias            |                        phases, R, PK ---+-------| clockgen   |<-+
              +-----------------+                                               +-----^------+
                                                                         CLK, PD, RST, TZ, TH
```

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | differential input around VCM; full scale is 0.5 V differential peak |
| VREFP, VREFN | input | VCM + 0.25 V and VCM - 0.25 V |
| VCM | input | common mode, VDD / 2; also the parking voltage in power-down |
| CLK | input | 10 MHz, 50% duty; phase 1 is CLK high |
| PD | input | power-down, active high; synchronised to the falling edge of CLK |
| RST | input | integrator reset, active high; presets the decision to 1 |
| TZ, TH | input | self-test input: zero, or half of full scale from a capacitor ratio |
| DOUT | output | bitstream, 1 for a positive decision; the DOUT read at CLK edge m carries the input sampled in cycle m - 3 |

The system must hold RST high for at least 2 us after PD falls, and release
it while CLK is low: the first cycle after release then uses the preset
decision and every later one a strobed decision, as in the model. The
reference is not switched onto the sampling capacitors until that first
cycle, so the integrators leave reset at zero. TZ and TH must not change
while phase 1 is high.

## Design

Leaf cells are xschem schematics in `xschem/`, one block a file: `bias`,
`ota1`, `ota2`, `cmfb`, `sc1`, `sc2`, `comparator` and `clockgen`. The
levels above them are hand-written SPICE in `spice/` (`integ1`, `integ2`,
`rinzo`), with estimated wire loads on the nets between leaves. The sizing of
OTA1 from the error budget is in `doc/ota1_design.rst`, the review of the plan
in `doc/design_review.rst`, the design failures met so far in
`doc/design_notes.rst`, and the switch sizing sweep in `doc/switch_sweep.md`.

## Verification

Every row of the specification is judged by `signoff run signoff/rinzo.toml`
at tt, slow_cold and fast_hot, on the benches below. The decks are plain
ngspice decks; `benches/post.py` reduces the whole-modulator records with the
measurement code of `model/rinzo`, and `benches/selftest.py` fits the model at
each corner before it compares the self-test counts.

| bench | holds | rows |
|---|---|---|
| startup | bias | bias_startup |
| ota1_ac | ota1, bias | ota1_gain |
| ota1_stb, ota2_stb | one integrator in phase 2, the other parked, bias, comparator | ota1_stability, ota1_cm_stability, ota2_stability, ota2_cm_stability |
| integ1_step | integ1, integ2, clockgen, bias | integ1_settling |
| dc, sine | rinzo | function, function_mismatch, function_tt |
| wake | rinzo, two runs | wakeup, wakeup_stretch |
| pd | rinzo | pd_current, pd_pins |
| power | rinzo | active_power |
| selftest | OTA transfers, integrator steps and rinzo through both windows | selftest_zero, selftest_half |

The planted fault `tests/faults/ota1_miller_bypass.patch` wires OTA1's Miller
capacitors past their nulling resistors and must fail ota1_stability.

## Results

The table below is generated by `scripts/results_table.py` from the sign-off
report of the run that it names. "schematic" means the schematic netlist with
junction areas and estimated wire loads; no block is drawn yet, so no figure
is extracted. Rows listed in `signoff/pending` are not met yet or not built.

<!-- results begin -->
From the sign-off run inside `.ci/run` on a fresh clone of commit 234f56b, with an empty HOME, on 2026-12-23 (8 cores; SIGNOFF OPEN, every failure on the pending list; the whole of .ci/run took 29 min 15 s).

| row | worst figure | limit | where | netlist | status |
|---|---|---|---|---|---|
| ota1_gain | 58.012 dB | at least 60 dB | fast_hot | schematic | pending, missed on the schematic |
| integ1_settling | 17.793 ns | at most 40 ns | slow_cold | schematic | met on the schematic |
| wakeup | 1.0245 us | at most 2 us | slow_cold | schematic | met on the schematic |
| wakeup_stretch | 1.0245 us | at most 1 us | slow_cold | schematic | missed on the schematic (stretch) |
| pd_current | 0.71396 uA | at most 2 uA | fast_hot | schematic | met on the schematic |
| active_power | 0.54761 mW | at most 1.7 mW | tt | schematic | met on the schematic |
| selftest_zero | 0 counts | at most 2 counts | tt | schematic | met on the schematic |
| selftest_half | 1 counts | at most 2 counts | tt | schematic | met on the schematic |
| sndr |  | at least 70 dB |  |  | pending, not measured |
| sndr_stretch |  | at least 74 dB |  |  | not measured (stretch) |
| model_agreement |  | at most 0.5 % |  |  | pending, not measured |
| function | 0.0962 % | at most 0.5 % | fast_hot vin=-0.5 | schematic | met on the schematic |
| function_tt | 0.2476 % | at most 1 % | tt | schematic | met on the schematic |
| function_mismatch | 0.8654 % | at most 1 % | tt vin=0.5 sample 2 | schematic | met on the schematic |
| ota1_stability | 69.05 deg | at least 60 deg | fast_hot | schematic | met on the schematic |
| ota1_cm_stability | 101.73 deg | at least 45 deg | slow_cold | schematic | met on the schematic |
| ota2_stability | 69.216 deg | at least 60 deg | fast_hot | schematic | met on the schematic |
| ota2_cm_stability | 119.47 deg | at least 45 deg | slow_cold | schematic | met on the schematic |
| bias_startup | 187.22 ns | at most 500 ns | slow_cold | schematic | met on the schematic |
| selftest_bench |  | at most 0 count |  |  | pending, not measured |
| selftest_reset |  | at most 0 count |  |  | pending, not measured |
| selftest_route |  | at most 0 count |  |  | pending, not measured |
| selftest_setup |  | at least 0 ns |  |  | pending, not measured |
| selftest_hold |  | at least 0 ns |  |  | pending, not measured |
| pd_pins | 0.74539 uA | at most 2 uA | fast_hot | schematic | met on the schematic |
<!-- results end -->

The decimated output of the sine bench at tt against its input, from the
same run (the PNG is written by `scripts/plot_sine.py`, which `make demo`
calls):

![sine bench at tt](doc/sine_tt.png)

## Run cost

<!-- cost begin -->
One whole-modulator cycle costs 2.59 s of CPU at tt on this machine
(`make cycle-cost`: ngspice-45, one thread, the difference between a 60-cycle
and a 20-cycle run of the dc deck at reltol 1e-3). The same deck took 7.0 s a
cycle at reltol 1e-4, with identical decisions over the cycles compared.

A whole sign-off run simulates 4,716 whole-modulator clock cycles, of which
803 are in power-down:

| bench | runs | cycles each | cycles |
|---|---|---|---|
| dc (function at 3 corners and 2 inputs, function_mismatch with 5 samples) | 11 | 169 | 1,859 |
| wake (two runs a corner, 201 cycles of each first run in power-down) | 6 | 254 | 1,524 |
| selftest (power-up reset, zero-input window, reset, half-scale window) | 3 | 270 | 809 |
| sine | 1 | 265 | 265 |
| pd (all in power-down) | 1 | 200 | 200 |
| power | 1 | 59 | 59 |

This is over the 4,000 cycles that the run was planned for, and is listed in
`signoff/pending`. On a fresh clone `.ci/run` took 29 minutes 15 seconds on
8 cores, 29 minutes of it in the spec check, close to the 30 minutes planned
for the whole of CI. The clock generator is 242 of the modulator's 526
devices and is the first place to save.
<!-- cost end -->

## Commands

The project needs the `signoff` command of this machine (`signoff help`), and
ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose
last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failure is on the pending list.

On a fresh machine, `.ci/run` installs the Python packages and runs the tests.
By hand:

    python3 -m pip install numpy scipy pytest matplotlib
    make demo     # runs the modulator at tt and writes build/demo/sine.png
    make test     # builds the netlists, runs signoff on every configuration, pytest, and prints signoff/pending

`make switch-sweep` repeats the switch sweep of `doc/switch_sweep.md`.
