# ---------------------------------------------------------------------------
# waves.py  ngspice wrdata tables and edges
# ---------------------------------------------------------------------------
import numpy as np


class WaveError(ValueError):
    pass


def load_named(path, error_type=WaveError):
    """Header names and rows of a whitespace table whose first line holds the names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise error_type(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise error_type(f"{path}: unparsed line: {error}") from error
    if data.size == 0 or data.shape[1] != len(header):
        raise error_type(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names")
    return header, data


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    header, data = load_named(path)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    if len(names) != len(header):
        raise WaveError(f"{path}: expected {len(names)} columns, found {len(header)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time is not increasing")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise WaveError("sample time outside the record")
    return np.interp(at, time, value)
