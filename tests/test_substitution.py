import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from model import substitution  # noqa: E402
from test_cascade_model import block_figures  # noqa: E402


class Substitute(unittest.TestCase):
    def test_only_the_group_moves(self):
        corner, donor = block_figures(), block_figures()
        donor["int3_ratio"] = [0.2466, 0.2467]
        donor["int1_offset_v"] = [5e-3, -5e-3]
        mixed = substitution.substitute(corner, donor, substitution.GROUPS["capacitor ratios"])
        self.assertEqual(mixed["int3_ratio"], [0.2466, 0.2467])
        self.assertEqual(mixed["int1_offset_v"], corner["int1_offset_v"])
        self.assertEqual(corner["int3_ratio"], [0.25, 0.25])

    def test_key_on_one_side_fails(self):
        corner, donor = block_figures(), block_figures()
        donor["int3_cycle_gain"] = 0.2461
        with self.assertRaises(ValueError):
            substitution.substitute(corner, donor, substitution.GROUPS["per-cycle coefficients"])

    def test_groups_do_not_share_keys(self):
        keys = [key for group in substitution.GROUPS.values() for key in group]
        self.assertEqual(len(keys), len(set(keys)))


if __name__ == "__main__":
    unittest.main()
