import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]/"model"))
from measure import MeasureError, frequency, fundamental, read_record, rising_crossings, worst  # noqa: E402


def sine(freq, amplitude=1.0, phase=0.0, stop=40e-9, points=20001):
    time = np.linspace(0, stop, points)
    return time, amplitude*np.cos(2*math.pi*freq*time + phase)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        time, signal = sine(600e6, phase=0.3)
        freq, first, last = frequency(time, signal, 5e-9, 35e-9)
        self.assertAlmostEqual(freq/600e6, 1, delta=1e-5)
        self.assertLess(first, last)

    def test_uneven_steps(self):
        time = np.sort(np.random.default_rng(7).uniform(0, 40e-9, 30000))
        freq, _, _ = frequency(time, np.sin(2*math.pi*550e6*time), 2e-9, 38e-9)
        self.assertAlmostEqual(freq/550e6, 1, delta=1e-4)

    def test_rising_edges_only(self):
        time, signal = sine(500e6, stop=10e-9)
        edges = rising_crossings(time, signal, 0, 10e-9)
        # cos rises through zero at three quarters of each period
        self.assertAlmostEqual(edges[0], 0.75/500e6, delta=1e-13)
        self.assertEqual(len(edges), 5)

    def test_too_few_crossings(self):
        time, signal = sine(100e6, stop=20e-9)
        with self.assertRaises(MeasureError):
            frequency(time, signal, 0, 20e-9)


class Fundamental(unittest.TestCase):
    def test_in_phase_and_quadrature(self):
        freq = 600e6
        time = np.linspace(0, 10/freq, 20001)
        signal = 0.7*np.cos(2*math.pi*freq*time) + 0.2*np.sin(2*math.pi*freq*time) + 0.3
        signal += 0.1*np.cos(3*2*math.pi*freq*time)
        phasor = fundamental(time, signal, freq, 0, 10/freq)
        self.assertAlmostEqual(phasor.real, 0.7, delta=1e-4)
        self.assertAlmostEqual(phasor.imag, -0.2, delta=1e-4)

    def test_inductor_admittance(self):
        # the current of 100 nH lags its voltage, so the admittance is -j/(w L)
        freq = 580e6
        w = 2*math.pi*freq
        time = np.linspace(0, 12/freq, 30001)
        voltage = np.cos(w*time)
        current = np.sin(w*time)/(w*100e-9)
        admittance = fundamental(time, current, freq, 0, 12/freq)/fundamental(time, voltage, freq, 0, 12/freq)
        self.assertAlmostEqual(-1/(w*admittance.imag)/100e-9, 1, delta=1e-4)
        self.assertAlmostEqual(admittance.real*w*100e-9, 0, delta=1e-4)

    def test_empty_window(self):
        time, signal = sine(600e6)
        with self.assertRaises(MeasureError):
            fundamental(time, signal, 600e6, 50e-9, 60e-9)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(worst([0.5, -1.5]), (1, -1.5))
        self.assertEqual(worst([-1.5, 0.5]), (0, -1.5))
        self.assertEqual(worst([1.2, 0.4]), (0, 1.2))
        self.assertEqual(worst([0.4, 1.2]), (1, 1.2))

    def test_nothing_or_nan(self):
        with self.assertRaises(MeasureError):
            worst([])
        with self.assertRaises(MeasureError):
            worst([0.1, float("nan")])


class Record(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_good_record(self):
        path = self.write(" time v(pc) v(pc_b)\n0 0.1 1.1\n1e-12 0.2 1.0\n")
        record = read_record(path, ["v(pc)", "v(pc_b)"])
        self.assertEqual(list(record["v(pc_b)"]), [1.1, 1.0])

    def test_missing_file(self):
        with self.assertRaises(MeasureError):
            read_record("/nonexistent/record.txt", ["v(pc)"])

    def test_missing_column(self):
        path = self.write(" time v(pc)\n0 0.1\n1e-12 0.2\n")
        with self.assertRaises(MeasureError):
            read_record(path, ["v(pc)", "v(pc_b)"])

    def test_garbled_row(self):
        path = self.write(" time v(pc)\n0 0.1\n1e-12 nan\n")
        with self.assertRaises(MeasureError):
            read_record(path, ["v(pc)"])
        path = self.write(" time v(pc)\n0 0.1\n1e-12 x\n")
        with self.assertRaises(MeasureError):
            read_record(path, ["v(pc)"])
        path = self.write(" time v(pc)\n0 0.1\n1e-12\n")
        with self.assertRaises(MeasureError):
            read_record(path, ["v(pc)"])

    def test_time_backwards(self):
        path = self.write(" time v(pc)\n1e-12 0.1\n0 0.2\n")
        with self.assertRaises(MeasureError):
            read_record(path, ["v(pc)"])


if __name__ == "__main__":
    unittest.main()
