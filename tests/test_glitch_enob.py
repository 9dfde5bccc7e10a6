import math
import random
import unittest

from measure import enob
from measure import glitch

LSB = 0.9 / 256
FREQUENCY = 10277.3


def decision_lines(channel, flags):
    return [f"decision {channel} {flag} {flag}" for flag in flags]


class Glitch(unittest.TestCase):
    def test_flagged_share(self):
        # 2 warm-up decisions, then 1 of 4 flagged
        found = glitch.read(decision_lines(0, [1, 1, 0, 1, 0, 0]) + decision_lines(1, [0] * 6))
        self.assertAlmostEqual(glitch.flagged(found[0], 2), 0.25)
        self.assertEqual(glitch.flagged(found[1], 2), 0.0)

    def test_ratio_of_means(self):
        # fixed: 1 of 2 phases stuck; random: 0.02 and 0.03, mean 0.025
        ratio, fixed, random_mean, bound = glitch.ratio([1.0, 0.0], [0.02, 0.03], 1000)
        self.assertAlmostEqual(fixed, 0.5)
        self.assertAlmostEqual(random_mean, 0.025)
        self.assertAlmostEqual(ratio, 20.0)
        self.assertFalse(bound)

    def test_ratio_is_fixed_over_random(self):
        # swapped, the ratio would be 0.05
        ratio, _, _, _ = glitch.ratio([0.0, 1.0], [0.03, 0.02], 1000)
        self.assertAlmostEqual(ratio, 20.0)

    def test_no_random_trip_is_a_bound(self):
        ratio, _, random_mean, bound = glitch.ratio([0.5, 0.0], [0.0, 0.0], 2000)
        self.assertTrue(bound)
        self.assertAlmostEqual(random_mean, 1 / 2000)
        self.assertAlmostEqual(ratio, 500.0)

    def test_too_few_decisions_fail(self):
        with self.assertRaises(glitch.GlitchError):
            glitch.flagged([(False, False)] * 3, 3)

    def test_garbled_lines_fail(self):
        for line in ("decision 0 1", "decision 0 2 0", "decision x 1 0", "decision 4 1 1"):
            with self.assertRaises(glitch.GlitchError):
                glitch.read([line])

    def test_nothing_run_fails(self):
        with self.assertRaises(glitch.GlitchError):
            glitch.ratio([], [0.1], 10)


def sampled_sine(noise, count=4096, seed=1):
    generator = random.Random(seed)
    samples = []
    for _ in range(count):
        moment = generator.uniform(0, 1e-2)
        value = 0.45 + 0.44 * math.sin(2 * math.pi * FREQUENCY * moment) + generator.gauss(0, noise)
        samples.append((moment, int(value / LSB)))
    return samples


class Enob(unittest.TestCase):
    # A sine of 0.44 V peak over an LSB of 0.9 V / 256: SINAD is
    # (0.44 / sqrt(2)) / (LSB / sqrt(12)), 49.73 dB, so 7.968 bits.
    IDEAL = (20 * math.log10((0.44 / math.sqrt(2)) / (LSB / math.sqrt(12))) - 1.76) / 6.02

    def test_ideal_quantizer(self):
        bits, _ = enob.enob(sampled_sine(0.0), FREQUENCY)
        self.assertAlmostEqual(bits, self.IDEAL, delta=0.04)

    def test_noise_equal_to_quantization_costs_half_a_bit(self):
        bits, _ = enob.enob(sampled_sine(LSB / math.sqrt(12)), FREQUENCY)
        self.assertAlmostEqual(bits, self.IDEAL - 0.5, delta=0.04)

    def test_wrong_frequency_reads_low(self):
        bits, _ = enob.enob(sampled_sine(0.0), FREQUENCY * 1.01)
        self.assertLess(bits, 4)

    def test_read_lines(self):
        samples = enob.read(["conversion 0 5.5e-07 132", "other", "conversion 3 1.0e-06 7"])
        self.assertEqual(samples, [(5.5e-07, 132), (1.0e-06, 7)])

    def test_garbled_lines_fail(self):
        for line in ("conversion 0 5.5e-07", "conversion 0 time 132", "conversion 0 5.5e-07 256"):
            with self.assertRaises(enob.EnobError):
                enob.read([line])

    def test_too_few_samples_fail(self):
        with self.assertRaises(enob.EnobError):
            enob.enob(sampled_sine(0.0, count=100), FREQUENCY)


if __name__ == "__main__":
    unittest.main()
