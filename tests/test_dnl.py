import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import ramp  # noqa: E402
from bench import dac_capacitance, dnl as bench  # noqa: E402
from measure import dnl  # noqa: E402

CASES = Path(__file__).parent / "cases"
# A width is good to one ramp step, 0.01 LSB, in the bench and in the made-up ramps.
RESOLUTION = 0.0125


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = dnl.main([str(argument) for argument in arguments])
    figures = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


class Scratch(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.directory = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()


class ModelTransfer(Scratch):
    """The model's own transfer under the sequencer, in Icarus, about 4 s a run."""

    def figures(self, name):
        return dnl.judge(dnl.read(bench.transfer(CASES / name, self.directory)))

    def test_ideal_weights(self):
        figures, _ = self.figures("ideal.parameters")
        self.assertLess(figures["dnl_lsb"], RESOLUTION)
        self.assertEqual(figures["missing_codes"], 0)

    def test_msb_heavy(self):
        # Code 127 is 1 + 1.28 units wide, the average of codes 1 to 254 (254 + 1.28) / 254.
        expected = (1 + 1.28) / ((254 + 1.28) / 254) - 1
        figures, values = self.figures("msb_heavy.parameters")
        self.assertAlmostEqual(expected, 1.2686, places=4)
        self.assertEqual(figures["dnl_code"], 127)
        self.assertAlmostEqual(figures["dnl_lsb"], expected, delta=RESOLUTION)
        self.assertAlmostEqual(values[127], expected, delta=RESOLUTION)
        self.assertAlmostEqual(values[126], 254 / 255.28 - 1, delta=RESOLUTION)

    def test_msb_light(self):
        # The MSB alone, 126.72 units, lies below code 127's 127 units: code 127
        # is never reached and code 126 ends at 126.72.
        lsb = (255 - 1.28 - 1) / 254
        figures, values = self.figures("msb_light.parameters")
        self.assertEqual(figures["dnl_code"], 127)
        self.assertEqual(figures["dnl_lsb"], 1.0)
        self.assertEqual(values[127], -1.0)
        self.assertEqual(figures["missing_codes"], 1)
        self.assertAlmostEqual(values[126], 0.72 / lsb - 1, delta=RESOLUTION)
        self.assertAlmostEqual(values[128], 1 / lsb - 1, delta=RESOLUTION)

    def test_parameter_file_lacking_a_line(self):
        with self.assertRaises(bench.BenchError):
            bench.transfer(CASES / "lacking.parameters", self.directory)
        self.assertFalse((self.directory / "transfer.txt").exists())

    def test_missing_parameter_file(self):
        with self.assertRaises(bench.BenchError):
            bench.transfer(CASES / "missing.parameters", self.directory)


class Worst(Scratch):
    def worst(self, widths):
        return run(ramp.write(self.directory / "transfer.txt", widths))

    def check(self, widths, code):
        # Widths in units of the nominal code, against their average over codes 1 to 254
        lsb = (254 + sum(width - 1 for width in widths.values())) / 254
        status, figures = self.worst(widths)
        self.assertEqual(status, 0)
        self.assertEqual(figures["dnl_code"], code)
        self.assertAlmostEqual(figures["dnl_lsb"], abs(widths[code] / lsb - 1), delta=RESOLUTION)
        self.assertAlmostEqual(figures["dnl_signed_lsb"], widths[code] / lsb - 1, delta=RESOLUTION)

    def test_wide_code_larger_in_both_orders(self):
        self.check({60: 1.9, 200: 0.4}, 60)
        self.check({60: 0.4, 200: 1.9}, 200)

    def test_narrow_code_larger_in_both_orders(self):
        self.check({60: 1.4, 200: 0.1}, 200)
        self.check({60: 0.1, 200: 1.4}, 60)

    def test_missing_code(self):
        status, figures = self.worst({100: 0.0, 101: 2.0})
        self.assertEqual(status, 0)
        self.assertEqual(figures["dnl_code"], 100)
        self.assertEqual(figures["dnl_signed_lsb"], -1)
        self.assertEqual(figures["missing_codes"], 1)


class Garbled(Scratch):
    def garble(self, change):
        text = ramp.lines({60: 1.5})
        text = change(text + [f"points {len(text)}"])
        path = self.directory / "transfer.txt"
        path.write_text("".join(line + "\n" for line in text))
        return run(path)

    def refused(self, change):
        status, figures = self.garble(change)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_intact_ramp_is_read(self):
        status, figures = self.garble(lambda text: text)
        self.assertEqual(status, 0)
        self.assertEqual(figures["dnl_code"], 60)

    def test_empty(self):
        self.refused(lambda text: [])

    def test_cut_before_the_closing_line(self):
        self.refused(lambda text: text[:-1])

    def test_cut_in_half(self):
        self.refused(lambda text: text[: len(text) // 2] + [text[-1]])

    def test_a_line_that_is_no_number(self):
        self.refused(lambda text: text[:500] + ["0.05 x"] + text[500:])

    def test_a_word_missing(self):
        self.refused(lambda text: text[:500] + ["0.05"] + text[500:])

    def test_ramp_too_coarse(self):
        self.refused(lambda text: text[::3][:-1] + [f"points {len(text[::3]) - 1}"])

    def test_ramp_short_of_full_scale(self):
        self.refused(lambda text: text[:-300] + [f"points {len(text) - 300}"])

    def test_missing_file(self):
        status, figures = run(self.directory / "none.txt")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


class Parameters(Scratch):
    CAPACITANCES = {name: (index + 1) * 1e-15 for index, name in enumerate(dac_capacitance.PLATES)}

    def test_ten_lines_replaced(self):
        path = bench.parameters(CASES / "ideal.parameters", self.CAPACITANCES, self.directory / "dac.parameters")
        found = dict(line.split() for line in path.read_text().splitlines() if not line.startswith("#"))
        self.assertEqual(float(found["capacitance7"]), 1e-15)
        self.assertEqual(float(found["dummy1"]), 10e-15)
        self.assertEqual(float(found["vref"]), 0.9)
        self.assertEqual(len(found), 26)

    def test_template_lacking_a_line(self):
        with self.assertRaises(bench.BenchError):
            bench.parameters(CASES / "lacking.parameters", self.CAPACITANCES, self.directory / "dac.parameters")

    def test_missing_template(self):
        with self.assertRaises(bench.BenchError):
            bench.parameters(CASES / "missing.parameters", self.CAPACITANCES, self.directory / "dac.parameters")


class StandIn(Scratch):
    def write(self, values, skip=None):
        """A header and a stand-in DAC of plain capacitors, each plate with a wire load to ground."""
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        header = self.directory / "header.spice"
        header.write_text(f".lib {kit}/cornerCAP.lib cap_typ\n.param vdd=1.2 vref=0.9 vcm=0.3\n")
        ports = ("bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 botd0 botd1 top bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0"
                 " trim_half dac_drive enable vref vdd vss")
        lines = [f".subckt dac {ports}"]
        for name, plate in dac_capacitance.PLATES.items():
            if plate != skip:
                lines.append(f"C{plate} top {plate} {values[name]}")
            lines.append(f"Cload{plate} {plate} vss 50f")
        lines += ["Ctop top vss 40f", "Renable enable dac_drive 1k", ".ends dac", ""]
        netlist = self.directory / "cells.spice"
        netlist.write_text("\n".join(lines))
        return header, netlist


class Capacitance(StandIn):
    """The extraction deck around a stand-in DAC, in ngspice."""

    # Distinct plates, so that a swapped pair shows; the wire loads must not count.
    VALUES = {name: (index + 1) * 1e-13 for index, name in enumerate(dac_capacitance.PLATES)}

    def stand_in(self, skip=None):
        return dac_capacitance.measure(*self.write(self.VALUES, skip), self.directory)

    def test_known_capacitors(self):
        found = self.stand_in()
        self.assertEqual(list(found), list(self.VALUES))
        for name, value in self.VALUES.items():
            self.assertAlmostEqual(found[name] / value, 1, places=5, msg=name)

    def test_unconnected_plate_fails(self):
        with self.assertRaises(dac_capacitance.CapacitanceError):
            self.stand_in(skip="bot3")

    def test_missing_and_garbled_values(self):
        lines = [f"plate {name} 1e-15" for name in dac_capacitance.PLATES]
        self.assertEqual(len(dac_capacitance.read("\n".join(lines))), 10)
        with self.assertRaises(dac_capacitance.CapacitanceError):
            dac_capacitance.read("\n".join(lines[:-1]))
        with self.assertRaises(dac_capacitance.CapacitanceError):
            dac_capacitance.read("\n".join(lines[:-1] + ["plate dummy1 nan"]))
        with self.assertRaises(dac_capacitance.CapacitanceError):
            dac_capacitance.read("\n".join(lines[:-1] + ["plate dummy1 x"]))


class Measure(StandIn):
    """One netlist through the whole bench: plates in ngspice, then the model's ramp in Icarus."""

    # binary plates of 8 fF units, and a switched half unit 0.54 units heavy
    BINARY = {f"capacitance{bit}": (1 << bit) * 8e-15 for bit in range(8)}
    BINARY |= {"dummy0": 4e-15, "dummy1": 4.32e-15}

    def test_binary_stand_in(self):
        capacitances, figures = bench.measure(*self.write(self.BINARY), self.directory / "drawn")
        self.assertAlmostEqual(capacitances["capacitance7"] / 1.024e-12, 1, places=5)
        self.assertLess(figures["dnl_lsb"], RESOLUTION)
        self.assertAlmostEqual(figures["trim_step_lsb"], 0.54, places=5)
        self.assertTrue((self.directory / "drawn" / "transfer.txt").is_file())

    def test_drawn_names(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            dac_capacitance.report({"dummy1": 4.32e-15}, {"dnl_lsb": 0.1, "trim_step_lsb": 0.54}, prefix="drawn_")
        self.assertEqual(output.getvalue().split(),
                         ["drawn_dummy1_ff", "=", "4.32", "drawn_dnl_lsb", "=", "0.1", "drawn_trim_step_lsb", "=", "0.54"])


if __name__ == "__main__":
    unittest.main()
