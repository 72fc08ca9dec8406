# ---------------------------------------------------------------------------
# loop_post.py  phase margins from the loop bench records
# ---------------------------------------------------------------------------
import numpy as np

from meas import stability, waves
from meas.waves import WaveError

COLUMNS = ["time", "ph1", "exv", "exi", "exw", "exj",
           "vy1", "vx1", "iy1", "ix1", "cy1", "cx1", "jy1", "jx1",
           "vy2", "vx2", "iy2", "ix2", "cy2", "cx2", "jy2", "jx2"]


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


def margin(record, names, voltage_start, current_start, length, lead, dt):
    """Crossover and phase margin from one voltage and one current injection."""
    records = [window(record, name, start, length, lead)
               for name, start in zip(names, (voltage_start, voltage_start, current_start, current_start))]
    freq, gain = stability.loop_gain(*records, dt)
    return stability.phase_margin(freq, gain)


def figures(record):
    time = record["time"]
    dt = float(np.median(np.diff(time)))
    pulses = {name: onsets(record, name) for name in ("exv", "exi", "exw", "exj")}
    result = {}
    for config in ("phi2", "phi1"):
        if any(config not in starts for starts in pulses.values()):
            raise WaveError(f"{config}: an injection is missing")
        length = int(0.9 * (pulses["exi"][config] - pulses["exv"][config]))
        lead = length // 20
        for ota in ("1", "2"):
            fc, pm = margin(record, [n + ota for n in ("vy", "vx", "iy", "ix")],
                            pulses["exv"][config], pulses["exi"][config], length, lead, dt)
            result[f"ota{ota}_fc_{config}_mhz"] = fc / 1e6
            result[f"ota{ota}_pm_{config}_deg"] = pm
            fc, pm = margin(record, [n + ota for n in ("cy", "cx", "jy", "jx")],
                            pulses["exw"][config], pulses["exj"][config], length, lead, dt)
            result[f"ota{ota}_cm_fc_{config}_mhz"] = fc / 1e6
            result[f"ota{ota}_cm_pm_{config}_deg"] = pm
    for ota in ("1", "2"):
        result[f"ota{ota}_pm_deg"] = min(result[f"ota{ota}_pm_{c}_deg"] for c in ("phi2", "phi1"))
        result[f"ota{ota}_cm_pm_deg"] = min(result[f"ota{ota}_cm_pm_{c}_deg"] for c in ("phi2", "phi1"))
    return result
