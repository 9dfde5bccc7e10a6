import pathlib
import tempfile
import unittest

from measure import trip

CASES = pathlib.Path(__file__).resolve().parent / "cases"
IDEAL = CASES / "ideal.parameters"
VREF = 0.9
LSB = VREF / 256
RATIOS = (1 / 20, 1 / 13, 1 / 7, 1 / 5)


def edited(changes, drop=()):
    """The ideal parameter set with some lines changed or left out, in a temporary file."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in drop:
            continue
        lines.append(f"{name} {changes[name]}" if name in changes else line)
    handle = tempfile.NamedTemporaryFile("w", suffix=".parameters", delete=False)
    handle.write("\n".join(lines) + "\n")
    handle.close()
    return handle.name


class ModelTrip(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.program = trip.build_model(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_known_codes_with_ideal_weights(self):
        found = trip.model_trips(self.program, IDEAL, (0x80, 0x01, 0x80, 0x01))
        # 0x80 is half of vref, 0.45 V; 0x01 is one LSB, 3.5156 mV
        self.assertAlmostEqual(found[(0, 0x80)], 0.45 * 20, delta=1e-6)
        self.assertAlmostEqual(found[(1, 0x01)], 0.003515625 * 13, delta=1e-6)
        self.assertAlmostEqual(found[(2, 0x80)], 0.45 * 7, delta=1e-6)
        self.assertAlmostEqual(found[(3, 0x01)], 0.003515625 * 5, delta=1e-6)

    def test_msb_twice_its_weight_is_caught(self):
        ideal = trip.model_trips(self.program, IDEAL, (0x80, 0x01, 0x80, 0x01))
        doubled = trip.model_trips(self.program, edited({"capacitance7": "2.048e-12"}), (0x80, 0x01, 0x80, 0x01))
        # 256 of 384 units at vref: 0.6 V, where the ideal DAC gives 0.45 V
        self.assertAlmostEqual(doubled[(0, 0x80)], 0.6 * 20, delta=1e-6)
        # 1 of 384 units
        self.assertAlmostEqual(doubled[(1, 0x01)], VREF / 384 * 13, delta=1e-6)
        found = trip.errors(doubled, ideal, RATIOS, LSB)
        self.assertAlmostEqual(found[(0, 0x80)], 0.15 / LSB, delta=1e-4)
        self.assertGreater(trip.worst(found), 0.5)

    def test_offset_moves_the_trip_down(self):
        # 1 mV at the comparator reads above early; the gain is 2.048 pF over 3.048 pF
        found = trip.model_trips(self.program, edited({"offset": "1e-3"}), (64, 64, 64, 64))
        gain = 2.048 / 3.048
        for index in range(4):
            self.assertAlmostEqual(found[(index, 64)], (64 * LSB - 1e-3 / gain) / RATIOS[index], delta=1e-6)

    def test_input_offset_moves_the_trip_down(self):
        # 2 LSB of offset at the tracked input on channel 1 only, -2 LSB on channel 2
        found = trip.model_trips(self.program, edited({"input_offset1": str(2 * LSB), "input_offset2": str(-2 * LSB)}),
                                 (64, 64, 64, 64))
        self.assertAlmostEqual(found[(0, 64)], 64 * LSB / RATIOS[0], delta=1e-6)
        self.assertAlmostEqual(found[(1, 64)], 62 * LSB / RATIOS[1], delta=1e-6)
        self.assertAlmostEqual(found[(2, 64)], 66 * LSB / RATIOS[2], delta=1e-6)

    def test_parameter_file_lacking_a_line_fails(self):
        with self.assertRaises(trip.TripError):
            trip.model_trips(self.program, edited({}, drop=("dummy1",)), (1, 1, 1, 1))

    def test_garbled_parameter_fails(self):
        with self.assertRaises(trip.TripError):
            trip.model_trips(self.program, edited({"ratio2": "seven"}), (1, 1, 1, 1))

    def test_missing_parameter_file_fails(self):
        with self.assertRaises(trip.TripError):
            trip.model_trips(self.program, CASES / "absent.parameters", (1, 1, 1, 1))


class Interpolation(unittest.TestCase):
    def test_zero_crossing(self):
        # 2 mV at 10.1 V and -1 mV at 9.9 V cross zero at 10.1 - 0.2 * 2 / 3 V
        self.assertAlmostEqual(trip.interpolate(10.1, 9.9, 2e-3, -1e-3), 10.1 - 0.2 * 2 / 3, places=9)

    def test_both_above(self):
        # 3 mV and 1 mV extrapolate below the lower rail
        self.assertAlmostEqual(trip.interpolate(10.1, 9.9, 3e-3, 1e-3), 9.8, places=9)

    def test_comparator_offset_moves_the_crossing(self):
        # The comparator decides on the difference plus its offset: +1 mV puts the crossing on the lower
        # rail, -1 mV moves it a third of the way past the middle towards the upper one.
        self.assertAlmostEqual(trip.interpolate(10.1, 9.9, 2e-3, -1e-3, 1e-3), 9.9, places=9)
        self.assertAlmostEqual(trip.interpolate(10.1, 9.9, 2e-3, -1e-3, -1e-3), 10.0 + 0.1 / 3, places=9)

    def test_swapped_difference_fails(self):
        with self.assertRaises(trip.TripError):
            trip.interpolate(10.1, 9.9, -1e-3, 2e-3)

    def test_swapped_rails_fail(self):
        with self.assertRaises(trip.TripError):
            trip.interpolate(9.9, 10.1, 2e-3, -1e-3)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        model = {(0, 30): 1.0, (1, 112): 2.0}
        first = trip.errors(model, {(0, 30): 1.0 - 0.2 * LSB * 20, (1, 112): 2.0 + 0.3 * LSB * 13}, (1 / 20, 1 / 13), LSB)
        second = trip.errors(model, {(0, 30): 1.0 + 0.3 * LSB * 20, (1, 112): 2.0 - 0.2 * LSB * 13}, (1 / 20, 1 / 13), LSB)
        self.assertAlmostEqual(first[(0, 30)], 0.2, places=9)
        self.assertAlmostEqual(first[(1, 112)], -0.3, places=9)
        self.assertAlmostEqual(trip.worst(first), 0.3, places=9)
        self.assertAlmostEqual(trip.worst(second), 0.3, places=9)

    def test_unmatched_runs_fail(self):
        with self.assertRaises(trip.TripError):
            trip.errors({(0, 30): 1.0}, {(0, 31): 1.0}, (1 / 20,), LSB)

    def test_nothing_to_judge_fails(self):
        with self.assertRaises(trip.TripError):
            trip.worst({})

    def test_missing_table_fails(self):
        with self.assertRaises(trip.TripError):
            trip.read_table(CASES / "absent.txt")


if __name__ == "__main__":
    unittest.main()
