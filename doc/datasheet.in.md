# Comdaf sample-and-hold datasheet

Comdaf is a fully differential flip-around sample-and-hold for the front end of a 10-bit
pipelined ADC on IHP SG13G2 at 1.2 V. It samples a 1 V peak-to-peak differential input onto two
1 pF cap_cmim with bottom-plate sampling, and in hold flips the same capacitors around a
three-stage OTA with damping-factor-control frequency compensation (DFCFC), so that the held
output equals the sampled input with no capacitor-ratio error. A switched-capacitor CMFB holds the
output common mode at 0.6 V, and a constant-gm bias with a 4-bit rppd trim feeds the OTA. It is
designed to settle to 0.05% of full scale within one hold phase at 10 MS/s.

This file is written by `make datasheet` (tools/datasheet.py from doc/datasheet.in.md). Edit the
template, not this file.

## Pins

| Pin | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vinp, vinn | input | 0.6 V common mode, 0.35 V to 0.85 V each (1 V peak-to-peak differential) |
| voutp, voutn | output | 0.6 V common mode, each loaded by 1 pF |
| vcm | input | 0.6 V signal and output common mode |
| vcm_top | input | 0.3 V top-plate common mode |
| phi1, phi1a, phi2 | input | sampling, advanced sampling and hold phases, CMOS levels |
| trim0 to trim3 | input | static bias trim code, 8 by default |
| itest | output | test-mirror copy of the bias core current (5 uA at code 8 and tt), into a pin held at 0.6 V |

## Modes

| Phase | Time in each 100 ns period | What happens |
|---|---|---|
| phi1, sampling | 0 to 48 ns | the inputs track onto the bottom plates, the top plates sit at vcm_top, the OTA's outputs and inner nodes are reset, the CMFB refreshes |
| phi1a, advanced sampling | falls 1 ns before phi1 | opens the top-plate switches first, so the sampled charge does not depend on the signal |
| phi2, hold | 50 ns to 98 ns | each bottom plate connects to the output of its own polarity, and the output settles to the sampled input |

The phases need 2 ns of non-overlap on both sides of the hold phase. Read the output at the end
of hold (97.8 ns of each period in the benches). With slow transistors at 1.08 V and -40 C the
output still rings at the end of a full-scale hold: it is within 0.05% at 97.8 ns and over the
last 1 ns, but up to about 0.12% off within the last 5 ns. Do not shorten the hold phase below
48 ns or read the output early at low temperature.

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 1.08 V to 1.32 V |
| temperature | -40 C to 85 C |
| sample rate | 10 MS/s |
| load | 1 pF on each output |
| signal and phase sources | 50 Ohm and 100 Ohm series resistance, 200 ps edges |

Set the trim code once at 27 C, at the supply at which the part will run, with the trim procedure
(`make trim`), which reads itest at every code and picks one. A code picked at another supply can
leave the bias more than 5% from nominal: a slow part at 1.08 V with the code picked at 1.2 V (11)
gives 6.2% less than nominal, and a fast part at 1.32 V with its 1.2 V code (5) 5.7% more (the
trim bench's sweeps of `make trimcodes`). The benches use code 8 at the typical process (1.2 V),
12 at slow (1.08 V) and 4 at fast (1.32 V), and spice/trim_codes.spice gives the code of each
process at 1.08 V, 1.2 V and 1.32 V.

## Figures

Every row of the specification, with its limit and the least, typical and greatest figure over
the four corners (tt; ss at 1.08 V and 85 C; ss at 1.08 V and -40 C; ff at 1.32 V and -40 C) and
the mismatch samples where the row has them. The schematic column is from
{schematic_run}. The extracted column, in which the core (OTA and CMFB) is simulated from its
extracted layout inside the otherwise schematic sample-and-hold, is from {extracted_run}. Noise is
an estimate from `.noise` in the frozen hold configuration plus the sampled kT/C, because ngspice
has no periodic noise analysis. Rows whose benches simulate only leaves (the DC gain, the
switches, the bias and trim, the loads) run on the same schematics in both columns and give the
same figures. A row marked open is not met, and its reason gives the best figure; the status is
the extracted column's.

{table}

## Curves

The plots are made by `make datasheet` from runs of the benches on the extracted core, and name
their corner.

![Settling at tt and ss_cold](datasheet_settle.png)

The settle bench holds -FS, +FS and zero in its last three periods. The lower panel shows the
differential output minus the sampled input. At ss_cold the output still rings after the
full-scale slew, and the end of the hold falls where the ring is within the limit.

![Loop gain and phase at tt](datasheet_loop.png)

![Noise at tt](datasheet_noise.png)

The black curve is the whole differential output noise from `.noise` with the extracted core. The
coloured curves are each stage's share from the DFCFC noise transfer functions (comdaf/noise.py,
`make noise`) with the schematic OTA's small-signal parameters. The bars split the integrated
output noise of the noise bench by block; with the core extracted its stages can't be told apart
by name.

![Trim currents by code](datasheet_trim.png)

The trim bench sweeps every code at 27 C, so ss_hot and ss_cold, which share the slow process and
1.08 V, give the same curve. The dashed line is the 5 uA nominal.

![Core layout](core_layout.png)

The core layout is drawn by layout/core.tcl and rendered by `make picture`.
