Rinzo datasheet
===============

Rinzo is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for IHP SG13G2, built from sg13_lv devices only. It
samples at 10 MHz and converts a 78.125 kHz band (OSR 64) from 1.08 to
1.32 V and -40 to 85 C. The clock, a 0.5 V differential reference and the
common-mode voltage come from the system, and nothing is trimmed. Power-down
is a full reset that leaves only leakage. A production self-test counts the
modulator's ones over two 128-cycle windows, at zero input and at half of
full scale, so that a tester reads offset and gain as two counts.

The loop has two delaying integrators and a local resonator that moves the
two noise-transfer zeros from DC to plus and minus 45 kHz:

.. code-block:: text

   x1[n+1] = x1[n] + a1 (u[n] - v[n]) - g x2[n]      a1 = 0.5  (Cs1/Ci1 = 0.5 pF / 1 pF)
   x2[n+1] = x2[n] + a2 (x1[n] - v[n])               a2 = 0.25 (Cs2/Ci2 = 0.125 pF / 0.5 pF)
   v[n]    = sign(x2[n]),  v = +1 after reset        g  = 3.2e-3 (Cg = 3.2 fF)

Block diagram
-------------

.. code-block:: text

                VREFP VREFN VCM                         VREFP VREFN VCM
                    |    |   |                              |    |   |
    INP  ---+   +---v----v---v----+   x1    +---------------v----v---v--+   x2    +------------+
    INN  ---+-->| first integrator|-------->| second integrator         |-------->| comparator |---> DOUT
    TZ, TH ---->| ota1 cmfb sc1   |<--------| ota2 cmfb sc2             |         | StrongARM  |
                +--------^--------+ resonator +-----------^---------------+         | + SR latch |
                         |          (Cg)                  |                         +-----^------+
                +--------+--------+                       |                               | strobe
    PD -------->| bias            |---- IB2, VCMI, VBCM --+              +----------------+------+
                +-----------------+                                      | clock generator        |
                                                     phases, reset <-----| PD synchroniser, gate  |
                                                                         +-----^------------------+
                                                                         CLK, PD, RST, TZ, TH, D

    self-test logic (sg13g2_stdcell): CLK, PD, DOUT in; RST, TZ, TH, two 8-bit counts, done out

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - input
     - differential input around VCM; full scale is 0.5 V differential peak
   * - VREFP, VREFN
     - input
     - VCM + 0.25 V and VCM - 0.25 V, decoupled at the pins
   * - VCM
     - input
     - common mode, VDD / 2; also the parking voltage in power-down
   * - CLK
     - input
     - 10 MHz, 50% duty; phase 1 is CLK high
   * - PD
     - input
     - power-down, active high, synchronised to the falling edge of CLK
   * - RST
     - input
     - integrator reset, active high; presets the decision to 1
   * - TZ, TH
     - input
     - self-test input: zero, or half of full scale set by a capacitor ratio
   * - DOUT
     - output
     - bitstream, 1 for a positive decision; the DOUT read at CLK edge m
       carries the input sampled in cycle m - 3

The self-test logic is a separate block with its own reset; its ports are
listed in the self-test logic document. It drives RST, TZ and TH only during
a production test. In normal operation the system drives RST as described
under power-down and wake-up and holds TZ and TH low. If the logic's
outputs stay wired to these pins, the whole test, about 270 cycles, runs
after every power-down before the input is converted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
   * - VDD
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - temperature
     - -40 C
     - 27 C
     - 85 C
   * - VCM
     - 
     - VDD / 2
     - 
   * - VREFP - VREFN
     - 
     - 0.5 V
     - 
   * - CLK
     - 
     - 10 MHz, 50% duty
     - 
   * - process corners judged
     - ss, wcs passives at 1.08 V, -40 C
     - tt at 1.2 V, 27 C
     - ff, bcs passives at 1.32 V, 85 C

Each pin of VREFP, VREFN and VCM is driven through 10 ohm with 100 pF of
decoupling in every bench. The input is driven through 100 ohm per side.

Electrical characteristics
--------------------------

Every row of the specification and of the project's configuration, with its
figure at each corner. "Extracted" marks figures of benches that simulate
OTA1, the CMFB and sc1 from their layouts, and "schematic" those of benches
that hold none of them. Model figures come from the behavioural model with
its parameters fitted at the same corner from transistor runs, and its noise
is an estimate from ``.noise`` of OTA1 plus kT/C at 85 C, since ngspice has
no periodic noise analysis.

.. characteristics begin

From the fresh-clone ``.ci/run`` of commit df51bb2. Typical is the worse figure at tt; minimum and maximum are over
every corner, input and mismatch sample that the row runs. This table is generated by
scripts/datasheet.py.

.. list-table::
   :header-rows: 1

   * - row
     - min
     - typ
     - max
     - unit
     - limit
     - from
   * - ota1_gain
     - 63
     - 67.8
     - 71.13
     - dB
     - at least 60 dB
     - extracted ota1; schematic bias
   * - integ1_settling
     - 23.21
     - 23.21
     - 28.38
     - ns
     - at most 40 ns
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, clockgen
   * - wakeup
     - 0.7245
     - 0.7245
     - 0.9245
     - us
     - at most 2 us
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - pd_current
     - 0.7823
     - 
     - 0.7823
     - uA
     - at most 2 uA
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - active_power
     - 0.9437
     - 0.9437
     - 0.9437
     - mW
     - at most 1.7 mW
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - selftest_zero
     - 0
     - 0
     - 0
     - counts
     - at most 2 counts
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - selftest_half
     - 0
     - 0
     - 1
     - counts
     - at most 2 counts
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - sndr
     - 71.36
     - 71.74
     - 71.82
     - dB
     - at least 70 dB
     - model
   * - model_agreement
     - 0.067
     - 0.098
     - 0.3822
     - %
     - at most 0.5 %
     - model against extracted integ1
   * - function
     - 0.0478
     - 0.096
     - 0.0961
     - %
     - at most 0.5 %
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - function_tt
     - 0.2609
     - 0.2609
     - 0.2609
     - %
     - at most 1 %
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - function_mismatch
     - 0.0958
     - 0.6247
     - 0.6247
     - %
     - at most 1 %
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - ota1_stability
     - 64.64
     - 68.67
     - 72.61
     - deg
     - at least 60 deg
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2
   * - ota1_cm_stability
     - 113.5
     - 117.1
     - 119
     - deg
     - at least 45 deg
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2
   * - ota2_stability
     - 67.13
     - 71.77
     - 75.52
     - deg
     - at least 60 deg
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator
   * - ota2_cm_stability
     - 113.7
     - 116.1
     - 117.2
     - deg
     - at least 45 deg
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator
   * - bias_startup
     - 131.3
     - 153.3
     - 179.1
     - ns
     - at most 500 ns
     - schematic
   * - selftest_bench
     - 0
     - 0
     - 0
     - count
     - at most 0 count
     - logic
   * - selftest_reset
     - 0
     - 0
     - 0
     - count
     - at most 0 count
     - logic
   * - selftest_route
     - 0
     - 0
     - 0
     - count
     - at most 0 count
     - routed logic
   * - selftest_setup
     - 4.681
     - 4.681
     - 4.681
     - ns
     - at least 0 ns
     - routed logic
   * - selftest_hold
     - 0.1278
     - 0.1278
     - 0.1278
     - ns
     - at least 0 ns
     - routed logic
   * - pd_pins
     - 0.7823
     - 
     - 0.7823
     - uA
     - at most 2 uA
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - ota1_gain_swing
     - 57.8
     - 62.89
     - 66.47
     - dB
     - at least 50 dB
     - extracted ota1; schematic bias
   * - ota1_noise
     - 13.4
     - 15.66
     - 18.15
     - uV
     - at most 20 uV
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2
   * - integ1_offset
     - 0.0166
     - 0.0287
     - 0.0287
     - mV
     - at most 0.1 mV
     - model
   * - cm_error
     - 4.39
     - 4.39
     - 5.03
     - mV
     - at most 30 mV
     - extracted ota1, cmfb, sc1; schematic bias, ota2, sc2, comparator, clockgen
   * - selftest_routed
     - 0
     - 0
     - 0
     - count
     - at most 0 count
     - routed logic
   * - selftest_routed_reset
     - 0
     - 0
     - 0
     - count
     - at most 0 count
     - routed logic
   * - integ1_settling (integ1)
     - 23.25
     - 23.25
     - 28.52
     - ns
     - at most 40 ns
     - extracted integ1; schematic bias, ota2, cmfb, sc2, clockgen

.. characteristics end

The 74 dB SNDR and 1 us wake-up stretch figures are printed by the
sign-off run and gate nothing.

Reference and common-mode pin currents
--------------------------------------

.. pins begin

Mean current into each pin at tt while converting a -6 dBFS sine, cycles 10 to 49
after reset (the power bench, 0.944 mW from VDD), from the fresh-clone ``.ci/run`` of commit df51bb2.
Generated by scripts/datasheet.py.

.. list-table::
   :header-rows: 1

   * - pin
     - current (uA)
   * - VREFP
     - 1.82
   * - VREFN
     - -2.04
   * - VCM
     - -0.0205

.. pins end

Self-test
---------

The self-test logic runs one sequence after its own reset is released. It
holds RST with TZ for four cycles, counts the ones of DOUT over cycles 0 to
127 at zero input, raises RST again in phase 2 of cycle 128, switches TZ to
TH, holds RST for four more cycles and counts the half-scale window. It
then raises done and stops its own clock through an integrated clock gate,
which PD stops as well. RST, TZ and TH change on the falling edge of CLK,
in phase 2, and DOUT is read on the rising edge. The sequence takes about
270 cycles from the release of the logic's reset to done.

PD also switches the logic's supply off (a PMOS header), so the counts and
done are lost in power-down: read them before PD rises. In a production
test, after PD falls hold the logic's reset until the wake-up time has
passed; the test then runs again from its first step. The power-down
current row holds the routed logic behind its header as transistors.

A tester compares the two counts with the expected counts below. The
expected count at each corner is the model's prediction with the
parameters fitted at that corner; the row holds the transistor modulator,
run by the logic in d_cosim, within 2 counts of it.

.. counts begin

Counts of the logic around the transistor modulator and the model's predictions,
from the fresh-clone ``.ci/run`` of commit df51bb2. Generated by scripts/datasheet.py.

.. list-table::
   :header-rows: 1

   * - corner
     - zero-input count
     - expected
     - half-scale count
     - expected
   * - tt
     - 64
     - 64
     - 95
     - 95
   * - slow_cold
     - 64
     - 64
     - 95
     - 95
   * - fast_hot
     - 64
     - 64
     - 95
     - 96

.. counts end

Power-down and wake-up
----------------------

PD is a reset, not a hold. While PD is high every current is off, the
clock is gated at the clock generator's first gate and the integrating,
sampling and CMFB capacitors are parked at VCM, which must stay valid.
PD is synchronised to CLK with two flip-flops, so no phase is shortened.
After PD falls the system must hold RST high for at least 2 us and release
it while CLK is low. The integrators then leave reset at their offset
alone, because each OTA's first-stage outputs are shorted in reset. The
wake-up row measures the time from the PD falling edge until both
integrator outputs stay within 1% of a run that never powered down.

Plots
-----

.. image:: sndr_spectrum.png
   :alt: model output spectrum at -6 dBFS at the corner of lowest SNDR

.. image:: sndr_sweep.png
   :alt: model SNDR against input level at the corner of lowest SNDR

.. image:: ota1_loop.png
   :alt: OTA1 differential loop gain and phase in phase 2 at the three corners

.. image:: integ1_step.png
   :alt: first integrator output for a 0.25 V step in phase 2 at the three corners

.. image:: integ1.png
   :alt: the drawn first integrator

The spectrum and SNDR plots are written by scripts/sndr_sweep.py (``make
sndr-sweep``, outside CI) from the model bench at the three corners. The
loop and step plots are written with the characteristics table by
scripts/datasheet.py from the sign-off run that the table names, and the
layout picture by layout/plot.py. All are generated files.

Known limitations
-----------------

The model takes the first integrator's charge gain, resonator coefficient,
leak and offset per cycle from open-loop runs of the drawn integrator at
each corner, beside the fitted OTA gain law, step response and noise; its
SNDR is an estimate, since the noise is taken from ``.noise`` and kT/C
rather than from a transient noise simulation.
