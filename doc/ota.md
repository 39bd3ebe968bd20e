# OTA large-signal budget

The OTA is a three-stage DFCFC amplifier: a PMOS pair with NMOS loads, a source-coupled NMOS
second stage with diode and cross-coupled PMOS loads, a class-A PMOS third stage with NMOS sinks
on vcmfb, and the DFC block on the second-stage outputs. This page gives its large-signal budget
at the worst corner, with the bias trimmed at 27 C, for the first cut and for the design with
10 uA reference currents, and the attempts made in between. The last section gives the change to
11.5 uA. Every figure is from the schematic. Branch currents are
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

## Push-pull sinks

The drawn core carries about 122 fF of wiring on each first-stage output and 178 fF on each
second-stage output (doc/failures.md, Layout). With it the hold at ss_cold no longer recovered from the slew: the output
rang to the end of the hold and the extracted core settled to 0.78% there. Each output therefore
has a push-pull sink beside its static sink (Mpa on outn, Mpb on outp), a 1 um by 0.43 um NMOS
whose gate is coupled through 0.4 pF (Cpa, Cpb) to the second-stage output that drives the same
output's PMOS. When a falling output's PMOS is turned off by its rising second-stage output, the
same step lifts the push-pull gate. In the +FS hold of a scratch copy of the settle deck on the
extracted core the push-pull sink of the falling output rose from 8 uA at rest to 59 uA at ss_cold
(18 uA to 54 uA at tt), so that side sank up to 135 uA where its static sink gave 76 uA, against
the demand of about 131 uA in the slew budget above.

| Device | Size | Role |
|---|---|---|
| Mpa, Mpb | 1 um by 0.43 um | push-pull sink, a tenth to an eighth of the sink current at rest |
| Cpa, Cpb | 16 um by 16 um cap_cmim, 0.4 pF | couples the second-stage output onto the push-pull gate, against a few fF of gate |
| Mrpna, Mrppa and their b halves | 0.5 um by 0.3 um | transmission gate that sets the push-pull gate to the sink-gate reference ib_cmfb in sampling |
| Mlpa, Mlpb | 0.5 um by 2 um, gate and source on ib_cmfb | leakage at Vgs = 0 keeps the gate near ib_cmfb while the clocks stop; on 0.4 pF its time constant is about 1 s at ss_cold, 1 ms at ss_hot and 60 us with fast transistors at 85 C, so within a hold the gate's level is the reset gate's |
| M3sa, M3sb | 10.7 um by 1 um (from 12 um) | static sinks, narrowed by the push-pull sinks' resting share |

A push-pull sink is also a second path from the second-stage output to the output, so in small
signal it adds its share to gm3 and widens the loop's noise bandwidth. At the static sinks' width
(5.4 um) the noise at tt rose by 9 uV, and a sink biased well below vcmfb lets the output common
mode fall by up to 35 mV in a slew (doc/failures.md). The short device that rests at a tenth of
the sink current costs about 3 uV. The flip gates, which carry the hold-phase feedback, are six in
parallel on each side in place of three, and they lower the noise on the extracted core by about
6 uV, which pays for the push-pull sinks.

The gates are set to ib_cmfb, the diode-connected reference of the sinks, and not to vcmfb. Set
to vcmfb, the 0.8 pF of the two gates shared their charge with the CMFB's output at the start of
every sampling phase, and at ss_hot the output common mode still moved by 2.1 mV between two
zero-input holds of the settle bench's pre-roll, against 1 mV (0.84 mV with ib_cmfb).

The benches that freeze the hold state by an operating point (loop, noise and smallsignal) hold
the voltage across each coupling capacitor at its value at the end of the transient, as they do for
the sampling and CMFB capacitors, since the push-pull gate floats in hold.

## Headroom

The input pair's body is on vdd. The body effect raises the pair's Vsg by about 65 mV and lifts
vs1 with it, so the pair keeps more of its Vsd above Vdsat while the tail Mt1, which sits above
vs1, has room to spare. In a scratch copy of the gain bench that prints each device's operating point,
at +FS (0.85 V and 0.35 V outputs), the pair keeps 73 mV
at ss_cold, 79 mV at ss_hot and 119 mV with typical transistors at 1.08 V and 85 C, and Mt1 keeps
at least 77 mV (ss_hot, the bench's own headroom figure); doc/failures.md gives the figures with
the body on vs1. The sensor
diode lifts the first-stage outputs to about 0.65 V at ss_cold, which turns off the NMOS halves of
the first- and second-stage resets there, so their PMOS halves are wide enough to clear those nodes
alone. At ss_hot the third-stage PMOS of the high output keeps 61 mV, and the DC gain at 0.25 V
swing is 74.7 dB there, short of the specification's 75 dB. With typical transistors at 1.08 V
and 85 C it is 75.4 dB, on a row of its own.

## Noise at tt

From the noise bench at tt on the core's schematic, with three flip gates and before the push-pull
sinks (the clean-clone run of .ci/run on commit c18f480). With the push-pull sinks and six flip
gates the total on the schematic is 185.9 uV (`signoff sim signoff/comdaf.toml noise --corner tt
--samples 0 --schematic` on commit 6010bef), and the README gives the extracted core's.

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

## Noise by stage

`make noise` compares the noise of each stage, as the transfer functions of "A Comprehensive
Analysis of the Noise Power of Three-Stage OTAs in Switched-Capacitor Circuits" give it, with the
same stage's devices in `.noise`. The smallsignal bench (benches/smallsignal.sp) runs the OTA and
CMFB schematics into the noise bench's hold operating point. It reads gm and the drain noise,
white and flicker, of the pair and loads of each stage from the models. It drives each stage's
output pair differentially at 100 kHz, with the neighbouring nodes held at AC ground, and reads
the output conductance and the node capacitance from the admittance. Cm1 and Cm2 are taken off
the node capacitances, because the transfer functions carry them apart. Beta is read as the
noise bench reads it.

comdaf/noise.py integrates eqs. 6, 10 and 16 of the paper (Section III) over its D(s)
(Section II), with the factor of 2 of eq. 7, from 1 kHz to 10 GHz as the noise bench does. It
keeps eq. 10, of which eq. 12 is the limit at high first-stage gain. The paper writes the DFC block as a conductance gm4
on the second-stage output. Above go4/(2 pi Cm2), 9.6 MHz here, the block gives gm4 + go4 there,
and the second stage's own go2 lies beside it, so the code uses gm4 + go4 + go2 (1.57 mS) in its
place. The DFC block's own noise has no term in the paper. Its noise current enters at the block's
output and reaches the second-stage output through Cm2, shared with the block's output node, and
from there it takes the second stage's path. The flip-around hold has unity signal gain, so the
output noise is also the input-referred noise.

| Stage | gm | Output conductance | Node capacitance | Drain noise per half | Flicker corner |
|---|---|---|---|---|---|
| first (n1a, n1b) | 1.220 mS | 48.0 uS | 537 fF | 5.57 pA/rtHz | 1.09 MHz |
| second (n2a, n2b) | 3.014 mS | 183.6 uS | 610 fF | 9.33 pA/rtHz | 1.84 MHz |
| third (outputs) | 2.520 mS | 87.0 uS | 5.62 pF | 8.22 pA/rtHz | 2.63 MHz |
| DFC block (nda, ndb) | 1.323 mS | 60.4 uS | 78 fF | 6.20 pA/rtHz | 3.05 MHz |

Cm1 is 3.004 pF, Cm2 1.003 pF and beta 0.741. The gains give 81.7 dB at DC, against the gain
bench's 80.4 dB at 0.25 V swing. The paper's D(s) takes the first stage's node capacitance as
small against Cm1 and the stages' gains as high, so the first stage's 537 fF, a sixth of Cm1, and
the third stage's output conductance enter no transfer function.

| Stage | Transfer functions | .noise group | Ratio |
|---|---|---|---|
| first stage | 106.0 uV | 94.7 uV | 1.12 |
| second stage | 77.8 uV | 81.1 uV | 0.96 |
| DFC block | 48.0 uV | 51.3 uV | 0.93 |
| third stage, eq. 16 | 11.1 uV | 51.3 uV (third stage and CMFB) | 0.22 |
| third stage, Section II model | 48.0 uV | 51.3 uV (third stage and CMFB) | 0.94 |

The figures are from `make noise` on commit 25d6960. The noise bench ran with `--schematic`, which
simulates the core from its LVS netlist, without wire loads, while the smallsignal bench simulates
the OTA and CMFB leaves with theirs. The 15 fF on each input are why beta reads 0.741 there and
0.750 in the noise bench. A scratch run of the noise deck with the leaves' wire loads gave 190.0 uV
in all and stage groups within 1% of these. Besides the drain noise that the paper treats, the
first stage's group holds the input pair's gate-current noise (its igs and igd sources), which
the floating inputs integrate from 1 kHz and for which the paper has no term.

Eq. 16 as printed gives the third stage a fifth of what `.noise` finds, because it does not follow
from the paper's own DFCFC model. A noise current at the output is held down by the loop through
beta, the first stage into Cm1, the second stage into the DFC conductance and the third stage, so
the model of Section II gives Cm1 (gm4 + s C2) s / (beta gm1 gm2 gm3 D(s)) where eq. 16 has
Cm2 s / (beta gm2 gm3 D(s)). In the loop's band the two differ by Cm1 gm4 / (gm1 Cm2), which is
3.8 with this design's values. The model's form gives 48.0 uV against 51.3 uV, and `make noise`
prints both.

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

## Reference currents

The bias cell feeds the OTA two reference currents, ib_ota1 for the first-stage tail and ib_ota2
for the first-stage loads, the second-stage tail and, through the mirrors of the second-stage
loads, the third stage and the DFC block. They are 2.3:1 copies of the bias core's branch, 11.5 uA
at 27 C after trim, and every OTA current above scales with them. With 10 uA a slow part trimmed at
27 C and 1.32 V (code 10) ended a full-scale hold at -40 C 0.064% off on the extracted core,
because the constant-gm bias gives the OTA about 23% less current at -40 C and the slew took about
30 ns of the hold. With 11.5 uA it ended 0.036% off, and the supply current at tt rose from
1.022 mA to 1.170 mA. The sweep of the level is in doc/failures.md (Slow part trimmed at 1.32 V).
The larger currents leave the third-stage PMOS of the high output 61 mV above Vdsat at ss_hot in
the gain bench (65 mV with 10 uA), and the sink of the low output 30 mV (47 mV with 10 uA). With
the input pair's body on vdd (Headroom, above) the same slow part ends its hold 0.039% off and the
supply current at tt is 1.163 mA (`signoff run signoff/comdaf.toml` on commit 4beaab2, extracted
core).
