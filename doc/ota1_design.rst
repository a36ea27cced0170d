OTA1 sizing
===========

OTA1 is a fully differential two-stage Miller amplifier. A PMOS input pair
(26/0.7 um, body tied to its source) drives cascoded NMOS loads, a
common-source NMOS second stage (24/1 um) drives PMOS loads (28/0.7 um) whose
gates are the common-mode control input CMC, and each half is compensated by
a cap_cmim Miller capacitor in series with an rppd nulling resistor. The
output common mode is held by the switched-capacitor CMFB through CMC, which
acts on the second stage alone, so its loop has one high-impedance node.

The first stage defines its own common mode. Each cascode stands on two
saturated devices (2.8/1 um) whose gates are the two first-stage outputs, so
a differential signal sees a current source and the common mode sees a diode.
The second stage has the same length as these devices and mirrors them, so
its current follows the tail rather than the absolute threshold. It carries
about twice the width ratio (150 uA a side at tt), because its drain sits at
VCM while the sense devices have only 0.2 V.

Every path across the supply passes through a minimum-length device that is
off in power-down: a header on the tail, a shared header on the output loads,
a shared footer under the second stage, and clamps that hold the
second-stage gates low.

Budgets
-------

The figures at the three corners are from the sign-off run named in the
README's results table, on the schematic netlist, with OTA1 biased
by the bias cell (whose current is 0.58 times the typical value at slow_cold
and 1.5 times at fast_hot). The supply current, the transconductances and
the input capacitance are from the operating point of ``ota1_ac`` at tt in
the same netlist.

.. list-table::
   :header-rows: 1

   * - quantity
     - target
     - sized as
     - tt
     - slow_cold
     - fast_hot
   * - loop unity-gain frequency, phase 2 (beta about 0.6)
     - beta GBW above 45 MHz
     - gm1 / Cc with gm1 = 0.25 mS (tail 40 uA), Cc = 0.296 pF (14 um square)
     - 72 MHz
     - 54 MHz
     - 89 MHz
   * - differential phase margin
     - 65 degrees at slow_cold
     - second stage gm 1.45 mS into about 0.6 pF, nulling resistor 0.5 by 5 um
     - 80.3
     - 86.8
     - 73.8
   * - common-mode phase margin
     - 45 degrees
     - CMFB sense 0.1 pF a side against 0.15 pF of load gates
     - 117
     - 101
     - 120
   * - DC gain
     - 66 dB, 60 dB at the x1 swing extremes
     - cascoded first stage, 0.7 and 1 um lengths in the second
     - 64.5 dB
     - 67.9 dB
     - 60.9 dB
   * - input capacitance per side
     - 0.15 pF
     - input pair gate capacitance
     - 0.12 pF
     -
     -
   * - settling to 0.05% of a 0.25 V step
     - 40 ns
     - closed-loop time constant 2.7 ns at tt
     - 12.9 ns
     - 22.6 ns
     - 9.1 ns
   * - supply current
     - 250 uA
     - tail 37 uA, second stage 2 x 150 uA, reference and cascode bias 15 uA
     - about 355 uA
     -
     -

The unity-gain frequency is measured on the loop gain of the bench
``ota1_stb``, which holds the first integrator in phase 2 with its switches,
capacitors, CMFB and the second integrator attached, and combines a voltage
and a current injection at each break (Middlebrook's method). With beta about
0.6, 54 MHz at slow_cold corresponds to a GBW of about 90 MHz, above the 75 MHz
target.

The DC gain has least margin at fast_hot, where the bias current is 1.5
times its typical value. The sense devices, the cascodes and the second stage
run at half the current density of the first cut, which puts the first-stage
outputs near 0.37 V there and leaves the input pair 0.37 V of drain voltage;
the gain there rose from 58.0 to 60.9 dB.

Noise
-----

The bench ``ota1_noise`` holds OTA1 in phase 2 as ``ota1_stb`` does, with
the feedback capacitors, the switches of ``sc1``, the CMFB and the parked
second integrator, biased by the bias cell. CMC is set by the CMFB's own law
(out_cm - CMC = VCM - VBCM), so the outputs sit at the common mode of the
running modulator (0.41 V at tt), and the noise is referred to a source in
series with the input pair. The figure is an estimate from ``.noise``,
because ngspice has no periodic noise analysis. It is built from three
readings of the same deck:

- the white density, read at 10 MHz less the 1/f share extrapolated from
  10 kHz;
- the unity-gain frequency of the loop gain, measured as in ``ota1_stb``,
  so that the sampled thermal part is the white density times pi/2 times
  that frequency, divided by the OSR of 64;
- the rest of the density integrated from 152.6 Hz (one bin of a
  2^16-cycle record) to 78.125 kHz, which is the flicker part.

.. list-table::
   :header-rows: 1

   * - corner
     - white density
     - flicker corner
     - loop unity-gain frequency
     - sampled thermal
     - flicker
     - in-band total
   * - tt
     - 17.8 nV/rtHz
     - 364 kHz
     - 71.0 MHz
     - 23.5 uV
     - 27.0 uV
     - 35.8 uV
   * - slow_cold
     - 17.4 nV/rtHz
     - 311 kHz
     - 53.0 MHz
     - 19.8 uV
     - 24.3 uV
     - 31.3 uV
   * - fast_hot
     - 18.2 nV/rtHz
     - 403 kHz
     - 87.7 MHz
     - 26.8 uV
     - 29.2 uV
     - 39.6 uV

These are ``signoff sim signoff/rinzo.toml ota1_noise --corner CORNER`` at
commit c64aa1f, on the schematic netlist. Every corner is above the 20 uV
(4e-10 V2) row, which is on the pending list while OTA1 is resized. At
1 kHz the flicker noise comes from the input pair and the NMOS sense devices
in a ratio of about 1.4 to 1 in power, and the white floor mostly from the
channel noise of the input pair. At fast_hot the total (1.6e-9 V2) with kT/C
(6.9e-10 V2) and quantization noise (1.4e-9 V2) leaves about 69.3 dB before
harmonics, short of the 70 dB row.

The device breakdown of ``.noise`` lists both rppd nulling resistors as
sources (0.77 nV/rtHz together at 10 MHz, referred to the input, and about
5 nV/rtHz at 100 MHz), so the kit's poly resistors are not silent in this
analysis. The virtual grounds are held at VCMI through noiseless 1 Mohm
resistors, because a continuous-time analysis integrates gate-leakage noise
on Ci (see the design notes).

Offset
------

``make offset`` draws 30 fixed-seed mismatch samples at tt of the bench
``ota1_offset``: OTA1 and the bias cell, inputs at VCMI, CMC set by the CMFB
law, and a slow differential servo that finds the input which nulls the
output. Its figures, from ``make offset`` at commit c64aa1f on the
schematic netlist (mismatch in OTA1, the bias cell and the bench's IB2
load):

.. list-table::
   :header-rows: 1

   * - figure
     - differential, at OTA1's input
   * - mean of 30 samples
     - -0.15 mV
   * - sigma (30 samples)
     - 2.04 mV
   * - worst sample (seed 2)
     - -5.25 mV
   * - allowed, 0.5% of full scale
     - 2.5 mV
   * - samples beyond it
     - 8 of 30

The offset is referred to the modulator's input as follows. Cs1's OTA-side
plate is held at VCMI in phase 1 and meets the virtual ground, VCMI plus the
offset, in phase 2, so every cycle moves Cs1 times the offset into Ci1
beside Cs1 times the input. The offset therefore adds to the input one to
one, and an error of 0.5% of full scale (0.5 V differential) at the dc
row's output is 2.5 mV at OTA1's input. The resonator capacitor samples the
same offset, which changes this by 0.6%. A sigma of 2.04 mV leaves no room
for that error, so the input pair and the sense devices need more area in
the resized OTA1 for offset as well as for noise.
