"""Measurements of the model bench on inputs with a known answer."""

import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))

import model  # noqa: E402
import noise  # noqa: E402
from margin import RecordError  # noqa: E402

PERIOD = 1 / 16384

NETLIST = """* two integrators
.subckt integrator1 VDD VSS SP SN OUTP OUTN
X1 tpp bsp cap_cmim w=10u l=10u
X2 tpn bsn cap_cmim w=10u l=10u
X3 tpp bdp cap_cmim w=10u l=10u
X4 tpn bdn cap_cmim l=10u w=10u
Cw1 tpn bdn 2f
X5 SP OUTP cap_cmim w=30u l=20u
X6 SN OUTN cap_cmim w=30u l=20u
X7 tpp btp0 cap_cmim w=1.15u l=1.15u
X8 tpn btn0 cap_cmim w=1.15u l=1.15u
X9 tpp btp1 cap_cmim w=1.15u l=1.15u
X10 tpp btp1 cap_cmim w=1.15u l=1.15u
X11 tpn btn1 cap_cmim w=1.15u l=1.15u
X12 tpn btn1 cap_cmim w=1.15u l=1.15u
X13 tpp btp2 cap_cmim w=1.15u l=1.15u
X14 tpn btn2 cap_cmim w=1.15u l=1.15u
X15 tpp btp3 cap_cmim w=1.15u l=1.15u
X16 tpn btn3 cap_cmim w=1.15u l=1.15u
X17 tpp btp4 cap_cmim w=1.15u l=1.15u
X18 tpn btn4 cap_cmim w=1.15u l=1.15u
.ends integrator1
.subckt other A B
X1 A B cap_cmim w=5u l=5u
.ends other
"""


def mim(width, length, area=1.5e-15):
    return area * width * length + 40e-18 * 2 * (width + length)


class ModelBenchTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "record.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, columns):
        np.savetxt(self.path, np.column_stack(columns))

    def netlist(self, text=NETLIST):
        path = os.path.join(self.folder.name, "cells.spice")
        with open(path, "w") as stream:
            stream.write(text)
        return path

    # capacitors

    def test_spice_numbers(self):
        self.assertAlmostEqual(noise.value("35.6u"), 35.6e-6)
        self.assertAlmostEqual(noise.value("2f"), 2e-15)
        self.assertAlmostEqual(noise.value("1.5e-15"), 1.5e-15)
        self.assertAlmostEqual(noise.value("3meg"), 3e6)
        with self.assertRaises(RecordError):
            noise.value("ten")

    def test_capacitors_of_an_integrator(self):
        pairs = model.capacitances(self.netlist(), "integrator1", 1.5e-15)
        figures = model.integrator_capacitors(pairs, trim=True)
        unit = mim(1.15, 1.15)
        self.assertAlmostEqual(figures["cs"], mim(10, 10), delta=1e-20)
        self.assertAlmostEqual(figures["cdac"], mim(10, 10) + 1e-15, delta=1e-20)
        self.assertAlmostEqual(figures["ci"], mim(30, 20), delta=1e-20)
        self.assertAlmostEqual(figures["trim_w0"], unit * 0.5 / mim(10, 10), delta=1e-9)
        self.assertAlmostEqual(figures["trim_w1"], 2 * unit * 0.5 / mim(10, 10), delta=1e-9)
        self.assertAlmostEqual(figures["trim_w4"], -unit * 0.5 / mim(10, 10), delta=1e-9)

    def test_missing_capacitor_fails(self):
        path = self.netlist(NETLIST.replace("X3 tpp bdp", "X3 tpp bzz"))
        with self.assertRaises(model.BenchError):
            model.integrator_capacitors(model.capacitances(path, "integrator1", 1.5e-15))

    def test_capacitors_at_a_corner(self):
        pairs = model.capacitances(self.netlist(), "integrator1", 1.65e-15)
        figures = model.integrator_capacitors(pairs)
        self.assertAlmostEqual(figures["cs"], mim(10, 10, 1.65e-15), delta=1e-20)
        self.assertAlmostEqual(figures["ci"], mim(30, 20, 1.65e-15), delta=1e-20)

    def test_missing_cell_fails(self):
        with self.assertRaises(RecordError):
            model.capacitances(self.netlist(), "integrator2", 1.5e-15)
        with self.assertRaises(RecordError):
            model.capacitances(os.path.join(self.folder.name, "absent.spice"), "integrator1", 1.5e-15)

    # integrator transients

    def transient(self, slope, clip):
        time = np.arange(0, 200e-6, 10e-9)
        output = np.clip(-slope * (time - 22e-6), -0.2, 0.0)
        output = np.where(time > 70e-6, np.clip(-slope * (time - 70e-6), -clip, 0.0), output)
        self.write([time, output])

    def test_slew_and_swing(self):
        for slope, clip in ((1e6, 0.6), (2e6, 0.55)):
            self.transient(slope, clip)
            slew, swing = model.step_figures(self.path)
            self.assertAlmostEqual(slew / slope, 1, delta=0.01)
            self.assertAlmostEqual(swing, clip, delta=1e-6)

    def test_short_transient_fails(self):
        self.transient(1e6, 0.6)
        with open(self.path) as stream:
            lines = stream.readlines()
        with open(self.path, "w") as stream:
            stream.writelines(lines[: len(lines) // 2])
        with self.assertRaises(RecordError):
            model.step_figures(self.path)

    def test_garbled_transient_fails(self):
        self.transient(1e6, 0.6)
        with open(self.path) as stream:
            lines = stream.readlines()
        lines[100] = lines[100].replace("e", "x", 1)
        with open(self.path, "w") as stream:
            stream.writelines(lines)
        with self.assertRaises(RecordError):
            model.step_figures(self.path)

    # chop sequence

    def clock(self, straight_of_period, periods=10, vdd=1.2):
        time = np.arange(0, periods * PERIOD, PERIOD / 64)
        phase = (time / PERIOD) % 1
        clks = np.where(phase < 0.5, vdd, 0.0)
        index = np.floor(time / PERIOD).astype(int)
        straight = np.array([straight_of_period(n) for n in index]) * vdd
        self.write([time, clks, time, straight, time, vdd - straight])

    def test_chop_sequence(self):
        # CLKS rises at each period's start, so the first edge opens period 1
        self.clock(lambda n: n % 2)
        self.assertEqual(list(model.chop_sequence(self.path)), [1, -1, 1, -1, 1, -1, 1, -1])
        self.clock(lambda n: (n + 1) % 2)
        self.assertEqual(list(model.chop_sequence(self.path)), [-1, 1, -1, 1, -1, 1, -1, 1])

    def test_stuck_chopper(self):
        self.clock(lambda n: 0)
        sequence = model.chop_sequence(self.path)
        self.assertEqual(list(sequence), [-1] * 8)
        self.assertEqual(list(model.extend(sequence, 5)), [-1] * 5)

    def test_extend_keeps_the_phase(self):
        self.assertEqual(list(model.extend(np.array([1, -1] * 4), 7)), [1, -1, 1, -1, 1, -1, 1])
        self.assertEqual(list(model.extend(np.array([1, 1, -1, -1] * 2), 6)), [1, 1, -1, -1, 1, 1])

    def test_chop_switches_that_agree_fail(self):
        time = np.arange(0, 10 * PERIOD, PERIOD / 64)
        clks = np.where((time / PERIOD) % 1 < 0.5, 1.2, 0.0)
        self.write([time, clks, time, np.full_like(time, 1.2), time, np.full_like(time, 1.2)])
        with self.assertRaises(RecordError):
            model.chop_sequence(self.path)

    def test_too_few_edges_fail(self):
        self.clock(lambda n: n % 2, periods=5)
        with self.assertRaises(RecordError):
            model.chop_sequence(self.path)

    # flicker fit

    def test_flicker_fit(self):
        frequency = np.logspace(0, 5, 201)
        for flicker, white in ((1e-10, 1e-14), (3e-12, 4e-14)):
            density = np.sqrt(flicker / frequency + white)
            fitted, floor = model.fit_flicker(frequency, density)
            self.assertAlmostEqual(fitted / flicker, 1, delta=0.01)
            self.assertAlmostEqual(floor / white, 1, delta=0.02)

    # decks

    def test_compose(self):
        netlist = self.netlist()
        deck = os.path.join(model.BENCH, "noise.sp")
        path = model.compose("noise.sp", self.folder.name, "/header.spice", netlist, "1.08")
        with open(path) as stream:
            lines = stream.read().splitlines()
        with open(deck) as stream:
            title = stream.readline().rstrip("\n")
        self.assertEqual(lines[:3], [title, ".include /header.spice", f".include {netlist}"])
        self.assertFalse(any(line.lower().startswith(".lib") for line in lines))
        self.assertNotIn(".include ../cells/integrator1.spice", lines)
        self.assertIn(f".include {os.path.normpath(os.path.join(model.BENCH, '..', 'cells', 'bias.spice'))}", lines)
        self.assertIn(f".include {os.path.join(model.BENCH, 'loop_fixture.spi')}", lines)
        self.assertIn(f"compose gains values `python3 {model.ROOT}/bench/noise.py gains`", lines)
        self.assertFalse(any("$ROOT" in line for line in lines))
        self.assertEqual(lines[-2:], [".param vdd=1.08", ".end"])


if __name__ == "__main__":
    unittest.main()
