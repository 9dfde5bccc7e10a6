import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import logic  # noqa: E402


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = logic.main([str(argument) for argument in arguments])
    return status, output.getvalue()


class Figure(unittest.TestCase):
    def test_count(self):
        self.assertEqual(logic.figure("checks = 12\nfailures = 3\n", "failures"), 3)

    def test_missing(self):
        with self.assertRaises(logic.BenchError):
            logic.figure("checks = 12\n", "failures")

    def test_longer_name_is_not_the_figure(self):
        with self.assertRaises(logic.BenchError):
            logic.figure("reset_failures = 0\n", "failures")

    def test_garbled(self):
        for value in ("x", "2.5", "-1", "", "3 4", "1e3"):
            with self.subTest(value=value):
                with self.assertRaises(logic.BenchError):
                    logic.figure(f"failures = {value}\n", "failures")

    def test_printed_twice(self):
        with self.assertRaises(logic.BenchError):
            logic.figure("failures = 0\nfailures = 0\n", "failures")


class Simulations(unittest.TestCase):
    """The benches in Icarus on the sequencer or on a copy changed by one edit."""

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)

    def edited(self, old, new):
        text = logic.SEQUENCER.read_text()
        self.assertEqual(text.count(old), 1)
        path = self.folder / "monitor_ctrl.sv"
        path.write_text(text.replace(old, new))
        return path

    def test_figures(self):
        status, output = run("--folder", self.folder / "run")
        self.assertEqual(status, 0)
        self.assertEqual(logic.figure(output, "failures"), 0)
        self.assertEqual(logic.figure(output, "reset_unknowns"), 0)

    def test_flags_without_reset(self):
        # The flags of the two plain channels stay unknown from the power-on
        # reset to the end. The reset test runs channels 1 and 2 in window
        # mode, whose flags are written from under and over, so those two are
        # unknown only until their first decision.
        sequencer = self.edited("      flag     <= '1;\n", "")
        text, unknowns = logic.reset_test(self.folder / "run", sequencer)
        checks = logic.figure(text, "reset_checks")
        self.assertGreater(unknowns, 2 * checks)
        self.assertLess(unknowns, 4 * checks)

    def test_wrong_reset_value(self):
        # code_channel is checked against its reset value twice in each of the two resets.
        sequencer = self.edited("      code_channel <= '0;\n", "      code_channel <= 2'd1;\n")
        _, failures = logic.logic_bench(self.folder / "run", sequencer)
        self.assertEqual(failures, 4)

    def test_missing_sequencer(self):
        status, output = run("--folder", self.folder / "run", "--sequencer", self.folder / "absent.sv")
        self.assertEqual(status, 1)
        self.assertNotIn("failures =", output)

    def test_unreadable_source(self):
        sequencer = self.edited("endmodule", "endmodul")
        status, _ = run("--folder", self.folder / "run", "--sequencer", sequencer)
        self.assertEqual(status, 1)

    def test_missing_parameters(self):
        status, output = run("--folder", self.folder / "run", "--parameters", self.folder / "absent.parameters")
        self.assertEqual(status, 1)
        self.assertNotIn("failures =", output)


if __name__ == "__main__":
    unittest.main()
