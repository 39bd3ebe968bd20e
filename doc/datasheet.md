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
`signoff run signoff/comdaf.toml -D core_layout= -D core_schematic=build/netlist/core.spice --only spec` on commit 4beaab2. The extracted column, in which the core (OTA and CMFB) is simulated from its
extracted layout inside the otherwise schematic sample-and-hold, is from `signoff run signoff/comdaf.toml` on commit 4beaab2. Noise is
an estimate from `.noise` in the frozen hold configuration plus the sampled kT/C, because ngspice
has no periodic noise analysis. Rows whose benches simulate only leaves (the DC gain, the
switches, the bias and trim, the loads) run on the same schematics in both columns and give the
same figures. A row marked open is not met, and its reason gives the best figure; the status is
the extracted column's.

| Row | Limit | Unit | Schematic min / typ / max | Extracted min / typ / max | Status |
|---|---|---|---|---|---|
| settling error at end of hold, full-scale step at 10 MS/s, typical corner | at most 0.05 | % | 0.01856 / 0.01856 / 0.01856 | 0.02263 / 0.02263 / 0.02263 | met |
| settling error against the ideal unity-gain value at end of hold, full-scale step at 10 MS/s, extracted core, every corner | at most 0.05 | % | 0.01166 / 0.01856 / 0.03341 | 0.01679 / 0.02263 / 0.03218 | met |
| settling error at end of hold with mismatch, ten fixed-seed samples | at most 0.05 | % | 0.01757 /  / 0.02274 | 0.01869 /  / 0.02567 | met |
| loop phase margin in the hold-phase feedback, extracted core, every corner | at least 50 | deg | 66.77 / 69.05 / 70.39 | 60.69 / 63.47 / 65.09 | met |
| OTA DC open-loop gain at 0.25 V single-ended output swing about 0.6 V, schematic, every corner | at least 75 | dB | 74.71 / 81.55 / 85.87 | 74.71 / 81.55 / 85.87 | open: 74.7 dB at ss_hot against 75 dB, where the third-stage PMOS of the high output keeps 61 mV of Vds above Vdsat and the sink of the low output 30 mV; 81.6 dB at tt, 78.9 dB at ss_cold, 85.9 dB at ff_cold; 71.2 dB at ss_hot with the input pair's body on vs1, 73.3 dB before the OTA's reference currents rose from 10 uA to 11.5 uA for the slew in the cold; recorded attempts in doc/failures.md (wider sinks, wider PMOS on the second-stage outputs, 0.3 um PMOS there, second-stage cross-coupled loads at 1.02 to 1.08 of their diodes, a lower first-stage tail) cost settling, noise or gain margin |
| input-referred noise, kT/C plus OTA noise estimated from .noise, typical | at most 200 | uV | 189.5 / 189.5 / 189.5 | 199.4 / 199.4 / 199.4 | met |
| supply current, typical | at most 1.6 | mA | 1.16 / 1.16 / 1.16 | 1.163 / 1.163 / 1.163 | met |
| supply current, typical, stretch goal | at most 1.2 | mA | 1.16 / 1.16 / 1.16 | 1.163 / 1.163 / 1.163 | stretch, gates nothing |
| output common mode at end of hold, distance from 0.6 V, every corner | at most 30 | mV | 2.64 / 2.64 / 11.04 | 4.46 / 4.46 / 11.35 | met |
| common-mode loop phase margin in hold, every corner | at least 45 | deg | 100.2 / 103.5 / 105.3 | 100.9 / 104.4 / 106.1 | met |
| transmission-gate on-resistance, worst over the 0.35 V to 0.85 V input range, every corner | at most 5000 | Ohm | 274.7 / 476.1 / 1319 | 274.7 / 476.1 / 1319 | met |
| bias start-up, worse of a supply ramp and a release from the zero-current state: time to half the nominal bias current, every corner | at most 10 | us | 0.8953 / 0.9656 / 1.277 | 0.8953 / 0.9656 / 1.277 | met |
| bias current after trim, schematic, 27 C, every process and supply corner | at least -5, at most 5 | % | -0.465 /  / 1.713 | -0.465 /  / 1.713 | met |
| bias current at the default code, distance from nominal, 27 C (printed) | printed | % | -18.28 /  / 21.61 | -18.28 /  / 21.61 | stretch, gates nothing |
| bias current drift over -40 C to 85 C at the trimmed code (printed) | printed | % | 46.69 / 47.9 / 49.57 | 46.69 / 47.9 / 49.57 | stretch, gates nothing |
| end-of-hold settling error, model against transistors, share of full scale | at most 0.02 | % | 0.000559 / 0.000559 / 0.000559 | 0.00463 / 0.00463 / 0.00463 | met |
| SFDR at 10 MS/s near Nyquist, model | at least 66 | dB | 88.75 / 88.75 / 88.75 | 88.75 / 88.75 / 88.75 | stretch, gates nothing |
| self-checking bench of the logic around the model, failed checks | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | 78.23 / 78.23 / 78.23 | 78.23 / 78.23 / 78.23 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | 0.1324 / 0.1324 / 0.1324 | 0.1324 / 0.1324 / 0.1324 | met |
| routing and DRC violations after the stock flow | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| bias current in the settle bench against its expected value at the bench temperature, trim code picked at 27 C | at least -10, at most 10 | % | -1.436 / -0.02044 / 2.47 | -1.436 / -0.02044 / 2.47 | met |
| largest settling error over the last 1 ns of the +FS and -FS holds, share of full scale | at most 0.05 | % | 0.01231 / 0.01961 / 0.03633 | 0.01827 / 0.02266 / 0.03865 | met |
| change of the differential output between two zero-input holds in a row, share of full scale | at most 0.005 | % | 1.05e-07 / 1.23e-07 / 3.62e-07 | 4.2e-06 / 4.55e-06 / 6.83e-06 | met |
| change of the output common mode between the same two zero-input holds | at most 1 | mV | 0.3921 / 0.4058 / 0.7127 | 0.4618 / 0.4769 / 0.8211 | met |
| a zero-input hold right after a +FS hold against the earlier zero-input hold, share of full scale | at most 0.005 | % | 6e-08 / 4.91e-07 / 0.00155 | 8.53e-07 / 5.65e-06 / 0.001326 | met |
| largest move of an OTA input from the transient's end of hold to the held operating point | at most 1 | mV | 0.5057 / 0.7175 / 1.462 | 0.4699 / 0.7479 / 1.473 | open: 1.47 mV at ss_cold and 1.01 mV at ss_hot against 1 mV: after a full-scale hold the output common mode is still moving at the end of the hold, so the DC-held operating point moves the inputs by that much; 0.75 mV at tt, 0.47 mV at ff_cold; 3.06 mV at ss_cold with the 10 uA OTA references, 8.91 mV before the push-pull sinks |
| largest move of an output or vcmfb from the transient's end of hold to the held operating point | at most 5 | mV | 0.5038 / 0.7155 / 1.459 | 0.468 / 0.7449 / 1.463 | met |
| largest move of the first-stage tail's common-source node from the transient's end of hold to the held operating point, which with the inputs within 1 mV keeps the tail current within about 4% | at most 1 | mV | 0.5657 / 0.6943 / 1.243 | 0.4847 / 0.7108 / 1.325 | open: 1.33 mV at ss_cold against 1 mV (0.89 mV at ss_hot), from the same output common mode still moving at the end of the full-scale hold (comdaf:spec:loop_op_inputs); 1.49 mV at ss_cold with the input pair's body on vs1, 2.83 mV with the 10 uA OTA references, 4.94 mV before the push-pull sinks |
| common-mode kick with vcmfb held, what is left of it in the last 200 ns of a 600 ns run plus the unkicked run's own drift, share of its peak, worst of the three holds | at most 50 | % | 0.1313 / 0.265 / 0.5962 | 0.1677 / 0.3222 / 0.6767 | met |
| largest move of an OTA input from the transient's end of hold to the held operating point | at most 1 | mV | 0.006484 / 0.006484 / 0.006484 | 0.01309 / 0.01309 / 0.01309 | met |
| largest move of an output or vcmfb from the transient's end of hold to the held operating point | at most 5 | mV | 0.006736 / 0.006736 / 0.006736 | 0.0126 / 0.0126 / 0.0126 | met |
| move of the first-stage tail's common-source node from the transient's end of hold to the held operating point | at most 1 | mV | 0.009997 / 0.009997 / 0.009997 | 0.02013 / 0.02013 / 0.02013 | met |
| largest move of an OTA input from the transient's end of hold to the held operating point | at most 1 | mV | 0.006292 / 0.006292 / 0.006292 | 0.006292 / 0.006292 / 0.006292 | met |
| largest move of an output or vcmfb from the transient's end of hold to the held operating point | at most 5 | mV | 0.006544 / 0.006544 / 0.006544 | 0.006544 / 0.006544 / 0.006544 | met |
| move of the first-stage tail's common-source node from the transient's end of hold to the held operating point | at most 1 | mV | 0.009806 / 0.009806 / 0.009806 | 0.009806 / 0.009806 / 0.009806 | met |
| largest distance of an output from vcm plus or minus 0.25 V at the gain bench's operating point, worst of the two signs | at most 1 | mV | 0.000734 / 0.000759 / 0.006322 | 0.000734 / 0.000759 / 0.006322 | met |
| largest distance of a gate enable from its rail at the fixtures | at most 1 | mV | 4.91e-05 / 0.00046 / 0.002441 | 4.91e-05 / 0.00046 / 0.002441 | met |
| fixtures whose reading is off its level, unsettled or not linear in the test current, of 22 | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| 1 where the core gates and the test current are at the zero-current state at t = 0, else 0 | at least 1 |  | 1 / 1 / 1 | 1 / 1 / 1 | met |
| Vds minus Vdsat of the first-stage tail Mt1 at +FS in the gain bench | at least 0 | mV | 76.74 / 238.3 / 404 | 76.74 / 238.3 / 404 | met |
| Vds minus Vdsat of the second-stage tail Mt2 at +FS in the gain bench | at least 0 | mV | 74.96 / 93.61 / 164.1 | 74.96 / 93.61 / 164.1 | met |
| Vds minus Vdsat of the third-stage PMOS of the high output at +FS in the gain bench | at least 0 | mV | 60.69 / 204 / 349.9 | 60.69 / 204 / 349.9 | met |
| Vds minus Vdsat of the third-stage PMOS of the low output at +FS in the gain bench | at least 0 | mV | 567.4 / 709.2 / 854.3 | 567.4 / 709.2 / 854.3 | met |
| Vds minus Vdsat of the third-stage sink of the high output at +FS in the gain bench | at least 0 | mV | 530 / 593.9 / 667.5 | 530 / 593.9 / 667.5 | met |
| Vds minus Vdsat of the third-stage sink of the low output at +FS in the gain bench | at least 0 | mV | 30.04 / 93.91 / 167.5 | 30.04 / 93.91 / 167.5 | met |
| Vds minus Vdsat of the first-stage tail Mt1 at -FS in the gain bench | at least 0 | mV | 76.74 / 238.3 / 404 | 76.74 / 238.3 / 404 | met |
| Vds minus Vdsat of the second-stage tail Mt2 at -FS in the gain bench | at least 0 | mV | 74.96 / 93.61 / 164.1 | 74.96 / 93.61 / 164.1 | met |
| Vds minus Vdsat of the third-stage PMOS of the high output at -FS in the gain bench | at least 0 | mV | 60.69 / 204 / 349.9 | 60.69 / 204 / 349.9 | met |
| Vds minus Vdsat of the third-stage PMOS of the low output at -FS in the gain bench | at least 0 | mV | 567.4 / 709.2 / 854.3 | 567.4 / 709.2 / 854.3 | met |
| Vds minus Vdsat of the third-stage sink of the high output at -FS in the gain bench | at least 0 | mV | 530 / 593.9 / 667.5 | 530 / 593.9 / 667.5 | met |
| Vds minus Vdsat of the third-stage sink of the low output at -FS in the gain bench | at least 0 | mV | 30.04 / 93.91 / 167.5 | 30.04 / 93.91 / 167.5 | met |
| smallest differential resistance of the second-stage outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 7.422 / 9.444 / 9.444 | 7.422 / 9.444 / 9.444 | met |
| largest gap between the up and down sweeps of the second-stage outputs, no hysteresis | at most 1 | mV | 0.02203 / 0.03105 / 0.03475 | 0.02203 / 0.03105 / 0.03475 | met |
| smallest differential resistance of the DFC outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 21.63 / 21.63 / 27.08 | 21.63 / 21.63 / 27.08 | met |
| largest gap between the up and down sweeps of the DFC outputs, no hysteresis | at most 1 | mV | 0.000158 / 0.01132 / 0.01181 | 0.000158 / 0.01132 / 0.01181 | met |
| smallest differential resistance of the second-stage outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 0.9048 /  / 10.3 | 0.9048 /  / 10.3 | met |
| largest gap between the up and down sweeps of the second-stage outputs, no hysteresis | at most 1 | mV | 0.000924 /  / 0.05154 | 0.000924 /  / 0.05154 | met |
| smallest differential resistance of the DFC outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 1.563 /  / 14.29 | 1.563 /  / 14.29 | met |
| largest gap between the up and down sweeps of the DFC outputs, no hysteresis | at most 1 | mV | 0.000541 /  / 0.01153 | 0.000541 /  / 0.01153 | met |
| largest distance of the differential output from its target in the model bench's gain sweep, schematic | at most 1 | mV | 0 / 0 / 0 | 0 / 0 / 0 | met |
| transmission-gate fixtures of the model bench whose reading is off its level, unsettled or not linear, of 22 | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| settling error at end of hold, full-scale step, slow transistors and passives, 1.32 V, -40 C, trim code picked at 27 C and 1.32 V | at most 0.05 | % | 0.03519 /  / 0.03519 | 0.03868 /  / 0.03868 | met |
| OTA DC open-loop gain at 0.25 V single-ended output swing about 0.6 V, schematic, typical transistors and passives, 1.08 V, 85 C, trim code picked at 27 C and 1.08 V | at least 75 | dB | 75.37 /  / 75.37 | 75.37 /  / 75.37 | met |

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
