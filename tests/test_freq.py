import io
import os
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import freq  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "freq.py")
CASES = os.path.join(HERE, "cases")


def square(frequency, duration, vdd=1.8, duty=0.5, step=20e-9, start=0.0):
    """A clock with 100 ns edges, sampled on an uneven grid."""
    time = np.arange(0.0, duration, step)
    time = time + 0.3 * step * np.sin(time * 7.1e5)
    phase = ((time - start) * frequency) % 1.0
    rise = 100e-9 * frequency
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < duty, 1.0,
                              np.where(phase < duty + rise, 1.0 - (phase - duty) / rise, 0.0)))
    value = np.where(time < start, 0.0, value)
    return time, vdd * value


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_script(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


class Crossings(unittest.TestCase):

    def test_rising_edges_of_a_ramp(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.0, 0.0, 1.0])
        np.testing.assert_allclose(freq.crossings(time, value, 0.25), [0.25, 2.25])
        np.testing.assert_allclose(freq.crossings(time, value, 0.25, "fall"), [1.75])

    def test_known_frequency(self):
        time, value = square(100e3, 200e-6)
        rises = freq.crossings(time, value, 0.9)
        self.assertAlmostEqual(freq.mean_frequency(rises, 10e-6), 100e3, delta=20.0)

    def test_window_must_hold_the_periods(self):
        time, value = square(100e3, 200e-6)
        rises = freq.crossings(time, value, 0.9)
        self.assertAlmostEqual(freq.mean_frequency(rises, 10e-6, end=95e-6), 100e3, delta=20.0)
        with self.assertRaises(freq.MeasureError):
            freq.mean_frequency(rises, 10e-6, end=85e-6)

    def test_half_and_double_are_told_apart(self):
        for truth in (50e3, 100e3, 200e3):
            time, value = square(truth, 400e-6)
            rises = freq.crossings(time, value, 0.9)
            self.assertAlmostEqual(freq.mean_frequency(rises, 10e-6) / truth, 1.0, places=3)

    def test_edge_choice_is_kept(self):
        time, value = square(100e3, 100e-6, duty=0.3)
        rises = freq.crossings(time, value, 0.9, "rise")
        falls = freq.crossings(time, value, 0.9, "fall")
        self.assertAlmostEqual((falls[0] - rises[0]) * 1e6, 3.0, delta=0.01)

    def test_bad_edge_name(self):
        with self.assertRaises(ValueError):
            freq.crossings([0, 1], [0, 1], 0.5, "both")


class Runts(unittest.TestCase):

    def test_runt_fails(self):
        time, value = square(100e3, 100e-6)
        glitch = (time > 52.0e-6) & (time < 52.04e-6)
        value = np.where(glitch, 0.0, value)
        with self.assertRaises(freq.MeasureError) as caught:
            freq.check_runts(time, value, 0.9, 10e-6, 100e-6)
        self.assertIn("runt on the clock at 52.0", str(caught.exception))

    def test_sound_clock_passes(self):
        time, value = square(145e3, 100e-6)
        freq.check_runts(time, value, 0.9, 10e-6, 100e-6)

    def test_runt_outside_the_window_is_not_judged(self):
        time, value = square(100e3, 100e-6)
        value = np.where((time > 5.0e-6) & (time < 5.04e-6), 0.0, value)
        freq.check_runts(time, value, 0.9, 10e-6, 100e-6)


class Figures(unittest.TestCase):

    def test_error_is_a_magnitude(self):
        self.assertAlmostEqual(freq.error_pct(98e3), 2.0)
        self.assertAlmostEqual(freq.error_pct(102e3), 2.0)
        self.assertAlmostEqual(freq.error_pct(100e3), 0.0)

    def test_worst_drift_in_both_orders(self):
        values = [101.0, 97.0, 100.5]
        self.assertAlmostEqual(freq.worst_drift_pct(values, 100.0), 3.0)
        self.assertAlmostEqual(freq.worst_drift_pct(values[::-1], 100.0), 3.0)
        self.assertAlmostEqual(freq.worst_drift_pct([99.0, 102.0], 100.0), 2.0)
        self.assertAlmostEqual(freq.worst_drift_pct([102.0, 99.0], 100.0), 2.0)

    def test_trim_steps(self):
        falling = [145e3, 143.5e3, 142.8e3, 140e3]
        self.assertEqual(freq.trim_steps_khz(falling), (0.7, 2.8))
        self.assertEqual(freq.trim_steps_khz(falling[::-1]), (-2.8, 2.8))
        step_min, step_max = freq.trim_steps_khz([100e3, 100.5e3, 99e3])
        self.assertAlmostEqual(step_min, -0.5)
        self.assertAlmostEqual(step_max, 1.5)

    def test_cover_takes_the_nearer_end(self):
        self.assertAlmostEqual(freq.cover_khz(140e3, 70e3), 30.0)
        self.assertAlmostEqual(freq.cover_khz(110e3, 70e3), 10.0)
        self.assertAlmostEqual(freq.cover_khz(140e3, 95e3), 5.0)
        self.assertAlmostEqual(freq.cover_khz(98e3, 70e3), -2.0)

    def test_steady_start_skips_the_settling(self):
        periods = [14e-6, 12e-6, 10.5e-6, 10.15e-6] + [10e-6] * 12
        rises = np.concatenate([[5e-6], 5e-6 + np.cumsum(periods)])
        self.assertAlmostEqual(freq.first_steady(rises) * 1e6, rises[3] * 1e6, places=6)

    def test_steady_start_must_come_before_the_search(self):
        rises = np.arange(0.0, 20) * 10e-6
        with self.assertRaises(freq.MeasureError):
            freq.first_steady(rises, before=50e-6)

    def test_slot_takes_its_last_period(self):
        rises = np.array([0.0, 10e-6, 20e-6, 32e-6, 44e-6, 56e-6])
        self.assertAlmostEqual(freq.slot_frequency(rises, 15e-6, 60e-6), 1 / 12e-6)
        self.assertAlmostEqual(freq.slot_frequency(rises, 15e-6, 60e-6, periods=2), 1 / 12e-6)
        self.assertAlmostEqual(freq.slot_frequency(rises, 5e-6, 60e-6, periods=3), 1 / 12e-6)
        with self.assertRaises(freq.MeasureError):
            freq.slot_frequency(rises, 5e-6, 60e-6, periods=4)

    def test_slot_never_uses_the_period_of_the_change(self):
        rises = np.array([0.0, 10e-6, 20e-6, 32e-6])
        with self.assertRaises(freq.MeasureError):
            freq.slot_frequency(rises, 15e-6, 40e-6, periods=1)
        with self.assertRaises(freq.MeasureError):
            freq.slot_frequency(rises, 5e-6, 40e-6, periods=2)


class StartupFile(unittest.TestCase):

    def test_known_start_up(self):
        vdd = 1.8
        time, osc = square(100e3, 400e-6, vdd=vdd, start=30e-6)
        done = np.where(time > 250e-6, vdd, 0.0)
        trims = [np.where(time > 200e-6, vdd, 0.0)] + [np.zeros_like(time)] * 5
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "startup.txt")
            write_table(path, ["time", "osc", "done"] + [f"trim{bit}" for bit in range(6)],
                        [time, osc, done] + trims)
            output = io.StringIO()
            with redirect_stdout(output):
                freq.main(["startup", path, "--vdd", str(vdd)])
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertAlmostEqual(float(figures["t_osc_us"]), 30.0, delta=0.2)
        self.assertAlmostEqual(float(figures["cal_err_pct"]), 0.0, delta=0.05)
        self.assertEqual(figures["cal_code"], "1")

    def test_no_done_fails(self):
        time, osc = square(100e3, 100e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "startup.txt")
            write_table(path, ["time", "osc", "done"] + [f"trim{bit}" for bit in range(6)],
                        [time, osc, 0 * time] + [0 * time] * 6)
            result = run_script("startup", path, "--vdd", "1.8")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cal_done never rose", result.stderr)


class StartFile(unittest.TestCase):

    def test_known_start_and_frequency(self):
        vdd = 1.5
        time, osc = square(80e3, 300e-6, vdd=vdd, start=42e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "start.txt")
            write_table(path, ["time", "osc"], [time, osc])
            result = run_script("start", path, "--vdd", str(vdd))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["t_osc_us"]), 42.0, delta=0.2)
        self.assertAlmostEqual(float(figures["f_khz"]), 80.0, delta=0.05)

    def test_too_few_periods_fail(self):
        time, osc = square(100e3, 60e-6, start=10e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "start.txt")
            write_table(path, ["time", "osc"], [time, osc])
            result = run_script("start", path, "--vdd", "1.8")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("within 2%", result.stderr)


class FrequencyFile(unittest.TestCase):

    def run_frequency(self, time, osc, *args):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write_table(path, ["time", "osc"], [time, osc])
            return run_script("frequency", path, "--vdd", "1.8", *args)

    def test_two_periods_of_a_known_clock(self):
        time, osc = square(90e3, 60e-6, start=20e-6)
        result = self.run_frequency(time, osc, "--after", "25e-6", "--periods", "2")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(float(result.stdout.split(" = ")[1]), 90.0, delta=0.05)

    def test_more_periods_than_the_run_holds_fail(self):
        time, osc = square(90e3, 60e-6, start=20e-6)
        result = self.run_frequency(time, osc, "--after", "25e-6", "--periods", "4")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("4 needed", result.stderr)

    def test_runt_after_the_start_fails(self):
        time, osc = square(90e3, 60e-6, start=20e-6)
        osc = np.where((time > 40.2e-6) & (time < 40.6e-6), 1.8, osc)
        result = self.run_frequency(time, osc, "--after", "25e-6", "--periods", "2")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("runt", result.stderr)


def with_runt(time, value, at, width=1e-9, vdd=1.8):
    """The clock with a high pulse of width from at, drawn with 0.05 ns edges in a low phase."""
    keep = (time < at - 0.1e-9) | (time > at + width + 0.1e-9)
    runt_time = [at - 0.05e-9, at, at + width, at + width + 0.05e-9]
    order = np.argsort(np.concatenate([time[keep], runt_time]))
    return (np.concatenate([time[keep], runt_time])[order],
            np.concatenate([value[keep], [0.0, vdd, vdd, 0.0]])[order])


class RuntsFile(unittest.TestCase):

    def run_runts(self, time, osc, *args):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write_table(path, ["time", "osc"], [time, osc])
            result = run_script("runts", path, "--vdd", "1.8", *args)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        return result, figures

    def test_runts_before_a_rise_are_counted_once_each(self):
        time, osc = square(100e3, 100e-6)
        for at in (40e-6 - 9e-9, 70e-6 - 9e-9):
            time, osc = with_runt(time, osc, at)
        result, figures = self.run_runts(time, osc, "--after", "25e-6", "--periods", "4")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures, {"periods": "6", "runts": "2"})

    def test_sound_clock_has_none(self):
        time, osc = square(145e3, 100e-6)
        result, figures = self.run_runts(time, osc, "--after", "25e-6", "--periods", "4")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["runts"], "0")

    def test_runt_before_the_window_is_not_counted(self):
        time, osc = with_runt(*square(100e3, 100e-6), 20e-6 - 9e-9)
        result, figures = self.run_runts(time, osc, "--after", "25e-6", "--periods", "4")
        self.assertEqual(figures["runts"], "0")

    def test_a_stopped_clock_fails(self):
        time, osc = square(100e3, 100e-6)
        osc = np.where(time > 50e-6, 0.0, osc)
        result, _ = self.run_runts(time, osc, "--after", "25e-6", "--periods", "4")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("4 needed", result.stderr)


class PeriodsFile(unittest.TestCase):

    def test_each_period_is_listed(self):
        time, osc = square(50e3, 100e-6, start=10e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            write_table(path, ["time", "osc"], [time, osc])
            result = run_script("periods", path, "--vdd", "1.8")
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = [line.split() for line in result.stdout.splitlines()]
        self.assertEqual(len(rows), 4)
        self.assertAlmostEqual(float(rows[0][0]) * 1e6, 10.05, delta=0.02)
        for row in rows:
            self.assertAlmostEqual(float(row[1]), 50.0, delta=0.02)


class BadInput(unittest.TestCase):

    def check_fails(self, path, message):
        result = run_script("frequency", path, "--vdd", "1.8", "--after", "0")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        self.check_fails(os.path.join(CASES, "no_such_file.txt"), "cannot read")

    def test_empty_file(self):
        self.check_fails(os.path.join(CASES, "empty.txt"), "empty file")

    def test_garbled_file(self):
        self.check_fails(os.path.join(CASES, "garbled.txt"), "not a number")

    def test_short_row(self):
        self.check_fails(os.path.join(CASES, "short_row.txt"), "columns")

    def test_no_header(self):
        self.check_fails(os.path.join(CASES, "no_header.txt"), "header")

    def test_time_going_back(self):
        self.check_fails(os.path.join(CASES, "time_back.txt"), "time does not rise")

    def test_no_oscillation(self):
        self.check_fails(os.path.join(CASES, "flat.txt"), "whole periods")

    def test_bad_slots(self):
        result = run_script("trim", os.path.join(CASES, "flat.txt"), "--vdd", "1.8",
                            "--slots", os.path.join(CASES, "garbled.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("expected 'code start end'", result.stderr)


if __name__ == "__main__":
    unittest.main()
