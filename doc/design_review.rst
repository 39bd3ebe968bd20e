Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases
through the requirements and the plan by hand. A second reading of the plan added two cases
(S1 and S2). Each finding below gives the failing case, its severity, the fix, and the test or
run of this project that covers it. A fix that is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The OTA inputs and vcmfb are tied only to capacitors in hold, and the kit's gate
       leakage makes a 1 TOhm anchor drift by far more than the loop can tolerate.
     - serious
     - DC holders (1e12 H in series with the transient's capacitor voltage) across each Cs and
       each CMFB sense capacitor, phases set to hold by ``alter``, in benches/hold_sources.inc.
     - The loop and noise benches print how far their held operating point lies from the
       transient (``op_in_mv``, ``op_out_mv``, ``op_vs1_mv``), with rows of their own at 1 mV
       at an input, 5 mV at an output or vcmfb, and 1 mV at the first-stage tail's
       common-source node. The last stands in for a 5% check of the tail current, which an
       extracted core can't be probed for; with the inputs within 1 mV it holds the tail within
       about 4%.
   * - R2
     - The second-stage noise of a DFCFC OTA goes with gm3/(Gd CL), and the plan's first
       estimate reached 250 to 380 uV against 200 uV.
     - serious
     - A 1.2 mS damping transconductance, gm3 near 2.3 mS at gm/Id 16, a 3 pF Cm1 and a 3.5 pF
       output capacitor on each side, and a short input pair that keeps Cp near 170 fF.
     - The noise row at tt (189.7 uV). ``make noise`` integrates the second-stage transfer
       function of the reference paper with the measured parameters, 77.8 uV against 81.1 uV
       for the second stage's devices in ``.noise`` on the core's schematic.
   * - R3
     - The switched-capacitor CMFB removes only part of its error each hold, so a floating
       start leaves the output common mode far from 0.6 V.
     - serious
     - The settle bench starts in sampling with vcmfb, outputs and top plates set by ``.ic``,
       runs ten periods of pre-roll, and the refresh capacitor is 0.43 of the sense capacitor.
     - The settle bench compares two zero-input holds in a row (``preroll_diff_pct`` and
       ``preroll_cm_mv``, with rows of their own at 0.005% and 1 mV). Starting vcmfb 0.2 V lower or higher moved err_pct by at most
       0.0001% and vocm by 0.8 mV at tt (settle bench, ``--samples 0``, run once outside CI).
   * - R4
     - The supply-ramp start-up passes with no start-up device.
     - serious
     - A second case released from the forced zero-current state; the worse counts.
     - The planted fault tests/faults/no_startup.patch fails ``bias_startup``.
   * - R5
     - A short NMOS reset is off at mid-rail at ss_cold, so the inner nodes do not start
       balanced and a top plate steps below ground.
     - serious
     - CMOS reset gates on the first- and second-stage outputs with half-micron NMOS.
     - The settle bench prints ``n1_diff_mv``, ``n2_diff_mv``, ``top_min_v`` and the lowest and
       highest first-stage, second-stage and DFC outputs in hold.
   * - R6
     - At ss_hot the bias raises every Vdsat, and a third-stage PMOS at gm/Id 10 runs out of
       headroom at +FS.
     - serious
     - Third-stage PMOS at gm/Id near 16 at tt.
     - The gain bench drives the OTA and CMFB alone with the outputs held at 0.6 V plus and
       minus 0.25 V, and prints Vds minus Vdsat of both tails and of every third-stage device at
       both signs, each with a row of its own.
   * - R7
     - The crossed Cm1 is positive common-mode feedback around stages 2 and 3, and with a low
       common-mode conductance the held-vcmfb plant has right-half-plane poles.
     - serious
     - The second stage is source-coupled with its own tail, so this loop has almost no gain;
       the first- and second-stage outputs still get a common-mode path (tail-surplus sensors on
       the first stage, diode and cross-coupled loads on the second).
     - After each of its three holds the loop bench kicks both outputs with vcmfb held, and
       prints what is left of the kick (``kick_decay_pct``, with a row of its own at 50%) beside
       ``cm_pm_deg``.
   * - R8
     - The thresholds of a short NMOS and PMOS add up to more than 1.08 V at mid-rail at
       ss_cold.
     - serious
     - Half-micron NMOS and 0.3 um PMOS in every transmission gate.
     - ``tgate_ron`` at every corner.
   * - R9
     - The slew target counted Itail/Cm1, while each crossed Cm1 carries only Itail/2.
     - minor
     - Slew taken as the smaller of Itail/(2 Cm1) and the sink current over the load.
     - The settle bench prints the largest slope of each output.
   * - R10
     - The sampled noise was taken as 2kT/Cs, while the frozen charge has variance kT(Cs+Cp).
     - minor
     - 2kT(Cs+Cp)/Cs^2 with beta from the same run.
     - The noise arithmetic test (1 pF and 0.15 pF at 300 K give 97.6 uV).
   * - R11
     - ngspice's input-referred noise divides by the gain from a source that the open TGs
       disconnect in hold.
     - minor
     - The noise bench reads the output noise at unity gain.
     - The noise row.
   * - R12
     - The CPU budget counted 14 transients instead of about 46.
     - minor
     - One settle run is timed first: 16 s of CPU at tt.
     - CI prints its own elapsed time.
   * - R13
     - The step from code 7 to code 8 is one LSB plus two bypass-switch resistances.
     - minor
     - Each bypass switch is 0.14 LSB at ss, 85 C, 1.08 V.
     - The trim bench prints every code's current at each corner.
   * - R14
     - A TG's resistance can't be read from a DC sweep into a capacitor.
     - minor
     - A small test current at each input level.
     - ``tgate_ron``.
   * - S1
     - No bench simulates the extracted OTA core, so the rows that the specification holds to
       the extracted core could pass on schematics alone.
     - serious
     - The core (ota plus cmfb) is drawn as one cell, layout/core.tcl, with a configuration of
       kind analog of its own (signoff/core.toml: DRC, LVS, extraction and the locked row
       core_dc_gain). signoff/comdaf.toml gives the core its layout key, so every
       sample-and-hold bench simulates the extracted core.
     - signoff/core.toml and signoff/comdaf.toml in CI. The extracted settling at ss_cold
       stands in signoff/pending with its figure and cause.
   * - S2
     - Trim is done at 27 C, so a bench guard at 10% of the nominal bias rejects a correctly
       trimmed part at every hot and cold corner, and choosing a code at each temperature hides
       the slow and cold part.
     - serious
     - Every corner bench uses the code that trim picks at 27 C for its process, selected by
       the corner's skew (spice/trim_codes.spice, written by tools/trimcodes.py), and the settle
       bench compares the bias with its expected value at the bench temperature.
     - The trim bench fails when the table's code for its corner differs from the code that it
       picks. The settle bench prints ``bias_dev_pct``, held by the row
       ``bias_at_temperature``.

Review of the first cut
-----------------------

The first cut on transistors was reviewed against its netlists, the CI log of a clean clone and
the settle waveforms at ss_cold, and its benches were run again on copies of the tree. Each case
below gives the fault found, its severity, the fix and the run or test that covers it. The figures
are from the schematic, in the clean-clone run of .ci/run on commit c18f480, whose circuit this
commit keeps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A full-scale hold at ss_cold slews and never recovers: the sinks carry 66 uA against a
       demand of 164 uA, the second-stage output runs to the supply, the DFC output below
       ground, and the hold ends about 15% off.
     - serious
     - The large-signal budget in doc/ota.md. The second-stage tail now sits on a sensor diode
       and stays saturated at ss_cold, so the third stage keeps its current. The input pair runs
       near weak inversion, which halves the slew that the sinks must follow, and the PMOS
       halves of the resets are sized for the first-stage common mode at ss_cold.
     - ``settling`` at every corner (0.0257% at tt, 0.0397% at ss_hot, 0.0417% at ss_cold,
       0.0209% at ff_cold) and the settle bench's inner-node extremes. The second-stage and DFC
       outputs still touch the rails during the slew at every corner (doc/ota.md).
   * - F2
     - The second-stage and DFC loads are a diode with an equal cross-coupled device, whose
       differential conductance is zero by design and could turn negative.
     - serious
     - Kept, with a bench that sweeps a differential current into each pair of outputs, up and
       back down.
     - The load bench's rows at every corner and over the ten mismatch samples: the smallest
       differential resistance stays positive (1.00 kOhm at worst) and the two sweeps meet within
       0.07 mV.
   * - F3
     - Benches hide figures when their own checks fail, and the gain bench depends on the whole
       sample-and-hold settling.
     - serious
     - Every bench prints every figure, and each check is a row of its own. The gain bench
       drives the OTA and CMFB alone with a DC servo.
     - The rows ``preroll_differential``, ``preroll_common_mode``, ``bias_at_temperature``,
       ``loop_op_*``, ``noise_op_*``, ``cm_kick_decay`` and the gain bench's headroom rows.
   * - F4
     - The trim code of a corner bench was picked by the supply.
     - minor
     - The table picks the code by the corner's skew.
     - The trim bench fails on a stale table.
   * - F5
     - The leaf schematics were typed out by a script as grids with labels and no wires.
     - serious
     - Drawn xschem schematics as the source, compared device by device with the netlists of
       the first cut before the typed lists were deleted.
     - ``make netlist``; doc/ota_schematic.png.
   * - F6
     - The loop and gain decks carried hand copies of the top level.
     - minor
     - spice/ring.spice holds the switched-capacitor ring, and each deck composes it with the
       OTA and CMFB and its probes.
     - The deck tests on stand-in circuits (tests/test_loop_deck.py, tests/test_gain_deck.py).
   * - F7
     - DC gain 72.4 dB at ss_hot, with the second-stage tail at the edge of triode.
     - serious
     - Mt2 at a quarter of its former current density, on the sensor diode. The tail now has
       94 mV of margin at tt and 75 mV at ss_hot.
     - ``dc_gain``: 80.4 dB at tt, 77.3 dB at ss_cold, 84.5 dB at ff_cold, and 73.4 dB at ss_hot,
       where the third-stage PMOS of the high output keeps only 65 mV of margin. The row stays
       open at ss_hot.
   * - F8
     - Output common mode under mismatch, worst 18.7 mV.
     - minor
     - The sink-gate reference is fed by a replica of the third stage.
     - ``output_cm`` over the ten mismatch samples: 2.3 to 8.4 mV.
   * - F9
     - ``make sim CORNER=tt`` exited 1, because signoff doubted the unit of vocm_err_mv.
     - minor
     - ``as_printed`` for that figure.
     - ``make sim CORNER=tt`` exits 0.
   * - F10
     - The loop was broken after a zero hold only, while the margin after a full-scale hold is
       8 to 11 degrees lower.
     - serious
     - The loop bench breaks the loop after a zero, a +FS and a -FS hold and prints the worst.
     - ``phase_margin``: 66.3 deg at tt, 67.2 at ss_hot, 63.9 at ss_cold, 64.9 at ff_cold.
   * - F11
     - The DFC outputs kept their charge through sampling, so each hold remembered the last.
     - minor
     - CMOS reset gates on the DFC outputs.
     - ``hold_memory``, a zero hold right after +FS: at most 0.0015% (ss_cold).
   * - F12
     - The sink-gate reference was 2 um long against 1 um sinks, so the output common mode
       drifted with the corner.
     - minor
     - The reference has the sinks' length, and its current comes from a replica of the third
       stage, so it follows the third-stage current at every corner.
     - ``output_cm``: 2.7 mV at tt, 8.4 mV at ss_hot, 12.5 mV at ss_cold, 7.7 mV at ff_cold.
   * - F13
     - The phase sources gave 1.8 ns between hold falling and sampling rising.
     - minor
     - benches/phases.inc gives every phase pair 2 ns between 50% points.
     - The clock buffer bench prints ``source_gap_ns``.

Review of the push-pull sinks
-----------------------------

The push-pull sinks, the six flip gates and the benches' holders for the floating push-pull gates
were reviewed from their netlists and the kit's models, with one settle run and one clock buffer
run at ss_cold on a copy of the tree, in the version that set the push-pull gates to vcmfb in
sampling. They are now set to ib_cmfb (doc/failures.md), and the figures below are from the
reviewed version. The review found no fault in the push-pull sink itself: the
gate shows no drift from cycle to cycle (1.2 mV from vcmfb at the end of sampling, 6.7 mV at the
end of a zero hold, 17.8 mV after +FS), the leak device pumps no charge because the gate falls only
about 40 mV in a slew, the reset gate's time constant is 9 ns at ss_cold against a 47 ns sampling
phase, the push-pull sink rests at 8% to 12% of the sink current over the corners, and the six flip
gates leave 1.66 ns of non-overlap at the clock buffers at ss_cold. Power-on with the clocks stopped
and the mismatch run were not reviewed. The cases below are the faults found around it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss_hot the 0.43 um push-pull sink adds 3.95 uA/V of output conductance while the narrower
       static sink gives back 2.44 uA/V, so the gain bench falls from 73.4 dB to 73.1 dB.
     - minor
     - None kept. A 1 um long push-pull sink of the same W/L raises the core gain bench by
       0.16 dB at ss_hot but settles to 0.081% at ss_cold (scratch settle deck on the extracted
       core). With the gates set to ib_cmfb the gain bench gives 73.3 dB at ss_hot. The row
       stays open with that figure.
     - ``dc_gain`` in signoff/pending.
   * - P2
     - The README's table still gave the figures of the core before the push-pull sinks.
     - minor
     - The table gives the clean-clone run of the kept design.
     - README, Results.
   * - P3
     - doc/ota.md gave the leak device a time constant of microseconds. On 0.4 pF it is about 1 s
       at ss_cold, 1 ms at ss_hot and 60 us with fast transistors at 1.32 V and 85 C, so within a
       hold the gate's level is the reset gate's.
     - minor
     - The text gives these figures and the leak's role, which is to keep the gate near its
       reference while the clocks stop.
     - doc/ota.md, Push-pull sinks.
   * - P4
     - The benches that freeze the hold state only printed a message when no push-pull gate was
       found under any of its names, tested only the second-stage node, and closed the holders
       anyway.
     - minor
     - Each bench tests all four nodes, leaves its holders open and prints no operating-point
       figure when one is missing, so the rows on those figures fail.
     - ``loop_op_*``, ``noise_op_*`` and ``smallsignal_op_*`` rows.
   * - P5
     - A slow part trimmed at 1.32 V gets code 10, and its full-scale hold at -40 C ended
       0.064% off. The benches used the 1.08 V code.
     - serious
     - Codes by process and supply, OTA references at 11.5 uA.
     - ``settling_slow_high_supply``
   * - P6
     - At typical transistors, 1.08 V and 85 C the DC gain fell to 73.3 dB, which no row ran.
     - serious
     - The input pair's body on vdd.
     - ``dc_gain_typical_low_supply_hot``
