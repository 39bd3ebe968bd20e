* noise: hold-phase output noise and sampled kT/C
.param hold_vcmfb=0.5
.include $ROOT/benches/hold.inc

* Inner probes
* The drawn core's devices lose their names in extraction, so the first-stage tail is held by its
* common-source node, as in the loop bench.
.control
set tail = v(tail_probe)
set cap_top = c.xdut.xring.xcaps.xc1.c1
set cap_bottom = c.xdut.xring.xcaps.xc2.c1
.endc

* tail probe under both of the core's names, checked after the operating point
.include $ROOT/benches/tail_probe.inc

* beta probe currents into the outputs, zero outside the beta sweep
ibetap 0 voutp dc 0 ac 0
ibetan 0 voutn dc 0 ac 0

* bench temperature as a voltage
btemp tsense 0 v=temper
rtemp tsense 0 1meg

* ngspice has no periodic noise analysis and its devices are silent in transient, so this
* bench estimates the noise of the clocked circuit by .noise in the frozen hold configuration.
* The input-referred noise that ngspice prints divides by the gain from an input that the open
* input gates disconnect, so only the output noise is used. At unity gain it is the
* input-referred figure.

.control
set sqrnoise
echo "# noise bench measurements" > noise.dat

save v(vdd) v(voutp) v(voutn) v(xdut.topp) v(xdut.topn) v(xdut.botp) v(xdut.botn) v(xdut.vcmfb) v(tsense) $tail v(tail_sch) v(pp_n2a) v(pp_gpa) v(pp_n2b) v(pp_gpb)

* run to the end of the zero hold
tran 0.1n 697.8n

* read the end of hold
let k = length(time) - 1
let cs_p = v(xdut.topp)[k] - v(xdut.botp)[k]
let cs_n = v(xdut.topn)[k] - v(xdut.botn)[k]
let cc_p = v(voutp)[k] - v(xdut.vcmfb)[k]
let cc_n = v(voutn)[k] - v(xdut.vcmfb)[k]
let pp_a = v(pp_n2a)[k] - v(pp_gpa)[k]
let pp_b = v(pp_n2b)[k] - v(pp_gpb)[k]
let pp_low = min(min(v(pp_n2a)[k], v(pp_gpa)[k]), min(v(pp_n2b)[k], v(pp_gpb)[k]))
set pp_found = 1
if pp_low < 0.1
  set pp_found = 0
  echo "noise: no push-pull gate under any of its names, no operating-point figures"
end
let tr_inp = v(xdut.topn)[k]
let tr_inn = v(xdut.topp)[k]
let tr_op = v(voutp)[k]
let tr_on = v(voutn)[k]
let tr_fb = v(xdut.vcmfb)[k]
let tail_all = $tail
let tr_tail = tail_all[k]
set tranplot = $curplot

* hold the phases and the capacitor voltages
let vhigh = v(vdd)[k]
alter @vph1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph1a[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vph2[pulse] = [ $&vhigh $&vhigh 0 1n 1n 1 2 ]
alter @vfbctl[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter vhcp dc = $&cs_p
alter vhcn dc = $&cs_n
alter vhfp dc = $&cc_p
alter vhfn dc = $&cc_n
alter lhcp = 1e12
alter lhcn = 1e12
alter lhfp = 1e12
alter lhfn = 1e12
alter rhcp = 1m
alter rhcn = 1m
alter rhfp = 1m
if $pp_found > 0
  alter vhpa dc = $&pp_a
  alter vhpb dc = $&pp_b
  alter lhpa = 1e12
  alter lhpb = 1e12
  alter rhpa = 1m
  alter rhpb = 1m
end

* compare the operating point with the transient
op
let tr_inp = {$tranplot}.tr_inp
let tr_inn = {$tranplot}.tr_inn
let tr_op = {$tranplot}.tr_op
let tr_on = {$tranplot}.tr_on
let tr_fb = {$tranplot}.tr_fb
let tr_tail = {$tranplot}.tr_tail
let op_inp = v(xdut.topn)
let op_inn = v(xdut.topp)
let op_op = v(voutp)
let op_on = v(voutn)
let op_fb = v(xdut.vcmfb)
let op_tail = $tail
let temp_c = v(tsense)
echo "transient: inp $&tr_inp inn $&tr_inn outp $&tr_op outn $&tr_on vcmfb $&tr_fb tail node $&tr_tail"
echo "op:        inp $&op_inp inn $&op_inn outp $&op_op outn $&op_on vcmfb $&op_fb tail node $&op_tail"
let dev_in = 1000 * max(abs(op_inp - tr_inp), abs(op_inn - tr_inn))
let dev_out = 1000 * max(max(abs(op_op - tr_op), abs(op_on - tr_on)), abs(op_fb - tr_fb))
let dev_vs1 = 1000 * abs(op_tail - tr_tail)
let probe_sch = abs(v(tail_sch))
let probe_ext = abs(v(tail_probe) - v(tail_sch))
if $pp_found > 0
  echo "op_in_mv = $&dev_in"
  echo "op_out_mv = $&dev_out"
  if min(probe_sch, probe_ext) < 1e-6 and max(probe_sch, probe_ext) > 0.1
    echo "op_vs1_mv = $&dev_vs1"
  else
    echo "noise: the tail probes read $&probe_sch V and $&probe_ext V, not one node of the core, no op_vs1_mv"
  end
end

* read the sampling capacitors at this corner and temperature
let cs_top = @{$cap_top}[capacitance]
let cs_bottom = @{$cap_bottom}[capacitance]
let cs_f = (cs_top + cs_bottom) / 2
set temp_text = "$&temp_c"
set cs_text = "$&cs_f"

* The top plates follow the outputs through Cs/(Cs+Cp). Below the unity-gain frequency the
* first stage multiplies its gate-drain capacitance, which does not happen in sampling
* with the first stage reset, so beta is the plateau above it.
alter @ibetap[acmag] = 1
alter @ibetan[acmag] = -1
ac lin 1 100k 100k
let beta_low = mag((v(xdut.topp) - v(xdut.topn)) / (v(voutp) - v(voutn)))
set low_text = "$&beta_low"
ac dec 20 10meg 1g
let beta_ac = mag((v(xdut.topp) - v(xdut.topn)) / (v(voutp) - v(voutn)))
let beta_peak = vecmax(beta_ac)
set beta_text = "$&beta_peak"
alter @ibetap[acmag] = 0
alter @ibetan[acmag] = 0
echo "beta: $beta_text from 10 MHz to 1 GHz, $low_text at 100 kHz"

* integrate the differential output noise
alter vinps acmag = 1
save all
noise v(voutp,voutn) vinps dec 20 1k 10g 1
let out_v2 = onoise_total
set out_text = "$&out_v2"
set filetype=ascii
write noise_devices.raw

* Output noise spectrum for the datasheet. The spectrum is the plot made just before the
* integrated noise, and its number is not fixed (noise2 in a run on the core's schematic), so the
* deck steps back to it.
set integrated = $curplot
setplot previous
wrdata noise_spectrum.dat onoise_spectrum
setplot $integrated

* hand the measurements to the post script
echo "temp_c = $temp_text" >> noise.dat
echo "cs_f = $cs_text" >> noise.dat
echo "beta = $beta_text" >> noise.dat
echo "out_v2 = $out_text" >> noise.dat
.endc
.end
