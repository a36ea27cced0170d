Self-test logic
===============

The self-test logic, rtl/rinzo_selftest.sv, runs the production test of the
modulator once after its own reset. It holds RST high with TZ for four
cycles, counts the ones of DOUT over a 128-cycle closed-loop window at zero
input, holds RST again while TZ is replaced by TH, counts a second window at
half of full scale, and then sets done. The two counts and done stay on its
outputs for the tester until the next reset. A tester reads offset and gain
as the two counts against the model's prediction (the selftest rows).

Every register is clocked by CLK through the kit's integrated clock gate,
sg13g2_lgcp_1, whose enable is low while PD or done is high. The gate's latch
is open while CLK is low, so the clock stops and restarts without a short
pulse, and nothing in the block toggles in power-down or after the test.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - the modulator's CLK, 10 MHz
   * - reset
     - input
     - logic reset, active high; asserts at once and is released through two
       flip-flops on the gated clock
   * - pd
     - input
     - the modulator's PD; stops the logic's clock
   * - dout
     - input
     - the modulator's DOUT, read on the rising edge of CLK
   * - rst
     - output
     - to the modulator's RST; high during reset and both reset steps
   * - tz, th
     - output
     - to the modulator's TZ and TH; TZ is high from reset to the end of the
       zero window, TH from the second reset to the end of the half window
   * - zero_count, half_count
     - output, 8 bits
     - ones of DOUT in each window, 0 to 128
   * - done
     - output
     - set after the half window; both counts are final

Sequence
--------

The numbers of cycles count rising edges of CLK from the release of the
reset synchroniser. Cycle 0 of a window is the cycle that starts at the
first rising edge after RST falls, as in the model and the benches. The
decision of cycle n is read at the rising edge that ends it, so the edge that
starts cycle 0 still reads the preset value and is not counted.

.. list-table::
   :header-rows: 1

   * - step
     - RST
     - TZ
     - TH
     - length
   * - reset with TZ
     - 1
     - 1
     - 0
     - 4 cycles
   * - zero window
     - 0
     - 1
     - 0
     - cycles 0 to 127 counted; RST rises in phase 2 of cycle 128
   * - reset, then TH
     - 1
     - 1, then 0
     - 0, then 1
     - 4 cycles; TZ and TH change one cycle after RST rises
   * - half window
     - 0
     - 0
     - 1
     - cycles 0 to 127 counted
   * - done
     - 0
     - 0
     - 0
     - until the next reset; where the logic stays wired, the modulator
       then converts its input (Rinzo datasheet, Pins)

RST, TZ and TH are registered on the falling edge of CLK, so every change
falls at the start of phase 2, as the whole-modulator decks drive them
(RST released at 775 ns). The clock generator arms the comparator's strobe
with the first P1 after RST falls, and TZ and TH gate phase-1 switches of
sc1, so a change in phase 1 would race that P1 or cut a sample short.
With the logic's reset released in the phase 2 that ends at 200 ns, RST falls
at 750 ns, and the two windows start at 800 ns and 14.1 us, where the
selftest bench reads them today.

Registers
---------

.. list-table::
   :header-rows: 1

   * - register
     - bits
     - clock edge
     - reset value
   * - reset_sync
     - 2
     - rising
     - 0
   * - state
     - 3 (binary as written: the flow synthesises with -nofsm, so Yosys
       does not recode it one-hot)
     - rising
     - RESET_ZERO
   * - cycle
     - 8
     - rising
     - 0
   * - zero_count, half_count
     - 8 each
     - rising
     - 0
   * - rst, tz, th
     - 1 each
     - falling
     - 1, 1, 0

Power-down
----------

PD stops the logic where it is. Because PD also resets the integrators, the
counts of a test interrupted by PD mean nothing, and the system starts the
test again with reset after the wake-up time. PD after done changes neither
the counts nor done, because the gate's enable is already low. PD reaches
the gate's latch with no relation to CLK, so a PD edge that meets a rising
edge of CLK during the test can shorten one clock pulse. That is harmless
for the same reason.

The logic's supply is switched. spice/logic_header.spice is a PMOS header
between VDD and the logic's rail, VDDL, whose gate is PD: in power-down it
turns the logic's supply off, because the routed logic leaks about 1.3 uA
at the fast corner, 1.32 V and 85 C, which with the modulator's own
leakage would exceed the specification's power-down current (design notes,
power-down current of the self-test logic). With the rail off the logic's
outputs fall low and its counts and done are lost. A tester therefore
reads the counts before it raises PD, and after PD falls it holds the
logic's reset until the modulator's wake-up time has passed, which starts
the test again from its first step.

Timing constraints
------------------

flow/selftest/constraint.sdc holds the constraints for the flow and for the
slack figures.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - clk
     - 100 ns period
   * - derate
     - 0.95 early, 1.05 late, on cells and nets
   * - dout
     - input delay 0.5 ns minimum (fast_hot) and 10 ns maximum after the
       rising edge at the CLK pin
   * - pd, reset
     - at most 5 ns to their registers and the clock gate, no hold check
   * - outputs
     - 10 ns before the next rising edge, 10 fF load
   * - inputs
     - driven by sg13g2_buf_4

DOUT's delays count from the CLK pin, which the logic shares with the
comparator, so the hold check on DOUT sees the whole insertion delay of the
logic's clock tree.

Verification
------------

``make selftest-rtl`` runs benches/selftest_rtl.py, the selftest_rtl bench.
It checks tests/cases/selftest_*.mem against scripts/selftest_cases.py,
lints the logic with Verilator, and runs the Icarus testbench
benches/rtl/selftest_tb.sv with every case at DOUT delays of 0.5 and 10 ns.
The modulator model, benches/rtl/modulator_model.sv, plays each case's
decisions from the release of RST and fails on RST or a test input changing
in phase 1, a reset shorter than four cycles, a window that is not 128
cycles, TZ and TH high together and a test input released inside a window.
The testbench compares both counts with the case's expected counts and
checks that the clock stops after done and in power-down, that a second run
and a run after a reset inside a window give the same counts. It prints
failures. The reset test, benches/rtl/reset_tb.sv, powers up in power-down
with unknown inputs, runs a whole sequence with DOUT unknown while RST is
high and resets again inside the next one, and prints unknown_outputs, the
number of output bits that are unknown at any clock edge after reset.

.. list-table::
   :header-rows: 1

   * - case
     - source
     - zero count
     - half count
   * - ideal
     - ideal loop of the model
     - 64
     - 96
   * - offset
     - model, 40 mV input offset
     - 69
     - 100
   * - lossy
     - model, gain, settling, slewing, clipping and offset
     - 61
     - 92
   * - ones
     - every decision one
     - 128
     - 128
   * - single
     - only the preset decision one
     - 1
     - 1
   * - boundary
     - random, fixed bits at the window edges
     - 71
     - 69
   * - random
     - random
     - 70
     - 64

``make selftest-flow`` runs benches/selftest_flow.py, the selftest_flow
bench. It takes the logic through the kit's stock OpenROAD flow with
flow/selftest/config.mk (32 flip-flops, the gate and 119 other cells, 2,791
um2 at 43% of the core in the make run of 2026-12-24 on this machine), with the work, results, logs and reports folders in
build/selftest_flow (or the run folder of signoff), checks that the routed
netlist holds the sg13g2_lgcp_1 gate, reads the violation count of detailed
routing, and times the routed layout with flow/selftest/timing.tcl at each
corner in a session of its own. That script extracts the parasitics with the
kit's one OpenRCX model, scaled by 1.11 at the slow corner and by 0.89 at
the fast one, and prints the worst setup and hold slack over every check.
The flow repairs at both corners (CORNERS = slow fast) with 0.1 ns of setup
and hold margin. The kit marks sg13g2_lgcp_1 dont_use, which keeps the tools
from adding one. The instance in the RTL is kept. The bench then runs the
testbench and the reset test of selftest_rtl on the routed netlist with the
kit's cell models, without delays, and prints routed_failures and
routed_unknown_outputs.

The ports take no buffers of the flow (DONT_BUFFER_PORTS), the clock tree
is built of sg13g2_buf_2 and the state register stays binary, because the
logic's leakage counts in the power-down current: with port buffers, a
tree of sg13g2_buf_4 and a one-hot state the routed logic had 176 cells.
make also writes build/logic/rinzo_selftest.spice from the routed netlist
with scripts/logic_netlist.py, a subcircuit of the kit's cell netlists
that the pd bench holds.

The figures below are from the make run of 2026-12-24 on this machine.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limiting path
   * - selftest_rtl.failures
     - 0
     -
   * - selftest_rtl.unknown_outputs
     - 0
     -
   * - selftest_flow.route_violations
     - 0
     -
   * - selftest_flow.setup_slack_ns
     - 4.68
     - pd to the clock gate against its 5 ns bound, slow corner
   * - selftest_flow.hold_slack_ns
     - 0.128
     - dout to a count register, fast corner
   * - selftest_flow.routed_failures
     - 0
     -
   * - selftest_flow.routed_unknown_outputs
     - 0
     -
   * - CPU time of selftest_flow
     - 111 s
     - the flow, both timing runs and the simulations

The planted fault tests/faults/selftest_window_short.patch ends both
windows one cycle early; the selftest_rtl bench then reports 182 failures.

Whole-modulator runs
--------------------

``make selftest-cosim`` builds build/cosim/rinzo_selftest.vvp with Icarus
(rtl/sim/cosim.cf) and runs benches/selftest_cosim.sp, in which ngspice's
d_cosim runs the logic through ivlng against DOUT pulse trains of known
count (64 and 96). The input bridge has a single threshold at VDD/2, because
a pass through an unknown band reaches the logic as two clock edges. The
bridges' delays are set in the deck: 10 ps in, 1 ns at the d_cosim output
(about the routed clock-to-output time at the slow corner) and 100 ps edges
out.

For the whole modulator, the selftest bench's sequence deck replaces its
RST, TZ and TH sources with the lines below, and the bench needs
build/cosim/rinzo_selftest.vvp built before it runs. ngspice lowers trtol to
1 as soon as a deck holds an XSPICE A device, which doubled the time points
of the first 2 us of the sequence deck at tt (1,779 to 3,263), so the lines
set xtrtol to 10, the trtol that the frame had then. With it the deck took 1,788.

::

    .option xtrtol=10
    vreset reset 0 pwl(0 {vdd} 175n {vdd} 175.1n 0)
    aselftest_in [clk reset pd dout] [dclk dreset dpd ddout] selftest_in
    .model selftest_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
    aselftest [dclk dreset dpd ddout] [drst dtz dth dz7 dz6 dz5 dz4 dz3 dz2 dz1 dz0
    + dh7 dh6 dh5 dh4 dh3 dh2 dh1 dh0 ddone] selftest_logic
    .model selftest_logic d_cosim simulation="ivlng" sim_args=["ROOT/build/cosim/rinzo_selftest.vvp"] delay=1n
    aselftest_out [drst dtz dth] [rst0 tz0 th0] selftest_out
    .model selftest_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

ROOT is the project's root. The frame's 1 kohm resistors from rst0, tz0 and
th0 stay in place as the source impedance.

A copy of the selftest bench with these lines, and with the counts brought
out through a second dac_bridge, was run at tt with ``signoff sim``. The
logic released RST at 751 ns, raised it at 13.651 us, switched TZ to TH at
13.751 us, released RST at 14.051 us and set done at 26.901 us. It counted
64 and 95, the same as the bench's own reading of DOUT, against the model's
64 and 96. The bench took about 500 CPU-s with xtrtol set and about 855 CPU-s without.
