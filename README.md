# Comdaf

Comdaf is a fully differential flip-around sample-and-hold for the front end of a 10-bit
pipelined ADC on IHP SG13G2 at 1.2 V. Each side samples its input onto a 1 pF cap_cmim with
bottom-plate sampling, and in hold the same capacitor is flipped around a three-stage OTA with
damping-factor-control frequency compensation (DFCFC), so the held output equals the sampled input
with no capacitor-ratio error. A switched-capacitor CMFB holds the output common mode at 0.6 V,
and a constant-gm bias with a 4-bit rppd trim feeds the OTA. It is meant to settle to 0.05% of a
1 V full scale within one hold phase at 10 MS/s.

```
           phi1 TG                 phi1a NMOS
  vinp ───o/o───┬──── Cs 1 pF ────┬───o/o─── vcm_top (0.3 V)
                │ bottom      top │
                │                 └─────────────► inn ┐
                └───o/o──── voutp ◄───────────────── │ OTA │ ──► voutp, voutn (1 pF loads)
                   phi2 TG (6 in parallel)    inp ──► │     │ ◄── vcmfb ◄── SC CMFB ◄── vcm (0.6 V)
  vinn, its Cs, inp and voutn mirror this side.
  bias (constant-gm, trim0..3, itest) ──► ib_ota1, ib_ota2 (the OTA feeds the CMFB's ib_cmfb)
  phi1, phi1a, phi2 ──► clkbuf ──► true and complement of every phase
```

The core (OTA and CMFB) is drawn, passes DRC and LVS, and the sample-and-hold benches simulate
its extracted netlist (capacitance only) inside the otherwise schematic sample-and-hold. With the
extracted core the end-of-hold error is within the specification's 0.05% at the four corners,
0.032% at ss_hot being the worst, and within 0.039% over the last 1 ns of each full-scale hold.
A slow part trimmed and run at 1.32 V and -40 C ends its full-scale hold 0.039% off. At slow
transistors, 1.08 V and -40 C the output still rings after the full-scale slew, up to 0.12%
off within the last 5 ns of the hold, and the end of the hold falls where the ring is within the
limit. The ring comes from the DFC block, whose output leaves its operating range at full scale
(doc/failures.md). What is still open is listed in signoff/pending, which CI prints.

## Results

The extracted column comes from `signoff run signoff/comdaf.toml` on commit 4beaab2, in which
signoff/comdaf.toml simulates the core from its extraction, with the push-pull sinks, six flip
gates, 11.5 uA OTA reference currents and the input pair's body on vdd. The schematic column
comes from
`signoff run signoff/comdaf.toml -D core_layout= -D core_schematic=build/netlist/core.spice --only spec`
on the same commit, the same circuit, with the core simulated from its schematic and the estimated
wire loads of its xschem leaves; that run judges no layout. Both runs failed only on the open rows
below and on the pending row of the DC gain at typical transistors, 1.08 V and 85 C, which both
runs meet and which the commit after them took out of the list. The noise is an estimate from
`.noise` in the frozen hold configuration plus the sampled kT/C, since ngspice has no periodic
noise analysis.

| Row | Limit | tt, schematic | tt, extracted | Worst corner, schematic | Worst corner, extracted | Status |
|---|---|---|---|---|---|---|
| settling error, full-scale step, end of hold | at most 0.05% | 0.0186% | 0.0226% | 0.0334% at ss_cold | 0.0322% at ss_hot | met |
| settling error over the last 1 ns of each full-scale hold (own row) | at most 0.05% | 0.0196% | 0.0227% | 0.0363% at ss_cold | 0.0386% at ss_cold | met |
| settling error, slow transistors and passives at 1.32 V and -40 C, code 10 (own row) | at most 0.05% | | | 0.0352% | 0.0387% | met |
| settling error, 10 mismatch samples at tt | at most 0.05% | | | 0.0227% | 0.0257% | met |
| loop phase margin in hold, worst of a zero, +FS and -FS hold | at least 50 deg | 69.0 deg | 63.5 deg | 66.8 deg at ff_cold | 60.7 deg at ff_cold | met |
| common-mode loop phase margin | at least 45 deg | 103.5 deg | 104.4 deg | 100.2 deg at ss_cold | 100.9 deg at ss_cold | met |
| OTA DC gain at 0.25 V swing (schematic row) | at least 75 dB | 81.6 dB | 81.4 dB (core bench) | 74.7 dB at ss_hot | 74.9 dB at ss_hot (core bench) | open at ss_hot |
| OTA DC gain at 0.25 V swing, typical transistors, 1.08 V and 85 C, code 9 (own row, schematic) | at least 75 dB | 75.4 dB | 75.5 dB (core bench) | | | met |
| input-referred noise | at most 200 uV | 189.5 uV | 199.4 uV | (tt only) | (tt only) | met |
| supply current | at most 1.6 mA (stretch 1.2 mA) | 1.160 mA | 1.163 mA | (tt only) | (tt only) | met |
| output common mode error | at most 30 mV | 2.6 mV | 4.5 mV | 11.0 mV at ss_hot | 11.3 mV at ss_cold | met |
| loop bench's held operating point against the transient's end of hold, inputs (own row) | at most 1 mV | 0.72 mV | 0.75 mV | 1.46 mV at ss_cold | 1.47 mV at ss_cold | open |
| hold memory, a zero hold after +FS (own row) | at most 0.005% | 0.0000% | 0.0000% | 0.0016% at ss_cold | 0.0013% at ss_cold | met |
| transmission-gate resistance | at most 5 kOhm | 476 Ohm | | 1319 Ohm at ss_cold | | met |
| bias start-up time | at most 10 us | 0.97 us | | 1.28 us at ss_cold | | met |
| bias current after trim | within 5% | -0.02% (code 8) | | +1.71% at ff_cold (code 4) | | met |
| one stable state of the cross-coupled loads (own rows) | positive resistance, paths within 1 mV | 9.44 kOhm, 0.03 mV | | 0.90 kOhm, 0.05 mV over mismatch | | met |
| model against transistors, end-of-hold error | within 0.02% | 0.0006% (model bench) | 0.0046% (model bench) | (tt only) | (tt only) | met |
| SFDR near Nyquist (stretch) | at least 66 dB | 88.8 dB (model) | 88.8 dB (model) | (tt only) | (tt only) | met |
| trim register bench and reset test, failed checks and unknown outputs | 0 and 0 | | 0 and 0 (with the model) | | | met |
| trim register through the stock flow, worst setup and hold slack at slow and fast | at least 0 ns | | 78.23 ns and 0.132 ns | | | met |
| trim register through the stock flow, routing and DRC violations | 0 | | 0 (with the kit's fill) | | | met |

The model, logic and flow rows come from the command benches `model`, `logic` and `flow` in each
column's run, which `make model`, `make logic` and `make flow` run alone and the Model and Trim
register sections describe. The model bench compares the model with the core of its column, and
the logic and flow rows are the extracted column's run.

Before the push-pull sinks, with three flip gates, the noise at tt on the schematic (190.0 uV)
split into sampled kT/C 105.7 uV, first stage 95 uV, second stage 81 uV, nulling resistors 56 uV,
third stage and CMFB 51 uV, DFC block 51 uV and switches 28 uV. With the push-pull sinks, six
flip gates and 10 uA OTA references it was 186.8 uV on the schematic and 195.7 uV with the
extracted core, with 11.5 uA references 189.2 uV and 198.7 uV (commit 6abe1b5), and with the input
pair's body on vdd it is 189.5 uV and 199.4 uV (the runs above). With the extracted core the
OTA's share is 169.6 uV, of which the switches give 24.3 uV, and the sampled kT/C 104.9 uV.
doc/ota.md gives the OTA's large-signal budget, and doc/failures.md the attempts that led to it and
the layout's own failures.

### Noise by stage

`make noise` runs the smallsignal bench and the noise bench at tt, the noise bench with
`--schematic` so that the core's devices keep the names that sort them into stages. It then prints,
for each stage, the noise that the DFCFC transfer functions of the reference paper give with the
small-signal parameters of the smallsignal bench, beside the same stage's group in `.noise` and the
ratio of the two. A stage that differs by more than 30% is marked. The target fails when either run
fails or misses a row, or when a figure is missing. doc/ota.md describes the method and gives the
parameters. The figures below are from `make noise` on commit 25d6960.

| Stage | Transfer functions | .noise group | Ratio |
|---|---|---|---|
| first stage | 106.0 uV | 94.7 uV | 1.12 |
| second stage | 77.8 uV | 81.1 uV | 0.96 |
| DFC block | 48.0 uV | 51.3 uV | 0.93 |
| third stage, eq. 16 | 11.1 uV | 51.3 uV | 0.22 |
| third stage, Section II model | 48.0 uV | 51.3 uV | 0.94 |

Eq. 16 of the paper, as printed, does not follow from its own DFCFC model, and the transfer function
that the model gives is printed beside it (doc/ota.md). The noise bench gave 189.2 uV in this run,
because `--schematic` simulates the core from its LVS netlist, which has no wire loads.

### Crossings

`make crossings` runs the settle bench and the block benches once outside CI at six crossings of
the specification's ranges (crossings/crossings.toml), with the core extracted and, as in every
corner bench, the trim code of the transistors' process at the crossing's supply. The figures are
from the `signoff sim` command of `make crossings` on commit 4beaab2, and the trim bench's from
the same command with the trim bench alone on commit 6abe1b5 (the bias cell has not changed
since).

| Crossing | Code | settling | over the last 1 ns | output CM | supply current |
|---|---|---|---|---|---|
| slow, 1.32 V, -40 C | 10 | 0.039% | 0.041% | 7.1 mV | 0.849 mA |
| fast, 1.08 V, 85 C | 6 | 0.024% | 0.024% | 4.8 mV | 1.523 mA |
| typical, 1.08 V, -40 C | 9 | 0.027% | 0.026% | 12.8 mV | 0.810 mA |
| typical, 1.08 V, 85 C | 9 | 0.027% | 0.028% | 7.3 mV | 1.435 mA |
| slow transistors, fast passives, 1.08 V, -40 C | 12 | 0.019% | 0.020% | 7.5 mV | 1.016 mA |
| fast transistors, slow passives, 1.32 V, -40 C | 4 | 0.105% | 0.118% | 13.0 mV | 0.744 mA |

Fast transistors with slow passives at 1.32 V and -40 C miss the specification's 0.05%. The bench
runs there at the fast process's code, at which the bias is 21% below its expected value, while
the trim bench at that crossing picks code 10. The output is still ringing at the end of the
hold there, up to 0.119% off within the last 5 ns. With the 10 uA
references this crossing ended 0.022% off, but the output was still ringing 0.66% off within
the last 5 ns, so that figure was read where the ring crossed its target (scratch copies of the
settle deck with inner probes on commit 6abe1b5, one with the 10 uA references). The case is
listed here and not kept as a row. With inputs of 0.1 V, 0.25 V and 0.4 V differential, a scratch
copy of the settle deck on the extracted core with the 10 uA references (commit 6cc2601) ended
0.011%, 0.016% and 0.023% of full scale off at tt and 0.007%, 0.018% and 0.052% at ss_cold, the
last from the ring. These levels were not run again with the 11.5 uA references.

| Crossing | DC gain | phase margin | loop's held point, inputs | TG | start-up | bias at temperature |
|---|---|---|---|---|---|---|
| slow, 1.32 V, -40 C | 83.3 dB | no figure | no figure | 465 Ohm | 1.10 us | -0.96% |
| fast, 1.08 V, 85 C | 73.9 dB | 58.6 deg | 0.33 mV | 471 Ohm | 0.68 us | +1.89% |
| typical, 1.08 V, -40 C | 80.8 dB | 57.0 deg | 0.87 mV | 725 Ohm | 1.16 us | -1.03% |
| typical, 1.08 V, 85 C | 75.4 dB | 61.5 deg | 0.56 mV | 636 Ohm | 0.87 us | -0.07% |
| slow transistors, fast passives, 1.08 V, -40 C | 76.4 dB | 57.7 deg | 0.18 mV | 1319 Ohm | 1.22 us | +30.2% |
| fast transistors, slow passives, 1.32 V, -40 C | 87.3 dB | 64.3 deg | 2.67 mV | 275 Ohm | 0.97 us | -21.0% |

At slow transistors, 1.32 V and -40 C the loop bench gives no figure: with the holders closed,
its DC operating point does not converge after any of the three holds (Newton, gmin and source
stepping and ngspice's transient operating point all fail), and signoff reports the phase margin
and the held-point rows there as not measured. A scratch copy of the deck with a starting guess
for the outputs and the tail node converged and gave 68.3 deg and 1.55 mV (doc/failures.md,
Benches, says why the deck keeps no such guess). The settle bench at the same point, which is the
settling_slow_high_supply row, ends its hold 0.039% off and within 0.041% over the last 1 ns.

The DC gain at 0.25 V swing misses 75 dB at fast transistors, 1.08 V and 85 C (73.9 dB), as at
ss_hot, where the third-stage PMOS of the high output keeps 61 mV above its Vdsat. The typical
crossing at 1.08 V and 85 C, a row of its own (dc_gain_typical_low_supply_hot), gives 75.4 dB,
and slow transistors with fast passives give 76.4 dB. The fast crossing is listed here with the open DC-gain row and not kept as a
row.
The trim table is keyed by the transistors' process and the supply, so where the passives cross
the transistors the benches run at a code that the trim would not pick, and the bias is off by
21% to 30%. The trim bench agrees with the table at the four crossings whose passives follow the
transistors, and refuses the other two, where it picks code 7 (slow transistors, fast passives)
and 10 (fast transistors, slow passives). These are listed here and not kept as rows.

One settle run at tt (fifteen periods) takes about 40 s of CPU time on the schematic and 150 s with
the extracted core, and one loop run, the longest bench, about 120 s.
The whole of .ci/run on a clean clone with an empty HOME took 285 s on 8 cores in its run on commit
e16ee45, when the sample-and-hold benches still simulated the core's schematic, and 788 s in its
run on commit 6cc2601, with the extracted core, the model bench, the logic benches and the flow
with its fill. Its run on commit b899fbd, with the settle bench also at 1.32 V and -40 C, took
1021 s, and its run on commit 4d18637, with the gain bench also at 1.08 V and 85 C, took 829 s;
both ended SIGNOFF OPEN for both configurations.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | models, xschem symbols |
| xschem | netlists the leaf schematics |
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits |
| Python 3 with pytest and NumPy | the trim, noise, datasheet and model code and their tests |
| matplotlib | the datasheet's plots |
| xvfb-run (Debian's xvfb) | lets xschem render the OTA schematic without a display |
| Icarus Verilog 13 | the trim register's bench and reset test, and the real-number model |
| OpenROAD flow scripts under `$FLOW_HOME` (Yosys 0.69, OpenROAD 26Q2, KLayout 0.30) | the trim register from RTL to GDS |

Only a run of `signoff run` on each configuration in signoff/ (comdaf.toml and core.toml) that ends with SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

On a fresh clone, with the tools above installed:

    make sim CORNER=tt      # the settle bench: the whole sample-and-hold at one corner
    make test               # pytest, both sign-offs, the core layout and its kit rules

`CORNER` takes a corner name (tt, ss_hot, ss_cold, ff_cold) or a process (ss runs both slow
corners, ff runs ff_cold).

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic and the hand-drawn cells/core.sch into build/netlist, and again without the wire-load estimates into build/netlist_lvs |
| `make schematic-png` | renders cells/ota.sch to doc/ota_schematic.png |
| `make sim CORNER=tt` | settle bench at a corner |
| `make corners` | every transistor bench at the four corners |
| `make mismatch` | settle bench at tt with the ten mismatch samples |
| `make trim CORNER=ss` | trim bench at a corner |
| `make trimcodes` | reruns the trim bench for each process (tt, ss_hot, ff_cold) at 1.08 V, 1.2 V and 1.32 V and rewrites spice/trim_codes.spice |
| `make test` | pytest, `make layout`, `make kitrules`, `signoff run signoff/comdaf.toml` and `signoff run signoff/core.toml`, each run even when one before it fails, and fails if any of them failed |
| `make layout` | draws the core with layout/core.tcl in Magic, writes build/layout/cmfb.gds, ota.gds and core.gds, and adds the rppd layers that Magic leaves out (layout/extblock.py) |
| `make kitrules` | checks LU.b and the wide-metal spacings on build/layout/core.gds with tools/kitrules.py |
| `make picture` | renders doc/core_layout.png from build/layout/core.gds with KLayout (layout/render.py) |
| `make extract` | extracts the core's layout into build/extracted/core.spice |
| `make coupling` | prints the coupling among the core's inputs, outputs, first-stage outputs and bias lines from build/extracted/core.spice (layout/coupling.py) |
| `make postsim` | settle and loop benches on the extracted core at the four corners |
| `make crossings` | block benches and the settle bench once at the six crossings of crossings/crossings.toml (supplies, temperatures and passives outside the four corners), the core extracted; not part of CI |
| `make datasheet` | runs the settle bench at tt and ss_cold, the loop and noise benches at tt and the trim bench at every corner, draws doc/datasheet_*.png and doc/core_layout.png, and writes doc/datasheet.md from doc/datasheet.in.md (tools/datasheet.py) |
| `make logic` | the trim register's Icarus bench and reset test (tb/run.sh) |
| `make flow` | the trim register through the stock OpenROAD flow in build/flow (flow/run.py) |
| `make noise` | smallsignal bench and noise bench (core schematic) at tt, then each stage's noise from the reference paper's transfer functions beside `.noise` (tools/noisestages.py) |
| `make model` | model bench at tt: block benches, the real-number model and the settle sequence on transistors |

### Datasheet

doc/datasheet.md is the user's datasheet. Its table of figures comes from two sign-off runs, whose
figures are kept in doc/datasheet/schematic.json and doc/datasheet/extracted.json, each naming its
run. After a clean-clone run of .ci/run you keep a run's figures with

    python3 tools/datasheet.py keep build/signoff/comdaf/spec --netlist extracted \
        --run "the clean-clone run of .ci/run on commit ..." --out doc/datasheet/extracted.json

and then run `make datasheet`. The plots come from runs that `make datasheet` makes itself.

## Design

| Cell | Source | Contents |
|---|---|---|
| ota | cells/ota.sch | PMOS pair near weak inversion, its body on vdd, with common-mode sensors on a diode, source-coupled NMOS second stage with diode and cross-coupled PMOS loads, PMOS third stage with NMOS sinks on vcmfb, push-pull sinks coupled from the second stage and a replica for the CMFB reference, DFC block, crossed 3 pF Cm1 with 470 Ohm nulling resistors, 1 pF Cm2, 3.5 pF output capacitors, sampling-phase reset gates |
| core | cells/core.sch | ota and cmfb, drawn as one cell by layout/core.tcl |
| cmfb | cells/cmfb.sch | 200 fF sense and 150 fF refresh capacitors, their gates, the sink-gate reference |
| bias | cells/bias.sch | constant-gm core (K = 4) with start-up, 4-bit rppd trim, test mirror, cascoded current outputs |
| tgate, topswitch | cells/tgate.sch, cells/topswitch.sch | CMOS transmission gate, NMOS top-plate switch |
| sampcaps | cells/sampcaps.sch | the two 1 pF cap_cmim |
| clkbuf | cells/clkbuf.sch | inverter chains for true and complement of each phase |
| ring | spice/ring.spice | clock buffers, bias, input and flip gates, top-plate switches, sampling capacitors, output reset (hand-written) |
| sh | spice/sh.spice | the top level, ring with core (hand-written) |

Every leaf is drawn as an xschem schematic (cells/NAME.sch and NAME.sym), with the reason for each
size written beside its device and the estimated wire loads beside their nets. You edit these in
xschem. The kit's cap_cmim and rppd symbols print their capacitance and resistance as unevaluated
expressions, because the sizes carry the u suffix, so the values are stated in the reason texts
where they matter. The ota is drawn with the signal running from left to right (bias mirrors, first
stage, second stage, DFC block, third stage with Cm1 and the output capacitors, CMFB reference
replica), and each stage has its a half on the left and its b half on the right. Nets that would
cross a stage, such as the crossed Cm1 and the cross-coupled gates, are joined by labels.
doc/ota_schematic.png is rendered from cells/ota.sch by `make schematic-png`, so you run it again
after every edit of the schematic. Each symbol lists its pins in the order that spice/sh.spice uses,
because it instantiates the leaves by position. spice/trim_codes.spice holds the trim code that the
trim bench picks at 27 C for each process at 1.08 V, 1.2 V and 1.32 V, because the constant-gm
current rises with the supply by about one trim step over that range and a part is trimmed at the
supply at which it will run. Every bench takes the code of its corner's process, given by the
corner's skew (-1 slow, 0 typical, 1 fast), at its own supply, and a supply between two of the
table's takes the code of the nearer one. tools/trimcodes.py (`make trimcodes`) writes the table,
and the trim bench fails when the table is stale.

The second stage is source-coupled, so the crossed Cm1, which is positive feedback for common-mode
signals, has almost no loop gain around stages 2 and 3 with vcmfb held. The first-stage outputs
get their common mode from two sensors that take the surplus of the tail current into a diode,
whose Vgs follows the second-stage pair's into the cold and keeps the second-stage tail saturated.
The second-stage outputs get theirs from their diode and cross-coupled loads, which add no
differential load. The CMFB's sink-gate reference is fed by a one-finger replica of each
third-stage PMOS, so the output common mode follows the third-stage current at every corner.
Beside each static sink a small push-pull sink has its gate coupled through 0.4 pF to the
second-stage output that drives the same output's PMOS, and set to the sinks' reference ib_cmfb in
sampling, so a falling output sinks more while it slews (up to 135 uA against 76 uA from its static
sink at ss_cold, doc/ota.md, Push-pull sinks).
The specification names a class-A third stage. Its bias is still class A, since the static sinks
and the PMOS set its resting current, but in a slew the push-pull sink makes the falling side
class AB, which is a departure from that text.

doc/design_review.rst holds the findings of the plan's review and the test that covers each one.
doc/failures.md keeps each design failure met so far, with its cause and fix.

## Layout

The OTA and the CMFB form the cell `core`, which layout/core.tcl draws in Magic from the PDK's
device generators, with every strap and via placed by the script and no router. Each block's
sizes stand at the top of its part of the script. The picture doc/core_layout.png is made by
`make picture`.

![core layout](doc/core_layout.png)

### OTA

Every OTA transistor is drawn as equal units of its fingers, each unit a generator cell with
its own guard ring, and units of one size abut. The rows, from the bottom up, hold the sensor
diode Msx in two rows, the third-stage sinks and the second-stage tail, the second-stage pair
with the first-stage sensors, the first-stage loads with the DFC loads and the NMOS resets, the
two nulling rppd, the input pair in two rows in a well on vdd, the tail mirror, the bias mirrors
with Mr1p, the second-stage loads with Mr2p between their halves, and the third stage with the
DFC block and the CMFB-reference replica. The a half stands west of the centre line and the b half is its mirror image.

| Devices | Arrangement |
|---|---|
| M1a, M1b | 2 by 10 units of 2 fingers in two rows, common centroid (D A B B A A B B A A B D over D B A A B B A A B B A D), a dummy unit at each end with every terminal on vdd, its gate strapped to the guard ring; the rows' well and rings are on vdd, the pair's body |
| M2a, M2b | 6 units of 4 fingers each, A B B A A B B A A B B A in one row |
| M1sa, M1sb | 2 units of 4 fingers each, A B at the west end of the M2 row and B A at the east end |
| Msx | 8 units of 8 fingers, 4 in each of the two bottom rows |
| Mt1 and Mbp1 | the reference unit among the 18 tail units of 1 finger |
| Mt2 and Mbn2 | the reference unit among the 15 tail units of 4 fingers |
| Mbp2, Mbp3, Mbp4 | Mbp3 Mbp4 Mbp2 Mbp4 Mbp3 |
| Mr1p | 3 units of 4 fingers on each side of the bias mirrors |
| Mr2p | 2 units of 6 fingers between the halves of the second-stage load row |
| M2da, M2xa and their b twins | diode and cross-coupled units alternating within each half |
| M3ra, M3rb | one unit at each end of the third-stage row, M3ra beside M3a and M3rb beside M3b |
| M1la, Mbn1, M1lb; M4 loads | reference between the two loads; diode and cross-coupled loads side by side |
| Mpa, Mpb | one unit each at the ends of the sink row, outside the static sinks |
| Mlpa, Mrpna and twins | leak and reset NMOS at the ends of the row of the first-stage and DFC loads |
| Mrppa, Mrppb | one unit each at the ends of the bias-mirror row |
| Cm1a, Coa and twins | 2 by 2 arrays of cap_cmim units in a column on the outer side of each half |
| Cm2a, Cpa and twins | single cap_cmim units in the same column, each raised until it spans two channels for its taps |

Drains and sources leave each unit downwards on Metal2 to a Metal3 track in the channel below
the row, and gates leave upwards to a track in the channel above; a gate on the row's supply
(the input pair's dummies) is strapped on Metal1 from its lower contact to the guard ring. A
source on the row's supply takes a Via1 where its line crosses the Metal1 rail under the row,
which runs 0.22 um below the guard rings and is bridged to them at the ends of each group. Every net on tracks in
more than one channel has one Metal4 column. The capacitor plates reach their columns on
Metal5, the bottom plate through a tab and the top plate through a TopMetal1 strap and TopVia1.
The vss rails run to a Metal1 bar on the west side and a strap under the OTA, the vdd rails to a
bar on the east side. The script refuses a routing shape that comes within 0.22 um of a shape of
another net, and a device whose drawn fingers differ from the schematic.

The wiring of the b half mirrors that of the a half. A gate takes the first free gap between
its unit's stripes counted from the west in the a half and from the east in the b half, and the
twin nets n1a and n1b, n1az and n1bz, n2a and n2b, nda and ndb, and outn and outp have columns
mirrored about the centre line.

The inputs are kept apart from every other net. In each of the two input channels (the channels
above the two rows of the input pair) inp and inn lie lowest, each with a vss shield track
above it. inp rises to the top edge of the OTA on a Metal4 column over the guard rings one unit
west of the centre line, and inn on its mirror image east of it. Each input column runs between
two vss shield columns, which stand over source stripes of the pair and join the shield tracks,
and a Metal5 vss strap across the lower input channel ties the shields to the vss bar. No other
column crosses the input channels within the length of the input tracks or enters the band of
the shields above them. The drains of the input pair have no Metal2 along their stripes and leave
from one Via1 at the lower end of each stripe, because Metal2 beside the input gates adds to the
input-to-n1 coupling.

The two halves of the inner nodes n1 (n1a, n1b) and n2 (n2a, n2b) are kept apart, because a
capacitance between the halves loads each half with twice its value for differential signals.
Wherever the tracks of n1a and n1b, or of n2a and n2b, would lie side by side in a channel, one
empty track slot is left between them. In a channel that the reset switches reach from above,
n1a and n1b take the top tracks, so that the Metal2 lines from the alternating drain and source
stripes of Mr1p and Mr1n, which run side by side, are as short as the channel allows. Mr2p stands
between the two halves of the second-stage load row, whose drains put n2a and n2b on the top
tracks of the channel below, for the same reason. The resets Mr1n, Mr1p, Mr2n and Mr2p have no
Via1 strap along their stripes, and each stripe leaves from one Via1 at its lower end, as the
drains of the input pair do. The capacitors of a column stand 1 um apart, so that Cm2a and Cm2b
still span the two channels that their taps need.

The second-stage pair M2a, M2b and the second-stage loads keep their full interleaving. The pair's
row holds under 3 fF of the n2 coupling and 0.5 fF of the n1 coupling. Most of what the load row
holds lies in the cells of the cross-coupled loads, whose gates and drains belong to opposite
halves, and in Mr2p, and that stays whatever the order of the units. Breaking the interleaving
would therefore gain little for the offset that it costs.

The table gives the coupling between the halves, and where it lies, from the extracted core
(`make extract`, then `make coupling` for n1). The split was measured by flattening the OTA in
Magic and extracting it again with one band erased at a time, a band being a row and the channel
below it (rows counted from 0 at the bottom), with the twin columns kept whole. Bands that hold
no coupling are left out, and "before" is the layout that this one replaced. Both are from before
the push-pull sinks joined the rows. With them the n1a-to-n1b total was 23.7 fF (`make extract`
and `make coupling` on commit 6010bef), and with the input pair's rows on vdd it is 23.5 fF (the
same on commit 4beaab2). The split by band was not measured again.

| Band | n1a to n1b, before | n1a to n1b, now | n2a to n2b, before | n2a to n2b, now |
|---|---|---|---|---|
| Mr1p and the bias mirrors (row 9; Mr2p stood here before) | 30.9 fF | 12.9 fF | 13.2 fF | 0 |
| Mr1n, M1la, M1lb and the M2 gates (row 4) | 12.8 fF | 6.2 fF | 1.1 fF | 0.8 fF |
| input pair (rows 6 and 7) | 8.2 fF | 4.0 fF | | |
| M2a, M2b (row 3) | 0.5 fF | 0.5 fF | 2.7 fF | 2.8 fF |
| second-stage loads, now with Mr2p (row 10) | | | 3.4 fF | 8.6 fF |
| third stage, load gates (row 11) | | | 9.3 fF | 6.0 fF |
| whole core | 52.0 fF | 23.2 fF | 26.6 fF | 15.1 fF |

The generator's own cells set the floor. A unit of Mr1p (4 fingers of 2.5 um) extracted alone
holds 1.29 fF between its drain and source stripes with the Via1 straps and 0.76 fF without
them, so the six units hold 4.6 fF, and the two units of Mr2p (6 fingers of 2 um) hold about
1.8 fF. Neither figure depends on the routing. The coupling is still above the aims of 15 fF for
n1 and 10 fF for n2. Most of what remains of n1 lies in the tracks and Metal2 lines of row 9 and
row 4, and a second empty slot between the twin tracks, tried on this layout, moved the capacitor
taps out of their channels.

A capacitor's tap runs in the channel nearest the middle of its column whose height keeps clear
of every track of the plate's net, because the tap's Via4 must not land on a Via3 of the net's
column. Both halves tap at the same heights, and no tap that runs toward the centre uses an
input channel. The top plates of Co and Cm1 are outputs (outp in the a half, outn in the b
half), and they reach a side column of their own between the capacitor column and the supply
bar, which joins the output's track in channel 0 under the OTA. The crossed Cm1 thus reaches the
far output along the bottom of the OTA, never across the input pair. Magic
writes rppd without its EXTBlock (111/0) and without pSD over the resistor, and without them the
resistor is no device. layout/extblock.py adds both to the GDS.

Cm1 and Co exceed the 30 um side of a cap_cmim unit, so each is drawn as four units. The units
come within 0.1% of the schematic's single plate.

| Capacitor | Schematic | Drawn |
|---|---|---|
| Cm1a, Cm1b | 44.7 um square, 3.004 pF | 4 units of 22.32 um square, 3.003 pF |
| Coa, Cob | 48.2 um square, 3.493 pF | 4 units of 24.07 um square, 3.492 pF |
| Cm2a, Cm2b | 25.8 um square | one unit, as in the schematic |

### Core

cells/core.sch is drawn by hand and instantiates the ota and cmfb symbols. The CMFB stands east
of the OTA, and the OTA's outputs, its rst and rst_b (the phases p1 and p1b) and its ib_cmfb
climb to the CMFB's pins on Metal4 columns in the gap between them. The OTA's replica M3ra and
M3rb drives ib_cmfb into the CMFB's sink-gate reference, so ib_cmfb is no port of the core.
Every port is labelled in the top cell.

| Port | Layer | Connects |
|---|---|---|
| vdd, vss | Metal1 | OTA vdd bar, OTA vss strap, both joined to the CMFB's rails |
| inp, inn | Metal4 | OTA inputs at its top edge, above the input pair |
| ib_ota1, ib_ota2 | Metal3 | OTA ports at its east edge |
| outp, outn | Metal3 | OTA outputs, joined to the CMFB's sense inputs |
| vcmfb | Metal3 | CMFB output (sense-capacitor node) |
| vcmfb_sink | Metal3 | OTA third-stage sink gates |
| vcm, p2, p2b | Metal3 | CMFB pins |
| p1, p1b | Metal3 | CMFB pins, and the OTA's rst and rst_b |

vcmfb and vcmfb_sink are two nets in `core`. The level above joins them, so that a loop bench
can break the common-mode loop between them.

signoff/core.toml holds the drawn core to the specification's core rows. Its gain bench
(benches/core_gain.sp) feeds ib_ota1 and ib_ota2 from bench sources in place of the bias cell, at
the current that the trimmed bias gives at the bench temperature (11.5 uA at 27 C), holds the outputs at 0.85 V and 0.35 V (and the reverse) with DC servos made of 1e12 H
inductors, puts the CMFB in its hold state, and prints gain_db at 100 Hz, the worse of the two
signs. The servo's largest error is a figure with a row of its own. The figures below are from
the extracted core, in the run of `signoff run signoff/core.toml` on commit 4beaab2.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain_db | at least 75 dB | 81.4 dB | 74.9 dB | 78.4 dB | 85.7 dB |

The gain at ss_hot falls short on the schematic as well (74.7 dB in the sample-and-hold's own gain
bench), so the shortfall is the OTA's own and not the layout's. With typical transistors at 1.08 V
and 85 C the core bench gives 75.5 dB (`signoff sim signoff/core.toml gain --corner tt --at
vdd=1.08 --at temp=85` on the same commit), against 75.4 dB on the schematic.

LVS compares the layout with the netlists in build/netlist_lvs, which `make netlist` writes
beside build/netlist with xschem's lvs_ignore variable set. xschem then leaves out every
instance that carries the attribute `lvs_ignore=open`, and every cwire wire load in a drawn
cell must carry it, because LVS refuses a wire load as an ideal element. The schematics keep
their wire loads for the schematic benches. Both the OTA's and the CMFB's wire loads carry the
attribute, and 68 devices and 15 ports match. LVS merges the four units of Cm1 and of Co and matches each to the schematic's single
plate within its 1% tolerance.

### Coupling

In a flip-around sample-and-hold a capacitance from an output to an OTA input stores charge in
sampling and returns it in hold, so 10 fF against the 1 pF sampling capacitor is a 1% gain
error, and any difference between the two halves becomes a differential error. The inputs are
routed for that reason as the OTA section describes. `signoff extract signoff/core.toml core`
writes the extracted core to build/extracted/core.spice, and `make coupling` (layout/coupling.py)
then prints the coupling between every pair of inp, inn, outp, outn, xota_n1a, xota_n1b, ib_ota1
and ib_ota2, and the largest difference between a pair and its mirror pair (inp to outn against
inn to outp, and so on). It stops with an error when the file is missing, a line can't be read
or one of the nets is absent. The routing aims at the figures below, and the extracted values are
those of this commit's layout.

| Coupling | Aim | Extracted |
|---|---|---|
| inp or inn to outp or outn | below 0.5 fF each | 0.000 fF |
| inp to inn | below 5 fF | 0.97 fF |
| inp or inn to ib_ota1 or ib_ota2 | below 1 fF each | 0.10 fF to 0.18 fF |
| inp to xota_n1a, inn to xota_n1b | below 3 fF each, within 0.5 fF of each other | 2.96 fF, 2.94 fF |
| inp to xota_n1b, inn to xota_n1a | | 0.21 fF, 0.21 fF |
| outp to xota_n1a, outn to xota_n1b | | 0.10 fF, 0.08 fF |
| outp to xota_n1b, outn to xota_n1a | | 0.07 fF, 0.10 fF |

Most of the coupling from an input to its own first-stage output lies in the generator's cells
of the input pair, between the gate fingers and the drain contacts. One unit of two fingers,
extracted alone, gives 0.26 fF, so the ten units of each side hold 2.6 fF of it. The largest
difference that `make coupling` reports is 0.33 fF, outp to ib_ota2 against outn to ib_ota2.

The sample-and-hold was simulated with the core extracted from the layout of commit 82e7b66, one
bench at one corner at a time (`signoff sim signoff/comdaf.toml settle --corner tt --samples 0`,
the same at ss_cold, and `signoff sim signoff/comdaf.toml noise --corner tt --samples 0`). The
inner-node figures come from build/extracted/core.spice after `make extract`, and the total of a
node is the sum of its extracted capacitances to every other net. The earlier layout is the one
that this one replaced. Only these benches and corners were run.

| Figure | Limit | Earlier layout | This layout |
|---|---|---|---|
| xota_n1a to xota_n1b | | 52.0 fF | 23.2 fF |
| xota_n2a to xota_n2b | | 26.6 fF | 15.1 fF |
| xota_n1a, xota_n1b total | | 166.3 fF, 169.3 fF | 123.8 fF, 120.7 fF |
| xota_n2a, xota_n2b total | | 203.2 fF, 195.0 fF | 182.6 fF, 174.1 fF |
| settle err_pct at tt | at most 0.05% | 0.039% | 0.034% |
| settle err_pct at ss_cold | at most 0.05% | 1.46% | 0.78% |
| noise in_uvrms at tt | at most 200 uV | 201.4 uV | 198.0 uV |

The settling at ss_cold still misses its limit by far.

### CMFB

The CMFB's switches stand in two rows, each NMOS under the PMOS of its transmission gate, and the
outn half is the mirror image of the outp half about the sink-gate reference. Every transistor
has the generator's guard ring as its substrate or well tie, and the rings of a half abut and are
joined by Metal1 rails. Drains and sources run on Metal2 from the NMOS to the PMOS, gates run on
Metal2 to their phase tracks, and every net is a Metal3 track. The four cap_cmim stand in one row
above, and each plate comes down to its track on Metal4, the bottom plate through a Metal5 tab and
the top plate through a TopMetal1 strap and TopVia1. The sink-gate reference is drawn at its
schematic size, w = 1.35 um and l = 1 um.

| CMFB port | Layer | Place |
|---|---|---|
| vss, vdd | Metal1 | rails along the NMOS and PMOS guard rings |
| p1, p2 | Metal3 | tracks below the NMOS row |
| p1b, p2b | Metal3 | tracks above the PMOS row |
| ib_cmfb, vcm, vcmfb | Metal3 | tracks between the rows |
| outp, outn | Metal3 | top track between the rows, one half each |

tools/kitrules.py holds a flattened GDS to LU.b and to the wide-metal spacing rules of the
SG13G2 Layout Rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), prints each violation with its place, and
exits non-zero on any violation or when the file, its top cell or its shapes are missing. It
counts a substrate tie only where it has a contact, and it measures the 20 um of LU.b as a true
distance from the tie to every part of an N+ area, where the PDK's deck passes an N+ area as soon
as part of it lies within that reach. Its spacing check also flags two wide lines side by side.
The PDK's M1.e, M3.e, M2.f and TM2.bR checks pass such a pair, because they measure from the metal
to its wide parts alone, and a wide line's own edge then hides the line beside it.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| settle | benches/settle.sp | err_pct, idd_ma, vocm_err_mv, offset_mv, memory_pct, preroll_diff_pct, preroll_cm_mv, bias_dev_pct, stage differentials, extremes of the inner nodes in hold, lowest top plate, output slopes |
| loop | benches/loop.sp | pm_deg, gm_db, ugf_mhz, cm_pm_deg (worst of three holds) and each hold's own, kick_decay_pct, op_in_mv, op_out_mv, op_vs1_mv |
| gain | benches/gain.sp | gain_db (worst sign), gain at each sign, headroom of the two tails and the third stage at each sign, swing_err_mv |
| noise | benches/noise.sp, benches/noise_post.py | in_uvrms, ota_uvrms, ktc_uvrms, beta, cp_ff, op_in_mv, op_out_mv, op_vs1_mv |
| smallsignal | benches/smallsignal.sp, benches/smallsignal_post.py | gm, output conductance and node capacitance of each stage, cm1_pf, cm2_pf, beta, each stage's drain noise and flicker corner, dc_gain_db, op_in_mv, op_out_mv, op_vs1_mv |
| tgate | benches/tgate.sp | ron_max_ohm, ron_flip_ohm, enable_err_mv, fixtures_failed |
| startup | benches/startup.sp | t_us, the worse of a supply ramp and a release from the zero-current state, release_held |
| trim | benches/trim.py | err_pct, code, untrimmed_pct, drift_pct, every code's current |
| clkbuf | benches/clkbuf.sp | delays, skews and edges of the phase buffers, their non-overlap and that of the phase sources, failed_checks (no row) |
| logic | tb/run.sh | failures, hold_err_pct, unknown_outputs |
| flow | flow/run.py | setup_slack_ns, hold_slack_ns, violations and its parts, density_markers, electrical_violations |
| model | benches/model.py, benches/model_hold.inc, model/ | agree_pct, err_pct, sfdr_db, every model parameter, swing_err_mv, tgate_fixtures_failed |

Every bench prints what it measured at every corner, however bad. Where a bench checks its own
operating point or pre-roll, the check is a figure with a row of its own in signoff/comdaf.toml,
so a failed check shows as a failed row beside the figure that it qualifies.

The phase sources of every deck are in benches/phases.inc. Each period is 100 ns and starts in
sampling, and the 50% points of the sources are 2 ns apart on both sides of the hold phase.

| Phase | High (ns) |
|---|---|
| phi1 (sampling) | 0 to 48 |
| phi1a (advanced sampling) | 0 to 47 |
| phi2 (hold) | 50 to 98 |

The settle bench runs ten periods of pre-roll and then holds of zero, zero, -FS, +FS and zero,
and reads each at 97.8 ns. The error of each full-scale hold is taken against the second zero
hold. The first zero hold is the pre-roll check, and the zero hold after +FS shows how much a
hold remembers of the one before it.

The loop and noise benches take their hold-phase operating point from a transient to the end of
a hold, with DC holders across each sampling and CMFB sense capacitor
(benches/hold_sources.inc). The loop bench composes ring, ota and cmfb itself with its loop
breaks between them, and breaks the loop after a zero, a +FS and a -FS hold. The gain bench
drives the OTA and CMFB alone, with the bias at the corner's trim code, each output loaded by the
next stage and by Cs to its top plate. Two bench-only servos through 1e12 H inductors set the
input differential and the DC level of vcmfb, so that the outputs sit at 0.6 V plus and minus
0.25 V, and the gain is read at 100 Hz, where both servos are open.

Each deck names the inner nodes and devices that it probes in one block near its top.

## Trim register

The trim register holds the 4-bit code of the bias trim and drives trim0 to trim3 of the
sample-and-hold (rtl/trim_register.sv). A test controller shifts a code in over a serial
interface, MSB first, one bit on each rising edge of clk while load is low. A rising edge with
load high then copies the shifted code to trim. Shifting never changes trim, so the bias does not
move while a code comes in. The register resets asynchronously to code 8 (4'b1000), the code of
the typical process, and its shift stage resets to code 8 as well, so a strobe with nothing shifted
keeps the default. A slow part takes 12 at 1.08 V and a fast one 4 at 1.32 V, and
spice/trim_codes.spice gives the code of each process at each supply.

| Port | Direction | Function |
|---|---|---|
| clk | input | shift clock, 10 MHz at most, driven only while a code is sent |
| rst_n | input | asynchronous reset to code 8, active low |
| sdi | input | serial code, MSB first, sampled on the rising edge of clk |
| load | input | copies the shifted code to trim on the rising edge of clk |
| trim[3:0] | output | held code, trim[0] to trim0 and so on |

To send code 12, for example, you give four clock pulses with sdi at 1, 1, 0 and 0 and load low,
then one pulse with load high.

### Benches

`make logic` compiles and runs both benches in Icarus (`iverilog -g2012`) through tb/run.sh,
which fails when a bench does not compile, stops early or prints its figure other than once.

tb/trim_register_tb.sv checks the code after reset, loads and reads back each of the 16 codes,
shifts a code without a strobe and checks that trim keeps its value, and resets the register in
the middle of a shift. It then drives the sample-and-hold model with the register's trim output at
the default code, runs ten periods of pre-roll and holds of zero, +FS and -FS (plus and minus 0.5
V differential), and reads each hold at 97.8 ns. The error of each full-scale hold, taken against
the zero hold as in the settle bench, must be within 0.05% of the 1 V full scale. The bench prints
each check as it runs, then hold_err_pct and failures, the number of checks that failed.

The bench takes the model from SH_MODEL (`make logic SH_MODEL=FILE`), and otherwise from
model/comdaf_sh.sv, the real-number model of the Model section with its default parameters.
Without that file it runs against tests/cases/comdaf_sh_standin.sv, a stand-in with the model's
ports that holds the sampled input 0.01% short at code 8 and 0.05% shorter for each step of the
code away from 8, and the logic tests use that stand-in.

tb/trim_register_reset_tb.sv holds reset from the start with sdi and load unknown, checks every
output bit for X or Z before the first clock, after the first and second clocks, and after the
release and one more clock, and prints unknown_outputs, the number of output bits that were
unknown at any of these checks.

### Flow

`make flow` runs flow/run.py, which takes the register through the stock OpenROAD flow (ORFS
under `$FLOW_HOME`, platform ihp-sg13g2) with flow/config.mk and the constraints in
flow/trim_register.sdc, in build/flow, on two threads. The constraints give a 10 MHz clock,
20 ns of the period to the controller on each input and to the load on each output, and a 5%
derate, early and late, on cells and nets. The flow repairs timing at both of its corners
(CORNERS = slow fast), with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty.
The die is 100 um a side with a 65 um core, because the platform's power grid did not fit in a
45 um core.

After the flow's `finish` target, flow/run.py fills the die outside the core (below) and checks the
filled GDS with the flow's `drc` target, which runs the platform's KLayout deck (sg13g2_minimal),
and then with the kit's own deck (run_drc.py under `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc`,
every table on one thread). The kit's deck also checks the fill shapes' own rules (width and spacing
of Activ, GatPoly and metal fill), which the platform's deck leaves out. flow/slack.tcl then times
the routed design again in a fresh OpenROAD session, with the committed constraints, the extracted
parasitics and propagated clocks at each corner, and runs check_setup and check_antennas. The
script fails when check_setup finds an untimed path. violations is the sum of the detailed router's
remaining violations, the antenna violations, every marker of the platform's deck and every marker
of the kit's deck. The flow's `make lvs` fails as installed, so LVS of the block is not run.

#### Fill

Both decks check the density of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2 over the
whole die, for example 35% to 60% for each of Metal1 to Metal5. The flow's metal fill (USE_FILL in
flow/config.mk) fills the core only. The 17.5 um margin around the core, which holds the platform's
power ring, makes up 58% of the die and stays empty, and Activ and GatPoly are not filled at all. The
flow's fill alone therefore met only the two TopMetal rules and left 13 density markers.

flow/run.py fills the margin with the kit's KLayout filler (scripts/filler.py and the
sg13g2_filler_ActGatP and sg13g2_filler_Metal macros under
`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech`). The filler fills only inside an EdgeSeal ring, so
the script draws a ring around the die for the run and blocks the core with NoMetFiller and the
Activ and GatPoly nofill layers. The core keeps the flow's fill and the wiring that was timed. After
the run the script removes these markers, checks that the filled GDS differs from the flow's only by
new shapes on the filler datatype (22), and writes it over the flow's 6_final.gds. `make drc` would
merge the GDS again from the DEF, so the script runs it with `-o` on the filled GDS and fails if the
GDS changed.

The metal macro takes the space between its fill squares from a dialog, and its batch default
(1.5 um on Metal1 and Metal2, 2 um above) left Metal2 to Metal5 at 26% to 30% in a trial run on
this die. The script therefore runs a copy of the kit's macros from build/flow/fill with a space
of 0.6 um on every metal, and fails when the copy does not set it for exactly Metal1 to Metal5. TopMetal already meets its rule
with the flow's fill and is not filled again.

| Layer | Deck's range | Flow's fill | With the kit's fill |
|---|---|---|---|
| Activ | 35% to 55% | 16.24% | 39.48% |
| GatPoly | at least 15% | 13.70% | 27.77% |
| Metal1 | 35% to 60% | 19.37% | 44.80% |
| Metal2 | 35% to 60% | 10.97% | 39.38% |
| Metal3 | 35% to 60% | 13.82% | 42.07% |
| Metal4 | 35% to 60% | 15.86% | 44.82% |
| Metal5 | 35% to 60% | 17.92% | 46.32% |
| TopMetal1 | 25% to 70% | 31.41% | 31.41% |
| TopMetal2 | 25% to 70% | 32.35% | 32.35% |

Each density is the drawn and filler area of the layer, less its slits, over the die, as the deck
takes it. flow/run.py prints the right-hand column. The middle column was measured with the same
function (densities in comdaf/flow.py) on the flow's own GDS, 6_1_merged.gds, of the same run. The
800 um windows of the deck's coverage rules are larger than the die and are clipped to it, so those
rules read the same densities against wider ranges.

The slack figures come from the extraction of the routed wires, which leaves out the floating fill
of both steps. The kit's fill lies outside the core, beside the power ring, the power stubs of the
cell rows and the pin wires only. The worst hold path (shift[2] to shift[3] at the fast corner) runs
inside the core, and capacitance beside a data pin's wire delays that pin's signal, which costs
setup slack and adds hold slack.

### Results

The logic figures were measured by `signoff sim signoff/comdaf.toml logic`, first with the
stand-in, which held 0.005%, and again with the model. The flow's figures were measured with the
kit's fill by `python3 flow/run.py` and again by `signoff sim signoff/comdaf.toml flow`, and both
runs gave the same figures.

| Figure | Limit | Measured |
|---|---|---|
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| hold_err_pct (model) | at most 0.05% | 0.0248% |
| setup_slack_ns, worst of slow and fast | at least 0 | 78.23 ns (slow) |
| hold_slack_ns, worst of slow and fast | at least 0 | 0.132 ns (fast) |
| violations (router, antenna, platform deck, its density rules, kit's deck) | 0 | 0 (0, 0, 0, 0, 0) |
| density_markers | | 0 |
| kit_deck_markers | | 0 |
| electrical_violations (slew, capacitance, fanout) | | 0 |

Synthesis gives 19 cells and 577 um2, eight of them flip-flops. The two runs took 117 s and 121 s
of wall time on two threads, about 42 s of it in the kit's deck. The logic benches take under a
second.

tests/faults/logic.patch makes the register shift its serial input in at the LSB end, so a code
sent MSB first lands bit-reversed. The bench then fails 14 checks, the read-back of every code
whose bits do not read the same both ways and both checks around the shift without a strobe.
`signoff run signoff/comdaf.toml --only faults` found this fault caught by the logic_bench row.

## Model

model/comdaf_sh.sv is a real-number SystemVerilog model of the sample-and-hold for Icarus
(`iverilog -g2012`). It stands in for the transistors where a record is too long for ngspice,
such as the spectrum, and the trim register's testbench instantiates it. Every figure that it
gives is a model figure, and its parameters come from block benches of the OTA at the corner.

| Port | Direction | Meaning |
|---|---|---|
| phi1 | input logic | sampling phase, high from 0 to 48 ns of each 100 ns period |
| phi2 | input logic | hold phase, high from 50 to 98 ns |
| vinp, vinn | input real | inputs in volts, about 0.6 V |
| trim | input logic [3:0] | bias trim code |
| voutp, voutn | output real | outputs in volts, about the output common mode |

In sampling the differential bottom-plate voltage follows the input through the switch with the
time constant ron_ohm times cs_f, and the outputs are shorted. The falling edge of phi1 freezes
it and adds a kT/C draw. In hold the differential output starts from zero and settles as a
second-order system whose natural frequency and damping are those of a two-pole loop that
crosses unity at ugf_hz with pm_deg of margin. Its rate is held to the slew rate. It settles
towards the sampled value times T/(1 + T), where the loop gain T is loop_gain / (1 + gain_drop
v^2) at the output swing v, less a slow component of the loop that starts at the share
tail_small or tail_full of the step (by the size of the step) and decays with tail_ns. Each hold
adds an OTA noise draw. The draws come from `$dist_normal` with the parameter seed, and the
parameter noise scales both. It is 0 by default, as the transistors make no noise in a transient,
and a run that wants the noise sets it to 1. The outputs stand at vocm plus and minus half the
differential output. The trim code sets the bias current from the trim bench's table (i_code0_ua
to i_code15_ua, from the trim bench at tt), and the slew rate and the loop's bandwidth scale with
its ratio to the current at trim_nominal.

The slow component is a part of the loop that a two-pole loop does not show. In the OTA's own
step response its share of a 0.1 V step starts at 0.85% and decays with 19 ns, so that 0.07%
of the step is still missing at the end of the hold. A full-scale step starts with only 0.29% of
its size in it. Both shares are parameters, and the model interpolates between them by the size
of the step.

### Model bench

The model bench (`python3 benches/model.py`, `make model`) runs at tt, since the specification's
rows for the model name only the typical corner and signoff runs a bench at the corners of its
rows alone. It simulates the OTA, CMFB and bias from their schematics in the hold fixture
benches/model_hold.inc, which holds them in their hold state with the flip gates, Cs, the open
top-plate switches and the next-stage loads, and with the gain bench's DC servo. A slip in
cells/ota.sch thus moves the model. Beside these it runs the settle sequence of benches/settle.sp
on the whole sample-and-hold with the extracted core, then runs the model on the same input steps
and on a long sine, and prints every parameter with the figures. At most two simulations run at
a time. It stops with an error when a simulator is missing, a simulation fails or a figure can't
be read.

| Parameter | Source | tt |
|---|---|---|
| cs_f | noise deck, capacitance of Cs | 1.000 pF |
| ron_ohm | benches/tgate.sp, ron_max_ohm of the input gate | 476 Ohm |
| ugf_hz, pm_deg | loop gain at zero swing from a voltage and a current injection where the sampled charge stands | 53.9 MHz, 72.0 deg |
| loop_gain | the same loop gain at 1 kHz | 73.75 dB |
| gain_drop | servoed operating points at 0.1 V to 0.5 V of differential output, both signs, fitted to an open-loop gain of A0 / (1 + gain_drop v^2) | 0.147 per V^2 (A0 81.6 dB, 81.3 dB at 0.5 V) |
| slew_v_per_us | 0.5 V step of the hold loop, 20% to 80% | 44.1 V/us, differential |
| tail_ns, tail_small, tail_full | 0.1 V and 0.5 V steps of the hold loop: the decay from 60 ns to 80 ns after the small step, and each step's distance from its final value at 47.8 ns | 19.3 ns, 0.850%, 0.288% |
| ktc_uv, ota_uv | noise deck, `.noise` at unity gain and 2kT(Cs+Cp)/Cs^2 as the noise bench computes them | 105.7 uV, 158.3 uV (total 190.3 uV) |
| vocm | settle sequence, output common mode at the end of the zero-input hold | 0.5996 V |
| trim_nominal | spice/trim_codes.spice | 8 |

The bench's own checks have rows of their own: swing_err_mv, the largest distance of the servoed
output from its target in the gain sweep (at most 1 mV), and tgate_fixtures_failed, the
transmission-gate fixtures that failed (none).

agree_pct compares the error of the +FS and -FS holds of the settle sequence, each taken against
the zero-input hold as benches/settle.sp takes it, between the noiseless model and the
transistors, and prints the larger difference as a share of the 1 V full scale. err_pct is the
model's own worse error. sfdr_db comes from 1024 holds of a full-scale sine at bin 511 of 1024
(4.990 MHz at 10 MS/s), with both noise draws, through NumPy's FFT: the signal bin over the
largest other bin.

| Figure | Limit | tt |
|---|---|---|
| agree_pct | at most 0.02% | 0.0140% |
| err_pct (model) | | 0.0248% (+FS -0.0248%, -FS +0.0248%) |
| settle sequence on transistors, extracted core | | +FS -0.0387%, -FS +0.0302% |
| sfdr_db (model, stretch) | at least 66 dB | 88.5 dB |

The figures come from `signoff sim signoff/comdaf.toml model --corner tt --samples 0` on commit
8e1b540, before the core's layout was reworked. In the clean-clone CI run on commit dad2694, with
the reworked core, agree_pct is 0.0092%. The bench gave the same figures in two runs on 8e1b540 and took 2 minutes 22 s and 2 minutes 42 s (2 minutes 51 s and
3 minutes 15 s of CPU time). Most of the difference between model and transistors lies between
the schematic OTA that the model is taken from and the extracted core of the settle sequence. The
OTA alone, in its hold loop, ends a full-scale hold 0.0232% short, and the settle sequence with
the schematic core ended 0.0257% off (Results).

The planted fault tests/faults/model.patch enters both Cm1 at twice their capacitance in
cells/ota.sch, while the drawn core keeps them. On a patched copy of commit 4086be2 the model
bench gave a unity-gain frequency of 28.4 MHz, a slew rate of 20.9 V/us, a model error of 0.62%
and agree_pct = 0.589%, so the model_agreement row fails (`[[fault]]` in signoff/comdaf.toml).
The sfdr row fell to 37.7 dB there as well.
