# Switch sizing at slow_cold

The mid-rail switches use a channel length of 0.5 um. At the minimum length of 0.13 um both halves of a transmission gate are nearly off at mid-rail at slow_cold (ss, 1.08 V, -40 C), and no width up to 40 um meets the on-resistance limits. At 0.5 um the threshold is past the steep part of its roll-off with length, so length tolerance moves it little, and the gate that meets the limits has the least total width of the lengths swept. A length of 0.3 um meets the same limits with about 30% less gate area (11 and 26 um), at the cost of a threshold that still falls 30 mV per 0.1 um.

## Recommended sizes

Every width is built from 1 um fingers (ng equal to the width in um). A wide single finger has a higher threshold than a 1 um finger, which near mid-rail makes it far worse than its width suggests: a single-finger gate of 12 and 24.5 um at L = 0.3 um measured 2.7 kohm where 1 um fingers of the same total width give 1.5 kohm.

| switch | signal range at slow_cold | device | L (um) | NMOS W (um) | PMOS W (um) | worst on-resistance |
|---|---|---|---|---|---|---|
| input, Cs1 and VCM switches | VCM plus or minus 0.25 V | transmission gate | 0.5 | 10 | 23 | 1.49 kohm (limit 1.5) |
| Cs2 sampling (x1) | VCM plus or minus 0.35 V | transmission gate | 0.5 | 5 | 12 | 2.90 kohm (limit 3) |
| to VREFP | 0.79 V | PMOS | 0.5 | | 10 | below 1.5 kohm |
| to VREFN | 0.29 V | NMOS | 0.5 | 2 | | below 1.5 kohm |
| to VCMI | 0.345 V | NMOS | 0.5 | 3 | | below 1.5 kohm |

The single-device switches at VREFP, VREFN and VCMI sit away from mid-rail and can also use the minimum length, with 5, 3 and 4 um. The widths above are the smallest that meet the limits and carry no further margin.

## Results

The results below were printed by `python3 scripts/switch_sweep.py` on 2026-12-23 (ngspice-45, IHP SG13G2 models from the kit under $PDK_ROOT). The script writes its decks and logs to build/switch_sweep/.

Threshold is the gate voltage at which the drain current reaches 100 nA x W/L at a drain-source voltage of 50 mV, with source and bulk at the rail (W = 1 um).

| L (um) | NMOS Vth (V) | PMOS Vth (V) |
|---|---|---|
| 0.13 | 0.550 | 0.568 |
| 0.2 | 0.470 | 0.512 |
| 0.3 | 0.415 | 0.483 |
| 0.5 | 0.368 | 0.461 |
| 0.7 | 0.346 | 0.452 |
| 1 | 0.328 | 0.446 |
| 2 | 0.300 | 0.438 |
| 4 | 0.279 | 0.435 |

On-resistance is taken from a 5 mV drop across the device, with its gate at the on rail and its bulk at its own rail. Single devices at W = 1 um (kohm, "off" above 1 Mohm):

| L (um) | device | 0.19 V | 0.29 V | 0.54 V | 0.79 V | 0.89 V |
|---|---|---|---|---|---|---|
| 0.13 | NMOS | 1.7 | 3.0 | 242 | off | off |
| 0.13 | PMOS | off | off | 538 | 6.6 | 4.1 |
| 0.3 | NMOS | 1.6 | 2.3 | 18.6 | off | off |
| 0.3 | PMOS | off | off | 147 | 9.9 | 6.9 |
| 0.5 | NMOS | 2.2 | 2.9 | 14.6 | off | off |
| 0.5 | PMOS | off | off | 153 | 14.2 | 10.1 |
| 1 | NMOS | 3.6 | 4.7 | 17.7 | off | off |
| 1 | PMOS | off | off | 222 | 25.3 | 18.3 |

Smallest transmission gates, found from the per-finger conductance and confirmed by a direct run of the chosen gate over its range:

| L (um) | switch | range | limit (kohm) | NMOS W (um) | PMOS W (um) | worst (kohm) |
|---|---|---|---|---|---|---|
| 0.13 | input and reference | plus or minus 0.25 V | 1.5 | not met | not met | |
| 0.13 | Cs2 sampling | plus or minus 0.35 V | 3 | not met | not met | |
| 0.3 | input and reference | plus or minus 0.25 V | 1.5 | 11 | 26 | 1.49 |
| 0.3 | Cs2 sampling | plus or minus 0.35 V | 3 | 5 | 14 | 2.99 |
| 0.5 | input and reference | plus or minus 0.25 V | 1.5 | 10 | 23 | 1.49 |
| 0.5 | Cs2 sampling | plus or minus 0.35 V | 3 | 5 | 12 | 2.90 |
| 1 | input and reference | plus or minus 0.25 V | 1.5 | 11 | 33 | 1.49 |
| 1 | Cs2 sampling | plus or minus 0.35 V | 3 | 6 | 16 | 2.95 |

Single-device switches below 1.5 kohm (widths in um):

| L (um) | NMOS to VREFN (0.29 V) | PMOS to VREFP (0.79 V) | NMOS to VCMI (0.345 V) |
|---|---|---|---|
| 0.13 | 3 | 5 | 4 |
| 0.3 | 2 | 7 | 2 |
| 0.5 | 2 | 10 | 3 |
| 1 | 4 | 17 | 4 |

VCMI is taken at 0.345 V, the output of the bias cell at slow_cold.
