import unittest

from bench import parameters


def tracked(channel, low, high):
    """Figures of the tracking deck for one channel, rails at 2 V and 8 V."""
    return {f"rail{channel}_30": 2.0, f"tracked{channel}_30": low,
            f"rail{channel}_112": 8.0, f"tracked{channel}_112": high}


class FrontEnd(unittest.TestCase):
    def test_exact_ratio(self):
        ratio, offset = parameters.front_end(tracked(0, 0.1, 0.4), 0)
        self.assertAlmostEqual(ratio, 0.05, places=12)
        self.assertAlmostEqual(offset, 0.0, places=12)

    def test_offset_and_its_sign(self):
        # 0.2 mV high at the bottom and 0.1 mV low at the top
        ratio, offset = parameters.front_end(tracked(2, 0.1002, 0.3999), 2)
        self.assertAlmostEqual(ratio, 0.2997 / 6, places=12)
        self.assertAlmostEqual(offset, 0.1002 - 2 * 0.2997 / 6, places=12)
        self.assertGreater(offset, 0)
        ratio, offset = parameters.front_end(tracked(2, 0.0998, 0.4001), 2)
        self.assertLess(offset, 0)

    def test_missing_figure_fails(self):
        figures = tracked(1, 0.1, 0.4)
        del figures["tracked1_112"]
        with self.assertRaises(parameters.spice.SimulationError):
            parameters.front_end(figures, 1)

    def test_other_channel_fails(self):
        with self.assertRaises(parameters.spice.SimulationError):
            parameters.front_end(tracked(1, 0.1, 0.4), 3)

    def test_swapped_rails_fail(self):
        figures = tracked(0, 0.1, 0.4)
        figures["rail0_30"], figures["rail0_112"] = 8.0, 2.0
        with self.assertRaises(parameters.ParameterError):
            parameters.front_end(figures, 0)

    def test_falling_transfer_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.front_end(tracked(0, 0.4, 0.1), 0)


if __name__ == "__main__":
    unittest.main()
