import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import wcdma  # noqa: E402


class PreviousSession(unittest.TestCase):
    def setUp(self):
        self.text = wcdma.deck("header.spice", "netlist.spice", "100p")

    def initial(self, node):
        match = re.search(rf"v\({re.escape(node)}\)=(\S+)", self.text)
        self.assertIsNotNone(match, node)
        return float(match.group(1))

    def test_integrators_start_at_opposite_signs(self):
        i3 = self.initial("xdut.xstage2.i3p") - self.initial("xdut.xstage2.i3n")
        i4 = self.initial("xdut.xstage2.i4p") - self.initial("xdut.xstage2.i4n")
        self.assertAlmostEqual(i3, 0.8)
        self.assertAlmostEqual(i4, -0.8)
        for stage in ("xint3", "xint4"):
            for side in ("inn", "inp"):
                self.assertEqual(self.initial(f"xdut.xstage2.{stage}.{side}"), 0.0)

    def test_plates_stay_near_ground(self):
        values = [float(value) for value in re.findall(r"v\([^)]*\)=(\S+)", self.text)]
        self.assertEqual(len(values), 8)
        self.assertLessEqual(max(abs(value) for value in values), 0.4)

    def test_held_states_are_read_at_the_end_of_the_gsm_cycles(self):
        end = wcdma.START + wcdma.GSM_CYCLES * wcdma.PERIOD
        for name in ("i3", "i4"):
            match = re.search(rf"^meas tran {name}_preamble find {name}_held at=(\S+)$", self.text, re.MULTILINE)
            self.assertIsNotNone(match, name)
            self.assertAlmostEqual(float(match.group(1)), end, delta=1e-15)
        self.assertIn("let i3_held = v(xdut.xstage2.i3p) - v(xdut.xstage2.i3n)", self.text)

    def test_missing_held_figure_fails(self):
        with self.assertRaises(ValueError):
            wcdma.read_figures("i3_preamble_v = 0.01\n", ["i3_preamble_v", "i4_preamble_v"])
        with self.assertRaises(ValueError):
            wcdma.read_figures("i3_preamble_v = nan\ni4_preamble_v = 0\n", ["i3_preamble_v", "i4_preamble_v"])


if __name__ == "__main__":
    unittest.main()
