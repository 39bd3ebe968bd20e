# Design failures

Each failure met while the first cut was designed, with its cause and fix. Figures are from the
schematic, in the run named beside them.

## OTA

- **Low phase margin and a 5 dB gain margin.** The first sizing gave 38 degrees at tt in a
  scratch loop-gain run. Raising the damping transconductance made it worse, because the
  feedforward path through Cm1 adds a right-half-plane zero near 500 MHz. A 690 Ohm rppd in
  series with each Cm1 moved the zero, and gm4 was then raised to 1.2 mS. With the 1.5 pF Cm1 of
  that time the loop bench gave 65 degrees and 9.2 dB at tt.
- **Noise 267 uV at tt.** The first full sizing (1.5 pF Cm1, 1.15 pF output capacitors, a
  0.5 um input pair) gave 267 uV in the noise bench, with the OTA at 247 uV and Cp at 232 fF.
  Most of the noise lay near 160 MHz, above the loop's unity-gain frequency. Cm1 went to 3 pF
  (470 Ohm nulling resistors), the output capacitors to 3.5 pF and the input pair to 0.3 um, which
  gives 189.7 uV, 63 degrees and 13.6 dB at tt in the latest sign-off run. The price is a slower
  slew, which the ss_cold entry below runs into.
- **Second-stage tail in triode.** With the first-stage outputs at 0.53 V the tail of the
  source-coupled second stage had 0.14 V across it and carried 200 uA of its 250 uA. The tail and
  the second-stage pair were widened, and the first-stage common mode was raised.
- **First-stage common mode falls at ss_cold.** The sensors that take the tail surplus first
  had a long channel (strong inversion), so their Vgs fell at -40 C while that of the
  second-stage pair rose, and the second-stage tail went into triode (0.07 V). The sensors now
  match the density of the second-stage pair and sit on a 2.9 kOhm rppd, which lifts the first
  stage by the tail's headroom. The surplus is still a difference of two mirrored currents, and
  at ss_cold it falls to about half of its tt value. This is not solved (see the settling entry).
- **Full-scale steps ring at ss_cold.** At ss_cold a full-scale step overshoots to about 0.7 V
  differential and rings for the whole hold, so the settle bench prints no figure (its output
  common mode moves by 3 to 17 mV between holds), while a 0.1 V differential step settles to 0.008% and the
  small-signal loop has 55 degrees. During the slew the falling output is held to its sink
  current, the second-stage output of that side runs to the rail, the DFC output is pulled to
  ground, and after the overshoot both output devices leave saturation at 1.08 V. Three attempts
  are recorded, each run at tt, ss_hot, ss_cold and ff_cold on a copy of the tree (settle bench,
  `--samples 0`):
  1. The first-stage common mode was regulated by a PMOS amplifier that holds the second-stage
     tail at 0.15 V, in place of the tail-surplus sensors. The tail then had 0.10 to 0.24 V at the
     four corners, but ss_cold still ended at 0.43 V differential, and ss_hot moved to 0.042%.
  2. The third stage was made 1.4 times stronger (200 uA per side) so that the sinks outrun the
     first stage's slew. ss_cold ended at 0.46 V differential and tt moved to 0.022%.
  3. The cross-coupled DFC load was replaced by a strong-inversion diode with a 2 pF Cm2, so that
     it can't latch. The damping fell (53 degrees at tt, 0.106% at tt) and ss_cold ended at
     0.35 V differential.
  Four more were run at the four corners after those, and none was kept either:
  4. A third stage twice as strong (286 uA per side) settles at every corner (0.044% at ss_cold,
     0.020% at tt), but the second-stage noise grows with gm3 and the noise row goes to 229 uV.
     With gm4 doubled as well the noise is 201 uV and ss_cold rings again.
  5. A cross-coupled DFC load of 0.8 or 0.7 times the diode, for a restoring force, cost 8 to
     12 degrees at tt (0.040% and 0.073% at tt) and did not help ss_cold.
  6. A DFC pair with source degeneration and twice the current, for a wider linear range, gave
     209 uV of noise and still rang at ss_cold.
  7. The cross-coupled DFC load was replaced by 80% current sources with a 10 kOhm resistive
     common-mode sense, so that it can't latch. ss_cold overshot to 0.78 V differential, and the
     DFC corner, now inside the band, left a slow doublet of 0.11% at tt.
  The mismatch misses at tt (2 of 10 samples) look like the same mechanism: the two samples that
  miss are those with the lowest output common mode and the lowest top plate.
  The row stays open with its best figure. The estimate that follows is that the
  sinks must carry about 1.3 times (C_L + Cm1) Itail/(2 Cm1), some 250 uA per side, for the third
  stage to stay out of saturation, which the noise and current budgets don't allow as sized.
- **Reset gates too weak.** The first long-channel reset gates (1 um by 2 um) left 39 mV on the
  first-stage outputs and 424 mV on the second-stage outputs at the end of sampling at ss_cold,
  because Cm1's charge has to be cleared through them. Half-micron CMOS gates of 10 um and
  20 um (first stage) and 4 um and 8 um (second stage) leave under 1 mV and 4 mV.

## CMFB

- **Output common mode 29 mV low.** The sink-gate reference was sized as 1/15 of a sink for
  150 uA, while the third stage draws 143 uA and its sinks sit at a higher Vds than the diode. The
  reference width was set from the measured current, and vocm_err_mv is 7.7 mV at tt.
- **Output common mode spread under mismatch.** The 0.93 um by 1 um sink-gate reference gave a
  10 mV sigma of the output common mode. It is now 1.66 um by 2 um, retuned to 0.3 mV at tt.
- **Output common mode still moving after the pre-roll.** With a refresh capacitor of a third of
  the sense capacitor, vocm moved 1.07 mV between the last two holds of a three-period pre-roll.
  The refresh capacitor is now 150 fF against 200 fF and the pre-roll ten periods.

## Benches

- **Holders stop the transient.** With a DC holder and a loop-break source on the same node,
  ngspice stopped at its first time step ('timestep too small'), with gear and with trap. Each
  holder is now cut off by 1e15 Ohm during the transient and closed before the operating point,
  and the hold-phase decks set ``rshunt=1e12`` because ss_cold still stopped without it.
- **A comparison that wrote files.** ``let x = a > b`` in an ngspice control block redirects
  output to a file named b. The loop bench uses ``gt`` and ``lt``.
- **Transient values lost after ``op``.** Vectors made with ``let`` belong to the current plot,
  so after ``op`` the transient's values had to be named as ``tran1.name``.
- **Pre-roll too short at ss_cold.** With eight periods of pre-roll the output common mode still
  moved 1.22 mV between two zero-input holds at ss_cold (0.10 mV at tt). Ten periods bring it to
  0.45 mV at ss_cold.
- **False operating point of the gain servo.** With an unclamped servo and vcmfb holder, ``op``
  converged to a state with both outputs near ground, the inputs 96 V apart and vcmfb at -60 V.
  The servo is now clamped to 50 mV about the top-plate level and the holder to the rails, and
  the deck prints how far the outputs sit from their targets (``swing_err_mv``).
- **A switch that opens in AC.** ngspice's voltage-controlled switch is open in an AC analysis
  whatever its state, so the loop bench's stand-in circuit in tests/cases uses a
  conductance driven by its control voltage instead.
- **Benches bound to the extraction's names.** When the sample-and-hold benches moved to the
  extracted core, the settle and loop decks probed the inner nodes as xota_n1a and xota_vs1, the
  extraction's names, and on the core's schematic (xota.n1a) ngspice stopped on the missing
  vectors, so no row of either bench was measured there (`signoff sim signoff/comdaf.toml ...
  --schematic` on commit b333be0). Each inner node is now tied by a 0 V source from both names to
  a bench node, held at 0 V by 1 TOhm when the netlist has neither, and a node that stays at 0 V
  through the run has its figures left out with a line that says so. The loop bench reads its
  tail through the probe that the noise bench already had (benches/tail_probe.inc).
- **Holders at a crossing.** At fast transistors, slow passives, 1.32 V and -40 C (`make
  crossings`) the loop bench's first transient stopped at 1 ps ('timestep too small', node xhfp,
  the CMFB holder's inner node), and the deck still printed a phase margin of 117.6 deg from the
  operating point that followed; signoff counted the run as not measured because of the error.
  The holders' inductors are now 1 nH during the transient instead of 1 H (cut off by 1e15 Ohm
  either way), which ran there (63.6 deg) and gave the same figures at tt (63.07 deg, 1.15 mV),
  and the loop deck prints no figure when its transient ends before the last hold does.
- **Held operating point lost at slow transistors, 1.32 V and -40 C.** With the input pair's body
  on vdd the loop bench's operating point with the holders closed did not converge after any of
  the three holds at that crossing (`make crossings` on commit 4beaab2): Newton, gmin and source
  stepping and ngspice's transient operating point all failed, and signoff reported the loop rows
  there as not measured; with the body on vs1 it had converged there (70.2 deg, 1.56 mV on commit
  6abe1b5). The settle bench at the same point ran. On a scratch copy of that run's
  deck a starting guess with both outputs at vcm (`.nodeset`) let it converge, and with the tail
  node at 0.867 V as well it gave 68.3 deg and 1.55 mV. The same `.nodeset` in the loop deck made
  the transient of the deck's own stand-in test stop at 47 ns (timestep too small), because it
  also steers the transient's first operating point, so the deck is unchanged and the crossing
  stays without loop figures.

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

## OTA under the large-signal budget

These were met after the budget in doc/ota.md was written. Each attempt ran on a scratch copy of
the OTA with the settle sequence (zero, +FS, zero, -FS) at tt, ss_hot, ss_cold and ff_cold and the
loop and noise benches at tt. Attempts 1 to 3 were not kept. Attempt 4 is the design as it stands.

- **Sink short of its demand.** At ss_cold the sink carries 66 uA against a demand of 164 uA
  (Itail/2 plus 5.1 pF times the first stage's slew), because the second-stage tail falls into
  triode (0.06 V across it) and the third stage mirrors the second-stage load, so it drops to half
  of its tt current while the bias drops by a quarter.
- **Attempt 1: a stronger third stage and DFC block.** Twice the third-stage and DFC current,
  with the DFC cross-coupled load at 0.75 of its diode and the DFC outputs reset in sampling,
  settled ss_cold to 0.008%. The noise rose to 216.5 uV, and tt and ss_hot picked up a slow tail
  (0.040% and 0.056%): the output common mode dips during the slew and recovers through the 30 MHz
  common-mode loop, and with the halves at +FS and -FS that shows in the differential output.
- **Attempt 2: the same at 1.6 times with a 4 pF Cm1.** The larger Cm1 brought the noise back to
  195.7 uV and the loop to 49 MHz, but the tail grew (0.085% at tt, 0.126% at ss_hot) and ss_cold
  ended at 0.37%.
- **Attempt 3: twice the third stage with headroom for the second-stage tail.** A 260 uA
  first-stage tail and a 2.2 kOhm sensor resistor lifted the second-stage tail to 0.11 V at ss_cold,
  but the first-stage pair then had 0.23 V across it at tt. The result was 0.022% at tt, 0.057% at
  ss_hot and 0.100% at ss_cold, with 201.8 uV of noise.
- **Removing the output capacitors.** Without them (1.4 times the third stage) ss_cold settled to
  0.040%, but the loop gain flattened between 50 and 300 MHz, the gain margin fell to 7 dB and the
  noise reached 343 uV.
- **A DFC load with a finite differential conductance.** A diode alone, or a cross-coupled device
  at half the diode, in the first cut cost 21 to 45 degrees of margin, because the high DC gain of
  the DFC block (about 20) multiplies Cm2 at the second-stage output below its corner, and that
  capacitance is part of the compensation.
- **DFC memory.** A zero hold right after a +FS hold was 0.0087% off at ss_cold, because nda and
  ndb keep their charge on Cm2 through sampling. CMOS reset gates on them (4 um and 8 um) bring it
  to 0.0001% at ss_cold and 0.0017% at ss_hot.
- **CMFB reference at the sinks' length.** At 1 um and fed from the bias, the reference had to be
  1.0 um wide, not the 0.84 um of the current ratio, because the sinks sit at 0.6 V against the
  diode's 0.45 V and carry more. The output common mode was then 0.3 mV off at tt, -2.9 mV at ss_hot
  and +2.6 mV at ff_cold after a zero hold, but 46 mV low at ss_cold, because the third-stage current
  falls with the second-stage tail while the bias does not. The reference is now fed by a replica of
  the third stage inside the OTA, which brought the spread over the corners from 49 mV to 3 mV on
  the same scratch copy, and the bias cell lost its CMFB output.
- **Attempt 4: headroom for the second-stage tail, a lighter first stage.** A resistor under the
  common-mode sensors sets Mt2's Vds from the tail surplus, which is a difference of two mirrored
  currents and falls to half at ss_cold. An NMOS diode in its place (320 um by 2 um) follows the
  second-stage pair's Vgs into the cold, and Mt2 at a quarter of its density then stays saturated
  at every corner. With only that, ss_cold still ended at 0.65%. The input pair near weak
  inversion (120 um at 62 uA) then brought ss_cold to 0.023% on the scratch copy, while tt rose to
  0.036% from the lower beta (Cp 350 fF).
- **Memory through a weak reset.** With the sensor diode the first-stage outputs sit near 0.65 V at
  ss_cold, where the NMOS halves of the first- and second-stage reset gates are off. A zero hold
  after +FS was then 0.0146% off at ss_cold, because the outputs were still 22 mV apart at the end of
  sampling. PMOS halves three times wider (60 um and 24 um) bring it to 0.0015%.
- **Attempts that did not help attempt 4.** Sinks 1.5 and 2 times wider lowered the sinks' Vdsat
  but not the DC gain at ss_hot (73.4 dB either way) and made ss_cold worse (0.058% and 0.078%).
  Every PMOS on the second-stage outputs 1.5 times wider at the same current raised the DC gain at
  ss_hot to 74.7 dB, still short of 75 dB, and ss_cold rose to 0.65% with 196 uV of noise. Wider
  sensors, which lower the first-stage common mode, made ss_cold worse (0.26%).
- **DC gain at ss_hot.** With the outputs at 0.35 V and 0.85 V and the bias 25% above its 27 C
  value, the third-stage PMOS of the high output keeps 65 mV above Vdsat at ss_hot, and the gain
  is 73.4 dB against 75 dB. Three attempts, none kept: sinks 1.5 times wider (73.4 dB, and ss_cold
  settling rose to 0.058%); every PMOS on the second-stage outputs 1.5 times wider at the same
  current (74.7 dB, with ss_cold at 0.65% and 196 uV of noise); and those PMOS at 0.3 um, which
  raised the loop gain at tt by 4 dB in the loop bench but cut the gain margin to 7.7 dB and raised
  the noise to 210 uV (the gain bench was not run on that copy).

- **Slow part trimmed at 1.32 V.** The trim table held one code per process, picked at 1.08 V for
  the slow one, so no bench ran a slow part at 1.32 V with the code that the trim gives it there
  (10, two steps below the table's 12). At slow transistors and passives, 1.32 V and -40 C with
  code 10 the extracted core ended a full-scale hold 0.064% off (`signoff sim signoff/comdaf.toml
  settle --corner ss_cold --at vdd=1.32` on a scratch copy). The waveforms show the full-scale slew
  ending about 30 ns into the hold, the DFC outputs pulled to -0.07 V on the way, and the output
  common mode, vcmfb and the DFC outputs still recovering over the last 15 ns, so the end of the
  hold depends on the bias current. The OTA's two reference currents from the bias cell (Mo1, Mk1,
  Mo2 and Mk2, 2:1 copies of the core's 5 uA) were sized for tt, while the constant-gm bias gives
  the whole OTA about 23% less current at -40 C. The trim table now has a code for each process
  at each supply, the case is a row of its own, and the reference copies are 2.3:1 (11.5 uA).
  Scratch copies of the extracted core with the reference copies scaled gave:

  | Reference currents | idd at tt | ss_cold | ss_cold over the last 1 ns | ss_cold, 1.32 V |
  |---|---|---|---|---|
  | 10 uA | 1.022 mA | 0.048% | 0.105% | 0.064% |
  | 11 uA | 1.121 mA | 0.074% | 0.093% | 0.033% |
  | 11.25 uA | 1.146 mA | 0.048% | 0.073% | 0.035% |
  | 11.5 uA, kept | 1.170 mA | 0.030% | 0.046% | 0.036% |
  | 11.75 uA | 1.195 mA | 0.023% | 0.030% | 0.034% |
  | 12 uA | 1.220 mA | 0.024% | 0.024% | 0.031% |

  At 1.32 V the largest error over the last 5 ns of the hold falls from 0.093% to 0.047% at
  11.5 uA, so the row no longer rests on where the hold ends. At 1.08 V and -40 C the output still
  rings after the slew at every level, 0.35% off at most within the last 5 ns at 10 uA and 0.08% to
  0.11% at the higher levels, and the end of the hold falls where the ring is within the limit. 11.5 uA is the lowest level at which ss_cold improved,
  and the highest that keeps the supply current at tt within the 1.2 mA stretch row. The DC gain
  at ss_hot falls from 73.3 dB to 71.2 dB with it, since the third-stage PMOS of the high output
  keeps 60 mV above Vdsat there and the sink of the low output 29 mV. A 40 um rppd between the DFC
  outputs with Cm2 three times larger, which limits how far the DFC block integrates the static
  second-stage difference at full scale, ended 0.12% and 0.14% off at 1.32 V and 1.08 V.

- **DC gain at typical transistors, 1.08 V and 85 C.** With the 11.5 uA references the gain at
  0.25 V swing fell there from 75.0 dB to 73.3 dB with trim code 9 (gain bench, schematic,
  `signoff sim signoff/comdaf.toml gain --corner tt`, which runs the row at 1.08 V and 85 C), a
  case that no row ran. With the outputs at 0.85 V and 0.35 V the first-stage pair, its body on
  vs1, kept 54 mV of Vds above Vdsat and had 43 uS of output conductance against its load's
  22.5 uS; the third-stage PMOS of the high output kept 57 mV (148 uS) and the sink of the low
  output 28 mV (70 uS). The stages gave 25.8, 22.6 and 24.9 dB. From 10 uA to 11.5 uA the first
  stage lost 0.85 dB, the third 0.6 dB and the second 0.2 dB. The fix puts the pair's body on
  vdd: the body effect lifts vs1 by about 65 mV, so the pair keeps 119 mV (31.6 uS) and Mt1
  121 mV, and the gain is 75.4 dB. At ss_cold and ss_hot the pair kept 27 mV and 21 mV with its
  body on vs1 and keeps 73 mV and 79 mV now (scratch copy of the gain bench printing each device's
  operating point, at +FS). Scratch copies (gain bench on the leaf netlists; noise on the
  extracted netlist with the same devices changed) gave:

  | Change | gain, tt 1.08 V 85 C | ss_hot | noise at tt |
  |---|---|---|---|
  | none | 73.3 dB | 71.2 dB | 198.7 uV |
  | sinks and the CMFB reference diode twice as wide (94 mV on the low sink) | 73.3 dB | 71.1 dB | |
  | first-stage loads 3 um long at the same W/L | 74.8 dB | 73.5 dB | 200.2 uV |
  | second-stage pair 0.7 um long at the same W/L | 73.9 dB | 71.7 dB | |
  | third-stage current 13% lower (M3 and its replica narrower) | 73.4 dB | 71.3 dB | |
  | every PMOS on the second-stage outputs 1.5 times wider | 74.5 dB | 72.4 dB | 204.2 uV |
  | second-stage cross-coupled loads at 1.02 and 1.05 of their diodes | 74.3 and 76.1 dB | 72.1 and 73.8 dB | 200.2 and 202.9 uV |
  | first-stage tail 7% to 20% lower (lower first-stage common mode), Mt2 in triode at 20% | 74.2 to 74.6 dB | 73.4 to 76.0 dB | |
  | pair's body on vdd, kept | 75.4 dB | 74.7 dB | 199.2 uV |
  | pair's body on vdd and the first-stage tail 7% lower | 75.6 dB | 75.7 dB | 199.2 uV |

  The sinks are not what limits the gain: at twice the width the low sink's conductance falls
  only from 70 uS to 62 uS, because at 0.35 V it is set by its drain voltage and not by the
  saturation edge. The first-stage loads at 3 um raised the gain through a 7% higher pair current
  from the longer mirror, and they stay at the edge of saturation at 85 C. The last row ended
  ss_cold 0.070% off over the last 1 ns of the hold, from the slower first-stage slew, so the
  tail was kept. In `signoff run signoff/comdaf.toml` on commit 4beaab2, with the core drawn again
  and extracted, the row gives 75.4 dB and ss_hot 74.7 dB; against the run on commit 6abe1b5 the
  noise at tt rose from 198.7 uV to 199.4 uV, the worst phase margin fell from 62.4 to 60.7 deg
  (ff_cold), the worst end-of-hold error fell from 0.037% to 0.032% and the slow part at 1.32 V
  and -40 C rose from 0.036% to 0.039%.

## Layout

- **Input lines beside the outputs.** The first drawing of the redesigned core passed DRC and LVS,
  but inside the sample-and-hold its extracted netlist settled to 0.29% at tt, against 0.026% on
  the schematic, with the error of both signs the same size. Its extraction showed 11.9 fF from inn
  to outp (1.3 fF from inp to outn), 21 fF between the inputs and 15 fF from ib_ota1 to inn. A
  capacitance from an output to an OTA input stores charge in sampling and gives it back in hold,
  so against the 1 pF sampling capacitor it is a gain error, and the difference between the sides
  is a differential one. The loop gain at 1 kHz also fell from 72 dB to 45 dB. The inputs are to be
  routed short, mirrored and shielded, away from the outputs and the bias lines.
- **The extracted core at ss_cold and in noise.** With the inputs rerouted between vss shields
  (every input to output coupling now below 0.001 fF), the extracted core inside the
  sample-and-hold settles to 0.039% at tt, 0.034% at ss_hot and 0.035% at ff_cold, and over the ten
  mismatch samples to 0.039% at worst, but to 1.46% at ss_cold. Its noise at tt is 201.4 uV, with
  the OTA's share 171.9 uV against 157.9 uV on the schematic, because the wiring of the first- and
  second-stage outputs adds about 180 fF to each.
- **Coupling between the halves of the inner nodes.** The extraction put 52.0 fF between the
  first-stage outputs and 26.6 fF between the second-stage outputs, mostly from their Metal3 tracks
  running side by side in the channels and from the reset gates' drain and source lines. On a copy
  of the extracted netlist with both cut to 30% the noise at tt fell to 199.1 uV and ss_cold to
  0.93%. The layout now spaces those tracks, shortens the reset lines and moves Mr2p, which brings
  the couplings to 23.2 fF and 15.1 fF and the nodes' totals from about 166 fF to 122 fF (first
  stage) and 199 fF to 178 fF (second stage). With it the noise at tt is 198.0 uV, tt settles to
  0.034% and ss_cold to 0.78% (README, Layout, for the runs).
- **Attempt 3 on the extracted core: ringing after the slew at ss_cold.** The waveforms of the
  extracted core at ss_cold show the cause. In a full-scale hold the sink of the falling output
  has 0.69 of its demand, so a second-stage output rises to 0.95 V (1.08 V supply), the third-stage
  PMOS turns off and the DFC output below it is pulled to -0.08 V through Cm2. When the output
  arrives, both outputs overshoot by 10% of the step and ring at about 80 MHz, and every swing
  drives the DFC output back to ground, where its loads are off. Each swing is about half the one
  before, so the hold ends 1.46% short. The schematic rings the same way but damps within 20 ns.
  The attempt changed device widths in copies of the extracted netlist (the wiring stays as drawn)
  and ran the settle bench at ss_cold and tt and the noise bench at tt:

  | Change | tt | ss_cold | Noise at tt |
  |---|---|---|---|
  | none | 0.039% | 1.46% | 201.4 uV |
  | DFC cross-coupled loads at 0.75, 0.5, 0.25 of the diode | 0.078% (0.5) | 1.42%, 1.35%, 0.31% | |
  | third-stage PMOS and replica 1.5 times wider | 0.028% | 0.069% | 235.5 uV |
  | the same, 2 times wider | 0.028% | 0.056% | |
  | 1.5 times, without the DFC output reset | 0.029% | 0.072% | |
  | 1.5 times, DFC cross-coupled loads at 0.75 | 0.057% | 0.049% | |
  | Cm1 1.05 times larger | 0.043% | | 199.4 uV |
  | Cm1 1.1 times larger | 0.048% | | 197.6 uV |
  | Cm1 1.2 times larger | 0.060% | 0.62% | 194.5 uV |
  | third stage 1.25 times, Cm1 1.2 times | 0.053% | 0.18% | 209.8 uV |
  | third stage 1.5 times, Cm1 1.4 times | 0.097% | 0.30% | 223.0 uV |
  | nulling resistors shorted | 0.189% | | 202.7 uV |

  The 1.5 times stronger third stage also settles to 0.042% at ss_hot and 0.021% at ff_cold, and
  keeps the second-stage outputs 0.4 V below the supply, so it ends the ringing. On the schematic
  it raises the OTA's noise from 157.9 uV to 188.5 uV, and most of the rise is in the stages before
  it (second stage 81 to 105 uV, DFC block 51 to 67 uV, first stage 95 to 104 uV, third stage and
  CMFB 52 to 58 uV), which points at a wider noise bandwidth of the loop. A larger Cm1 wins noise
  back but slows the linear settling more than the limit allows.
  Cm1 1.05 and 1.1 times larger also settle to 0.043% and 0.053% at ss_hot and 0.037% and 0.040% at
  ff_cold, so the noise row would be met by 0.6 uV at the cost of most of the settling margin, and
  neither was kept. What remains at ss_cold is a slow drift of the DFC outputs: with loads of equal diode and
  cross-coupled width they have no differential conductance of their own, so they sit near
  0.12 V and 0.54 V at full scale and creep there through the whole hold. None of these was kept.
  The class-A sink that the slew overruns is the limit of this output stage. A push-pull sink was
  then tried on the same copies: on each output an NMOS of 2.7 um by 1 um (and 5.4 um) whose gate is
  coupled through 8 um by 8 um of cap_cmim to the second-stage output that drives the same output's
  PMOS, and reset to the CMFB reference (ib_cmfb) by an NMOS switch in sampling. It lifts the
  falling side's current only while it slews, and leaves the noise at 201.9 uV (202.3 uV). It
  brings ss_cold to 0.118% (0.090%) and tt to 0.031% (0.036%), but its resting current pulls the
  output common mode 36 mV (77 mV) low, since the CMFB's reference does not count it. With the
  static sinks narrowed by the push-pull device's width (12 um to 9.3 um) the common mode comes
  back to 14 mV at ss_cold and 7 mV at tt, tt settles to 0.029%, and ss_cold to 0.131%: the output
  still rings, more damped, because the DFC outputs sit near 0.12 V at full scale and each swing
  still takes one to ground. With the DFC cross-coupled loads at 0.5 and 0.25 of the diode as well,
  ss_cold gives 0.136% and 0.202%, and tt 0.045% and 0.019%. None was kept. A DFC block that stays
  clear of ground at full scale, together with the push-pull sink, is the next step.

- **Attempt 4 on the extracted core: push-pull sinks.** Each output gained an NMOS sink whose gate
  is coupled to the second-stage output that drives the same output's PMOS, so the falling side
  sinks more while it slews. The variants ran on copies of the extracted netlist of the reworked
  layout, with the new devices added ideal of wiring, through the settle deck at each corner and
  the noise deck at tt. The noise deck freezes the hold state by its operating point, so a
  floating push-pull gate reads there as off, and every noise figure below is from a variant that
  gives the gate a DC path.

  | Variant | tt | ss_hot | ss_cold | Noise at tt |
  |---|---|---|---|---|
  | none (three flip gates) | 0.034% | 0.041% | 0.775% | 198.0 uV |
  | 5.4 um by 1 um, gate set to vcmfb in sampling, static sinks 6.6 um | 0.029% | 0.042% | 0.042% | 207.3 uV |
  | the same, gate biased from vbt through 1 MOhm, 5.4 um and 10.8 um | 0.031%, 0.027% | 0.047%, 0.047% | 0.098%, 0.071% | 201.0, 204.8 uV |
  | 0.8 um by 0.3 um, 4 um coupling, gate set to vcmfb, static sinks 9.4 um | 0.030% | 0.046% | 0.026% | 200.2 uV |
  | four flip gates, no push-pull sink | 0.032% | 0.039% | | 195.7 uV |
  | six flip gates, no push-pull sink | | | | 192.0 uV |

  A push-pull sink that rests at the static sinks' density adds its share of gm to the third stage
  in small signal, and the noise rises with it as with the stronger third stage above. Biased below
  vcmfb it adds only current in a slew, so the output common mode falls by up to 35 mV and
  recovers slowly. The kept sink is a short device that carries about a tenth of the sink current
  at rest, set to vcmfb by a transmission gate in sampling and held at a DC level in hold by the
  leakage of an NMOS at Vgs = 0, with 16 um of coupling so that the gate follows the second-stage
  output almost fully. The flip gates carry the hold-phase feedback, and six of them in place of
  three lower the noise by 6 uV on the extracted core, which pays for the sink.
- **Sizes of the push-pull sink.** Over a dozen sizes between 0.4 um and 3 um of width, with 4 um
  to 16 um of coupling and second-stage loads at 0.9 to 1.08 of their diodes, the end-of-hold error
  at ss_cold ran from 0.004% to 0.135% and at typical transistors, 1.08 V and -40 C from 0.025%
  to 0.115%, with no trend in either. The error samples a ring that is still decaying at the end of
  the hold, and each size moves its phase. The waveforms show what is left of the cause: while the
  output slews, the cross-coupled second-stage load drives the rising second-stage output towards
  the supply, the DFC input device turns off and its output falls to ground, and when the
  second-stage output returns, Cm2 pulls the DFC output below ground. DFC cross-coupled loads at
  0.85 and 0.75 of their diodes made tt and ss_hot worse (0.051% and 0.074% at ss_hot). The kept
  sizes (1 um by 0.43 um, 16 um of coupling, six flip gates), drawn and extracted, settle in the
  same scratch decks to 0.018% at ss_cold, 0.033% at tt, 0.046% at ss_hot and 0.023% at ff_cold,
  with 195.4 uV of noise at tt, and to 0.115% at typical transistors, 1.08 V and -40 C, which the
  README lists as a crossing that fails. The README gives the sign-off runs of the kept design. A limit on the second-stage swing in a slew, so that the DFC block
  stays on, is the next step.
- **DC gain at ss_hot, fourth attempt.** The second-stage cross-coupled loads at 1.05 and 1.08 of
  their diodes raise the drawn core's gain at ss_hot from 73.7 dB to 76.4 dB and 78.3 dB (core gain
  bench on copies of the extracted netlist), and the noise at tt by 3.9 uV and 8.3 uV. With the
  push-pull sink and six flip gates the 1.05 ratio gives 202.6 uV, so it was not kept. Raising every
  OTA current but the input pair's by 1.15 with Cm1, Cm2 and the output capacitors brings the noise
  back to 193.5 uV with both changes, at 1.143 mA, but ss_cold rose to 0.084%, and the layout of
  that scaling was not tried.
- **Push-pull gates set to vcmfb.** The first drawn version set the push-pull gates to vcmfb in
  sampling. The 0.8 pF of the two gates then shared its charge with the CMFB's output at the start
  of every sampling phase, and at ss_hot the output common mode moved by 2.1 mV between two
  zero-input holds of the settle bench's pre-roll, against the 1 mV of its row. Set to ib_cmfb, the
  sinks' diode-connected reference, the move is 0.84 mV at ss_hot and 0.28 mV at tt and ss_cold
  (scratch settle deck on the extracted core).
- **The ring that remains at ss_cold.** With the push-pull sinks the end-of-hold error at ss_cold
  is 0.048%, but over the last 12 ns of a full-scale hold the differential output still swings by
  about 2% of full scale peak to peak at 100 MHz, so the figure depends on where the ring crosses
  its target at the sampling instant. The settle bench now prints the worst error over the last
  1 ns of each full-scale hold (settling_window), which is 0.105% at ss_cold. The waveforms give
  the cause: at full scale the DFC outputs sit near 0.12 V and 0.54 V, because the DFC load, with
  its cross-coupled half as wide as its diode, has no differential conductance of its own, and the
  block integrates the static difference of the second-stage outputs that the third stage needs
  at full scale (about 20 mV, with a DFC gain of about 22). The low side is then below threshold for
  the rest of the hold, the DFC block no longer damps the loop, and the output rings. On scratch
  copies of the extracted netlist, DFC cross-coupled loads at 0.6 of their diodes with Cm2 twice as
  large cut the ring at ss_cold from 2.2% to 0.3% peak to peak and settled ss_cold to 0.006%, but
  left a 10 ns tail from the DFC output's own pole (Cm2 over the load's conductance) that ended
  ss_hot 0.099% and tt 0.085% off. With Cm2 1.5 times larger the figures were 0.012%, 0.112% and
  0.095%, and with loads at 0.75 of their diodes and Cm2 1.5 times larger 0.018%, 0.063% and 0.047%.
  A DFC block whose gain times the static second-stage difference at full scale fits within its
  output range, with Cm2 and gm4 chosen again for the damping, is the next design step.
