# OTA large-signal budget

The OTA is a three-stage DFCFC amplifier: a PMOS pair with NMOS loads, a source-coupled NMOS
second stage with diode and cross-coupled PMOS loads, a class-A PMOS third stage with NMOS sinks
on vcmfb, and the DFC block on the second-stage outputs. This page gives its large-signal budget
at the worst corner, with the bias trimmed at 27 C, and the attempts made against it. Every figure
is from the schematic. Branch currents are read at the end of a zero-input hold from a scratch
copy of the settle deck; settling errors come from the settle sequence (zero, +FS, zero, -FS).
Neither run is a sign-off run.

## Currents

| Branch | tt (uA) | ss_cold (uA) | ss_cold / tt |
|---|---|---|---|
| bias core (itest) | 5.00 | 3.77 | 0.75 |
| first-stage tail Mt1 | 211 | 143 | 0.68 |
| first-stage pair, both sides | 158 | 118 | 0.75 |
| second-stage tail Mt2 | 247 | 130 | 0.53 |
| third stage, each side (M3 and its sink) | 132 | 66 | 0.50 |
| DFC block, each side | 70 | 35 | 0.50 |

The bias trimmed at 27 C gives 25% less current at -40 C. The second-stage tail loses twice that,
because the first-stage common mode falls at ss_cold and leaves Mt2 0.06 V of Vds, so it is in
triode. The third-stage PMOS mirrors the second-stage load, so the third stage and the DFC block
fall to half of their tt current.

## Slew

The first stage slews each side at Itail/(2 Cm1). The falling output must sink the current of
Cm1, which is Itail/2 at full steering, plus its load times that slew. The load of each side in
hold is the output capacitor (3.5 pF), the next stage (1 pF), Cs in series with Cp (0.14 pF), the
CMFB capacitors (0.35 pF) and the gates and wiring (about 0.1 pF), 5.1 pF in all.

| Quantity | tt | ss_cold |
|---|---|---|
| first-stage slew Itail/(2 Cm1) | 26 V/us | 19 V/us |
| demand on the falling side's sink, Itail/2 + 5.1 pF x slew | 213 uA | 164 uA |
| sink current | 132 uA | 66 uA |
| sink over demand | 0.62 | 0.40 |
| slew that the sink can give, sink / (5.1 pF + Cm1) | 16 V/us | 8 V/us |
| time to slew 0.25 V at that rate | 15 ns | 31 ns |
| time left for linear settling in a 47.8 ns hold | 33 ns | 17 ns |

With the sink short of its demand the loop opens: the first stage stays steered, the second-stage
output of the falling side runs to the supply, the DFC output of that side runs below ground, and
the output overshoots. At ss_cold the hold ends about 15% of full scale off. At tt the same
happens for about 20 ns and the hold still settles.

| Inner node in a +FS hold | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| first-stage output n1a, min to max (V) | 0.40 to 0.56 | 0.49 to 0.65 | 0.27 to 0.56 | 0.32 to 0.47 |
| second-stage output n2a (V) | 0.71 to 1.17 | 0.56 to 1.03 | 0.53 to 1.08 | 0.86 to 1.30 |
| DFC output nda (V) | -0.10 to 0.54 | -0.12 to 0.59 | -0.11 to 0.55 | -0.08 to 0.49 |
| lowest top plate (V) | 0.056 | 0.058 | 0.012 | 0.057 |

Every corner takes n2a to within 0.03 V of the supply and nda below ground, so the rule that no
inner node reaches a rail is not met by the design as kept.

## What closing needs

Two changes are needed together: the sink must carry about 1.3 times its demand at ss_cold
(about 210 uA there), and the second-stage tail must keep its headroom at ss_cold. Both cost noise.
The second-, DFC- and third-stage noise at the output goes with gm3/(Gd CL), so a stronger third
stage at the same gm/Id raises it unless Gd or CL rises with it, and CL is the capacitance that the
sink has to slew. The noise row (at most 200 uV, met at 190.0 uV) must not be lost on the way.

## Noise at tt

From the noise bench at tt, with the kept design (`signoff sim signoff/comdaf.toml noise --corner tt`).

| Source | uV rms |
|---|---|
| sampled kT/C | 98.4 |
| first stage | 96 |
| second stage | 88 |
| DFC block | 58 |
| third stage and CMFB | 54 |
| nulling resistors | 50 |
| switches | 27 |
| total | 190.0 |

## Attempts under this budget

Each attempt was run on scratch copies of the OTA at tt, ss_hot, ss_cold and ff_cold with the settle
sequence, and at tt with the loop and noise benches. None was kept. doc/failures.md has each one.

| Attempt | Change | Settling tt / ss_hot / ss_cold | Noise at tt | Loop at tt |
|---|---|---|---|---|
| 1 | third stage and DFC block twice as strong, DFC cross-coupled load at 0.75 of its diode, DFC reset | 0.040% / 0.056% / 0.008% | 216.5 uV | 57 deg, 68 MHz |
| 2 | third stage and DFC 1.6 times, DFC cross-coupled load at 0.85, Cm1 4 pF | 0.085% / 0.126% / 0.37% | 195.7 uV | 70 deg, 49 MHz |
| 3 | third stage and DFC twice as strong, first-stage tail 260 uA with a 2.2 kOhm sensor resistor for the second-stage tail's headroom | 0.022% / 0.057% / 0.100% | 201.8 uV | 68 deg, 54 MHz |

Attempt 1 closes ss_cold, and shows that the slew budget above is right, but loses the noise row
and leaves a slow tail at tt and ss_hot: the output common mode dips during the slew and recovers
through the 30 MHz common-mode loop, and with the halves at +FS and -FS that recovery shows in the
differential output. The kept design is the first cut with its DFC outputs reset in sampling and
the CMFB reference at the sinks' length. It settles to 0.0029% at tt, 0.0088% at ss_hot and
0.0017% at ff_cold, and still fails at ss_cold, where the row stays open.
