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
    return decisions.Decision(channel, above, code, trim, vin_lsb * LSB, cycles)


class Cases(unittest.TestCase):
    def test_cases_match_their_generator(self):
        sys.path.insert(0, str(CASES))
        import generate

        for name, found in generate.CASES.items():
            self.assertEqual((CASES / name).read_text(), generate.table(found, name), name)


class Fast(unittest.TestCase):
    def fast(self, name, count=4, trimmed=1):
        return run(fast, CASES / name, "--vref", 0.9, "--logic", 1.2, "--decisions", count, "--trimmed", trimmed)

    def test_right_decisions(self):
        status, figures = self.fast("fast_right.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["wrong"], 0)
        self.assertEqual(figures["cycles"], 4)
        self.assertEqual(figures["trim_wrong"], 0)
        self.assertAlmostEqual(figures["margin_lsb"], 1.0, delta=0.01)

    def test_wrong_decision_and_late_cycle(self):
        status, figures = self.fast("fast_wrong.txt")
        self.assertEqual(status, 0)
        self.assertEqual(figures["wrong"], 1)
        self.assertEqual(figures["cycles"], 5)

    def test_half_reference_doubles_the_margin(self):
        status, figures = run(fast, CASES / "fast_right.txt", "--vref", 0.45, "--logic", 1.2, "--decisions", 4, "--trimmed", 1)
        self.assertEqual(status, 0)
        self.assertEqual(figures["wrong"], 1)

    def test_sign_of_the_decision(self):
        below = fast.judge([decision(0, 30, 29, above=True)], 0.9)
        above = fast.judge([decision(0, 28, 29, above=True)], 0.9)
        self.assertEqual((below["wrong"], above["wrong"]), (1, 0))

    def test_trim_moves_threshold_half_an_lsb(self):
        right = fast.judge([decision(3, 110, 111.5, above=True, trim=True)], 0.9)
        self.assertEqual((right["wrong"], right["trimmed"]), (0, 1))
        self.assertAlmostEqual(right["margin_lsb"], 1.0, places=6)
        wrong = fast.judge([decision(3, 111, 111.2, above=True, trim=True)], 0.9)
        self.assertEqual((wrong["wrong"], wrong["trim_wrong"]), (1, 1))

    def test_worst_in_both_orders(self):
        first = [decision(0, 28, 29, True, cycles=4.0), decision(1, 113, 112.5, False, cycles=5.0)]
        for order in (first, first[::-1]):
            figures = fast.judge(order, 0.9)
            self.assertEqual(figures["cycles"], 5)
            self.assertAlmostEqual(figures["margin_lsb"], 0.5, places=6)

    def test_wrong_count_fails(self):
        status, _ = self.fast("fast_right.txt", count=5)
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
        status, _ = run(fast, "/nonexistent/fast.txt", "--vref", 0.9, "--logic", 1.2, "--decisions", 4, "--trimmed", 1)
        self.assertEqual(status, 1)

    def test_garbled_value_fails(self):
        lines = (CASES / "fast_right.txt").read_text().splitlines()
        lines[40] = lines[40].replace("0 ", "x ", 1)
        status, _ = run(fast, self.write("\n".join(lines)), "--vref", 0.9, "--logic", 1.2, "--decisions", 4, "--trimmed", 1)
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
