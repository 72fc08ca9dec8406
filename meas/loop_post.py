# ---------------------------------------------------------------------------
# loop_post.py  phase margins from the loop bench records
# ---------------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

from meas import stability, waves
from meas.waves import WaveError

COLUMNS = ["time", "ph1", "exv", "exi", "exc", "vy1", "vx1", "iy1", "ix1", "cm1",
           "vy2", "vx2", "iy2", "ix2", "cm2"]


def read_records(path):
    record = waves.read_table(path, COLUMNS)
    if record["time"].size < 1000:
        raise WaveError(f"{path}: short record")
    return record


def onsets(record, name):
    """Start index of each injection pulse, with its configuration."""
    pulse = record[name]
    level = 1e-3 * np.max(np.abs(pulse))
    if level <= 0:
        raise WaveError(f"no {name} pulse in the record")
    on = np.abs(pulse) > level
    starts = np.nonzero(~on[:-1] & on[1:])[0] + 1
    phase = record["ph1"]
    high = 0.5 * np.max(phase)
    return {("phi1" if phase[k] > high else "phi2"): k for k in starts}


def window(record, name, start, length, lead):
    values = record[name][start - lead:start + length]
    if values.size != length + lead:
        raise WaveError(f"{name}: window runs past the record")
    return values[lead:] - np.mean(values[:lead])


def figures(record):
    time = record["time"]
    dt = float(np.median(np.diff(time)))
    voltage, current, charge = (onsets(record, name) for name in ("exv", "exi", "exc"))
    result = {}
    for config in ("phi2", "phi1"):
        if config not in voltage or config not in current or config not in charge:
            raise WaveError(f"{config}: an injection is missing")
        length = int(0.9 * (current[config] - voltage[config]))
        lead = length // 20
        for ota in ("1", "2"):
            records = [window(record, name + ota, start, length, lead)
                       for name, start in (("vy", voltage[config]), ("vx", voltage[config]),
                                           ("iy", current[config]), ("ix", current[config]))]
            freq, gain = stability.loop_gain(*records, dt)
            fc, pm = stability.phase_margin(freq, gain)
            result[f"ota{ota}_fc_{config}_mhz"] = fc / 1e6
            result[f"ota{ota}_pm_{config}_deg"] = pm
            cm = window(record, "cm" + ota, charge[config], length, lead)
            overshoot = stability.impulse_overshoot(cm)
            result[f"ota{ota}_cm_overshoot_{config}"] = overshoot
            result[f"ota{ota}_cm_pm_{config}_deg"] = stability.pm_from_overshoot(overshoot)
    for ota in ("1", "2"):
        result[f"ota{ota}_pm_deg"] = min(result[f"ota{ota}_pm_{c}_deg"] for c in ("phi2", "phi1"))
        result[f"ota{ota}_cm_pm_deg"] = min(result[f"ota{ota}_cm_pm_{c}_deg"] for c in ("phi2", "phi1"))
    return result


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = figures(read_records(folder / "loop.dat"))
    except (WaveError, stability.StabilityError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
