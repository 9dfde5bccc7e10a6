import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import logic  # noqa: E402
from measure import self_test, table  # noqa: E402

CASES = Path(__file__).parent / "cases"
GOOD_CODES = [127, 63, 31, 15, 7, 3, 1, 1, 85, 170]


def run(name):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = self_test.main([str(CASES / name), "--logic", "1.2"])
    return status, output.getvalue()


class Round(unittest.TestCase):
    def read(self, name):
        return self_test.read(table.read(CASES / name), 1.2)

    def test_good_round(self):
        figures, codes, margins = self.read("self_test_pass.txt")
        margin = figures.pop("carry_margin_mv")
        self.assertEqual(figures, {"fail": 0, "cycles": 75, "conversions": 10})
        self.assertEqual(codes, GOOD_CODES)
        # the least of the carries, not of the patterns' -1.2 mV
        self.assertAlmostEqual(margin, 1.8, places=6)
        self.assertAlmostEqual(1e3 * margins[9], -1.2, places=6)

    def test_failed_round(self):
        figures, codes, _ = self.read("self_test_fail.txt")
        self.assertEqual(figures["fail"], 1)
        self.assertAlmostEqual(figures["carry_margin_mv"], -0.5, places=6)
        self.assertEqual(figures["cycles"], 75)
        self.assertEqual(codes[4], 6)

    def test_printed_figures(self):
        status, output = run("self_test_pass.txt")
        self.assertEqual(status, 0)
        self.assertIn("cycles = 75\n", output)
        self.assertIn("fail = 0\n", output)

    def test_short_round_fails(self):
        status, output = run("self_test_short.txt")
        self.assertEqual(status, 1)
        self.assertNotIn("fail =", output)

    def test_round_without_end_fails(self):
        status, _ = run("self_test_open.txt")
        self.assertEqual(status, 1)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as scratch:
            lines = (CASES / "self_test_pass.txt").read_text().splitlines()
            garbled = Path(scratch) / "garbled.txt"
            garbled.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines[1:]) + "\n")
            with self.assertRaises(table.TableError):
                self_test.read(table.read(garbled), 1.2)

    def test_missing_file_fails(self):
        status, _ = run("absent.txt")
        self.assertEqual(status, 1)


class Cases(unittest.TestCase):
    """The logic bench's test-round cases on the sequencer or on a copy changed by one edit."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def cases(self, names):
        return [case for case in logic.self_test_cases() if case.name in names]

    def test_verdicts(self):
        cases = self.cases({"good channel, typical", "bit 3 open", "comparator stuck at 1"})
        lines, failures, misses = logic.self_test(self.folder, cases=cases)
        self.assertEqual((failures, misses), (0, 0))
        self.assertEqual(sum("caught" in line for line in lines), 2)

    def test_round_that_never_fails(self):
        # A sequencer whose verdict always passes misses both faults.
        text = logic.SEQUENCER.read_text()
        old = "    if (step < TEST_COMPARE) return result == pattern - 8'd1;\n"
        self.assertEqual(text.count(old), 1)
        sequencer = self.folder / "monitor_ctrl.sv"
        sequencer.write_text(text.replace(old, "    return 1'b1;\n"))
        cases = self.cases({"good channel, typical", "bit 3 open", "comparator stuck at 1"})
        _, failures, _ = logic.self_test(self.folder, sequencer, cases=cases)
        self.assertEqual(failures, 2)

    def test_missing_corner_parameters(self):
        corners = dict(logic.CORNER_PARAMETERS, slow=self.folder / "absent.parameters")
        with self.assertRaises(logic.BenchError):
            logic.self_test(self.folder, corner_parameters=corners)
