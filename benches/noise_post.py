"""Noise bench figures."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from comdaf import noise  # noqa: E402

MEASUREMENTS = "noise.dat"
DEVICES = "noise_devices.raw"
TEMP_TOLERANCE = 0.01


def say(text):
    print(f"noise: {text}", flush=True)


def check_temperature(measured):
    corner_temp = os.environ.get("SIGNOFF_TEMP")
    if corner_temp is None:
        return
    expected = noise.finite("SIGNOFF_TEMP", corner_temp)
    if abs(measured["temp_c"] - expected) > TEMP_TOLERANCE:
        raise noise.NoiseError(f"deck ran at {measured['temp_c']} C, the corner is at {expected} C")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        say("SIGNOFF_DIR is not set, no figures")
        return 1
    folder = Path(folder)

    try:
        # read the deck's measurements and device noise
        measured = noise.read_measurements(folder / MEASUREMENTS)
        check_temperature(measured)
        variables = noise.read_raw(folder / DEVICES)
        total, groups = noise.breakdown(variables)
        if abs(total - measured["out_v2"]) > 1e-4 * total:
            raise noise.NoiseError(f"rawfile total {total} V^2 differs from out_v2 {measured['out_v2']} V^2")
        if noise.resistor_thermal_v2(variables) <= 0:
            raise noise.NoiseError("the poly resistors make no thermal noise in .noise")
        result = noise.figures(measured)
    except noise.NoiseError as error:
        say(f"no figures: {error}")
        return 1

    # report the output noise by device group
    say("estimate from .noise in the frozen hold configuration, plus sampled kT/C")
    for group, value in sorted(groups.items(), key=lambda item: -item[1]):
        say(f"{group}: {1e6 * math.sqrt(value):.3g} uV rms, {100 * value / total:.1f}% of the OTA output noise")

    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
