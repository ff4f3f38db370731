import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

CASES = HERE / "cases"


class SampleHeader(unittest.TestCase):
    def test_mismatch_on_and_seed_set(self):
        text = blocks.sample_header(CASES / "header_tt.spice", 4)
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".option seed=4\n", text)
        self.assertNotIn("MC_MM_SWITCH=0", text)
        self.assertIn(".param vdd=1.8", text)

    def test_header_without_switch(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(".option seed=1\n.param vdd=1.8\n")
            with self.assertRaises(blocks.SimulationError):
                blocks.sample_header(path, 2)


class Extraction(unittest.TestCase):
    def test_extracted(self):
        self.assertEqual(blocks.check_extracted(CASES / "netlist_extracted.spice"), 1.0)

    def test_schematic_fails(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.check_extracted(CASES / "netlist_schematic.spice")

    def test_no_comparator_fails(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.check_extracted(CASES / "header_tt.spice")


class Decks(unittest.TestCase):
    def test_fixture_subcircuits(self):
        text = blocks.subcircuits(ROOT / "benches/loop_fixture.inc", ["rails", "phase2"])
        self.assertTrue(text.startswith(".subckt rails"))
        self.assertIn(".subckt phase2", text)
        self.assertEqual(text.count(".ends"), 2)
        self.assertNotIn("xd2v", text)

    def test_missing_subcircuit(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.subcircuits(ROOT / "benches/loop_fixture.inc", ["rails", "nosuch"])

    def test_unfilled_placeholder(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.render(ROOT / "benches/model/int_gain.sp", {"HEADER": "h", "NETLIST": "n"})

    def test_parent_capacitors(self):
        for stage, tops in (("int1", blocks.TOP_NAMES), ("int2", ())):
            found = blocks.parent_capacitors(stage, ROOT)
            self.assertEqual(sorted(found), sorted(blocks.CAPACITOR_NAMES + tops))
            self.assertTrue(all("w=" in text and "l=" in text for units in found.values() for text in units))

    def test_integrating_capacitors_are_sampling_units(self):
        expected = {"int1": 2, "int2": 2, "int3": 4, "int4": 2}
        for stage, count in expected.items():
            found = blocks.parent_capacitors(stage, ROOT)
            for side in "pn":
                self.assertEqual(len(found[f"xcs{side}"]), 1)
                self.assertEqual(found[f"xci{side}"], found[f"xcs{side}"] * count, stage)

    def test_parent_without_ci_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells"
            path.mkdir()
            text = (ROOT / "cells/int3.spice").read_text()
            (path / "int3.spice").write_text("\n".join(line for line in text.splitlines()
                                                      if not line.startswith("xcin")))
            with self.assertRaises(blocks.SimulationError):
                blocks.parent_capacitors("int3", Path(folder))

    def test_parent_with_one_top_plate_capacitor_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cells"
            path.mkdir()
            text = (ROOT / "cells/int1.spice").read_text()
            (path / "int1.spice").write_text("\n".join(line for line in text.splitlines()
                                                      if not line.startswith("xctn")))
            with self.assertRaises(blocks.SimulationError):
                blocks.parent_capacitors("int1", Path(folder))

    def test_units_are_summed(self):
        lines, total = blocks.capacitor_units("xint3_xcip", ["w=6.92 l=6.92"] * 4)
        self.assertEqual(len(lines), 4)
        self.assertEqual(lines[2], "xint3_xcip_3 0 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92")
        self.assertEqual(total.count("+"), 3)
        self.assertIn("@c.xint3_xcip_4.c1[capacitance]", total)


class Figures(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_meas_and_echo_lines(self):
        path = self.write("u3                  =  -1.944812e-03\ngm_ms = 3.74393\n")
        self.assertEqual(blocks.read_figures(path, ["u3", "gm_ms"]), {"u3": -1.944812e-3, "gm_ms": 3.74393})

    def test_missing_or_garbled(self):
        for text in ("gm_ms = 3.7\n", "gm_ms = 3.7\nu3 = \n", "gm_ms = 3.7\nu3 = nan\n", "gm_ms = x\nu3 = 1\n"):
            with self.assertRaises(blocks.SimulationError, msg=text):
                blocks.read_figures(self.write(text), ["u3", "gm_ms"])


    def test_log_faults(self):
        stepping = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
        self.assertEqual(blocks.log_faults(stepping + "Note: Source stepping completed\nu3 = 1\n"), [])
        self.assertEqual(blocks.log_faults(stepping + "Note: True gmin stepping completed\n"), [])
        self.assertEqual(blocks.log_faults(stepping + "Warning: source stepping failed\n"),
                         ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed"])
        self.assertEqual(len(blocks.log_faults("meas tran x1 when v(a)=2 rise=1 failed!\n")), 1)
        self.assertEqual(len(blocks.log_faults("Error: measure  x1  when(WHEN) : out of interval\n")), 1)
        self.assertEqual(blocks.log_faults("cm_error_v = 0.0071\n"), [])


class Search(unittest.TestCase):
    def test_threshold_midpoint(self):
        cycles = [{"u": -2e-3, "decision": -1}, {"u": 1e-3, "decision": 1}, {"u": -0.5e-3, "decision": 1},
                  {"u": -1e-3, "decision": -1}]
        self.assertAlmostEqual(blocks.threshold(cycles, "test"), -0.75e-3)

    def test_threshold_skips_undecided(self):
        cycles = [{"u": -2e-3, "decision": -1}, {"u": 1e-3, "decision": 1}, {"u": 3e-3, "decision": 0}]
        self.assertAlmostEqual(blocks.threshold(cycles, "test"), -0.5e-3)

    def test_threshold_beyond_search(self):
        cycles = [{"u": -2e-3, "decision": 1}, {"u": -3e-3, "decision": 1}]
        with self.assertRaises(blocks.SimulationError):
            blocks.threshold(cycles, "test")

    def test_schedule_windows(self):
        schedule = blocks.Schedule()
        schedule.fixed(0.0)
        steps = [0.08, 0.04, 0.02]
        for step in steps:
            schedule.test("a", step)
        values = schedule.values()
        numbers = [float(word) for word in values["WINDOW_A"].split()]
        times, currents = np.array(numbers[0::2]), np.array(numbers[1::2])
        self.assertTrue(np.all(np.diff(times) > 0))

        # Each window moves the search level by its step, and the last test needs none.
        moved = np.trapezoid(currents, times) / blocks.SEARCH_CAPACITANCE
        self.assertAlmostEqual(moved, sum(steps[:-1]), places=9)
        self.assertEqual(values["CYCLES"], "1 2 3 4")
        self.assertEqual(values["WINDOW_B"], "0 0")

    def test_schedule_select_follows_cycles(self):
        schedule = blocks.Schedule()
        schedule.fixed(0.5)
        schedule.test("b", 0.01)
        schedule.fixed(-0.5)
        values = schedule.values()
        fixed = [float(word) for word in values["FIXED"].split()]
        select = [float(word) for word in values["SELECT_B"].split()]
        self.assertEqual(fixed[1::2], [0.5, 0.5, 0.0, 0.0, -0.5])
        self.assertEqual(select[1::2], [0.0, 0.0, 1.0, 1.0, 0.0])


# phase edges in ns from CLK rising, near those of the clock generator bench at tt
PHASES = {"p1": (2.25, 8.65), "p1d": (2.32, 8.79), "p2": (9.47, 16.38), "p2d": (9.58, 16.52), "p2l": (13.24, 16.16),
          "edge_10_90": 0.18}


def phase_waves(phases, cycles=9, supply=1.8, shift_ns=None):
    """Waveforms of the edge deck with the given 50 % edges and 10-90 % edge time, CLK rising at
    1 ns plus whole periods. shift_ns moves P1D_2's fall in one cycle."""
    period = blocks.CLOCK_PERIOD * 1e9
    time = np.arange(0, (cycles + 2) * period, 0.005)
    ramp = phases["edge_10_90"] / 0.8

    def pulse(rise, fall, delays=None):
        level = np.zeros_like(time)
        for cycle in range(cycles + 1):
            start = 1.0 + cycle * period
            late = (delays or {}).get(cycle, 0.0)
            up = np.clip((time - (start + rise) + ramp / 2) / ramp, 0, 1)
            down = np.clip((time - (start + fall + late) + ramp / 2) / ramp, 0, 1)
            level = np.maximum(level, np.minimum(up, 1 - down))
        return supply * level

    waves = {"time": time * 1e-9, "v(vdd_source)": np.full(time.size, supply), "v(clk)": pulse(0.0, period / 2)}
    for name in blocks.EDGE_PHASES:
        delays = {6: shift_ns} if (shift_ns and name == "p1d") else None
        waves[f"v({name}_2)"] = pulse(*phases[name], delays)
    for name in ("p1", "p1d", "p2", "p2d"):
        waves[f"v({name}b_2)"] = supply - waves[f"v({name}_2)"]
    return waves


class PhaseEdges(unittest.TestCase):
    def test_known_edges_read_back(self):
        phases = blocks.phase_edges(phase_waves(PHASES))
        for name in blocks.EDGE_PHASES:
            for found, expected in zip(phases[name], PHASES[name]):
                self.assertAlmostEqual(found, expected, delta=0.005, msg=name)
        self.assertAlmostEqual(phases["edge_10_90"], 0.18, delta=0.01)
        blocks.check_phases(phases)

    def test_edge_that_moves_between_cycles_fails(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.phase_edges(phase_waves(PHASES, shift_ns=0.3))

    def test_missing_pulse_fails(self):
        waves = phase_waves(PHASES)
        waves["v(p2d_2)"] = np.zeros_like(waves["time"])
        with self.assertRaises(blocks.SimulationError):
            blocks.phase_edges(waves)

    def test_swapped_phases_fail_the_order(self):
        for first, second in (("p1", "p1d"), ("p2", "p2d")):
            swapped = dict(PHASES, **{first: PHASES[second], second: PHASES[first]})
            with self.assertRaises(blocks.SimulationError, msg=first):
                blocks.check_phases(swapped)

    def test_overlapping_phases_fail_the_order(self):
        with self.assertRaises(blocks.SimulationError):
            blocks.check_phases(dict(PHASES, p2=(8.7, 16.38)))

    def test_held_state_is_read_just_before_p1_falls(self):
        text = blocks.clocked_deck("int4", "header", "netlist", Path("."), PHASES)[0]
        times = [float(line.split("at=")[1]) for line in text.splitlines() if line.startswith("meas tran held")]
        period = blocks.CLOCK_PERIOD
        fall = PHASES["p1"][1] * 1e-9
        np.testing.assert_allclose(times, [cycle * period + fall - blocks.SAMPLE_LEAD_NS * 1e-9 for cycle in range(len(times))], rtol=1e-6)

    def test_clocked_decks_carry_the_real_loads(self):
        for stage in ("int3", "int4"):
            lines = blocks.clocked_deck(stage, "header", "netlist", Path("."), PHASES)[0].splitlines()
            cells = [line.split()[-1] for line in lines if line.startswith("x")]
            self.assertIn("ffsum", cells)
            self.assertIn("ffcap2", cells)
            self.assertIn("int4", cells)
            self.assertEqual(cells.count("int3"), 1 if stage == "int3" else 0)


class ClockedFit(unittest.TestCase):
    @staticmethod
    def integrate(stage, gain, ref_gain=0.0, leak=0.0, offset=0.0):
        inputs, signs = blocks.clocked_sequence(stage)
        states = [0.1]
        for level, sign in zip(inputs[:-1], signs[:-1]):
            states.append((1 - leak) * states[-1] + gain * level - ref_gain * sign + offset)
        return np.array(states), np.array(inputs), np.array(signs)

    def test_known_third_integrator(self):
        states, inputs, signs = self.integrate("int3", 0.243, 0.239, 0.012, 0.002)
        fit = blocks.fit_cycles(states, inputs, signs)
        self.assertAlmostEqual(fit["gain"], 0.243, places=9)
        self.assertAlmostEqual(fit["ref_gain"], 0.239, places=9)
        self.assertAlmostEqual(fit["leak"], 0.012, places=9)
        self.assertAlmostEqual(fit["constant"], 0.002, places=9)

    def test_known_fourth_integrator(self):
        states, inputs, _ = self.integrate("int4", 0.47, leak=0.016)
        fit = blocks.fit_cycles(states, inputs)
        self.assertAlmostEqual(fit["gain"], 0.47, places=9)
        self.assertAlmostEqual(fit["leak"], 0.016, places=9)
        self.assertIsNone(fit["ref_gain"])

    def test_late_settling_is_not_read_as_leak(self):
        # 2 % of each step lands one cycle late; the plain fit reads part of it as a leak.
        inputs, signs = blocks.clocked_sequence("int4")
        states, late = [0.1], 0.0
        for level in inputs[:-1]:
            states.append(states[-1] + 0.49 * level + late)
            late = 0.02 * 0.49 * level
        states = np.array(states)
        fit = blocks.fit_cycles(states, np.array(inputs), carry=True)
        self.assertAlmostEqual(fit["gain"], 0.49, places=9)
        self.assertAlmostEqual(fit["carry"], 0.0098, places=9)
        self.assertAlmostEqual(fit["leak"], 0.0, places=9)
        self.assertGreater(abs(blocks.fit_cycles(states, np.array(inputs))["leak"]), 1e-3)

    def test_swapped_sign_reads_negative(self):
        states, inputs, signs = self.integrate("int3", 0.25, 0.25)
        self.assertAlmostEqual(blocks.fit_cycles(states, inputs, -signs)["ref_gain"], -0.25, places=9)

    def test_sequences_stay_in_range_and_separate_the_terms(self):
        for stage, gain, ref_gain in (("int3", 0.25, 0.25), ("int4", 0.5, 0.0)):
            states, inputs, signs = self.integrate(stage, gain, ref_gain)
            self.assertLess(np.max(np.abs(states)), 0.45)
            self.assertEqual(len(states), blocks.CLOCKED_WARMUP + blocks.CLOCKED_FITTED)
            self.assertGreater(np.ptp(states), 0.2)

    def test_clocked_phases_do_not_overlap(self):
        count = 6
        times = np.linspace(0.5e-9, count * blocks.CLOCK_PERIOD, 20000)
        levels = {}
        for name in ("p1", "p1d", "p2", "p2d"):
            text = blocks.clocked_phase(name, count, PHASES, high=1.0, low=0.0)
            values = np.array(text[4:-1].split(), dtype=float).reshape(-1, 2)
            self.assertTrue(np.all(np.diff(values[:, 0]) > 0), name)
            levels[name] = np.interp(times, values[:, 0], values[:, 1]) > 0.5
        for first, second in (("p1", "p2"), ("p1d", "p2d"), ("p1", "p2d"), ("p1d", "p2")):
            self.assertFalse(np.any(levels[first] & levels[second]), f"{first} and {second}")
        # The delayed phases open after their own phase
        falls = {name: times[np.flatnonzero(levels[name][:-1] & ~levels[name][1:])] for name in levels}
        np.testing.assert_array_less(falls["p1"], falls["p1d"])
        np.testing.assert_array_less(falls["p2"], falls["p2d"])

    def test_garbled_or_missing_cycles_fail(self):
        states, inputs, signs = self.integrate("int3", 0.25, 0.25)
        garbled = states.copy()
        garbled[5] = np.nan
        cases = [(garbled, inputs, signs), (states[:-1], inputs, signs), (states[:4], inputs[:4], signs[:4]),
                 (states, inputs, signs * 0.5), (states, np.zeros_like(inputs), signs)]
        for states_case, inputs_case, signs_case in cases:
            with self.assertRaises(ValueError):
                blocks.fit_cycles(states_case, inputs_case, signs_case)


if __name__ == "__main__":
    unittest.main()
