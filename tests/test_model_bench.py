import os
import re
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, ".."))

# The bench takes the project root from its working folder, as signoff runs it.
os.chdir(ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_bench  # noqa: E402


class Step(unittest.TestCase):
    def test_times_in_ps_pass(self):
        for text in ("50p", "200p", "2.5p", ".5p"):
            with self.subTest(text=text):
                self.assertEqual(model_bench.step_limit(text), text)

    def test_other_values_fail(self):
        for text in ("50", "50n", "50ps", "-50p", "0p", "p", "abc", ""):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    model_bench.step_limit(text)


class Deck(unittest.TestCase):
    def test_step_reaches_the_transient(self):
        lines = model_bench.dc_deck("/h/header.spice", "/n/netlist.spice", "200p").splitlines()
        control = lines.index(".control")
        self.assertEqual(lines[control + 1], "set step_limit = 200p")
        transients = [line for line in lines if re.match(r"\s*tran\s", line)]
        self.assertEqual(transients, ["tran 20p $&tstop 0 $step_limit"])

    def test_header_and_netlist_come_first_and_every_other_include_is_written_out(self):
        lines = model_bench.dc_deck("/h/header.spice", "/n/netlist.spice", "50p").splitlines()
        self.assertEqual(lines[1:3], [".include /h/header.spice", ".include /n/netlist.spice"])
        includes = [line for line in lines if re.match(r"\s*\.include", line, re.IGNORECASE)]
        self.assertEqual(len(includes), 2)
        self.assertIn(".subckt clkgen2_load CLK P1_TAP P1_TAP_BAR P1D_TAP_BAR P2_TAP P2_TAP_BAR P2D_TAP_BAR P2L_TAP VDD VSS", lines)
        self.assertFalse(any("$ROOT" in line for line in lines))

    def test_gsm_deck_holds_no_second_stage_control(self):
        lines = model_bench.dc_deck("/h/header.spice", "/n/netlist.spice", "50p").lower().splitlines()
        cells = [line.split()[-1] for line in lines if line.startswith("x")]
        self.assertIn("clkgen2_load", cells)
        for name in ("clkgen2", "bias2", "stage2", "knisto"):
            with self.subTest(name=name):
                self.assertNotIn(name, cells)


if __name__ == "__main__":
    unittest.main()
