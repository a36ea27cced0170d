Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked
concrete cases through it with difference-equation and two-pole models and
ran no circuit simulation. A second reading of the plan and the specification
added one more case (C1). Each finding below is stated as its failing case,
with the fix that the design carries and the run or test that covers it.
"Pending" means the run exists and its figure is still listed in
``signoff/pending``; "not built" means the part that would carry the fix does
not exist yet and is listed there as well.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A wake-up row that compares a powered-down loop with one that never
       powered down has no value for any design, because a single-bit loop
       never forgets a difference.
     - serious
     - Both runs hold RST, so every output has one settled value. PD lasts
       20 us, and the first 32 decisions after RST falls must agree before a
       figure is given.
     - ``wake`` bench (``benches/wake.sp`` and its post-processing)
   * - R2
     - Power-down that holds charge loses it to leakage, and recovery through
       the CMFB and the OTA inputs takes longer than 2 us.
     - serious
     - Power-down is a reset. Every capacitor is parked at VCM (the
       resonator plates included), reset ties the OTA inputs to VCMI, and the
       CMFB refresh capacitors equal the sense capacitors.
     - ``wake`` bench, PD held 20 us with RST high
   * - R3
     - Pairing DOUT with the input of the same edge gives 1.5 to 2.2% FS on an
       ideal modulator against a 1% limit.
     - serious
     - DOUT read at edge m is paired with the input of cycle m - 3 and the
       first three decimated outputs are dropped.
     - ``sine`` bench; ``tests/test_measure.py`` (aligned and one-off records)
   * - R4
     - An agreement row fitted on the record it is compared with reads 0% for
       any circuit, and the model had no offset term.
     - serious
     - Parameters come from other runs of the same corner; the model carries
       an input-referred offset.
     - offset term in ``rinzo.integrator``; ``rinzo.fit`` fits it from the
       OTA transfer for the ``selftest``, ``model`` and ``agree`` benches,
       none of which compares with a record it was fitted on. Since the
       review of the third landing the model also takes the first
       integrator's one-cycle transfer (H1).
   * - R5
     - OTA2 as a half copy of OTA1 with Cc halved loses 4 to 9 degrees of
       phase margin, because its feedback factor is higher and its load does
       not halve.
     - serious
     - OTA2 halves the widths only. Its Miller capacitor (12 um square) and
       nulling resistor (0.5 by 8 um) are sized for its own loop.
     - ``ota2_stb`` bench
   * - R6
     - Single-pole settling with 60 degrees of margin misses 0.05% in 40 ns.
     - serious
     - Two-pole budget with GBW of at least 75 MHz and at least 65 degrees at
       slow_cold, switch resistance in the loop.
     - ``integ1_step`` and ``ota1_stb`` benches at every corner
   * - R7
     - The whole-modulator runs of the rows overrun the CI time.
     - serious
     - The cost of one modulator cycle is measured and recorded in the
       README, the records are cut to the lengths of the rows, and the
       modulator decks run at reltol 1e-3, which gives the same decisions as
       1e-4 at 2.5 times the speed.
     - README, section on run cost
   * - R8
     - The self-test logic's clock, ungated in power-down, draws about 7 uA.
     - serious
     - An integrated clock gate (the kit's sg13g2_lgcp_1) stops it on PD and
       on done.
     - ``selftest_rtl`` bench (the clock stops after done and in
       power-down); the logic's leakage is not yet in the ``pd`` bench
       (``signoff/pending``)
   * - R9
     - The SNDR margin was thinner than budgeted at fast_hot.
     - minor
     - Budget recomputed at fast_hot; tone and seed fixed; budget-limit
       parameters give at least 70.5 dB in the model.
     - ``tests/test_model.py``; the ``model`` bench (sndr row) at every corner
   * - R10
     - Integrating OTA noise over the band alone understates sampled thermal
       noise about 14 times.
     - minor
     - The model applies the closed-loop noise bandwidth to thermal noise and
       the band to flicker noise.
     - ``rinzo.loop.noise_terms_v2`` and its test
   * - R11
     - An unclipped model keeps oscillating after an overload.
     - minor
     - States are clipped at the fitted swing.
     - overload test in ``tests/test_model.py``
   * - R12
     - PD released late in phase 1 could shorten a phase.
     - minor
     - PD is synchronised to the falling edge of CLK with two flip-flops and
       gates CLK at the first gate; every phase output is forced low while
       the synchronised PD is high.
     - ``wake`` bench; clock generator runs recorded in the design notes
   * - R13
     - Resetting by shorting Ci puts the PMOS input pair at VCM, where it cuts
       off at slow_cold.
     - minor
     - Reset shorts the two outputs together and ties both OTA inputs to VCMI;
       a switch across each OTA's first-stage outputs (MR) takes the first
       stage's gain away in reset, so the reset state does not follow the
       settling of the bias and VCMI after power-down.
     - ``wake`` and ``selftest`` benches at slow_cold
   * - R14
     - DOUT with only a maximum delay makes the logic's hold check empty.
     - minor
     - DOUT's input delay is bounded on both sides (0.5 to 10 ns).
     - ``selftest_flow`` bench: hold slack at the fast corner on the DOUT path
   * - R15
     - The Cs2 sampling switch carries VCM +- 0.34 V, beyond the range the
       switch budget covered.
     - minor
     - Budget extended to +- 0.35 V and 3 kohm; the switch is a 5 and 12 um
       transmission gate at L = 0.5 um.
     - switch sweep, ``make switch-sweep``, recorded in ``doc/switch_sweep.md``
   * - R16
     - The specification's 0.5 pF and 1 pF in the second integrator would put
       the resonator capacitor below the smallest MIM.
     - minor
     - The named capacitors are the first integrator's; the second uses
       0.125 pF and 0.5 pF.
     - capacitor sizes read from the netlist by the ``selftest`` command
   * - P1
     - With both noise-transfer zeros at DC the ideal loop reaches only about
       70 dB at -6 dBFS.
     - serious
     - A resonator capacitor of 3.2 fF feeds x2 back into the first
       integrator.
     - SQNR known-answer tests in ``tests/test_model.py``
   * - P2
     - The 74 dB stretch row lies above what this loop and Cs1 reach at 85 C.
     - minor
     - Kept as a stretch row, expected to stay unmet.
     - stretch row ``sndr_stretch``
   * - P3
     - A minimum-length transmission gate at mid-rail is off at slow_cold.
     - serious
     - Mid-rail switches are 0.5 um long, built from 1 um fingers; switches
       at VCMI are minimum-length NMOS.
     - switch sweep
   * - P4
     - The end-of-slewing expression of the reference is not dimensionally
       consistent.
     - minor
     - The model uses the standard piecewise form.
     - forced-slew known-answer test
   * - P5
     - A switched-capacitor CMFB inside the OTA cell leaves a capacitor-only
       node with no operating point in an AC bench.
     - minor
     - The CMFB is its own cell; AC benches close the common-mode loop at DC
       only, through a servo that follows the CMFB's own law (F1).
     - ``ota1_ac``, ``ota1_stb``, ``ota2_stb``
   * - P6
     - After reset the first decision rests on offset and noise.
     - minor
     - RST presets D = 1 and suppresses the first strobe; the model starts the
       same way.
     - ``selftest`` command, clock generator runs
   * - C1
     - In power-down the parked nodes sit at VCM, so current can flow from the
       VCM and reference pins through long devices to VSS, and a stopped
       two-phase generator leaves one phase on; a row that counts VDD current
       alone would not see it.
     - serious
     - Every phase output is forced low in power-down, the VCMI and
       virtual-ground switches are minimum length, the OTA output stages have
       minimum-length footers and headers, and the ``pd`` bench also prints
       the current that every bench pin delivers.
     - ``pd`` bench, project row ``pd_pins``

Review of the first landing
---------------------------

The first landing was read again with its netlists, waveforms and short runs
of its own benches at crossings of the specification's ranges. The findings
and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - OTA1's output common mode sat about 0.2 V below VCM in the running
       modulator, because VBCM came from a diode at the wrong current density
       and the CMFB carries any gap between VBCM and the CMC that the loads
       need to the output. Every OTA bench forced the common mode to VCM.
     - serious
     - VBCM comes from a 1:12 replica of one side of OTA1 (tail, cascode,
       sense loads, second stage and load) built from the same unit fingers,
       which OTA2 shares. Every OTA bench sets CMC by the CMFB's law.
     - project row ``cm_error`` on the dc bench; ``ota1_ac`` prints the
       common-mode error at zero output
   * - F2
     - OTA1's gain was 59.98 dB at fast, 85 C, 1.08 V and 35 to 58 dB at the
       x1 swing.
     - serious
     - More current and a cascode bias over a triode copy of the sense loads,
       which keeps the sense loads and cascodes saturated at fast corners.
       The crossing at fast, 85 C, 1.08 V stays short of the 63 dB target and
       of 50 dB at the swing (``signoff/pending``).
     - ``ota1_gain``, project row ``ota1_gain_swing``, ``make crossings``
   * - F3
     - The dc bench applied half of the input that the function rows state.
     - serious
     - The deck applies vin of full scale and ``post.py`` refuses a record
       whose input differs from the requested one by more than 1%.
     - ``function``, ``function_mismatch``; tests of ``checked_input_fs``
   * - F4
     - OTA1's in-band noise was about ten times its allotment.
     - serious
     - Input pair of 128 by 1 um a side, tail of 120 uA, sense loads 1.5 um
       long and a 1.45 pF Miller capacitor.
     - project row ``ota1_noise``
   * - F5
     - A whole sign-off run cost about 12,400 CPU-s, too much for a 2-core CI
       machine.
     - serious
     - Repaired in part. A clock generator of 207 devices whose early and
       delayed copies rise together, a 5 ns largest step in the modulator
       decks and the clock gated at the pin in power-down went in; the
       drawn leaves are simulated from the project's extraction with
       parallel fingers merged (107 transistors instead of Magic's 477),
       and the modulator decks run at ``chgtol=5e-14 trtol=10`` with KLU.
       A whole sign-off run now costs close to the 6,000 CPU-s allowed,
       not yet within it (``signoff/pending``, ``ci:cycles``).
     - README run-cost section, timed around each ``signoff run`` in CI
   * - F6
     - function_mismatch read 0.82% against 1% at a quarter of full scale.
     - minor
     - The larger input pair and sense loads; the row is now measured at half
       of full scale.
     - ``function_mismatch``; ``make offset``
   * - F7
     - The schematics were grids of devices joined by labels, ``.subckt``
       was restored by regular expressions, a document named a machine path,
       and IB1 moved about 10% over the supply range.
     - minor
     - Every leaf but the clock generator is drawn as a circuit, and xschem
       writes ``.subckt`` itself (``top_is_subckt``). The clock generator's
       sheet is written with wires from its gate list; it and IB1's supply
       dependence are open (``signoff/pending``).
     - netlist comparison of the old and new sheets (identical devices and
       connections); netgen of the redrawn bias, ota2, comparator, sc1 and
       sc2 sheets against their former netlists (circuits match uniquely)

Review of the third landing
---------------------------

The drawn first integrator was read again with the wake runs' records at
each corner, Magic's extractions of sc1, ota1, cmfb and the integ1
composition net pair by net pair, the merge of parallel fingers against
Magic's netlists, and the benches' loads. A bench of the extracted first
integrator outside the project measured its transfer over one cycle. The
findings and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 29 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The wakeup row gave no value at slow_cold. In reset OTA1's outputs
       were shorted and its inputs tied to VCMI, so no loop set its
       differential output: x1 left reset at -3.76 mV after power-down
       against -2.06 mV after a long reset, and x2 at 1.50 against
       1.12 mV, and the loop did not forget the difference. The reset
       state was -2 to -4 mV at every corner, where the model starts
       from zero.
     - serious
     - A reset switch MR across each OTA's first-stage outputs, driven by
       R, so the first stage has no differential gain in reset and the
       state at release is the second stage's offset alone (design notes,
       wake-up at slow_cold after the clock gate). The wake bench prints
       x1 and x2 of both runs at the release of RST.
     - ``wakeup``, ``wakeup_stretch``; the wake bench's
       ``x1_pd_at_release_mv`` and its three companions (design notes,
       reset state)
   * - S1
     - sc1's Metal3 channel gave the halves different neighbours:
       VGP-VREFN 19.97 fF against 0.68 fF for VGN, VGN-VCMI 20.86 fF
       against 2.02 fF, bn-OUTN 12.36 fF against bp-OUTP 1.42 fF.
     - serious
     - Each P/N signal net of sc1 shares one channel track split at the
       axis (P left, N right); the virtual grounds and outputs take two
       reversed split tracks between VSS shields; the buses above the
       channel stand symmetric about the middle of their stack; integ1 adds
       VSS runs around the twin runs to its spines. Every pair of the drawn
       core is within 1 fF.
     - ``scripts/pair_coupling.py`` (table in the layout document, run in
       CI with ``--check``)
   * - H1
     - The model, fitted from the OTA transfer, the step and the capacitor
       ratios, missed the agreement row by ten times (5.48 to 6.69% of full
       scale), because the drawn integrator drifts about 0.37 mV a cycle
       that no parameter of the model held.
     - serious
     - ``rinzo.cycle`` fits the first integrator's charge gain, resonator
       coefficient, leak and offset per cycle on open-loop runs of the
       corner's netlist (x2 held, the input at three levels), and the model
       takes them as a trim of its first integrator. The agreement deck
       never feeds the fit.
     - ``model_agreement``; ``tests/test_cycle.py``
   * - H2
     - The extracted integrator added 0.33 to 0.43 mV a cycle to x1 where
       the schematic adds 0.04 mV: layout alone.
     - serious
     - The symmetric halves of S1 and M1.
     - project row ``integ1_offset`` (model bench, which prints the
       schematic's figure beside it)
   * - L1
     - A 4,096-cycle record of the whole modulator stopped with 'Timestep
       too small' at 140.5 us at tt and 26.8 us at fast_hot under the
       modulator frame's chgtol=5e-14 and trtol=10.
     - serious
     - ``benches/long_sine.sp`` runs the record at ngspice's own chgtol and
       trtol (reltol=1e-3 and KLU kept); the CI decks keep the frame's
       tolerances to stay within the run cost, and the model fit's step
       deck, which stopped the same way at fast_hot on the symmetric core,
       now runs at ngspice's own as well.
     - ``make long-records`` (outside CI; design notes, long records)
   * - M1
     - In integ1 CMC coupled 10.34 fF to OUTN against 3.00 fF to OUTP, and
       in ota1 net10 and net13 differed by 4.9 fF to VSS.
     - minor
     - ota1's sense-load rails carry the twins at mirrored heights with VSS
       in the middle; integ1's spines run shield, VGP, shield, VGN, shield,
       OUTP, CMC, OUTN, shield, and the lanes under the CMFB keep CMC
       between OUTP and OUTN.
     - ``scripts/pair_coupling.py``
   * - M2
     - ota1_stb and ota1_noise loaded OTA1 with 5 to 20 fF estimates
       against 17 to 31 fF extracted.
     - minor
     - Both benches take the ``integ1_wires`` subcircuit of
       ``spice/integ1.spice``, whose loads ``scripts/wire_loads.py`` writes
       from integ1's extraction.
     - ``ota1_stability``, ``ota1_noise``
   * - M3
     - The test of the finger merge would not catch a key that ignores the
       gate or the bulk, and checked no totals.
     - minor
     - A case of fingers that differ only in gate, bulk or length, and a
       check that wiring capacitance per net pair, MIM area per plate pair
       and transistor width per class are kept.
     - ``tests/test_merge_fingers.py``
   * - D1
     - The documents had the self-test logic drive RST, TZ and TH for good,
       so a chip woken for bursts converted only after the 270-cycle test.
     - minor
     - The system drives them in normal operation.
     - documents only
