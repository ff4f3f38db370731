import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import dc_power  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
PFET = "sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"

TOP = f"""
.subckt top VDD VSS IN OUT
xamp IN mid VDD VSS amp
xbuf mid OUT VDD VSS buffer
xcap OUT VSS cap
.ends top
"""
AMP = f"""
.subckt amp A Y VPWR VGND
* PMOS source on the supply
xload Y Y VPWR VPWR {PFET}
xin Y A VGND VGND {NFET}
.ends amp
"""
BUFFER = f"""
.subckt buffer A Y SUPPLY GROUND
* NMOS drain and PMOS drain on the supply, and a MOS capacitor
xfollow SUPPLY A Y GROUND {NFET}
xdecouple SUPPLY A SUPPLY SUPPLY {PFET}
xclamp SUPPLY A Y SUPPLY {PFET}
xinner A Y SUPPLY GROUND inverter
.ends buffer
.subckt inverter A Y VDD VSS
xp Y A VDD VDD {PFET}
+ $ continued line
xn Y A VSS VSS {NFET}  ; bulk only on the supply below
xpass Y VSS A VDD {PFET}
.ends inverter
"""
CAP = """
.subckt cap A B
xc A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cap
"""
GROUPS = {"amp": ["xamp"], "buffer": ["xbuf"]}


def write_cells(folder, texts):
    for index, text in enumerate(texts):
        with open(os.path.join(folder, f"cell{index}.spice"), "w") as handle:
            handle.write(text)
    return dc_power.read_cells(folder)


class Devices(unittest.TestCase):
    def cells(self, texts=(TOP, AMP, BUFFER, CAP)):
        with tempfile.TemporaryDirectory() as folder:
            return write_cells(folder, texts)

    def test_signs_follow_the_terminal_on_the_supply(self):
        found = dc_power.grouped(self.cells(), top="top", instance="xdut", groups=GROUPS, rest=["xcap"])
        self.assertEqual(found["amp"], [("@m.xdut.xamp.xload.msky130_fd_pr__pfet_01v8[id]", 1)])
        self.assertEqual(found["buffer"], [("@m.xdut.xbuf.xfollow.msky130_fd_pr__nfet_01v8[id]", 1),
                                           ("@m.xdut.xbuf.xclamp.msky130_fd_pr__pfet_01v8[id]", -1),
                                           ("@m.xdut.xbuf.xinner.xp.msky130_fd_pr__pfet_01v8[id]", 1)])

    def test_groups_in_either_order_give_the_same_devices(self):
        cells = self.cells()
        forward = dc_power.grouped(cells, top="top", groups=GROUPS, rest=["xcap"])
        backward = dc_power.grouped(cells, top="top", groups=dict(reversed(GROUPS.items())), rest=["xcap"])
        self.assertEqual(forward, backward)

    def test_sums_have_the_right_signs(self):
        found = dc_power.grouped(self.cells(), top="top", groups=GROUPS, rest=["xcap"])
        saves, sums = dc_power.include_texts(found)
        self.assertIn("save @m.xdut.xamp.xload.msky130_fd_pr__pfet_01v8[id]\n", saves)
        self.assertIn("let supply_amp = 0 + @m.xdut.xamp.xload.msky130_fd_pr__pfet_01v8[id]\n", sums)
        self.assertIn("let supply_buffer = 0 + @m.xdut.xbuf.xfollow.msky130_fd_pr__nfet_01v8[id]"
                      " - @m.xdut.xbuf.xclamp.msky130_fd_pr__pfet_01v8[id]"
                      " + @m.xdut.xbuf.xinner.xp.msky130_fd_pr__pfet_01v8[id]\n", sums)

    def test_long_groups_are_summed_in_steps(self):
        devices = [(f"@m.x{index}[id]", -1) for index in range(6)]
        _, sums = dc_power.include_texts({"clock": devices})
        self.assertIn("let supply_clock = 0 - @m.x0[id] - @m.x1[id] - @m.x2[id] - @m.x3[id]\n", sums)
        self.assertIn("let supply_clock = supply_clock - @m.x4[id] - @m.x5[id]\n", sums)

    def test_blocks_below_a_parent_are_named_by_path(self):
        outer = ".subckt outer VDD VSS A\nxinner VDD VSS A b top\nxload b VSS cap\n.ends outer\n"
        cells = self.cells((outer, TOP, AMP, BUFFER, CAP))
        nested = {"amp": ["xinner.xamp"], "buffer": ["xinner.xbuf"]}
        found = dc_power.grouped(cells, top="outer", groups=nested, rest=["xinner.xcap", "xload"])
        self.assertEqual(found["amp"], [("@m.xdut.xinner.xamp.xload.msky130_fd_pr__pfet_01v8[id]", 1)])
        self.assertEqual(len(found["buffer"]), 3)
        with self.assertRaises(ValueError):
            dc_power.grouped(cells, top="outer", groups=nested, rest=["xinner.xcap"])
        with self.assertRaises(ValueError):
            dc_power.grouped(cells, top="outer", groups={"amp": ["xinner.xnone"]}, rest=["xinner", "xload"])

    def test_block_in_no_group_fails(self):
        with self.assertRaises(ValueError):
            dc_power.grouped(self.cells(), top="top", groups=GROUPS, rest=[])

    def test_group_without_supply_devices_fails(self):
        with self.assertRaises(ValueError):
            dc_power.grouped(self.cells(), top="top", groups={"amp": ["xamp"], "cap": ["xcap"]}, rest=["xbuf"])

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            dc_power.grouped(self.cells((TOP, AMP, CAP)), top="top", groups=GROUPS, rest=["xcap"])

    def test_wrong_port_count_fails(self):
        short = TOP.replace("xbuf mid OUT VDD VSS buffer", "xbuf mid OUT VDD buffer")
        with self.assertRaises(ValueError):
            dc_power.grouped(self.cells((short, AMP, BUFFER, CAP)), top="top", groups=GROUPS, rest=["xcap"])

    def test_garbled_device_fails(self):
        garbled = AMP.replace(f"xin Y A VGND VGND {NFET}", f"xin Y A VGND {NFET}")
        with self.assertRaises(ValueError):
            dc_power.grouped(self.cells((TOP, garbled, BUFFER, CAP)), top="top", groups=GROUPS, rest=["xcap"])

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            self.cells((TOP, AMP.replace(".ends amp", ""), BUFFER, CAP))


class Committed(unittest.TestCase):
    def test_includes_match_the_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            script = os.path.join(HERE, "..", "benches", "dc_power.py")
            done = subprocess.run([sys.executable, script, folder], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            for name in dc_power.OUTPUTS:
                with open(os.path.join(folder, name)) as fresh, open(os.path.join(HERE, "..", "benches", name)) as kept:
                    self.assertEqual(fresh.read(), kept.read(), f"benches/{name} is stale: run benches/dc_power.py")


if __name__ == "__main__":
    unittest.main()
