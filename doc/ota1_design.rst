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

An ``.noise`` analysis of OTA1 in the open-loop bench ``ota1_ac`` at tt
(run by hand on the deck and netlist of commit c62154f) gives an
input-referred density of 17.6 nV/rtHz at 10 MHz and 340 nV/rtHz at 1 kHz.
This is an estimate from ``.noise``, since ngspice has no periodic noise
analysis. The sampled thermal part, taken as the density times the
closed-loop noise bandwidth (pi/2 times 70 MHz) over the OSR, is about
5e-10 V2 in band, and the flicker part integrated over the band about 7e-10
V2, together roughly ten times the 1.2e-10 V2 allotted to it. Together with kT/C
(6.9e-10 V2 at fast_hot) and quantization noise (1.4e-9 V2) this would leave
the SNDR near 69.8 dB, short of the 70 dB row. Larger input-pair area and
more first-stage current are the levers, traded against the input capacitance
budget; the SNDR row and its model run are not built yet and stay on the
pending list.
