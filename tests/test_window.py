import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import table, window  # noqa: E402

CASES = Path(__file__).parent / "cases"
CODES = {0: (30, 110), 1: (40, 100)}
TRIMS = {0: (0, 0), 1: (1, 0)}


def judged(name, codes=CODES, trims=TRIMS, vref=0.9):
    found = table.read(CASES / name)
    return window.judge(window.read(found, 1.2), vref, codes, trims, table.period(found, "clk", 0.6))


class Window(unittest.TestCase):
    def test_right_decisions(self):
        figures = judged("window_right.txt")
        self.assertEqual(figures["wrong"], 0)
        self.assertEqual(figures["first_cycles"], 4)
        self.assertEqual(figures["second_cycles"], 5)
        self.assertEqual(figures["decisions"], 8)
        self.assertAlmostEqual(figures["setup_margin_ns"], 47.25, delta=0.1)

    def test_wrong_compare_and_late_second_decision(self):
        figures = judged("window_wrong.txt")
        self.assertEqual(figures["wrong"], 1)
        self.assertEqual(figures["first_cycles"], 4)
        self.assertEqual(figures["second_cycles"], 6)
        self.assertAlmostEqual(figures["setup_margin_ns"], 0.65, delta=0.05)

    def test_trim_belongs_to_its_own_compare(self):
        # Channel 1's inputs sit 1 LSB from code 40 + 0.5; with the trim on the overvoltage compare instead they
        # sit 0.5 and 1.5 LSB from their codes, and no compare is 1 LSB from code 40.
        with self.assertRaises(table.TableError):
            judged("window_right.txt", trims={0: (0, 0), 1: (0, 1)})

    def test_swapped_codes(self):
        # With channel 0's codes swapped, its compares at 31 and 109 LSB answer both codes the wrong way.
        self.assertEqual(judged("window_right.txt", codes={0: (110, 30), 1: (40, 100)})["wrong"], 4)

    def test_half_reference_misses_the_coverage(self):
        with self.assertRaises(table.TableError):
            judged("window_right.txt", vref=0.45)

    def test_single_compare_fails(self):
        with self.assertRaises(table.TableError):
            judged("window_single.txt")

    def test_channel_without_codes_fails(self):
        with self.assertRaises(table.TableError):
            judged("window_right.txt", codes={0: CODES[0]}, trims={0: TRIMS[0]})

    def test_missing_column_fails(self):
        text = (CASES / "window_right.txt").read_text().replace("above_high1", "above_hi")
        scratch = CASES.parent / "window_garbled.tmp"
        try:
            scratch.write_text(text)
            with self.assertRaises(table.TableError):
                window.read(table.read(scratch), 1.2)
        finally:
            scratch.unlink(missing_ok=True)
