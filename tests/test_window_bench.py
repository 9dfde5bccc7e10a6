import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import logic  # noqa: E402

CLAMP = "    if (low < high && raised > middle) raised = middle;\n"
SECOND_CODE = "            dac_bits       <= channel_overvoltage ? channel_threshold : channel_threshold_high;\n"


class Window(unittest.TestCase):
    """The window bench on the sequencer or on a copy changed by one edit."""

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

    def test_sequencer_passes(self):
        text, failures = logic.window_bench(self.folder / "run")
        self.assertEqual(failures, 0)
        self.assertGreater(logic.figure(text, "checks"), 0)
        self.assertIn("3 to 3 cycles from sample instant to valid", text)

    def test_clamp_removed(self):
        # Codes 65 and 72 moved by 4 meet at 69, and a rail at 68.27 LSB holds under set.
        text, failures = logic.window_bench(self.folder / "run", self.edited(CLAMP, ""))
        self.assertGreater(failures, 0)
        self.assertIn("channel 3 at 1.2 V on rail 3's ratio, 8 decisions from reset", text)

    def test_second_compare_against_the_same_code(self):
        sequencer = self.edited(SECOND_CODE, "            dac_bits       <= first_code;\n")
        _, failures = logic.window_bench(self.folder / "run", sequencer)
        self.assertGreater(failures, 0)

    def test_failures_reach_the_logic_figure(self):
        # Only the window bench runs window channels, so its failures alone make the figure.
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = logic.main(["--folder", str(self.folder / "run"), "--sequencer", str(self.edited(CLAMP, ""))])
        self.assertEqual(status, 0)
        self.assertGreater(logic.figure(output.getvalue(), "failures"), 0)

    def test_missing_bench(self):
        with self.assertRaises(logic.BenchError):
            logic.window_bench(self.folder / "run", bench=self.folder / "absent.sv")

    def test_missing_parameters(self):
        with self.assertRaises(logic.BenchError):
            logic.window_bench(self.folder / "run", parameters=self.folder / "absent.parameters")


if __name__ == "__main__":
    unittest.main()
