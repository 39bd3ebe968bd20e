# Design failures

Each failure met while the first cut was designed, with its cause and fix. Figures are from the
schematic, in the run named beside them.

## OTA

- **Low phase margin and a 5 dB gain margin.** The first sizing gave 38 degrees at tt in a
  scratch loop-gain run. Raising the damping transconductance made it worse, because the
  feedforward path through Cm1 adds a right-half-plane zero near 500 MHz. A 690 Ohm rppd in
  series with each Cm1 moved the zero, and gm4 was then raised to 1.2 mS. The loop bench gives
  65 degrees and 9.2 dB at tt.
- **Second-stage tail in triode.** With the first-stage outputs at 0.53 V the tail of the
  source-coupled second stage had 0.14 V across it and carried 200 uA of its 250 uA. The tail and
  the second-stage pair were widened, and the first-stage common mode was raised.
- **First-stage common mode falls at ss_cold.** The sensors that take the tail surplus first
  had a long channel (strong inversion), so their Vgs fell at -40 C while that of the
  second-stage pair rose, and the second-stage tail went into triode (0.07 V). The sensors now
  match the density of the second-stage pair and sit on a 2.9 kOhm rppd, which lifts the first
  stage by the tail's headroom. The surplus is still a difference of two mirrored currents, and
  at ss_cold it falls to about half of its tt value. This is not solved (see the settling entry).
- **Large-signal ringing at ss_cold.** At ss_cold a full-scale step rings for the whole hold
  phase and the settling error is several percent, while the small-signal loop has 60 degrees.
  The DFC output (nda) is driven below ground through Cm2 while the second stage slews, so the
  damping stage clips. Still open; three attempts are not yet recorded.
- **Reset gates too weak.** The first long-channel reset gates (1 um by 2 um) left 39 mV on the
  first-stage outputs and 424 mV on the second-stage outputs at the end of sampling at ss_cold,
  because Cm1's charge has to be cleared through them. Half-micron CMOS gates of 10 um and
  20 um (first stage) and 4 um and 8 um (second stage) leave under 1 mV and 4 mV.

## CMFB

- **Output common mode 29 mV low.** The sink-gate reference was sized as 1/15 of a sink for
  150 uA, while the third stage draws 143 uA and its sinks sit at a higher Vds than the diode. The
  reference width was set from the measured current, and vocm_err_mv is 7.7 mV at tt.
- **Output common mode still moving after the pre-roll.** With a refresh capacitor of a third of
  the sense capacitor, vocm moved 1.07 mV between the last two holds of a three-period pre-roll.
  The refresh capacitor is now 150 fF against 200 fF and the pre-roll six periods.

## Benches

- **Holders stop the transient.** With a DC holder and a loop-break source on the same node,
  ngspice stopped at its first time step ('timestep too small'), with gear and with trap. Each
  holder is now cut off by 1e15 Ohm during the transient and closed before the operating point,
  and the hold-phase decks set ``rshunt=1e12`` because ss_cold still stopped without it.
- **A comparison that wrote files.** ``let x = a > b`` in an ngspice control block redirects
  output to a file named b. The loop bench uses ``gt`` and ``lt``.
- **Transient values lost after ``op``.** Vectors made with ``let`` belong to the current plot,
  so after ``op`` the transient's values had to be named as ``tran1.name``.

## Bias

- **Release case under ``uic``.** ``uic`` starts every node without an ``.ic`` at 0 V, which
  steps the supply across the junctions and starts even a core with no start-up device. The
  release case solves its operating point with the core gates held by ``.ic`` instead.
- **Output mirrors moved 5 to 8% over the pin range.** Plain NMOS mirrors were replaced by
  cascoded ones, within 0.56%.
- **Core branch mismatch.** 2 um PMOS in the core gave a 10% difference between the branches;
  4 um PMOS fixed it.

## Switches

- **Transmission gate too weak at ss_cold.** The first gate (4 um and 8 um, both 0.5 um long)
  reached 3.8 kOhm at 0.6 V at ss_cold. Both devices were widened 2.5 times and the PMOS
  shortened to 0.3 um: 1.32 kOhm.
- **A bench that printed a false zero.** The first tgate deck read ``v(x$k.b)`` as a variable,
  every measure failed, and it still printed 0 Ohm. It now clears each value before use and
  prints nothing unless all readings pass their checks.
