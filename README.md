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
                   phi2 TG (3 in parallel)    inp ──► │     │ ◄── vcmfb ◄── SC CMFB ◄── vcm (0.6 V)
  vinn, its Cs, inp and voutn mirror this side.
  bias (constant-gm, trim0..3, itest) ──► ib_ota1, ib_ota2, ib_cmfb
  phi1, phi1a, phi2 ──► clkbuf ──► true and complement of every phase
```

This is a first cut on transistors. It does its job at the typical corner and is not yet closed
at every corner or drawn. What is still open is listed in signoff/pending, which CI prints.

## Results

Every figure below is from the schematic (xschem leaves netlisted with estimated wire loads),
simulated with ngspice 45 by `signoff run signoff/comdaf.toml` on the commit that carries this
table. None is from an extracted layout, because the core is not drawn yet. The noise is an estimate from `.noise` in the frozen hold configuration plus the sampled
kT/C, since ngspice has no periodic noise analysis.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| settling error, full-scale step, end of hold | at most 0.05% | 0.0033% | no figure at ss_cold; 0.0055% at ss_hot | met at tt, open at ss_cold |
| settling error with mismatch, 10 samples at tt | at most 0.05% | | 0.229% | open, 2 of 10 samples miss |
| loop phase margin in hold | at least 50 deg | 63.0 deg | 55.0 deg at ss_cold | met |
| common-mode loop phase margin | at least 45 deg | 96.8 deg | 82.0 deg at ss_cold | met |
| OTA DC gain at 0.25 V swing | at least 75 dB | 79.1 dB | 72.4 dB at ss_hot, no figure at ss_cold | open |
| input-referred noise (kT/C 98.4 uV, OTA 162.2 uV) | at most 200 uV | 189.7 uV | (tt only) | met |
| supply current | at most 1.6 mA (stretch 1.2 mA) | 0.975 mA | (tt only) | met |
| output common mode error | at most 30 mV | 0.3 mV | 7.1 mV at ss_hot, no figure at ss_cold | open |
| transmission-gate resistance | at most 5 kOhm | 476 Ohm | 1319 Ohm at ss_cold | met |
| bias start-up time | at most 10 us | 1.16 us | 1.51 us at ss_cold | met |
| bias current after trim | within 5% | -0.03% (code 8) | +1.70% at ff_cold (code 4) | met |
| bias current at code 8 (printed) | | -0.03% | +21.6% at ff_cold | |
| bias drift, -40 C to 85 C (printed) | | 47.9% | 49.6% at ss | |
| bias in the corner benches against its value at temperature (own row) | within 10% | -0.03% | +2.46% at ff_cold | met |
| model agreement, SFDR, logic, flow | | | | not built yet |

One settle run at tt (fifteen periods of the whole sample-and-hold) takes 25 s of CPU time on
this machine, and one loop run, the longest bench, about 65 s.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` | models, xschem symbols |
| xschem | netlists the leaf schematics |
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off: it runs the benches at every corner and holds each figure to the specification's limits |
| Python 3 with pytest | the trim and noise code and their tests |
| xvfb-run (Debian's xvfb) | lets xschem render the OTA schematic without a display |

Only a run of `signoff run signoff/comdaf.toml` that ends with SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Use

On a fresh clone, with the tools above installed:

    make sim CORNER=tt      # the settle bench: the whole sample-and-hold at one corner
    make test               # pytest, then signoff run signoff/comdaf.toml

`CORNER` takes a corner name (tt, ss_hot, ss_cold, ff_cold) or a process (ss runs both slow
corners, ff runs ff_cold).

| Target | What it does |
|---|---|
| `make netlist` | netlists every leaf schematic into build/netlist |
| `make schematic-png` | renders cells/ota.sch to doc/ota_schematic.png |
| `make sim CORNER=tt` | settle bench at a corner |
| `make corners` | every transistor bench at the four corners |
| `make mismatch` | settle bench at tt with the ten mismatch samples |
| `make trim CORNER=ss` | trim bench at a corner |
| `make trimcodes` | reruns the trim bench at tt, ss_hot and ff_cold and rewrites spice/trim_codes.spice |
| `make test` | every test and the whole sign-off |
| `make noise`, `make layout extract postsim`, `make model datasheet` | not built yet: each stops with an error |

## Design

| Cell | Source | Contents |
|---|---|---|
| ota | cells/ota.sch | PMOS pair with tail-surplus common-mode sensors, source-coupled NMOS second stage with diode and cross-coupled PMOS loads, PMOS class-A third stage with NMOS sinks on vcmfb, DFC block, crossed 3 pF Cm1 with 470 Ohm nulling resistors, 1 pF Cm2, 3.5 pF output capacitors, sampling-phase reset gates |
| cmfb | cells/cmfb.sch | 200 fF sense and 150 fF refresh capacitors, their gates, the sink-gate reference |
| bias | cells/bias.sch | constant-gm core (K = 4) with start-up, 4-bit rppd trim, test mirror, cascoded current outputs |
| tgate, topswitch | cells/tgate.sch, cells/topswitch.sch | CMOS transmission gate, NMOS top-plate switch |
| sampcaps | cells/sampcaps.sch | the two 1 pF cap_cmim |
| clkbuf | cells/clkbuf.sch | inverter chains for true and complement of each phase |
| ring | spice/ring.spice | clock buffers, bias, input and flip gates, top-plate switches, sampling capacitors, output reset (hand-written) |
| sh | spice/sh.spice | the top level, ring with ota and cmfb (hand-written) |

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
trim bench picks at 27 C for each process, and every corner bench uses the code of its corner's
process, selected by the corner's skew (-1 slow, 0 typical, 1 fast) whatever the supply.
tools/trimcodes.py writes the table, and the trim bench fails when the table is stale.

The second stage is source-coupled, so the crossed Cm1, which is positive feedback for common-mode
signals, has almost no loop gain around stages 2 and 3 with vcmfb held. The first-stage outputs
get their common mode from two sensors that take the surplus of the tail current, and the
second-stage outputs from their diode and cross-coupled loads, which add no differential load.

doc/design_review.rst holds the findings of the plan's review and the test that covers each one.
doc/failures.md keeps each design failure met so far, with its cause and fix.

## Benches

| Bench | Deck | Figures |
|---|---|---|
| settle | benches/settle.sp | err_pct, idd_ma, vocm_err_mv, offset_mv, memory_pct, preroll_diff_pct, preroll_cm_mv, bias_dev_pct, stage differentials, extremes of the inner nodes in hold, lowest top plate, output slopes |
| loop | benches/loop.sp | pm_deg, gm_db, ugf_mhz, cm_pm_deg (worst of three holds) and each hold's own, kick_decay_pct, op_in_mv, op_out_mv, op_tail_pct |
| gain | benches/gain.sp | gain_db (worst sign), gain at each sign, headroom of the two tails and the third stage at each sign, swing_err_mv |
| noise | benches/noise.sp, benches/noise_post.py | in_uvrms, ota_uvrms, ktc_uvrms, beta, cp_ff, op_in_mv, op_out_mv, op_tail_pct |
| tgate | benches/tgate.sp | ron_max_ohm, ron_flip_ohm, enable_err_mv, fixtures_failed |
| startup | benches/startup.sp | t_us, the worse of a supply ramp and a release from the zero-current state, release_held |
| trim | benches/trim.py | err_pct, code, untrimmed_pct, drift_pct, every code's current |
| clkbuf | benches/clkbuf.sp | delays, skews and edges of the phase buffers, their non-overlap and that of the phase sources, failed_checks (no row) |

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
