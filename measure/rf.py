"""Output power, efficiency and harmonics of a transient run at steady state."""

from dataclasses import dataclass

from .waveform import MeasureError, db, harmonic, mean_over

WINDOW_PERIODS = 8
EARLIEST_S = 40e-9
AGREE_DB = 0.05
DRIVE_W = 3.16e-3


@dataclass
class Settled:
    start: float
    stop: float
    pout_w: float


def window_power(time, vout, frequency, start, load_ohm):
    amplitude = abs(harmonic(time, vout, frequency, start, WINDOW_PERIODS))
    return amplitude ** 2 / (2.0 * load_ohm)


def settled_window(time, vout, frequency, load_ohm=50.0, earliest=EARLIEST_S):
    """First pair of successive 8-period windows, at or after earliest, whose
    powers agree within 0.05 dB; the later window of the pair is returned."""
    span = WINDOW_PERIODS / frequency
    start = max(earliest, time[0])
    previous = None
    while start + span <= time[-1] + 1e-15:
        power = window_power(time, vout, frequency, start, load_ohm)
        if power <= 0:
            raise MeasureError(f"no output at {start * 1e9:.1f} ns")
        if previous is not None and abs(db(power / previous)) <= AGREE_DB:
            return Settled(start, start + span, power)
        previous = power
        start += span
    raise MeasureError(
        f"output never settled: no two successive {WINDOW_PERIODS}-period windows "
        f"after {earliest * 1e9:.0f} ns agree within {AGREE_DB} dB")


def dbm(power_w):
    return db(power_w / 1e-3)


def harmonic_dbc(time, vout, frequency, window, order):
    fundamental = abs(harmonic(time, vout, frequency, window.start, WINDOW_PERIODS, 1))
    upper = abs(harmonic(time, vout, frequency, window.start, WINDOW_PERIODS, order))
    if upper == 0:
        raise MeasureError(f"harmonic {order} is exactly zero, which no circuit gives")
    return 2.0 * db(upper / fundamental)


def supply_power(time, powers, window):
    """Mean of the summed supply powers over the window (each a v*i product, W)."""
    if not powers:
        raise MeasureError("no supply power given")
    return sum(mean_over(time, power, window.start, window.stop) for power in powers)


def pae_pct(pout_w, pdc_w, drive_w=DRIVE_W):
    if pdc_w <= 0:
        raise MeasureError(f"supply power {pdc_w} W is not positive")
    return 100.0 * (pout_w - drive_w) / pdc_w


def delivered_power(time, voltage, current_in, frequency, window):
    """Fundamental power delivered by a terminal whose current flows in (W)."""
    volts = harmonic(time, voltage, frequency, window.start, WINDOW_PERIODS)
    amps = harmonic(time, current_in, frequency, window.start, WINDOW_PERIODS)
    return -0.5 * (volts * amps.conjugate()).real


def peak_to_peak(time, signal, window):
    inside = (time >= window.start) & (time <= window.stop)
    if not inside.any():
        raise MeasureError("no sample inside the window")
    return float(signal[inside].max() - signal[inside].min())


def peak(time, signal, window):
    inside = (time >= window.start) & (time <= window.stop)
    if not inside.any():
        raise MeasureError("no sample inside the window")
    return float(abs(signal[inside]).max())
