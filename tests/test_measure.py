import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import convert, decisions, fast, table  # noqa: E402

CASES = Path(__file__).parent / "cases"
LSB = 0.9 / 256


def run(module, *arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = module.main([str(argument) for argument in arguments])
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures


def decision(channel, code, vin_lsb, above, trim=False, cycles=4.0):
    return decisions.Decision(channel, above, code, trim, vin_lsb * LSB, cycles, edge=1e-6, latch=0.95e-6)


def compare(channel, code, vin_lsb, above, error=0.0, trim=False, fixed=False, others_on=True, settled=5e-9, cycles=4.0):
    """A fast compare whose comparator inputs show a trip error of error LSB at an in-channel gain of 0.66."""
    found = decision(channel, code, vin_lsb, above, trim, cycles)
    difference = 0.66 * LSB * (vin_lsb - code - trim / 2 + error)
    return fast.Compare(found, fixed, others_on, difference, found.vin, found.latch + settled)


def both_sides(errors):
    """Compares 1 LSB above and below a threshold on each channel, the below ones at a fixed instant."""
    found = []
    for channel, error in enumerate(errors):
        found.append(compare(channel, 50, 51, True, error))
        found.append(compare(channel, 52, 51, False, error, fixed=True))
    found.append(compare(0, 50, 51, True, errors[0] - 0.1, others_on=False))
    return found


class Fast(unittest.TestCase):
    def fast(self, name, count=10, trimmed=1):
        return run(fast, CASES / name, "--vref", 0.9, "--logic", 1.2, "--decisions", count, "--trimmed", trimmed)

    def test_right_decisions(self):
        status, figures = self.fast("fast_right.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["wrong"], 0)
        self.assertEqual(figures["cycles"], 4)
        self.assertEqual(figures["trim_wrong"], 0)
        self.assertAlmostEqual(figures["setup_margin_ns"], 47.5, delta=0.1)

    def test_trip_errors_of_the_case(self):
        status, figures = self.fast("fast_right.txt")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["trip_error_lsb"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["trip_error1_lsb"], -0.2, delta=0.01)
        self.assertAlmostEqual(figures["sampled_error_lsb"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["sampled_error2_lsb"], -0.4, delta=0.01)
        self.assertAlmostEqual(figures["off_rails_shift_lsb"], -0.1, delta=0.01)

    def test_wrong_decision_and_late_cycle(self):
        status, figures = self.fast("fast_wrong.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["wrong"], 1)
        self.assertEqual(figures["cycles"], 5)

    def test_half_reference_doubles_the_distance(self):
        above = compare(0, 50, 51, True).decision
        self.assertAlmostEqual(fast.distance(above, 0.9 / 256), 1.0, places=6)
        self.assertAlmostEqual(fast.distance(above, 0.45 / 256), 52.0, places=6)
        with self.assertRaises(table.TableError):
            fast.judge(both_sides([0, 0, 0, 0]), 0.45)

    def test_sign_of_the_decision(self):
        below = fast.judge(both_sides([0, 0, 0, 0]) + [compare(0, 30, 29, above=True)], 0.9)
        above = fast.judge(both_sides([0, 0, 0, 0]) + [compare(0, 28, 29, above=True)], 0.9)
        self.assertEqual((below["wrong"], above["wrong"]), (1, 0))

    def test_trip_error_sign_and_size(self):
        figures = fast.judge(both_sides([0.25, -0.125, 0.0, 0.05]), 0.9)
        self.assertAlmostEqual(figures["trip_error0_lsb"], 0.25, places=6)
        self.assertAlmostEqual(figures["trip_error1_lsb"], -0.125, places=6)
        self.assertAlmostEqual(figures["trip_error_lsb"], 0.25, places=6)
        self.assertAlmostEqual(figures["off_rails_shift_lsb"], -0.1, places=6)

    def test_worst_in_both_orders(self):
        found = both_sides([0.1, -0.3, 0.0, 0.2])
        for index, error in ((0, 0.2), (1, 0.2), (4, -0.3), (5, -0.3)):
            found[index].sampled += error * LSB
        found[2].settled = found[2].decision.edge - 30e-9
        for order in (found, found[::-1]):
            figures = fast.judge(order, 0.9)
            self.assertAlmostEqual(figures["trip_error_lsb"], 0.3, places=6)
            self.assertAlmostEqual(figures["sampled_error_lsb"], 0.3, places=6)
            self.assertAlmostEqual(figures["setup_margin_ns"], 30, places=6)

    def test_late_comparator_costs_a_cycle(self):
        found = both_sides([0, 0, 0, 0])
        self.assertEqual(fast.judge(found, 0.9)["cycles"], 4)
        found[1].settled = found[1].decision.edge - 0.5e-9
        self.assertEqual(fast.judge(found, 0.9)["cycles"], 5)
        found[1].settled = found[1].decision.edge - 2e-9
        self.assertEqual(fast.judge(found, 0.9)["cycles"], 4)

    def test_trim_moves_threshold_half_an_lsb(self):
        right = fast.judge(both_sides([0, 0, 0, 0]) + [compare(3, 110, 111.5, above=True, trim=True)], 0.9)
        self.assertEqual((right["wrong"], right["trimmed"]), (0, 1))
        wrong = fast.judge(both_sides([0, 0, 0, 0]) + [compare(3, 111, 111.2, above=True, trim=True)], 0.9)
        self.assertEqual((wrong["wrong"], wrong["trim_wrong"]), (1, 1))

    def test_missing_cases_fail(self):
        found = both_sides([0, 0, 0, 0])
        for compare_ in found:
            compare_.fixed = False
        with self.assertRaises(table.TableError):
            fast.judge(found, 0.9)
        with self.assertRaises(table.TableError):
            fast.judge([item for item in both_sides([0, 0, 0, 0]) if item.decision.channel != 2], 0.9)
        with self.assertRaises(table.TableError):
            fast.judge([item for item in both_sides([0, 0, 0, 0]) if item.others_on], 0.9)

    def test_wrong_count_fails(self):
        status, _ = self.fast("fast_right.txt", count=11)
        self.assertEqual(status, 1)
        status, _ = self.fast("fast_right.txt", trimmed=0)
        self.assertEqual(status, 1)


class Convert(unittest.TestCase):
    def test_worst_error_in_both_orders(self):
        for name in ("convert_rising.txt", "convert_falling.txt"):
            status, figures = run(convert, CASES / name, "--vref", 0.9, "--logic", 1.2, "--decisions", 2)
            self.assertEqual(status, 0, name)
            self.assertAlmostEqual(figures["error_lsb"], 0.7, delta=0.01, msg=name)
            self.assertEqual(figures["cycles"], 11, name)

    def test_error_is_from_the_centre_of_the_code(self):
        self.assertAlmostEqual(convert.judge([decision(0, 71, 71.5, False, cycles=11)], 0.9)["error_lsb"], 0.0, places=6)
        self.assertAlmostEqual(convert.judge([decision(0, 71, 71.0, False, cycles=11)], 0.9)["error_lsb"], 0.5, places=6)
        self.assertAlmostEqual(convert.judge([decision(0, 71, 72.0, False, trim=True, cycles=11)], 0.9)["error_lsb"], 0.0, places=6)


class Garbled(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "table.txt"
        path.write_text(text)
        return path

    def test_missing_file_fails(self):
        status, _ = run(fast, "/nonexistent/fast.txt", "--vref", 0.9, "--logic", 1.2, "--decisions", 10, "--trimmed", 1)
        self.assertEqual(status, 1)

    def test_garbled_value_fails(self):
        lines = (CASES / "fast_right.txt").read_text().splitlines()
        lines[40] = lines[40].replace("0 ", "x ", 1)
        status, _ = run(fast, self.write("\n".join(lines)), "--vref", 0.9, "--logic", 1.2, "--decisions", 10, "--trimmed", 1)
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        rows = [line.split() for line in (CASES / "convert_rising.txt").read_text().splitlines()[1:]]
        self.assertEqual(rows[0][5], "valid")
        lines = [" ".join(row[:5] + row[6:]) for row in rows]
        status, _ = run(convert, self.write("\n".join(lines)), "--vref", 0.9, "--logic", 1.2, "--decisions", 2)
        self.assertEqual(status, 1)

    def test_short_row_and_empty_table_fail(self):
        with self.assertRaises(table.TableError):
            table.read(self.write("time clk\n0 0\n1e-9\n"))
        with self.assertRaises(table.TableError):
            table.read(self.write(""))

    def test_not_a_number_in_a_value_fails(self):
        with self.assertRaises(table.TableError):
            table.read(self.write("time clk\n0 0\n1e-9 nan\n2e-9 0\n"))

    def test_command_line_needs_its_arguments(self):
        result = subprocess.run([sys.executable, "-m", "measure.fast", str(CASES / "fast_right.txt")],
                                cwd=Path(__file__).resolve().parent.parent, capture_output=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
