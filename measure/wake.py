"""Per-period envelope of the output and the wake-up time."""

import numpy as np

from .waveform import MeasureError, db, harmonic

FINAL_PERIODS = 8
BAND_DB = 0.5
DRIFT_DB = 0.1
DRIFT_LOOKBACK_S = 100e-9


def envelope(time, vout, frequency, start):
    """Fundamental amplitude of every whole period from start to the end of the data.

    Returns the end time of each period and its amplitude.
    """
    period = 1.0 / frequency
    count = int((time[-1] - start) / period + 1e-9)
    if count < 1:
        raise MeasureError("no whole period after the start")
    ends = start + period * np.arange(1, count + 1)
    amplitudes = np.array([abs(harmonic(time, vout, frequency, end - period, 1)) for end in ends])
    return ends, amplitudes


def crossing(time, signal, level, rising=True, last=False, before=None):
    """First (or last) time the signal crosses level in the given direction, interpolated.

    With before set, only crossings that start before that time count.
    """
    above = signal > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if before is not None:
        hits = hits[time[hits] < before]
    if hits.size == 0:
        raise MeasureError(f"the signal never {'rises' if rising else 'falls'} through {level:g}")
    index = hits[-1] if last else hits[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def final_power(amplitudes, last):
    """Mean power (amplitude squared) over FINAL_PERIODS periods ending at index last."""
    first = last - FINAL_PERIODS + 1
    if first < 0:
        raise MeasureError("too few periods for the final value")
    return float(np.mean(amplitudes[first:last + 1] ** 2))


def wake_time(time, vout, enable, frequency, threshold, last_edge=False):
    """Time from enable crossing threshold to the last period whose amplitude lies
    outside 0.5 dB of the final value. With last_edge, the time runs from the last
    rising edge of enable, for a wake that follows an earlier wake and a sleep.

    The final value is the mean power over the last 8 periods; it must agree
    within 0.1 dB with the mean over the 8 periods that end 100 ns earlier,
    otherwise the output is still drifting and no wake time is given.
    """
    t_enable = crossing(time, enable, threshold, rising=True, last=last_edge)
    ends, amplitudes = envelope(time, vout, frequency, t_enable)

    last = len(ends) - 1
    final = final_power(amplitudes, last)
    lookback = int(round(DRIFT_LOOKBACK_S * frequency))
    earlier = final_power(amplitudes, last - lookback)
    if final <= 0 or earlier <= 0:
        raise MeasureError("no output at the end of the run")
    drift = db(final / earlier)
    if abs(drift) > DRIFT_DB:
        raise MeasureError(
            f"output still drifting: the last 8 periods differ by {drift:+.3f} dB from those "
            f"100 ns earlier (limit {DRIFT_DB} dB)")

    power = amplitudes ** 2
    with np.errstate(divide="ignore"):
        distance = np.abs(10.0 * np.log10(power / final))
    outside = np.nonzero(distance > BAND_DB)[0]
    if outside.size == 0:
        return 0.0, final
    return float(ends[outside[-1]] - t_enable), final
