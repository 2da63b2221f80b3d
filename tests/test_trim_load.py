"""TRIM pin loads read from an integrator1 netlist."""

import os
import subprocess
import sys
import tempfile
import unittest

FLOW = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow")
sys.path.insert(0, FLOW)

import trim_load  # noqa: E402

# T0 drives one 1 um by 1 um NMOS gate directly and one 2 um by 1 um PMOS gate in a switch; T1 only
# a 1 fF wire capacitor; T2 to T4 one NMOS gate each.
NETLIST = """* test cell
.subckt integrator1 VDD VSS T0 T1 T2 T3 T4
XMa out T0 VSS VSS sg13_lv_nmos w=1u l=1u
Xsw VDD out T0 switch
Cw1 T1 VSS 1f
XMb o2 T2 VSS VSS sg13_lv_nmos w=1u l=1u
XMc o3 T3 VSS VSS sg13_lv_nmos w=1u l=1u
XMd o4 T4 VSS VSS sg13_lv_nmos w=1u l=1u
.ends integrator1
.subckt switch VDD B T
XMp B T VDD VDD sg13_lv_pmos w=2u l=1u
.ends switch
"""


class TrimLoadTest(unittest.TestCase):
    def setUp(self):
        self.per_area = trim_load.gate_capacitance_per_area()
        self.mim = trim_load.mim_capacitance()

    def loads(self, text):
        handle, path = tempfile.mkstemp(suffix=".spice")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        self.addCleanup(os.remove, path)
        cells = trim_load.read_subcircuits(path)
        return [trim_load.load(cells, "integrator1", pin, self.per_area, self.mim) for pin in trim_load.PINS]

    def test_gate_capacitance_is_thin_oxide(self):
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            self.assertGreater(self.per_area[model] * 1e15 / 1e12, 5)
            self.assertLess(self.per_area[model] * 1e15 / 1e12, 30)

    def test_gates_through_subcircuits_and_wire_capacitors(self):
        loads = self.loads(NETLIST)
        nmos, pmos = self.per_area["sg13_lv_nmos"] * 1e-12, self.per_area["sg13_lv_pmos"] * 1e-12
        self.assertAlmostEqual(loads[0], nmos + 2 * pmos, delta=1e-20)
        self.assertAlmostEqual(loads[1], 1e-15, delta=1e-20)
        self.assertAlmostEqual(loads[4], nmos, delta=1e-20)

    def test_missing_pin_fails(self):
        handle, path = tempfile.mkstemp(suffix=".spice")
        with os.fdopen(handle, "w") as stream:
            stream.write(NETLIST.replace(" T4\n", "\n", 1))
        self.addCleanup(os.remove, path)
        done = subprocess.run([sys.executable, os.path.join(FLOW, "trim_load.py"), path, os.devnull],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("T4", done.stderr)


if __name__ == "__main__":
    unittest.main()
