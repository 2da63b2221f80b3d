"""Top-plate charge count of the noise bench on records and netlists with a known answer."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(HERE, "..", "bench")]

import noise  # noqa: E402
from margin import RecordError  # noqa: E402
from test_margin import injections, two_pole, write_case  # noqa: E402

BOLTZMANN = 1.380649e-23
NOISE_FREQUENCY = np.logspace(0, 9, 361)
DENSITY = 5e-9

PORTS = ("VDD VSS INP INN OUTP OUTN REFP REFN VCM VCMI IREF P1 P1B P1A P1AB P2 P2B P2A P2AB DP DPB DN DNB RST "
         "RSTB T0 T1 T2 T3 T4 CH CHB CHN CHBN SP SN CP CN GP GN CMS CMG")

# Cs1 and Cdac1 10 um squares, one trim unit a bit, and wiring that the chain names or takes as quiet
NETLIST = f""".subckt other A B
X1 A B cap_cmim w=50u l=50u
.ends other
.subckt integrator1 {PORTS}
X1 tpp bsp cap_cmim w=10u l=10u $ Cs1
X2 tpn bsn cap_cmim l=10u
+ w=10u
X3 tpp bdp cap_cmim w=10u l=10u
X4 tpn bdn cap_cmim w=10u l=10u
X5 tpp tpp cap_cmim w=1.15u l=1.15u
X6 SP OUTP cap_cmim w=30u l=20u
"""
for bit in range(5):
    NETLIST += f"XT{bit}p tpp btp{bit} cap_cmim w=1.15u l=1.15u\nXT{bit}n tpn btn{bit} cap_cmim w=1.15u l=1.15u\n"
NETLIST += """Cw1 tpp VSS 50f
Cw2 bsp tpp 3f
Cw3 tpp SP 10f
Cw4 tpn tpp 5f
Cw5 OUTP tpp 2f
Cw6 tpp P1A 1f
Cw7 tpn VSS 40f
Cw8 SN tpn 10f
Cw9 SP OUTP 7f
XM1 tpp P2A SP VSS sg13_lv_nmos w=0.3u l=0.13u
.ends integrator1
"""

LIBRARY = """* cap corners
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.ENDL cap_wcs
"""


def mim(width, length, area=1.5e-15):
    return area * width * length + 40e-18 * 2 * (width + length)


def cs1(area=1.5e-15):
    return mim(10, 10, area)


def top_totals(area=1.5e-15):
    common = 2 * mim(10, 10, area) + 5 * mim(1.15, 1.15, area)
    return common + (50 + 3 + 10 + 5 + 2 + 1) * 1e-15, common + (5 + 40 + 10) * 1e-15


def expected_noise(density, kelvin, area=1.5e-15):
    sigma_squared = density ** 2 * (1e9 - 1e3)
    return math.sqrt((sigma_squared + 4 * BOLTZMANN * kelvin / cs1(area)) / 256)


def write_corner(folder, section="cap_typ", netlist=NETLIST):
    library = os.path.join(folder, "cornerCAP.lib")
    with open(library, "w") as stream:
        stream.write(LIBRARY)
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(f"* run\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib {library} {section}\n.temp 27\n")
    with open(os.path.join(folder, "cells.spice"), "w") as stream:
        stream.write(netlist)


def write_state(folder, state, density=DENSITY, frequency=NOISE_FREQUENCY, cm_error=-0.006):
    loop, unity, _ = two_pole(1000, 300, 3e7)
    with open(os.path.join(folder, f"op_{state}.txt"), "w") as stream:
        stream.write(f"cm_error = {cm_error:.10e}\nsum_error = 1.0e-14\ndiff_error = 2.0e-4\n")
    write_case(folder, f"loop_{state}", *injections(loop, 0.2))
    with open(os.path.join(folder, f"gain_{state}.dat"), "w") as stream:
        for f in NOISE_FREQUENCY[:20]:
            stream.write(f" {f:.10e} {-2000.0:.10e} {0.0:.10e} {f:.10e} {1.0:.10e} {0.0:.10e} \n")
    with open(os.path.join(folder, f"noise_charge_{state}.dat"), "w") as stream:
        for f in frequency:
            stream.write(f" {f:.10e} {density:.10e} \n")
    return unity


class NoiseTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments, temperature="27", cwd=None):
        environment = {**os.environ, "SIGNOFF_DIR": self.path}
        for name in ("SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            environment.pop(name, None)
        if temperature is not None:
            environment["SIGNOFF_TEMP"] = temperature
        return subprocess.run([sys.executable, os.path.join(HERE, "..", "bench", "noise.py"), *arguments],
                              capture_output=True, text=True, env=environment, cwd=cwd)

    def figures(self, temperature="27"):
        done = self.run_script(temperature=temperature)
        self.assertEqual(done.returncode, 0, done.stderr)
        return {name: float(number) for name, number in (line.split(" = ") for line in done.stdout.splitlines())}

    def assert_fails(self, *arguments, temperature="27", cwd=None):
        done = self.run_script(*arguments, temperature=temperature, cwd=cwd)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("noise.py: ", done.stderr)

    def write_all(self, **corner):
        write_corner(self.path, **corner)
        unity = write_state(self.path, "chop1")
        write_state(self.path, "chop0")
        return unity

    # the count

    def test_white_density(self):
        unity = self.write_all()
        figures = self.figures()
        self.assertLess(abs(figures["ugf_chop1_hz"] / unity - 1), 0.01)
        self.assertAlmostEqual(figures["charge_chop1_uv"], DENSITY * math.sqrt(1e9 - 1e3) * 1e6, places=3)
        self.assertAlmostEqual(figures["dc_gain_chop1_db"], 20 * math.log10(2000), places=3)
        self.assertAlmostEqual(figures["cs1_pf"], cs1() * 1e12, places=4)
        self.assertAlmostEqual(figures["ng"], np.mean(top_totals()) / cs1(), places=4)
        self.assertAlmostEqual(figures["ktc_uv"], math.sqrt(4 * BOLTZMANN * 300.15 / (cs1() * 256)) * 1e6, places=3)
        self.assertAlmostEqual(figures["noise_uv"], expected_noise(DENSITY, 300.15) * 1e6, places=3)

    def test_corner_and_temperature_reach_kt_over_c(self):
        self.write_all(section="cap_wcs")
        figures = self.figures("105")
        area = 1.1 * 1.5e-15
        self.assertAlmostEqual(figures["cs1_pf"], cs1(area) * 1e12, places=4)
        self.assertAlmostEqual(figures["ng"], np.mean(top_totals(area)) / cs1(area), places=4)
        self.assertAlmostEqual(figures["noise_uv"], expected_noise(DENSITY, 378.15, area) * 1e6, places=3)

    def test_top_end_must_be_reached(self):
        write_corner(self.path)
        write_state(self.path, "chop1", frequency=np.logspace(0, 8, 321))
        write_state(self.path, "chop0")
        self.assert_fails()

    def test_worse_state_taken(self):
        write_corner(self.path)
        for noisy in ("chop1", "chop0"):
            with self.subTest(noisy=noisy):
                quiet = "chop0" if noisy == "chop1" else "chop1"
                write_state(self.path, noisy, density=2 * DENSITY)
                write_state(self.path, quiet)
                figures = self.figures()
                self.assertAlmostEqual(figures[f"charge_{noisy}_uv"], 2 * figures[f"charge_{quiet}_uv"], delta=0.01)
                self.assertAlmostEqual(figures["noise_uv"], expected_noise(2 * DENSITY, 300.15) * 1e6, places=3)

    # capacitors

    def test_chain_gains_and_noise_gain(self):
        write_corner(self.path)
        charge = noise.top_plates(noise.DECK, os.path.join(self.path, "cells.spice"), 1.5e-15)
        unit = mim(1.15, 1.15) / cs1()
        positive = [(mim(10, 10) + 3e-15) / cs1(), 1.0, unit, unit, unit, unit, unit,
                    10e-15 / cs1(), 0.0, 5e-15 / cs1(), 2e-15 / cs1(), 0.0, 0.0, (50e-15 + 1e-15) / cs1()]
        negative = [1.0, 1.0, unit, unit, unit, unit, unit, 10e-15 / cs1(), 0.0, 5e-15 / cs1(), 0.0, 0.0, 0.0,
                    40e-15 / cs1()]
        np.testing.assert_allclose(charge["gains"], positive + negative, rtol=1e-12, atol=1e-15)
        self.assertAlmostEqual(charge["cs1"], cs1(), delta=1e-24)
        self.assertAlmostEqual(charge["ng"], np.mean(top_totals()) / cs1(), places=12)
        self.assertAlmostEqual(sum(positive), top_totals()[0] / cs1(), places=12)

    def test_gains_command(self):
        write_corner(self.path, section="cap_wcs")
        done = self.run_script("gains", cwd=self.path)
        self.assertEqual(done.returncode, 0, done.stderr)
        gains = [float(word) for word in done.stdout.split()]
        self.assertEqual(len(gains), 28)
        self.assertAlmostEqual(gains[1], 1.0, places=9)
        self.assertAlmostEqual(gains[2], mim(1.15, 1.15, 1.65e-15) / cs1(1.65e-15), places=9)

    def test_corner_area(self):
        write_corner(self.path, section="cap_wcs")
        self.assertAlmostEqual(noise.area_capacitance(os.path.join(self.path, "run.sp")), 1.65e-15, delta=1e-27)
        write_corner(self.path)
        self.assertAlmostEqual(noise.area_capacitance(os.path.join(self.path, "run.sp")), 1.5e-15, delta=1e-27)

    def test_missing_or_garbled_corner_fails(self):
        write_corner(self.path, section="cap_bcs")
        with self.assertRaises(RecordError):
            noise.area_capacitance(os.path.join(self.path, "run.sp"))
        write_corner(self.path)
        with open(os.path.join(self.path, "cornerCAP.lib"), "w") as stream:
            stream.write(LIBRARY.replace("1.5E-15", "1.5E-15x", 1))
        with self.assertRaises(RecordError):
            noise.area_capacitance(os.path.join(self.path, "run.sp"))
        with open(os.path.join(self.path, "run.sp"), "w") as stream:
            stream.write("* run\n.temp 27\n")
        with self.assertRaises(RecordError):
            noise.area_capacitance(os.path.join(self.path, "run.sp"))

    def test_netlist_without_a_named_net_fails(self):
        write_corner(self.path, netlist=NETLIST.replace("tpn btn4", "tpn btn9"))
        with self.assertRaises(RecordError):
            noise.top_plates(noise.DECK, os.path.join(self.path, "cells.spice"), 1.5e-15)
        write_corner(self.path, netlist=NETLIST.replace("X1 tpp bsp", "X1 tpp bzz"))
        with self.assertRaises(RecordError):
            noise.top_plates(noise.DECK, os.path.join(self.path, "cells.spice"), 1.5e-15)
        write_corner(self.path, netlist=NETLIST.replace(" CMS CMG", " CMS"))
        with self.assertRaises(RecordError):
            noise.top_plates(noise.DECK, os.path.join(self.path, "cells.spice"), 1.5e-15)

    def test_gains_without_netlist_fail(self):
        write_corner(self.path)
        os.remove(os.path.join(self.path, "cells.spice"))
        self.assert_fails("gains", cwd=self.path)
        write_corner(self.path, netlist=NETLIST.replace(".subckt integrator1", ".subckt integrator9"))
        self.assert_fails("gains", cwd=self.path)

    # records

    def test_missing_record_fails(self):
        write_corner(self.path)
        write_state(self.path, "chop1")
        self.assert_fails()
        write_state(self.path, "chop0")
        os.remove(os.path.join(self.path, "cells.spice"))
        self.assert_fails()

    def test_garbled_record_fails(self):
        self.write_all()
        with open(os.path.join(self.path, "noise_charge_chop0.dat"), "a") as stream:
            stream.write(" 2e9 nan \n")
        self.assert_fails()
        self.write_all()
        with open(os.path.join(self.path, "noise_charge_chop1.dat"), "w") as stream:
            stream.write(" 100 1e-9 \n 1000 2e-9 \n")
        self.assert_fails()

    def test_zero_density_fails(self):
        write_corner(self.path)
        write_state(self.path, "chop1", density=0.0)
        write_state(self.path, "chop0")
        self.assert_fails()

    def test_operating_point_off_fails(self):
        write_corner(self.path)
        write_state(self.path, "chop1")
        write_state(self.path, "chop0", cm_error=-0.43)
        self.assert_fails()
        write_state(self.path, "chop0")
        os.remove(os.path.join(self.path, "op_chop0.txt"))
        self.assert_fails()

    def test_missing_temperature_fails(self):
        self.write_all()
        self.assert_fails(temperature=None)
        self.assert_fails(temperature="warm")


if __name__ == "__main__":
    unittest.main()
