import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import dc_post  # noqa: E402

TIMING = {"tstart": 20e-9, "period": 15.625e-9, "ncycles": 240, "vdd": 1.8}
PATTERN = [1, 1, -1, 1, 1, -1, 1, -1]          # mean 0.25, the bench's input


def make_waves(bits, i1_held, i2_held, timing=TIMING, step=0.2e-9):
    """DOUT changes 3 ns after each falling clock edge; I1 and I2 hold one value per cycle."""
    start, period = timing["tstart"], timing["period"]
    cycles = int(timing["ncycles"])
    time = np.arange(0, start + (cycles + 1) * period, step)
    dout = np.zeros_like(time)
    i1 = np.zeros_like(time)
    i2 = np.zeros_like(time)
    for cycle in range(1, cycles + 1):
        change = start + (cycle - 1) * period + period / 2 + 3e-9
        dout[time >= change] = timing["vdd"] if bits[cycle - 1] > 0 else 0.0
        begin = start + (cycle - 1) * period
        i1[time >= begin] = i1_held[cycle - 1]
        i2[time >= begin] = i2_held[cycle - 1]
    vcm = timing["vdd"] / 2
    return {"time": time, "v(dout)": dout,
            "v(xdut.i1p)": vcm + i1 / 2, "v(xdut.i1n)": vcm - i1 / 2,
            "v(xdut.i2p)": vcm + i2 / 2, "v(xdut.i2n)": vcm - i2 / 2}


def repeat(pattern, cycles=240):
    return np.resize(np.array(pattern, dtype=float), cycles)


class Figures(unittest.TestCase):
    def test_mean_of_the_input_gives_no_error(self):
        bits = repeat(PATTERN)
        result, _ = dc_post.figures(make_waves(bits, np.zeros(240), np.zeros(240)), TIMING)
        self.assertAlmostEqual(result["mean_error_pct"], 0.0)

    def test_swapped_sign_and_doubled_mean_are_caught(self):
        bits = repeat(PATTERN)
        result, _ = dc_post.figures(make_waves(-bits, np.zeros(240), np.zeros(240)), TIMING)
        self.assertAlmostEqual(result["mean_error_pct"], 50.0)
        doubled = repeat([1, 1, 1, -1])                  # mean 0.5
        result, _ = dc_post.figures(make_waves(doubled, np.zeros(240), np.zeros(240)), TIMING)
        self.assertAlmostEqual(result["mean_error_pct"], 25.0)

    def test_settling_cycles_are_left_out(self):
        bits = repeat(PATTERN)
        bits[:40] = 1.0
        result, _ = dc_post.figures(make_waves(bits, np.zeros(240), np.zeros(240)), TIMING)
        self.assertAlmostEqual(result["mean_error_pct"], 0.0)

    def test_peaks_take_the_larger_side_in_either_order(self):
        bits = repeat(PATTERN)
        for first, second in ((0.5, -0.7), (-0.7, 0.5)):
            i1 = np.zeros(240)
            i1[100], i1[150] = first, second
            i2 = 0.5 * i1
            result, _ = dc_post.figures(make_waves(bits, i1, i2), TIMING)
            self.assertAlmostEqual(result["int1_peak_v"], 0.7, places=6)
            self.assertAlmostEqual(result["int2_peak_v"], 0.35, places=6)

    def test_rms_scales_with_the_swing(self):
        bits = repeat(PATTERN)
        i1 = repeat([0.3, -0.3])
        small, _ = dc_post.figures(make_waves(bits, i1, np.zeros(240)), TIMING)
        large, _ = dc_post.figures(make_waves(bits, 2 * i1, np.zeros(240)), TIMING)
        self.assertAlmostEqual(small["int1_rms_v"], 0.3, places=6)
        self.assertAlmostEqual(large["int1_rms_v"], 0.6, places=6)

    def test_undecided_output_fails(self):
        waves = make_waves(repeat(PATTERN), np.zeros(240), np.zeros(240))
        waves["v(dout)"][:] = 0.9
        with self.assertRaises(ValueError):
            dc_post.figures(waves, TIMING)

    def test_short_run_fails(self):
        waves = make_waves(repeat(PATTERN), np.zeros(240), np.zeros(240))
        cut = waves["time"] < 2e-6
        with self.assertRaises(ValueError):
            dc_post.figures({name: values[cut] for name, values in waves.items()}, TIMING)


class Power(unittest.TestCase):
    VALUES = {"power_mw": 4.607, "power_ota1_mw": 2.101, "power_ota2_mw": 0.902, "power_bias_mw": 0.455,
              "power_clock_mw": 0.611, "power_logic_mw": 0.073, "power_references_mw": 0.465}

    def log(self, values, order=None):
        names = order or list(values)
        return "\n".join(["Circuit: Knisto", "tran done"] + [f"{name} = {values[name]}" for name in names]) + "\n"

    def test_reads_every_figure_by_name(self):
        found = dc_post.read_power(self.log(self.VALUES))
        self.assertEqual(found, self.VALUES)

    def test_order_of_lines_does_not_matter(self):
        found = dc_post.read_power(self.log(self.VALUES, order=list(reversed(list(self.VALUES)))))
        self.assertEqual(found, self.VALUES)

    def test_total_is_not_taken_from_a_block_line(self):
        values = dict(self.VALUES)
        del values["power_mw"]
        with self.assertRaises(ValueError):
            dc_post.read_power(self.log(values))

    def test_missing_figure_fails(self):
        values = dict(self.VALUES)
        del values["power_logic_mw"]
        with self.assertRaises(ValueError):
            dc_post.read_power(self.log(values))

    def test_repeated_figure_fails(self):
        text = self.log(self.VALUES) + "power_ota1_mw = 2.5\n"
        with self.assertRaises(ValueError):
            dc_post.read_power(text)

    def test_garbled_figure_fails(self):
        for bad in ("failed", "nan", "$&power_clock_mw"):
            with self.subTest(bad=bad):
                values = dict(self.VALUES, power_clock_mw=bad)
                with self.assertRaises(ValueError):
                    dc_post.read_power(self.log(values))


class Files(unittest.TestCase):
    def run_post(self, folder):
        script = os.path.join(HERE, "..", "benches", "dc_post.py")
        return subprocess.run([sys.executable, script, folder], capture_output=True, text=True)

    def write_run(self, folder, garble=False):
        waves = make_waves(repeat(PATTERN), np.zeros(240), np.zeros(240))
        names = list(waves)
        with open(os.path.join(folder, "dc_wave.txt"), "w") as handle:
            handle.write(" ".join(names) + "\n")
            np.savetxt(handle, np.column_stack([waves[name] for name in names]))
            if garble:
                handle.write("1.0 nan-ish 2\n")
        with open(os.path.join(folder, "dc_timing.txt"), "w") as handle:
            handle.write("timing tstart=2e-08 period=1.5625e-08 ncycles=240 vdd=1.8\n")
        with open(os.path.join(folder, "dc_cpu.txt"), "w") as handle:
            handle.write("cpu_s = 12.5\n")

    def test_complete_run_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            done = self.run_post(folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("mean_error_pct = 0\n", done.stdout)
            self.assertIn("cpu_s = 12.5\n", done.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            os.remove(os.path.join(folder, "dc_wave.txt"))
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder, garble=True)
            self.assertNotEqual(self.run_post(folder).returncode, 0)

    def test_missing_cpu_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_run(folder)
            with open(os.path.join(folder, "dc_cpu.txt"), "w") as handle:
                handle.write("garbage\n")
            self.assertNotEqual(self.run_post(folder).returncode, 0)


if __name__ == "__main__":
    unittest.main()
