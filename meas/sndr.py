# ---------------------------------------------------------------------------
# sndr.py  in-band SNDR of a modulator bitstream
# ---------------------------------------------------------------------------
import numpy as np

from meas import waves

SHORTEST_RECORD = 2 ** 14
LARGEST_FACTOR  = 16
LOBE_BINS       = 7
FEWEST_BINS     = 8

# 7-term minimum-sidelobe Blackman-Harris, from "A family of cosine-sum
# windows for high-resolution measurements"
COSINES = (0.27105140069342, 0.43329793923448, 0.21812299954311, 0.06592544638803,
           0.01081174209837, 0.00077658482522, 0.00001388721735)


class SndrError(ValueError):
    pass


# ---------------------------------------------------------------------------
# record
# ---------------------------------------------------------------------------
def read_bits(path, column):
    """One column of a whitespace table whose first line holds the names."""
    header, data = waves.load_named(path, SndrError)
    if column not in header:
        raise SndrError(f"{path}: no column {column} among {' '.join(header)}")
    values = data[:, header.index(column)]
    if not np.all(np.isfinite(values)):
        raise SndrError(f"{path}: values of {column} that are not finite")
    return values


# ---------------------------------------------------------------------------
# decimation and window
# ---------------------------------------------------------------------------
def sinc3(samples, factor):
    """Order-3 CIC decimation with unity gain at DC, in floating point."""
    box = np.ones(factor)
    kernel = np.convolve(np.convolve(box, box), box) / factor ** 3
    return np.convolve(samples, kernel, mode="valid")[::factor]


def droop(frequency, fs, factor):
    """Power gain of the order-3 CIC at each frequency."""
    phase = np.pi * np.asarray(frequency, dtype=float) / fs
    ratio = np.ones_like(phase)
    inside = phase != 0
    ratio[inside] = np.sin(factor * phase[inside]) / (factor * np.sin(phase[inside]))
    return ratio ** 6


def window(length):
    angle = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * angle) for order, weight in enumerate(COSINES))


# ---------------------------------------------------------------------------
# analysis
# ---------------------------------------------------------------------------
def pooled(results):
    """SNDR of several records' signal and noise powers taken together."""
    signal = sum(found["signal_power"] for found in results)
    noise = sum(found["noise_power"] for found in results)
    if not (signal > 0 and noise > 0):
        raise SndrError("records with no signal or no noise power")
    return float(10 * np.log10(signal / noise))



def analyse(samples, fs, band, tone_hz=None, factor=LARGEST_FACTOR, correct_droop=True):
    """SNDR of the largest in-band tone, or of the tone at tone_hz, against the rest of the band."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SndrError("samples must be one record")
    if not np.all(np.isfinite(samples)):
        raise SndrError("samples that are not finite")
    if len(samples) < SHORTEST_RECORD:
        raise SndrError(f"{len(samples)} samples, fewer than {SHORTEST_RECORD}")
    if int(factor) != factor or not 1 <= factor <= LARGEST_FACTOR:
        raise SndrError(f"decimation factor {factor} outside 1 to {LARGEST_FACTOR}")
    factor = int(factor)
    rate = fs / factor
    if not 0 < band < rate / 2:
        raise SndrError(f"band of {band} Hz outside the decimated Nyquist range")

    # spectrum
    decimated = sinc3(samples, factor)
    weights = window(len(decimated))
    decimated = decimated - np.dot(weights, decimated) / weights.sum()
    power = np.abs(np.fft.rfft(decimated * weights)) ** 2
    power *= 2 / (len(decimated) * np.sum(weights ** 2))
    step = rate / len(decimated)
    index = np.arange(len(power))
    if correct_droop:
        power /= droop(index * step, fs, factor)

    # band
    # Bin k spans k - 1/2 to k + 1/2, so the bin holding the band edge is
    # counted by its share below the edge, whatever the record length.
    first = LOBE_BINS + 1
    last = int(np.floor(band / step - 0.5))
    if last - first + 1 < FEWEST_BINS + 2 * LOBE_BINS + 1:
        raise SndrError(f"{last - first + 1} bins of {step:.4g} Hz in the band, too few")
    share = np.zeros(len(power))
    share[first:last + 1] = 1.0
    share[last + 1] = band / step - 0.5 - last

    # tone
    if tone_hz is None:
        peak = first + int(np.argmax(power[first:last + 2] * (share[first:last + 2] > 0)))
    else:
        if not np.isfinite(tone_hz):
            raise SndrError(f"tone at {tone_hz} Hz")
        peak = int(round(tone_hz / step))
        if not first <= peak <= last + 1:
            raise SndrError(f"tone at {tone_hz} Hz outside the band")
    lobe = index[np.abs(index - peak) <= LOBE_BINS]
    signal = power[lobe].sum()
    centre = np.dot(index[lobe], power[lobe]) / signal * step

    # noise and distortion
    # The noise under the tone lobe is taken as the mean of the bins beside
    # it, so a flat floor is not read low by the lobe's share of the band.
    hidden = share[lobe].sum()
    share[lobe] = 0.0
    beside = index[(share > 0) & (np.abs(index - peak) <= 2 * LOBE_BINS)]
    noise = np.dot(share, power) + hidden * power[beside].mean()

    return {"sndr_db": float(10 * np.log10(signal / noise)), "signal_power": float(signal),
            "noise_power": float(noise), "tone_hz": float(centre), "bin_hz": step,
            "band_bins": last - first + 1}
