import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import rf, stress, wake  # noqa: E402
from measure.waveform import MeasureError, harmonic, mean_over, read_wrdata  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
F0 = 2.44e9
STEP = 1.0 / F0 / 64


def grid(stop):
    return np.arange(0.0, stop, STEP)


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class FourierTest(unittest.TestCase):

    def test_amplitude_and_phase(self):
        time = grid(20e-9)
        signal = 0.7 + 1.5 * np.cos(2 * math.pi * F0 * time - 0.3)
        value = harmonic(time, signal, F0, 12 / F0, 8)
        self.assertAlmostEqual(abs(value), 1.5, delta=0.005)
        self.assertAlmostEqual(np.angle(value), -0.3, places=3)
        self.assertAlmostEqual(harmonic(time, signal, F0, 12 / F0, 8, order=0).real, 0.7, places=4)

    def test_power_into_50_ohm(self):
        time = grid(80e-9)
        vout = 2.0 * np.sin(2 * math.pi * F0 * time)
        window = rf.settled_window(time, vout, F0)
        # 2 v peak into 50 ohm is 40 mw, 16.02 dbm; a peak-to-peak or rms slip moves it by 6 or 3 db
        self.assertAlmostEqual(window.pout_w, 0.04, delta=0.0002)
        self.assertAlmostEqual(rf.dbm(window.pout_w), 16.02, delta=0.02)
        self.assertGreaterEqual(window.start, rf.EARLIEST_S)

    def test_harmonics_are_not_swapped(self):
        time = grid(80e-9)
        phase = 2 * math.pi * F0 * time
        vout = np.sin(phase) + 0.1 * np.sin(2 * phase) + 0.01 * np.sin(3 * phase)
        window = rf.settled_window(time, vout, F0)
        self.assertAlmostEqual(rf.harmonic_dbc(time, vout, F0, window, 2), -20.0, delta=0.1)
        self.assertAlmostEqual(rf.harmonic_dbc(time, vout, F0, window, 3), -40.0, delta=0.3)

    def test_gate_swing_is_peak_to_peak(self):
        time = grid(80e-9)
        vgate = 0.9 + 1.2 * np.sin(2 * math.pi * F0 * time) + 0.3 * np.sin(4 * math.pi * F0 * time)
        window = rf.settled_window(time, vgate - 0.9, F0)
        swing = rf.peak_to_peak(time, vgate, window)
        # the 2nd harmonic makes the wave lopsided, so an amplitude doubled or a peak taken once would miss
        expected = vgate[(time >= window.start) & (time <= window.stop)]
        self.assertAlmostEqual(swing, expected.max() - expected.min(), places=9)
        self.assertGreater(swing, 2.4)
        self.assertLess(swing, 2.9)

    def test_window_waits_for_settling(self):
        time = grid(150e-9)
        envelope = 1.0 - np.exp(-time / 15e-9)
        vout = envelope * np.sin(2 * math.pi * F0 * time)
        window = rf.settled_window(time, vout, F0)
        earlier = rf.window_power(time, vout, F0, window.start - 8 / F0, 50.0)
        self.assertLessEqual(abs(10 * math.log10(window.pout_w / earlier)), rf.AGREE_DB)
        # successive windows 3.28 ns apart agree within 0.05 db once exp(-t/15 ns) < 0.029, near 53 ns
        self.assertGreater(window.start, 53e-9)
        self.assertLess(window.start, 60e-9)

    def test_never_settles(self):
        time = grid(100e-9)
        vout = (1.0 + time / 20e-9) * np.sin(2 * math.pi * F0 * time)
        with self.assertRaises(MeasureError):
            rf.settled_window(time, vout, F0)

    def test_pae_subtracts_drive_and_keeps_sign(self):
        self.assertAlmostEqual(rf.pae_pct(0.05, 0.2), 100 * (0.05 - 0.00316) / 0.2)
        self.assertLess(rf.pae_pct(0.002, 0.2), 0.0)
        with self.assertRaises(MeasureError):
            rf.pae_pct(0.05, 0.0)

    def test_supply_power_sums_every_source(self):
        time = grid(60e-9)
        window = rf.Settled(40e-9, 40e-9 + 8 / F0, 0.0)
        first = 0.2 + 0.05 * np.sin(2 * math.pi * F0 * time)
        second = np.full_like(time, 0.001)
        self.assertAlmostEqual(rf.supply_power(time, [first, second], window), 0.201, delta=0.0002)
        self.assertAlmostEqual(mean_over(time, second, 40e-9, 50e-9), 0.001)

    def test_delivered_power_sign(self):
        time = grid(60e-9)
        window = rf.Settled(40e-9, 40e-9 + 8 / F0, 0.0)
        volts = 2.0 * np.cos(2 * math.pi * F0 * time)
        # a source delivers when its terminal current flows out, against the voltage
        into_terminal = -0.1 * np.cos(2 * math.pi * F0 * time)
        self.assertAlmostEqual(rf.delivered_power(time, volts, into_terminal, F0, window), 0.1, delta=0.001)
        self.assertAlmostEqual(rf.delivered_power(time, volts, -into_terminal, F0, window), -0.1, delta=0.001)

    def test_peak_takes_the_largest_magnitude_in_either_order(self):
        time = np.linspace(0, 10e-9, 11)
        window = rf.Settled(0.0, 10e-9, 0.0)
        first = np.array([0, -5, 0, 0, 0, 0, 0, 0, 4, 0, 0], dtype=float)
        self.assertEqual(rf.peak(time, first, window), 5.0)
        self.assertEqual(rf.peak(time, first[::-1], window), 5.0)
        self.assertEqual(rf.peak(time, -first, window), 5.0)


class WakeTest(unittest.TestCase):

    def run_wake(self, envelope_of, stop=400e-9, enable_at=20e-9):
        time = grid(stop)
        vout = envelope_of(time) * np.sin(2 * math.pi * F0 * time)
        enable = np.where(time >= enable_at, 1.8, 0.0)
        return wake.wake_time(time, vout, enable, F0, 0.9)

    def test_step_after_known_delay(self):
        t_wake, final = self.run_wake(lambda t: np.where(t >= 120e-9, 2.0, 0.0))
        # the output reaches its final value 100 ns after en; the last period outside ends there
        self.assertAlmostEqual(t_wake * 1e9, 100.0, delta=0.5)
        self.assertAlmostEqual(final, 4.0, delta=0.02)

    def test_enable_edge_is_the_rising_one(self):
        time = grid(400e-9)
        vout = np.where(time >= 120e-9, 2.0, 0.0) * np.sin(2 * math.pi * F0 * time)
        enable = np.where((time >= 20e-9) & (time < 60e-9), 1.8, 0.0)
        t_wake, _ = wake.wake_time(time, vout, enable, F0, 0.9)
        self.assertAlmostEqual(t_wake * 1e9, 100.0, delta=0.5)
        with self.assertRaises(MeasureError):
            wake.wake_time(time, vout, np.full_like(time, 1.8), F0, 0.9)

    def test_last_excursion_counts_in_either_order(self):
        def late_dip(t):
            return np.where(t < 60e-9, 0.0, np.where((t > 150e-9) & (t < 151e-9), 1.8, 2.0))

        def early_dip(t):
            return np.where(t < 60e-9, 0.0, np.where((t > 80e-9) & (t < 81e-9), 1.8, 2.0))

        late, _ = self.run_wake(late_dip)
        early, _ = self.run_wake(early_dip)
        self.assertGreater(late * 1e9, 130.0)
        self.assertLess(early * 1e9, 62.0)

    def test_slow_tail_gives_no_wake_time(self):
        # a 93 ns tail after a fast rise: the end of a 300 ns run still drifts by more than 0.1 db
        def tail(t):
            on = t >= 40e-9
            return np.where(on, 2.0 * (1.0 - 0.3 * np.exp(-(t - 40e-9) / 93e-9)), 0.0)

        with self.assertRaisesRegex(MeasureError, "drifting"):
            self.run_wake(tail, stop=300e-9)

    def test_slow_tail_measured_once_settled(self):
        def tail(t):
            on = t >= 40e-9
            return np.where(on, 2.0 * (1.0 - 0.3 * np.exp(-(t - 40e-9) / 93e-9)), 0.0)

        t_wake, _ = self.run_wake(tail, stop=900e-9)
        # 0.5 db is 5.6% of amplitude: 0.3 exp(-t/93 ns) = 0.056 at t = 156 ns, plus the 20 ns to the rise
        self.assertAlmostEqual(t_wake * 1e9, 176.0, delta=1.5)


class RewakeTest(unittest.TestCase):

    @staticmethod
    def columns(sleep_from=None, sleep_to=None, stop=700e-9):
        # en high 20 to 250 ns and again from 380 ns; bias_en follows en, low from 310 ns until en returns
        time = grid(stop)
        en = np.where((time >= 20e-9) & (time < 250e-9) | (time >= 380e-9), 1.8, 0.0)
        low_from = 310e-9 if sleep_from is None else sleep_from
        low_to = 380e-9 if sleep_to is None else sleep_to
        bias_en = np.where((time >= 20e-9) & ((time < low_from) | (time >= low_to)), 1.8, 0.0)
        # first wake settles 100 ns after its en, the second 140 ns after its en
        amplitude = np.where((time >= 120e-9) & (time < 260e-9) | (time >= 520e-9), 2.0, 0.0)
        vout = amplitude * np.sin(2 * math.pi * F0 * time)
        ones = np.ones_like(time)
        return {"time": time, "vout": vout, "en": en, "bias_en": bias_en,
                "vccd": 1.8 * ones, "freq_hz": F0 * ones}

    def run_cli(self, columns):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "wakeup.dat"), columns)
            return subprocess.run([sys.executable, "-m", "measure", "rewake", folder],
                                  cwd=ROOT, capture_output=True, text=True)

    def test_second_wake_from_the_last_rise_of_en(self):
        data = self.columns()
        t_wake, _ = wake.wake_time(data["time"], data["vout"], data["en"], F0, 0.9, last_edge=True)
        self.assertAlmostEqual(t_wake * 1e9, 140.0, delta=0.5)
        # timed from the first rise the same run reads 500 ns
        t_first, _ = wake.wake_time(data["time"], data["vout"], data["en"], F0, 0.9)
        self.assertAlmostEqual(t_first * 1e9, 500.0, delta=0.5)

    def test_cli_prints_sleep_and_wake(self):
        result = self.run_cli(self.columns())
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["t_wake_ns"]), 140.0, delta=0.5)
        self.assertAlmostEqual(float(figures["sleep_ns"]), 70.0, delta=0.1)
        self.assertAlmostEqual(float(figures["pout_dbm"]), 16.02, delta=0.02)

    def test_sleep_is_the_low_time_before_the_last_rise(self):
        # a short sleep and a long one give their own lengths, not each other's
        for low_from, expected in ((370e-9, 10.0), (290e-9, 90.0)):
            with self.subTest(expected=expected):
                result = self.run_cli(self.columns(sleep_from=low_from))
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = dict(line.split(" = ") for line in result.stdout.splitlines())
                self.assertAlmostEqual(float(figures["sleep_ns"]), expected, delta=0.1)

    def test_no_sleep_or_no_bias_en_fails(self):
        awake = self.columns()
        awake["bias_en"] = np.where(awake["time"] >= 20e-9, 1.8, 0.0)
        result = self.run_cli(awake)
        self.assertEqual(result.returncode, 1)
        self.assertIn("never falls", result.stderr)
        missing = self.columns()
        del missing["bias_en"]
        result = self.run_cli(missing)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no vector", result.stderr)
        self.assertNotIn("=", result.stdout)


class InputTest(unittest.TestCase):

    def test_bad_files_fail(self):
        for name in ("garbled_number.dat", "short_row.dat", "no_time_first.dat",
                     "time_not_increasing.dat", "empty.dat", "missing.dat"):
            with self.subTest(name=name), self.assertRaises(MeasureError):
                read_wrdata(os.path.join(CASES, name))

    def test_missing_vector_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            time = grid(60e-9)
            write_wrdata(os.path.join(folder, "wakeup.dat"), {"time": time, "vout": np.sin(time)})
            result = subprocess.run([sys.executable, "-m", "measure", "wakeup", folder],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(result.returncode, 1)
            self.assertIn("no vector", result.stderr)
            self.assertNotIn("=", result.stdout)

    def test_cli_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            time = grid(300e-9)
            vout = np.where(time >= 60e-9, 2.0, 0.0) * np.sin(2 * math.pi * F0 * time)
            columns = {
                "time": time, "vout": vout, "en": np.where(time >= 20e-9, 1.8, 0.0),
                "vccd": np.full_like(time, 1.8), "freq_hz": np.full_like(time, F0),
            }
            write_wrdata(os.path.join(folder, "wakeup.dat"), columns)
            result = subprocess.run([sys.executable, "-m", "measure", "wakeup", folder],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["pout_dbm"]), 16.02, delta=0.02)
            self.assertAlmostEqual(float(figures["t_wake_ns"]), 40.0, delta=0.5)

    def test_drain_harmonics_come_from_the_drain(self):
        with tempfile.TemporaryDirectory() as folder:
            time = grid(80e-9)
            phase = 2 * math.pi * F0 * time
            ones = np.ones_like(time)
            # a class-f drain: dc, a flat top from its 3rd harmonic and a small 2nd; the output is clean
            vdrain = 3.3 + 3.0 * np.sin(phase) + 0.3 * np.sin(2 * phase) - 0.6 * np.sin(3 * phase)
            columns = {
                "time": time, "vout": 2.0 * np.sin(phase), "iload": 0.04 * np.sin(phase),
                "vdin": 1.5 * ones, "vdrain": vdrain, "idrain": -0.1 * np.sin(phase),
                "vmid": ones, "vgate": ones, "vsupply": 3.3 * ones, "vx1": ones, "vg1": ones,
                "vx2": ones, "vg2": ones, "psup": 0.2 * ones, "freq_hz": F0 * ones,
            }
            write_wrdata(os.path.join(folder, "awake.dat"), columns)
            result = subprocess.run([sys.executable, "-m", "measure", "rf", folder],
                                    cwd=ROOT, capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["drain_h2_dbc"]), -20.0, delta=0.1)
            self.assertAlmostEqual(float(figures["drain_h3_dbc"]), -13.98, delta=0.1)
            self.assertLess(float(figures["h3_dbc"]), -60.0)


if __name__ == "__main__":
    unittest.main()


class DevicePeakTest(unittest.TestCase):

    def nodes(self, time, **changes):
        phase = 2 * math.pi * F0 * time
        nodes = {"gate": 1.0 + 1.2 * np.sin(phase), "mid": 1.2 + 0.8 * np.sin(phase + math.pi),
                 "drain": 3.3 + 2.5 * np.sin(phase + math.pi), "supply": 3.3 + 0 * time,
                 "x1": 3.3 + 1.0 * np.sin(phase), "g1": 1.5 + 0.5 * np.sin(phase),
                 "x2": 3.3 + 1.4 * np.sin(phase), "g2": 1.5 + 0.7 * np.sin(phase)}
        nodes.update(changes)
        return nodes

    def window(self, time):
        return rf.settled_window(time, np.sin(2 * math.pi * F0 * time), F0)

    def test_known_peaks(self):
        time = grid(80e-9)
        peaks = stress.device_peaks(time, self.nodes(time), self.window(time))
        # drain and mid swing together, so m2's vds peaks at (3.3 - 1.2) + (2.5 - 0.8)
        self.assertAlmostEqual(peaks["vds_max_v"], 3.8, delta=0.01)
        # the outer gate of branch 2 at 4.7 v over its body is no oxide voltage, m2's gate to mid is
        self.assertAlmostEqual(peaks["vox_max_v"], 2.9, delta=0.01)
        # m2's gate at vdd over its source at the low point of mid is the largest gate-source voltage
        self.assertAlmostEqual(peaks["vgs_max_v"], 3.3 - (1.2 - 0.8), delta=0.01)
        self.assertAlmostEqual(peaks["vnode_min_v"], 0.4, delta=0.01)

    def test_worst_device_found_in_both_orders(self):
        time = grid(80e-9)
        phase = 2 * math.pi * F0 * time
        window = self.window(time)
        low_g1 = stress.device_peaks(time, self.nodes(time, g1=-0.2 + 0.1 * np.sin(phase)), window)
        low_g2 = stress.device_peaks(time, self.nodes(time, g2=-0.25 + 0.1 * np.sin(phase)), window)
        self.assertAlmostEqual(low_g1["vnode_min_v"], -0.3, delta=0.01)
        self.assertAlmostEqual(low_g2["vnode_min_v"], -0.35, delta=0.01)
        wide_gate = stress.device_peaks(time, self.nodes(time, gate=1.0 + 4.0 * np.sin(phase)), window)
        wide_x2 = stress.device_peaks(time, self.nodes(time, x2=3.3 + 4.2 * np.sin(phase)), window)
        self.assertAlmostEqual(wide_gate["vgs_max_v"], 5.0, delta=0.01)
        self.assertAlmostEqual(wide_gate["vox_max_v"], 5.0, delta=0.01)
        self.assertAlmostEqual(wide_x2["vgs_max_v"], 1.8 + 4.2 - 0.7, delta=0.01)
        # x2 dips 0.9 v under the body, but x2 - g2 stays the larger
        self.assertAlmostEqual(wide_x2["vox_max_v"], 1.8 + 4.2 - 0.7, delta=0.01)

    def test_missing_node_fails(self):
        time = grid(80e-9)
        nodes = self.nodes(time)
        del nodes["g2"]
        with self.assertRaises(MeasureError):
            stress.device_peaks(time, nodes, self.window(time))
