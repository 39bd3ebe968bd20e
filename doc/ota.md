# OTA large-signal budget

The OTA is a three-stage DFCFC amplifier: a PMOS pair with NMOS loads, a source-coupled NMOS
second stage with diode and cross-coupled PMOS loads, a class-A PMOS third stage with NMOS sinks
on vcmfb, and the DFC block on the second-stage outputs. This page gives its large-signal budget
at the worst corner, with the bias trimmed at 27 C, for the first cut and for the design as it now
stands, and the attempts made in between. Every figure is from the schematic. Branch currents are
read at the end of a zero-input hold from a scratch copy of the settle deck, which runs zero, +FS,
zero and -FS holds. The settling figures of the kept design come from the settle bench itself
(`signoff sim signoff/comdaf.toml settle --corner C --samples 0`).

## Slew

The first stage slews each side at Itail/(2 Cm1), where Itail is the pair's share of the tail.
The falling output must sink the current of Cm1, which is Itail/2 at full steering, plus its load
times that slew. The load of each side in hold is the output capacitor (3.5 pF), the next stage
(1 pF), Cs in series with Cp (0.14 pF in the first cut, 0.26 pF now), the CMFB capacitors (0.35 pF) and
the gates and wiring (about 0.1 pF), 5.1 pF in the first cut and 5.2 pF now.

| Quantity | first cut, tt | first cut, ss_cold | now, tt | now, ss_cold |
|---|---|---|---|---|
| bias core (itest) | 5.00 uA | 3.77 uA | 5.00 uA | 3.77 uA |
| first-stage pair, both sides | 158 uA | 118 uA | 124 uA | 96 uA |
| second-stage tail Mt2 | 247 uA | 130 uA | 280 uA | 185 uA |
| Mt2 Vds minus Vdsat | -22 mV | -51 mV | 95 mV | 166 mV |
| sink current, each side | 132 uA | 66 uA | 148 uA | 91 uA |
| first-stage slew Itail/(2 Cm1) | 26 V/us | 19 V/us | 21 V/us | 16 V/us |
| demand on the falling sink, Itail/2 + load x slew | 213 uA | 164 uA | 170 uA | 131 uA |
| sink over demand | 0.62 | 0.40 | 0.87 | 0.69 |
| settling error at end of hold | 0.003% | about 15% | 0.026% | 0.042% |

In the first cut the second-stage tail was in triode at every corner, and at ss_cold it carried
half of its tt current. The third-stage PMOS mirrors the second-stage load, so the third stage and
its sinks fell with it while the first stage kept three quarters of its current. The sink then had
40% of its demand, the loop opened for most of the hold, and the hold never recovered.

The kept design closes that gap in two ways. The sensors that set the first-stage common mode now
sit on a diode (Msx), whose Vgs rises in the cold with that of the second-stage pair, so Mt2 keeps
its headroom at every corner, and Mt2 runs at a quarter of its former current density. The input
pair runs near weak inversion (120 um at 62 uA), which keeps gm1 while it cuts the pair's current,
and with it the slew that the sinks must follow, by a fifth. A replica of the third stage (M3ra and
M3rb) feeds the CMFB's sink-gate reference, so the output common mode no longer depends on how
well the reference mirrors track the third-stage current.

The sink still has less than its demand, so for the first 10 to 20 ns of a full-scale hold the
loop is open. The inner nodes then reach the rails, as below, and the rule that no inner node
reaches a rail is not met. The hold recovers within its 47.8 ns at every corner and every mismatch
sample, with margin against the specification's 0.05% but not the half of it that was aimed for.

| Inner node during the holds | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| first-stage outputs, min to max (V) | 0.46 to 0.57 | 0.48 to 0.61 | 0.56 to 0.70 | 0.46 to 0.55 |
| second-stage outputs (V) | 0.68 to 1.03 | 0.52 to 0.90 | 0.51 to 1.00 | 0.84 to 1.12 |
| DFC outputs (V) | -0.06 to 0.66 | -0.08 to 0.76 | -0.09 to 0.65 | -0.04 to 0.58 |
| lowest top plate (V) | 0.086 | 0.094 | 0.092 | 0.083 |

The inner-node extremes come from the settle bench in the clean-clone run of .ci/run on commit
c18f480. The supply is 1.2 V at tt, 1.08 V at ss_hot and ss_cold, and 1.32 V at ff_cold, so the
second-stage outputs come within 0.08 V of the supply at ss_cold and ff_cold, and the DFC outputs
go below ground at every corner.

## Headroom

At ss_cold the first-stage pair keeps only 25 mV between its Vsd and its Vdsat, because the sensor
diode lifts the first-stage outputs to about 0.65 V there. The same lift turns off the NMOS halves
of the first- and second-stage resets at ss_cold, so their PMOS halves are wide enough to clear
those nodes alone. At ss_hot the third-stage PMOS of the high output keeps 65 mV, and the DC gain
at 0.25 V swing falls to 73.4 dB there, short of the specification's 75 dB.

## Noise at tt

From the noise bench at tt on the kept design.

| Source | uV rms |
|---|---|
| sampled kT/C (Cp 350 fF) | 105.8 |
| first stage | 95 |
| second stage | 81 |
| nulling resistors | 56 |
| third stage and CMFB | 51 |
| DFC block | 51 |
| switches | 28 |
| total | 190.0 |

The wider input pair raises Cp from 167 fF to 350 fF, so the sampled noise rises by 7 uV and beta
falls from 0.86 to 0.74. The lower pair current lowers the first-stage loads' noise by about as
much, so the total stays where it was.

## Attempts

Each attempt ran on scratch copies of the OTA at tt, ss_hot, ss_cold and ff_cold with the settle
sequence, and at tt with the loop and noise benches. The design failures page has each one.

| Attempt | Change | Settling tt / ss_hot / ss_cold | Noise at tt | Loop at tt |
|---|---|---|---|---|
| 1 | third stage and DFC block twice as strong, DFC cross-coupled load at 0.75 of its diode, DFC reset | 0.040% / 0.056% / 0.008% | 216.5 uV | 57 deg, 68 MHz |
| 2 | third stage and DFC 1.6 times, DFC cross-coupled load at 0.85, Cm1 4 pF | 0.085% / 0.126% / 0.37% | 195.7 uV | 70 deg, 49 MHz |
| 3 | third stage and DFC twice as strong, first-stage tail 260 uA with a 2.2 kOhm sensor resistor | 0.022% / 0.057% / 0.100% | 201.8 uV | 68 deg, 54 MHz |
| 4, kept | sensor diode, saturated Mt2, near-weak-inversion pair, replica CMFB reference, wider PMOS resets | 0.026% / 0.040% / 0.042% | 190.0 uV | 66 deg, 54 MHz (worst hold) |

Attempt 1 showed that the slew budget is right: with the sinks at twice their current ss_cold
settles. It lost the noise row, because the second-, third-stage and DFC noise grows with gm3.
Attempt 4 moves the budget the other way, by keeping the third stage's current at ss_cold and
lowering the demand, and leaves gm3 and the noise where they were.
