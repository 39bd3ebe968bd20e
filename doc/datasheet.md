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
of hold (97.8 ns of each period in the benches). With slow transistors at -40 C the output still
rings at the end of a full-scale hold: it is within 0.05% at 97.8 ns but up to 0.105% off within
the last 1 ns, and with typical transistors at 1.08 V and -40 C a full-scale hold ends 0.12% off.
Do not shorten the hold phase below 48 ns or read the output early at low temperature.

## Operating conditions

| Quantity | Range |
|---|---|
| supply | 1.08 V to 1.32 V |
| temperature | -40 C to 85 C |
| sample rate | 10 MS/s |
| load | 1 pF on each output |
| signal and phase sources | 50 Ohm and 100 Ohm series resistance, 200 ps edges |

Set the trim code once at 27 C with the trim procedure (`make trim`), which reads itest at every
code and picks one. The benches use code 8 at the typical process, 12 at slow and 4 at fast
(spice/trim_codes.spice).

## Figures

Every row of the specification, with its limit and the least, typical and greatest figure over
the four corners (tt; ss at 1.08 V and 85 C; ss at 1.08 V and -40 C; ff at 1.32 V and -40 C) and
the mismatch samples where the row has them. The schematic column is from
the run of `signoff run signoff/comdaf.toml -D core_layout= -D core_schematic=build/netlist/core.spice --only spec` on commit 3b871da, which simulates the core's schematic with its estimated wire loads. The extracted column, in which the core (OTA and CMFB) is simulated from its
extracted layout inside the otherwise schematic sample-and-hold, is from the clean-clone run of .ci/run on commit 6cc2601. Noise is
an estimate from `.noise` in the frozen hold configuration plus the sampled kT/C, because ngspice
has no periodic noise analysis. Rows whose benches simulate only leaves (the DC gain, the
switches, the bias and trim, the loads) run on the same schematics in both columns and give the
same figures. A row marked open is not met, and its reason gives the best figure; the status is
the extracted column's.

| Row | Limit | Unit | Schematic min / typ / max | Extracted min / typ / max | Status |
|---|---|---|---|---|---|
| settling error at end of hold, full-scale step at 10 MS/s, typical corner | at most 0.05 | % | 0.02508 / 0.02508 / 0.02508 | 0.03283 / 0.03283 / 0.03283 | met |
| settling error against the ideal unity-gain value at end of hold, full-scale step at 10 MS/s, extracted core, every corner | at most 0.05 | % | 0.01759 / 0.02508 / 0.04192 | 0.02077 / 0.03283 / 0.04839 | met |
| settling error at end of hold with mismatch, ten fixed-seed samples | at most 0.05 | % | 0.02263 /  / 0.03256 | 0.0184 /  / 0.03714 | met |
| loop phase margin in the hold-phase feedback, extracted core, every corner | at least 50 | deg | 65.53 / 67.84 / 69.02 | 60.53 / 63.07 / 64.51 | met |
| OTA DC open-loop gain at 0.25 V single-ended output swing about 0.6 V, schematic, every corner | at least 75 | dB | 73.35 / 80.45 / 84.68 | 73.35 / 80.45 / 84.68 | open: 73.3 dB at ss_hot against 75 dB, where the third-stage PMOS of the high output keeps 65 mV of Vds above Vdsat; 80.5 dB at tt, 77.5 dB at ss_cold, 84.7 dB at ff_cold; four recorded attempts in doc/failures.md (wider sinks, wider PMOS on the second-stage outputs, 0.3 um PMOS there, second-stage cross-coupled loads at 1.05 and 1.08 of their diodes) cost settling, noise or gain margin |
| input-referred noise, kT/C plus OTA noise estimated from .noise, typical | at most 200 | uV | 186.8 / 186.8 / 186.8 | 195.7 / 195.7 / 195.7 | met |
| supply current, typical | at most 1.6 | mA | 1.019 / 1.019 / 1.019 | 1.022 / 1.022 / 1.022 | met |
| supply current, typical, stretch goal | at most 1.2 | mA | 1.019 / 1.019 / 1.019 | 1.022 / 1.022 / 1.022 | stretch, gates nothing |
| output common mode at end of hold, distance from 0.6 V, every corner | at most 30 | mV | 2.953 / 2.953 / 9.627 | 6.854 / 6.854 / 14.48 | met |
| common-mode loop phase margin in hold, every corner | at least 45 | deg | 100.1 / 103.6 / 104.8 | 100.9 / 104.8 / 105.8 | met |
| transmission-gate on-resistance, worst over the 0.35 V to 0.85 V input range, every corner | at most 5000 | Ohm | 274.7 / 476.1 / 1319 | 274.7 / 476.1 / 1319 | met |
| bias start-up, worse of a supply ramp and a release from the zero-current state: time to half the nominal bias current, every corner | at most 10 | us | 0.8946 / 0.9652 / 1.277 | 0.8946 / 0.9652 / 1.277 | met |
| bias current after trim, schematic, 27 C, every process and supply corner | at least -5, at most 5 | % | -0.465 /  / 1.714 | -0.465 /  / 1.714 | met |
| bias current at the default code, distance from nominal, 27 C (printed) | printed | % | -18.28 /  / 21.61 | -18.28 /  / 21.61 | stretch, gates nothing |
| bias current drift over -40 C to 85 C at the trimmed code (printed) | printed | % | 46.69 / 47.9 / 49.57 | 46.69 / 47.9 / 49.57 | stretch, gates nothing |
| end-of-hold settling error, model against transistors, share of full scale | at most 0.02 | % | 0.0007 / 0.0007 / 0.0007 | 0.008446 / 0.008446 / 0.008446 | met |
| SFDR at 10 MS/s near Nyquist, model | at least 66 | dB | 88.44 / 88.44 / 88.44 | 88.44 / 88.44 / 88.44 | stretch, gates nothing |
| self-checking bench of the logic around the model, failed checks | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| Icarus reset test, outputs unknown after reset | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | 78.23 / 78.23 / 78.23 | 78.23 / 78.23 / 78.23 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | 0.1324 / 0.1324 / 0.1324 | 0.1324 / 0.1324 / 0.1324 | met |
| routing and DRC violations after the stock flow | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| bias current in the settle bench against its expected value at the bench temperature, trim code picked at 27 C | at least -10, at most 10 | % | -1.436 / -0.0204 / 2.47 | -1.436 / -0.0204 / 2.47 | met |
| largest settling error over the last 1 ns of the +FS and -FS holds, share of full scale | at most 0.05 | % | 0.0189 / 0.02706 / 0.04193 | 0.02593 / 0.0363 / 0.1052 | open: 0.105% at ss_cold against 0.05%: the end-of-hold error there is 0.048%, but the output still rings at 100 MHz after the full-scale slew, about 2% of full scale peak to peak over the last 12 ns of the hold, because the DFC output leaves its operating range at full scale; 0.036% at tt, 0.045% at ss_hot; the DFC redesign tried on scratch copies is in doc/failures.md |
| change of the differential output between two zero-input holds in a row, share of full scale | at most 0.005 | % | 7.72e-08 / 7.72e-08 / 4.42e-07 | 1.6e-06 / 1.6e-06 / 5.67e-06 | met |
| change of the output common mode between the same two zero-input holds | at most 1 | mV | 0.1895 / 0.1899 / 0.6597 | 0.2388 / 0.2398 / 0.7608 | met |
| a zero-input hold right after a +FS hold against the earlier zero-input hold, share of full scale | at most 0.005 | % | 7.85e-08 / 4.9e-07 / 0.001388 | 2.87e-06 / 2.87e-06 / 0.001147 | met |
| largest move of an OTA input from the transient's end of hold to the held operating point | at most 1 | mV | 0.7102 / 1.04 / 2.433 | 0.7271 / 1.147 / 3.06 | open: 3.06 mV at ss_cold against 1 mV: after a full-scale hold the output common mode is still about 3 mV from its settled value at the end of the hold, so the DC-held operating point moves the inputs by that much; 8.91 mV before the push-pull sinks, 1.54 mV on the core's schematic before them |
| largest move of an output or vcmfb from the transient's end of hold to the held operating point | at most 5 | mV | 0.7082 / 1.037 / 2.428 | 0.7241 / 1.144 / 3.041 | met |
| largest move of the first-stage tail's common-source node from the transient's end of hold to the held operating point, which with the inputs within 1 mV keeps the tail current within about 4% | at most 1 | mV | 0.866 / 1.108 / 2.378 | 0.8364 / 1.205 / 2.834 | open: 2.83 mV at ss_cold against 1 mV, from the same unsettled output common mode at the end of the full-scale hold (comdaf:spec:loop_op_inputs); 4.94 mV before the push-pull sinks |
| common-mode kick with vcmfb held, what is left of it in the last 200 ns of a 600 ns run plus the unkicked run's own drift, share of its peak, worst of the three holds | at most 50 | % | 0.315 / 0.4541 / 1.066 | 0.3742 / 0.531 / 1.182 | met |
| largest move of an OTA input from the transient's end of hold to the held operating point | at most 1 | mV | 0.02709 / 0.02709 / 0.02709 | 0.02762 / 0.02762 / 0.02762 | met |
| largest move of an output or vcmfb from the transient's end of hold to the held operating point | at most 5 | mV | 0.02675 / 0.02675 / 0.02675 | 0.02718 / 0.02718 / 0.02718 | met |
| move of the first-stage tail's common-source node from the transient's end of hold to the held operating point | at most 1 | mV | 0.04545 / 0.04545 / 0.04545 | 0.03271 / 0.03271 / 0.03271 | met |
| largest move of an OTA input from the transient's end of hold to the held operating point | at most 1 | mV | 0.03954 / 0.03954 / 0.03954 | 0.03954 / 0.03954 / 0.03954 | met |
| largest move of an output or vcmfb from the transient's end of hold to the held operating point | at most 5 | mV | 0.03921 / 0.03921 / 0.03921 | 0.03921 / 0.03921 / 0.03921 | met |
| move of the first-stage tail's common-source node from the transient's end of hold to the held operating point | at most 1 | mV | 0.05779 / 0.05779 / 0.05779 | 0.05779 / 0.05779 / 0.05779 | met |
| largest distance of an output from vcm plus or minus 0.25 V at the gain bench's operating point, worst of the two signs | at most 1 | mV | 0.001487 / 0.001487 / 0.003457 | 0.001487 / 0.001487 / 0.003457 | met |
| largest distance of a gate enable from its rail at the fixtures | at most 1 | mV | 4.91e-05 / 0.00046 / 0.002441 | 4.91e-05 / 0.00046 / 0.002441 | met |
| fixtures whose reading is off its level, unsettled or not linear in the test current, of 22 | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |
| 1 where the core gates and the test current are at the zero-current state at t = 0, else 0 | at least 1 |  | 1 / 1 / 1 | 1 / 1 / 1 | met |
| Vds minus Vdsat of the first-stage tail Mt1 at +FS in the gain bench | at least 0 | mV | 145.3 / 320.5 / 497.5 | 145.3 / 320.5 / 497.5 | met |
| Vds minus Vdsat of the second-stage tail Mt2 at +FS in the gain bench | at least 0 | mV | 75.15 / 94.37 / 164.4 | 75.15 / 94.37 / 164.4 | met |
| Vds minus Vdsat of the third-stage PMOS of the high output at +FS in the gain bench | at least 0 | mV | 64.8 / 207.2 / 352.2 | 64.8 / 207.2 / 352.2 | met |
| Vds minus Vdsat of the third-stage PMOS of the low output at +FS in the gain bench | at least 0 | mV | 570.9 / 712 / 856.4 | 570.9 / 712 / 856.4 | met |
| Vds minus Vdsat of the third-stage sink of the high output at +FS in the gain bench | at least 0 | mV | 547 / 606.5 / 677.2 | 547 / 606.5 / 677.2 | met |
| Vds minus Vdsat of the third-stage sink of the low output at +FS in the gain bench | at least 0 | mV | 47.03 / 106.5 / 177.2 | 47.03 / 106.5 / 177.2 | met |
| Vds minus Vdsat of the first-stage tail Mt1 at -FS in the gain bench | at least 0 | mV | 145.3 / 320.5 / 497.5 | 145.3 / 320.5 / 497.5 | met |
| Vds minus Vdsat of the second-stage tail Mt2 at -FS in the gain bench | at least 0 | mV | 75.15 / 94.37 / 164.4 | 75.15 / 94.37 / 164.4 | met |
| Vds minus Vdsat of the third-stage PMOS of the high output at -FS in the gain bench | at least 0 | mV | 64.8 / 207.2 / 352.2 | 64.8 / 207.2 / 352.2 | met |
| Vds minus Vdsat of the third-stage PMOS of the low output at -FS in the gain bench | at least 0 | mV | 570.9 / 712 / 856.4 | 570.9 / 712 / 856.4 | met |
| Vds minus Vdsat of the third-stage sink of the high output at -FS in the gain bench | at least 0 | mV | 547 / 606.5 / 677.2 | 547 / 606.5 / 677.2 | met |
| Vds minus Vdsat of the third-stage sink of the low output at -FS in the gain bench | at least 0 | mV | 47.03 / 106.5 / 177.2 | 47.03 / 106.5 / 177.2 | met |
| smallest differential resistance of the second-stage outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 8.287 / 10.61 / 10.61 | 8.287 / 10.61 / 10.61 | met |
| largest gap between the up and down sweeps of the second-stage outputs, no hysteresis | at most 1 | mV | 0.02625 / 0.04128 / 0.04578 | 0.02625 / 0.04128 / 0.04578 | met |
| smallest differential resistance of the DFC outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 18.73 / 18.87 / 27.3 | 18.73 / 18.87 / 27.3 | met |
| largest gap between the up and down sweeps of the DFC outputs, no hysteresis | at most 1 | mV | 0.00029 / 0.009479 / 0.009493 | 0.00029 / 0.009479 / 0.009493 | met |
| smallest differential resistance of the second-stage outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 0.9992 /  / 11.52 | 0.9992 /  / 11.52 | met |
| largest gap between the up and down sweeps of the second-stage outputs, no hysteresis | at most 1 | mV | 0.03684 /  / 0.06806 | 0.03684 /  / 0.06806 | met |
| smallest differential resistance of the DFC outputs within 10 uA of balance, positive for one stable state | at least 0 | kOhm | 1.663 /  / 4.751 | 1.663 /  / 4.751 | met |
| largest gap between the up and down sweeps of the DFC outputs, no hysteresis | at most 1 | mV | 0.000649 /  / 0.009391 | 0.000649 /  / 0.009391 | met |
| largest distance of the differential output from its target in the model bench's gain sweep, schematic | at most 1 | mV | 0 / 0 / 0 | 0 / 0 / 0 | met |
| transmission-gate fixtures of the model bench whose reading is off its level, unsettled or not linear, of 22 | at most 0 |  | 0 / 0 / 0 | 0 / 0 / 0 | met |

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
