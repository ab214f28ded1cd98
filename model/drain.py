"""Drain model of the saturated stage, seen at n1 through the harmonic filter.

The stage is a current source in parallel with its output capacitance. Its fundamental
voltage is limited by the knee and its fundamental current by the drive:

    Y_d   = 1 / Z_in(filter, Z_n1)                 admittance at the drain pin
    Y_i   = Y_d + j w C_out                        admittance at the current source
    V_max = (4 / pi) (vdd - V_knee)                class-F square wave above the knee
    V     = (V_max^-p + (I_max / |Y_i|)^-p)^(-1/p) the smaller limit, rounded with p
    P_n1  = V^2 Re(Y_d) / 2 * eta(filter, Z_n1)
    P_dc  = a + b |I_1| + c Im(I_1)                with I_1 = V Y_i

The supply power follows the fundamental current, and a capacitive load draws more of it
than an inductive one of the same size, hence the term in Im(I_1).
"""

import math

import numpy as np

from model import tuner

OMEGA = tuner.OMEGA
NAMES = ("knee_v", "current_a", "cout_f", "rounding")
START = (0.5, 0.15, 1.0e-12, 4.0)
LOWER = (-1.0, 1e-4, -5e-12, 0.5)
UPPER = (3.0, 2.0, 10e-12, 30.0)
ITERATIONS = 200


class DrainError(Exception):
    pass


class DrainModel:

    def __init__(self, filter_abcd, vdd, knee_v, current_a, cout_f, rounding, supply=(0.0, 0.0, 0.0)):
        self.filter = np.asarray(filter_abcd, dtype=complex)
        self.vdd = vdd
        self.knee_v = knee_v
        self.current_a = current_a
        self.cout_f = cout_f
        self.rounding = rounding
        self.supply = tuple(supply)

    def parameters(self):
        return (self.knee_v, self.current_a, self.cout_f, self.rounding)

    def with_parameters(self, values):
        return DrainModel(self.filter, self.vdd, *values, supply=self.supply)

    def operate(self, z_n1):
        """Drain voltage amplitude, source admittance and pin admittance for loads at n1."""
        z_n1 = np.asarray(z_n1, dtype=complex)
        y_drain = 1.0 / tuner.input_impedance(self.filter, z_n1)
        y_source = y_drain + 1j * OMEGA * self.cout_f
        v_max = 4.0 / math.pi * (self.vdd - self.knee_v)
        v_current = self.current_a / np.abs(y_source)
        volts = (v_max ** -self.rounding + v_current ** -self.rounding) ** (-1.0 / self.rounding)
        return volts, y_source, y_drain

    def power_n1(self, z_n1):
        """Fundamental power delivered at n1 (W)."""
        volts, _, y_drain = self.operate(z_n1)
        return 0.5 * volts ** 2 * y_drain.real * tuner.efficiency(self.filter, np.asarray(z_n1, dtype=complex))

    def current(self, z_n1):
        volts, y_source, _ = self.operate(z_n1)
        return volts * y_source

    def supply_w(self, z_n1):
        current = self.current(z_n1)
        a, b, c = self.supply
        return a + b * np.abs(current) + c * current.imag

    def n1_amplitude(self, z_n1):
        """Amplitude of the fundamental at n1 (V)."""
        z_n1 = np.asarray(z_n1, dtype=complex)
        power = self.power_n1(z_n1)
        return np.sqrt(2.0 * power / (1.0 / z_n1).real)


def dbm(power_w):
    return 10.0 * np.log10(np.asarray(power_w) / 1e-3)


def levenberg_marquardt(residual, start, lower, upper, iterations=ITERATIONS):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian, held inside bounds."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    values = np.clip(np.array(start, dtype=float), lower, upper)
    errors = residual(values)
    cost = float(errors @ errors)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((errors.size, values.size))
        for index in range(values.size):
            step = np.zeros_like(values)
            step[index] = 1e-6 * (abs(values[index]) + 1e-3 * (upper[index] - lower[index]))
            jacobian[:, index] = (residual(values + step) - errors) / step[index]
        gradient = jacobian.T @ errors
        normal = jacobian.T @ jacobian
        try:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
        except np.linalg.LinAlgError:
            damping *= 10
            continue
        trial = np.clip(values + move, lower, upper)
        trial_errors = residual(trial)
        trial_cost = float(trial_errors @ trial_errors)
        if trial_cost < cost:
            values, errors, cost = trial, trial_errors, trial_cost
            damping = max(damping * 0.3, 1e-12)
        else:
            damping *= 10
        if damping > 1e12:
            break
    return values, math.sqrt(cost / errors.size)


def fit(filter_abcd, vdd, points):
    """Drain model fitted to transistor points, each with r_ohm, x_ohm, pout_dbm and pdc_mw."""
    if len(points) < len(NAMES) + 2:
        raise DrainError(f"{len(points)} points cannot fit {len(NAMES)} parameters with a check")
    loads = np.array([complex(point["r_ohm"], point["x_ohm"]) for point in points])
    measured = np.array([point["pout_dbm"] for point in points])
    supply = np.array([point["pdc_mw"] for point in points]) * 1e-3
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(supply))):
        raise DrainError("a point holds a value that is not finite")
    model = DrainModel(filter_abcd, vdd, *START)

    def residual(values):
        return dbm(model.with_parameters(values).power_n1(loads)) - measured

    values, rms = levenberg_marquardt(residual, START, LOWER, UPPER)
    fitted = model.with_parameters(values)
    current = fitted.current(loads)
    basis = np.vstack([np.ones(loads.size), np.abs(current), current.imag]).T
    coefficients, *_ = np.linalg.lstsq(basis, supply, rcond=None)
    fitted.supply = tuple(float(value) for value in coefficients)
    supply_rms = float(np.sqrt(np.mean((basis @ coefficients - supply) ** 2)))
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(coefficients)):
        raise DrainError("the fit did not converge to finite values")
    return fitted, rms, supply_rms
