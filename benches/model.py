"""Model bench: block benches, the real-number model and the transistor settle sequence."""
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from comdaf import model, noise, trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTLE = ROOT / "benches" / "settle.sp"
TGATE = ROOT / "benches" / "tgate.sp"
TRIM_TABLE = ROOT / "spice" / "trim_codes.spice"

SWINGS = (0.1, -0.1, 0.2, -0.2, 0.3, -0.3, 0.4, -0.4, 0.5, -0.5)
FULL_STEP = 0.5
SMALL_STEP = 0.1
STEP_BEFORE = 4.9e-9
STEP_START = 5.1e-9
TAIL_EARLY = 60e-9
TAIL_LATE = 80e-9
HOLD_READ = 47.8e-9
PERIOD = 100e-9
READ_IN_PERIOD = 97.8e-9
RECORD = 1024
NEAR_NYQUIST = 0.499
SEED = 1
RUNNING = []
STOPPING = threading.Event()

BLOCKS = """\
* model bench: OTA block in its hold loop, DC gain, loop gain and noise
.include {header}
.include {netlist}
.include {root}/benches/model_hold.inc

* test sources where the sampled charge stands, current injection beside them
vsp flipp botp dc 0 ac 0
vsn flipn botn dc 0 ac 0
iip 0 botp dc 0 ac 0
iin 0 botn dc 0 ac 0
ibetap 0 voutp dc 0 ac 0
ibetan 0 voutn dc 0 ac 0

* servo and holder through 1e12 H, open in band
lservop servop inp 1e12
lservon servon inn 1e12
lhold hold vcmfb 1e12

* bench temperature as a voltage
btemp tsense 0 v=temper
rtemp tsense 0 1meg

.control
set sqrnoise
echo "# model bench noise measurements" > noise.dat

* DC gain: the input differential that holds each output swing
foreach target {swings}
  alter vtarget dc = $target
  op
  let out_d = v(voutp) - v(voutn)
  let in_d = v(inp) - v(inn)
  echo "gain_point $target $&out_d $&in_d"
end

* loop gain at zero swing, voltage and then current injection
alter vtarget dc = 0
op
let inp_uv = 1e6 * (v(inp) - {vcm_top})
let inn_uv = 1e6 * (v(inn) - {vcm_top})
let vcmfb_uv = 1e6 * (v(vcmfb) - 0.5)
echo "hold_point $&inp_uv $&inn_uv $&vcmfb_uv"
let temp_c = v(tsense)
let cs_top = @c.xcaps.xc1.c1[capacitance]
let cs_bottom = @c.xcaps.xc2.c1[capacitance]
let cs_f = (cs_top + cs_bottom) / 2
set temp_text = "$&temp_c"
set cs_text = "$&cs_f"
alter vsp acmag = 1
alter vsn acmag = -1
ac dec 40 1k 2g
wrdata loop_voltage.txt v(flipp) - v(flipn) v(botp) - v(botn)
alter vsp acmag = 0
alter vsn acmag = 0
alter iip acmag = 1
alter iin acmag = -1
ac dec 40 1k 2g
wrdata loop_current.txt i(vsp) i(vsn)
alter iip acmag = 0
alter iin acmag = 0

* feedback factor above the loop's bandwidth, as in the noise bench
alter ibetap acmag = 1
alter ibetan acmag = -1
ac dec 20 10meg 1g
let beta_ac = mag((v(inn) - v(inp)) / (v(voutp) - v(voutn)))
let beta_peak = vecmax(beta_ac)
set beta_text = "$&beta_peak"
alter ibetap acmag = 0
alter ibetan acmag = 0

* output noise at unity gain
alter vsp acmag = 1
noise v(voutp,voutn) vsp dec 20 1k 10g 1
let out_v2 = onoise_total
set out_text = "$&out_v2"
echo "temp_c = $temp_text" >> noise.dat
echo "cs_f = $cs_text" >> noise.dat
echo "beta = $beta_text" >> noise.dat
echo "out_v2 = $out_text" >> noise.dat
.endc
.end
"""

STEP = """\
* model bench: OTA block in its hold loop, step of {step} V
.include {header}
.include {netlist}
.include {root}/benches/model_hold.inc

* the step stands for the sampled charge, as the hold begins from the reset outputs
vsp flipp botp pwl(0 0 5n 0 5.2n {half})
vsn flipn botn pwl(0 0 5n 0 5.2n {minus_half})

* The OTA inputs and vcmfb are held at the servoed operating point of the blocks deck by
* switches that open at 4 ns, so that the loop then holds the sampled charge alone. The servo
* itself stays out of the transient, where its loop would oscillate.
vrelease release 0 pwl(0 1 4n 1 4.1n 0)
vfixp fixp 0 {inp}
vfixn fixn 0 {inn}
vfixf fixf 0 {vcmfb}
sfixp fixp inp release 0 sw_release
sfixn fixn inn release 0 sw_release
sfixf fixf vcmfb release 0 sw_release
.model sw_release sw vt=0.5 ron=100 roff=1e15

.control
save v(voutp) v(voutn)
tran 0.05n {stop}n
wrdata {name}.txt v(voutp) - v(voutn)
.endc
.end
"""


def say(text):
    print(f"model: {text}", flush=True)


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def with_includes(title, body):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}"


def bench_deck(path):
    """A bench deck of this project, less its title and .end, with $ROOT spelled out."""
    text = path.read_text().replace("$ROOT", str(ROOT))
    body = text.split("\n", 1)[1]
    return re.sub(r"(?m)^\.end\s*\Z", "", body.rstrip() + "\n")


def run(command, cwd):
    """Run a simulator and return (exit code, output). A failed bench stops what it started."""
    if STOPPING.is_set():
        raise model.ModelError("stopped after another simulation failed")
    process = subprocess.Popen(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env=dict(os.environ, ROOT=str(ROOT)))
    RUNNING.append(process)
    output, _ = process.communicate()
    RUNNING.remove(process)
    return process.returncode, output


def stop_all():
    STOPPING.set()
    for process in list(RUNNING):
        process.terminate()


def simulate(name, text):
    """Run one deck in the run folder and return its log, raising on any failure."""
    path = folder() / f"{name}.sp"
    path.write_text(text)
    say(f"running {path.name}")
    returncode, log = run(["ngspice", "-b", path.name], path.parent)
    path.with_suffix(".log").write_text(log)
    model.check_log(path.name, log, returncode)
    return log


def corner_names():
    return {name: model.finite(name, os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "vcm", "vcm_top")}


# Block benches

def blocks():
    text = BLOCKS.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                         swings=" ".join(f"{swing:g}" for swing in SWINGS), vcm_top=corner_names()["vcm_top"])
    log = simulate("blocks", text)
    found = {}

    # DC gain against swing, each point held at its target
    points = [tuple(model.finite("gain point", word) for word in line.split()[1:])
              for line in log.splitlines() if line.startswith("gain_point ")]
    if len(points) != len(SWINGS) or any(len(point) != 3 for point in points):
        raise model.ModelError(f"blocks.log holds {len(points)} whole gain points of {len(SWINGS)}")
    found["swing_err_mv"] = 1000 * max(abs(output - target) for target, output, _ in points)
    held = [line.split()[1:] for line in log.splitlines() if line.startswith("hold_point ")]
    if len(held) != 1 or len(held[0]) != 3:
        raise model.ModelError("blocks.log holds no whole operating point at zero swing")
    inp, inn, vcmfb = (model.finite("operating point", word) for word in held[0])
    found["hold_point"] = (corner_names()["vcm_top"] + 1e-6 * inp, corner_names()["vcm_top"] + 1e-6 * inn,
                           0.5 + 1e-6 * vcmfb)
    a0, drop = model.fit_gain([point[1] for point in points], [point[2] for point in points])
    found["a0_db"] = 20 * math.log10(a0)
    found["gain_drop_per_v2"] = drop
    found["gain_fs_db"] = model.gain_db(a0, drop, FULL_STEP)

    # loop gain and its margins
    voltage = model.read_table(folder() / "loop_voltage.txt", 6)
    current = model.read_table(folder() / "loop_current.txt", 6)
    if len(voltage) != len(current) or (voltage[:, 0] != current[:, 0]).any():
        raise model.ModelError("the two loop sweeps have different frequencies")
    tv = -model.complex_column(voltage, 0) / model.complex_column(voltage, 1)
    i_p, i_n = model.complex_column(current, 0), model.complex_column(current, 1)
    ti = -(i_p - i_n) / ((i_p + 1) - (i_n - 1))
    low, ugf, pm = model.margins(voltage[:, 0], model.loop_gain(tv, ti))
    found["loop_gain_db"] = 20 * math.log10(low)
    found["beta_dc"] = low / a0
    found["ugf_mhz"] = ugf / 1e6
    found["pm_deg"] = pm

    # noise at unity gain and the sampled kT/C, as the noise bench computes them
    measured = noise.read_measurements(folder() / "noise.dat")
    found.update(noise.figures(measured))
    found["cs_pf"] = 1e12 * measured["cs_f"]
    return found


def steps(hold_point):
    found = {}
    names = {}
    inp, inn, vcmfb = hold_point
    for name, step, stop in (("step_small", SMALL_STEP, 305), ("step_full", FULL_STEP, 105)):
        text = STEP.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                           step=step, half=step / 2, minus_half=-step / 2, stop=stop, name=name,
                           inp=f"{inp:.12g}", inn=f"{inn:.12g}", vcmfb=f"{vcmfb:.12g}")
        simulate(name, text)
        table = model.read_table(folder() / f"{name}.txt", 2)
        names[name] = (table[:, 0], table[:, 1])

    # slew of the full-scale step
    time, output = names["step_full"]
    found["slew_v_us"] = model.slew_rate(time, output, STEP_BEFORE, FULL_STEP)
    before = np.interp(STEP_BEFORE, time, output)
    found["block_err_pct"] = 100 * (np.interp(STEP_START + HOLD_READ, time, output) - before - FULL_STEP) / model.FULL_SCALE_V

    # slow settling: its time constant from the small step, its size at the read from both
    time, output = names["step_small"]
    constant = model.tail_constant(time, output, STEP_START, SMALL_STEP, TAIL_EARLY, TAIL_LATE)
    found["tail_ns"] = 1e9 * constant
    for name, step in (("small", SMALL_STEP), ("full", FULL_STEP)):
        time, output = names[f"step_{name}"]
        share = model.residue(time, output, STEP_START, step, HOLD_READ)
        found[f"tail_{name}_pct"] = 100 * share * math.exp(HOLD_READ / constant)
    return found


def switch():
    log = simulate("tgate", with_includes("model bench: transmission gates", bench_deck(TGATE)))
    figures = model.parse_figures(log)
    return {"ron_ohm": model.figure(figures, "ron_max_ohm"),
            "tgate_fixtures_failed": model.figure(figures, "fixtures_failed")}


def settle():
    log = simulate("settle", with_includes("model bench: settle sequence on transistors", bench_deck(SETTLE)))
    figures = model.parse_figures(log)
    return {name: model.figure(figures, name) for name in ("err_plus_pct", "err_minus_pct", "err_pct")}, \
        model.figure(figures, "vo_zero2")


# Real-number model

def model_parameters(found, vocm, code, noisy):
    return {
        "cs_f": found["cs_pf"] * 1e-12,
        "ron_ohm": found["ron_ohm"],
        "ugf_hz": found["ugf_mhz"] * 1e6,
        "pm_deg": found["pm_deg"],
        "loop_gain": 10 ** (found["loop_gain_db"] / 20),
        "gain_drop": found["gain_drop_per_v2"],
        "slew_v_per_us": found["slew_v_us"],
        "tail_small": found["tail_small_pct"] / 100,
        "tail_full": found["tail_full_pct"] / 100,
        "tail_small_v": SMALL_STEP,
        "tail_full_v": FULL_STEP,
        "tail_ns": found["tail_ns"],
        "ktc_uv": found["ktc_uvrms"],
        "ota_uv": found["ota_uvrms"],
        "noise": 1.0 if noisy else 0.0,
        "seed": SEED,
        "vocm": vocm,
        "trim_nominal": code,
    }


def spectrum(found, code, vcm):
    signal_bin = model.coherent_bin(RECORD, NEAR_NYQUIST)
    frequency = signal_bin / (RECORD * PERIOD)
    reads = [READ_IN_PERIOD + PERIOD * k for k in range(RECORD)]
    say("running the model, a long record near Nyquist")
    table = model.run_model(folder(), "model_sfdr", model_parameters(found, vcm, code, noisy=True), reads, code,
                            sine=(frequency, model.FULL_SCALE_V, vcm), run=run, corner=os.environ["SIGNOFF_CORNER"])
    return {"sfdr_db": model.sfdr_db(table[:, 1], signal_bin), "sfdr_fin_mhz": frequency / 1e6,
            "sfdr_bin": signal_bin, "sfdr_samples": RECORD}


def agreement(found, code, vocm, transistors):
    names = corner_names()
    deck = SETTLE.read_text()
    times = model.read_times(deck)
    steps_in = model.input_steps(deck, names)
    reads = sorted({time for pair in times.values() for time in pair})
    say("running the model, the settle sequence")
    table = model.run_model(folder(), "model_settle", model_parameters(found, vocm, code, noisy=False), reads, code,
                            inputs=steps_in, run=run, corner=os.environ["SIGNOFF_CORNER"])
    at = {round(1e9 * time, 3): row for time, row in zip(reads, table)}
    readings = {name: (at[round(1e9 * vd, 3)][1], at[round(1e9 * vi, 3)][2]) for name, (vd, vi) in times.items()}
    errors = model.hold_errors(readings)
    sh = {"plus": transistors["err_plus_pct"], "minus": transistors["err_minus_pct"]}
    return {
        "model_err_plus_pct": errors["plus"],
        "model_err_minus_pct": errors["minus"],
        "err_pct": max(abs(errors["plus"]), abs(errors["minus"])),
        "sh_err_plus_pct": sh["plus"],
        "sh_err_minus_pct": sh["minus"],
        "agree_pct": model.agreement(errors, sh),
    }


def chain(code, vcm):
    found = blocks()
    found.update(steps(found.pop("hold_point")))
    found.update(switch())
    found.update(spectrum(found, code, vcm))
    return found


def main():
    for tool in ("ngspice", "iverilog", "vvp"):
        if not shutil.which(tool):
            raise model.ModelError(f"{tool} is not installed")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    code = trim.table_code(TRIM_TABLE.read_text(), os.environ["SIGNOFF_PROCESS"], os.environ["SIGNOFF_SKEW"],
                           os.environ["SIGNOFF_VDD"])
    vcm = corner_names()["vcm"]
    say(f"corner {corner}, trim code {code}: block benches from the schematic, settle sequence as the deck holds it")

    # the settle sequence beside the block benches, two simulations at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistors = pool.submit(settle)
        found = pool.submit(chain, code, vcm)
        try:
            found = found.result()
            transistors, vo_zero = transistors.result()
        except BaseException:
            stop_all()
            raise
    found["vocm_v"] = vo_zero
    found.update(agreement(found, code, vo_zero, transistors))

    say("figures of the real-number model, its parameters from the block benches at this corner")
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, noise.NoiseError, trim.TrimError, KeyError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
