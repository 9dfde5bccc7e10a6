import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import weights  # noqa: E402

UNIT = 8.16e-15


def array(**errors):
    """Bit capacitances of an array of 8.16 fF units, with errors in units by bit name, as b6=-1."""
    found = {f"capacitance{bit}": (1 << bit) * UNIT for bit in range(8)}
    for name, error in errors.items():
        found[f"capacitance{name[1:]}"] += error * UNIT
    found["dummy0"] = found["dummy1"] = UNIT / 2
    return found


class KnownAnswers(unittest.TestCase):
    def test_ideal_array(self):
        values = weights.dnl(array())
        self.assertEqual(len(values), 255)
        self.assertLess(max(abs(value) for value in values.values()), 1e-12)
        self.assertLess(weights.judge(array())["dnl_lsb"], 1e-12)

    def test_bit6_one_unit_short(self):
        # 254 units span 255 steps. Code 127 steps by 128 - 126 = 2 units and
        # codes 63 and 191 by 63 - 63 = 0.
        figures = weights.judge(array(b6=-1))
        values = weights.dnl(array(b6=-1))
        self.assertEqual(figures["dnl_code"], 127)
        self.assertAlmostEqual(figures["dnl_lsb"], 2 * 255 / 254 - 1, places=9)
        self.assertAlmostEqual(figures["dnl_signed_lsb"], 1.007874, places=6)
        self.assertAlmostEqual(values[63], -1, places=9)
        self.assertAlmostEqual(values[191], -1, places=9)
        self.assertAlmostEqual(values[0], 255 / 254 - 1, places=9)

    def test_two_errors_in_both_orders(self):
        # Bit 0 heavy by d0 and bit 7 by d7: codes that set bit 0 step by
        # 1 + d0, those that carry into bits 1 to 6 by 1 - d0, and code 127 by
        # 1 + d7 - d0, over an average of (255 + d0 + d7) / 255.
        scale = 255 / 255.5
        figures = weights.judge(array(b0=0.4, b7=0.1))
        self.assertEqual(figures["dnl_code"], 1)
        self.assertAlmostEqual(figures["dnl_signed_lsb"], 0.6 * scale - 1, places=9)
        figures = weights.judge(array(b0=0.1, b7=0.4))
        self.assertEqual(figures["dnl_code"], 127)
        self.assertAlmostEqual(figures["dnl_signed_lsb"], 1.3 * scale - 1, places=9)

    def test_order_of_the_values(self):
        given = array(b3=0.3, b5=-0.2)
        reversed_order = dict(reversed(list(given.items())))
        self.assertEqual(weights.judge(given), weights.judge(reversed_order))

    def test_scale_does_not_matter(self):
        given = array(b2=0.25)
        doubled = {name: 2 * value for name, value in given.items()}
        for name, value in weights.judge(given).items():
            self.assertAlmostEqual(weights.judge(doubled)[name], value, places=9)


class TrimStep(unittest.TestCase):
    def test_ideal_half_unit(self):
        self.assertAlmostEqual(weights.trim_step(array()), 0.5, places=12)

    def test_heavy_half_unit_against_a_light_array(self):
        # 0.54 units over an average unit of (255 - 1) / 255
        given = array(b6=-1)
        given["dummy1"] = 0.54 * UNIT
        self.assertAlmostEqual(weights.trim_step(given), 0.54 * 255 / 254, places=12)

    def test_dummy1_refused(self):
        given = array()
        del given["dummy1"]
        with self.assertRaises(weights.WeightsError):
            weights.trim_step(given)
        for value in (0.0, math.nan, "4e-15"):
            given["dummy1"] = value
            with self.assertRaises(weights.WeightsError):
                weights.trim_step(given)


class Refused(unittest.TestCase):
    def refused(self, name, value):
        given = array()
        if value is None:
            del given[name]
        else:
            given[name] = value
        with self.assertRaises(weights.WeightsError):
            weights.judge(given)

    def test_missing_capacitance(self):
        self.refused("capacitance0", None)
        self.refused("capacitance7", None)

    def test_garbled_value(self):
        self.refused("capacitance4", "8.16e-15x")
        self.refused("capacitance4", "1.3e-13")
        self.refused("capacitance4", True)

    def test_not_positive(self):
        self.refused("capacitance1", 0.0)
        self.refused("capacitance1", -1.6e-14)

    def test_not_finite(self):
        self.refused("capacitance6", math.nan)
        self.refused("capacitance6", math.inf)


if __name__ == "__main__":
    unittest.main()
