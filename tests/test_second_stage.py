import copy
import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
from model import cascade, second_stage  # noqa: E402

CYCLES = 240


def stage_figures(name, cs, ci):
    """An OTA of 100 dB flat gain and exact settling."""
    return {
        f"{name}_gain_out_v": [-1.5, -0.9, 0.0, 0.9, 1.5],
        f"{name}_gain_db": [100.0] * 5,
        f"{name}_loop_gain_db": 100.0 + 20 * math.log10(0.5),
        f"{name}_step_out_v": [0.1, 0.2, 0.4],
        f"{name}_step_times_ns": [4.5, 5.5, 6.5],
        f"{name}_step_error": [[0.0] * 3] * 3,
        f"{name}_cs_f": cs,
        f"{name}_ci_f": ci,
    }


def block_figures(ratio3=0.25, ratio4=0.5, leak4=0.0):
    result = stage_figures("int3", 0.1e-12 * ratio3 / 0.25, 0.4e-12)
    result.update(stage_figures("int4", 0.05e-12 * ratio4 / 0.5, 0.1e-12))
    result.update(int3_cycle_gain=ratio3, int3_cycle_ref_gain=ratio3, int3_cycle_leak=0.0,
                  int4_cycle_gain=ratio4, int4_cycle_leak=leak4)
    return result


def transistor_record():
    """A stand-in for the transistor run: the ideal cascade at a quarter of the reference."""
    _, _, i2 = cascade.first_stage(np.full(CYCLES + 100, 0.25))
    x2 = i2[100:]
    y2, i3, i4 = cascade.second_stage(x2, np.ones(CYCLES, int))
    return {"x2": x2, "i3": i3, "i4": i4, "y2": y2}


class Agreement(unittest.TestCase):
    def test_ideal_stage_agrees(self):
        result = second_stage.figures(transistor_record(), block_figures())
        self.assertLess(result["int3_rms_error_pct"], 0.5)
        self.assertGreater(result["int3_bits_equal_pct"], 95)

    def test_wrong_integrator_gain_fails(self):
        for ratios in ((0.5, 0.5), (0.125, 0.5), (0.25, 1.0)):
            with self.subTest(ratios=ratios):
                result = second_stage.figures(transistor_record(), block_figures(*ratios))
                self.assertGreater(result["int3_rms_error_pct"], 10)

    def test_halved_fourth_gain_stays_within_the_limit(self):
        # The figure judges I3, and halving INT4's gain moves it by 8.7 %, so this slip is not caught.
        result = second_stage.figures(transistor_record(), block_figures(0.25, 0.25))
        self.assertLess(result["int3_rms_error_pct"], 10)
        self.assertLess(result["int3_bits_equal_pct"], 80)

    def test_bad_records_fail(self):
        record = transistor_record()
        for change in (lambda r: r.pop("i4"), lambda r: r.update(y2=np.zeros(CYCLES)),
                       lambda r: r.update(x2=r["x2"][:-5]), lambda r: r["i3"].__setitem__(60, np.nan)):
            broken = copy.deepcopy(record)
            change(broken)
            with self.assertRaises(ValueError):
                second_stage.figures(broken, block_figures())

    def test_leaking_fourth_integrator_moves_the_figure(self):
        ideal = second_stage.figures(transistor_record(), block_figures())
        leaking = second_stage.figures(transistor_record(), block_figures(leak4=0.05))
        self.assertGreater(abs(leaking["int3_rms_error_pct"] - ideal["int3_rms_error_pct"]), 1)

    def test_missing_block_figure_fails(self):
        for key in ("int4_step_error", "int4_cycle_leak", "int3_cycle_ref_gain"):
            figures = block_figures()
            figures.pop(key)
            with self.subTest(key=key), self.assertRaises(ValueError):
                second_stage.figures(transistor_record(), figures)


if __name__ == "__main__":
    unittest.main()
