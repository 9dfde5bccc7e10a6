import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import coupling  # noqa: E402

CASES = Path(__file__).parent / "cases"

AGGRESSORS = ["track", "reset_top", "dac_drive", "bit7", "bit6", "bit5", "bit4", "bit3", "bit2", "bit1", "bit0",
              "trim_half", "latch_clk", "sel0", "sel1", "sel2", "sel3"]


def measured(case, aggressors=AGGRESSORS, top="top", replica="replica", cell=None, text=None):
    nets, pairs = coupling.read(text if text is not None else (CASES / case).read_text(), cell)
    return coupling.couplings(nets, pairs, top, replica, aggressors)


def reversed_nodes(text):
    """The netlist with the two nets of every capacitor exchanged."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC":
            words[1], words[2] = words[2], words[1]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.coupling", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):
    def test_channel(self):
        # track 0.40 - 2.05 x 0.10, dac_drive 0.05 - 2.05 x 0.30, bit7 0.20,
        # latch_clk 0.10 - 2.05 x 0.10, reset_top 0.02 - 2.05 x 0.01. vin,
        # vcm and vss couple too but switch in no decision.
        rows = measured("coupling_channel.spice")
        self.assertEqual(list(rows), AGGRESSORS)
        expected = {"track": (0.40, 0.10, 0.195), "dac_drive": (0.05, 0.30, -0.565), "bit7": (0.20, 0.0, 0.20),
                    "latch_clk": (0.10, 0.10, -0.105), "reset_top": (0.02, 0.01, -0.0005)}
        for name, row in rows.items():
            for found, wanted in zip(row, expected.get(name, (0.0, 0.0, 0.0))):
                self.assertAlmostEqual(found, wanted, places=9, msg=name)
        figures, worst = coupling.judge(rows, 0.07)
        self.assertAlmostEqual(figures["coupling_ff"], 1.0655, places=9)
        self.assertAlmostEqual(figures["worst_ff"], 0.565, places=9)
        self.assertAlmostEqual(figures["top_ff"], 0.77, places=9)
        self.assertAlmostEqual(figures["replica_ff"], 0.51, places=9)
        self.assertEqual(worst, "dac_drive")

    def test_top_and_replica_swapped(self):
        # The same netlist read with the victims exchanged must not give the same figure.
        rows = measured("coupling_channel.spice", top="replica", replica="top")
        figures, _ = coupling.judge(rows, 0.0)
        self.assertAlmostEqual(figures["coupling_ff"], 1.4635, places=9)

    def test_parallel_capacitors_in_both_orders(self):
        # top: 0.1 + 0.2 + 0.05 fF, replica: 0.1 + 0.3 fF
        rows = measured("coupling_orders.spice", aggressors=["track", "dac_drive"])
        self.assertAlmostEqual(rows["track"][0], 0.35, places=9)
        self.assertAlmostEqual(rows["track"][1], 0.40, places=9)
        self.assertAlmostEqual(rows["track"][2], 0.35 - 0.82, places=9)
        self.assertEqual(rows["dac_drive"], (0.0, 0.0, 0.0))

    def test_nodes_reversed(self):
        for case, aggressors in (("coupling_channel.spice", AGGRESSORS), ("coupling_orders.spice", ["track"]),
                                 ("coupling_worst.spice", ["track", "dac_drive"])):
            text = (CASES / case).read_text()
            self.assertEqual(measured(case, aggressors, text=reversed_nodes(text)), measured(case, aggressors), case)

    def test_opposite_senses_add(self):
        # track moves the decision by +0.295 fF and dac_drive by -0.31 fF.
        # Either may switch either way, so the figure is 0.605 fF, not their
        # signed sum of 0.015 fF, and dac_drive is the worst.
        rows = measured("coupling_worst.spice", aggressors=["track", "dac_drive"])
        self.assertAlmostEqual(rows["track"][2], 0.295, places=9)
        self.assertAlmostEqual(rows["dac_drive"][2], -0.31, places=9)
        figures, worst = coupling.judge(rows, 0.0)
        self.assertAlmostEqual(figures["coupling_ff"], 0.605, places=9)
        self.assertAlmostEqual(figures["worst_ff"], 0.31, places=9)
        self.assertEqual(worst, "dac_drive")

    def test_cell_chosen_by_name(self):
        rows = measured("coupling_cells.spice", aggressors=["track", "bit7"], cell="channel")
        self.assertAlmostEqual(rows["track"][2], 0.3, places=9)
        self.assertAlmostEqual(rows["bit7"][2], -0.205, places=9)

    def test_case_of_names(self):
        rows = measured("coupling_orders.spice", aggressors=["TRACK"], top="Top", replica="REPLICA")
        self.assertAlmostEqual(rows["track"][0], 0.35, places=9)

    def test_values(self):
        self.assertAlmostEqual(coupling.value("2.4848e-16"), 2.4848e-16, places=30)
        self.assertAlmostEqual(coupling.value("0.5fF"), 0.5e-15, places=30)
        self.assertAlmostEqual(coupling.value("1.5MEG"), 1.5e6)
        self.assertAlmostEqual(coupling.value("2m"), 2e-3)
        for text in ("", "f", "1.2x", "1e-16e", "--1f", "1.0.0"):
            with self.assertRaises(coupling.CouplingError, msg=text):
                coupling.value(text)


class Refusals(unittest.TestCase):
    def test_missing_aggressor(self):
        with self.assertRaisesRegex(coupling.CouplingError, "bit8"):
            measured("coupling_channel.spice", aggressors=AGGRESSORS + ["bit8"])

    def test_missing_replica(self):
        with self.assertRaisesRegex(coupling.CouplingError, "replica"):
            measured("coupling_no_replica.spice", aggressors=["track", "dac_drive"])

    def test_garbled_lines(self):
        for case, message in (("coupling_garbled_value.spice", "not a"), ("coupling_garbled_fields.spice", "Cw1")):
            with self.assertRaisesRegex(coupling.CouplingError, message, msg=case):
                measured(case, aggressors=["track", "dac_drive"])

    def test_negative_capacitor(self):
        text = (CASES / "coupling_orders.spice").read_text().replace("C2 top track 2e-16", "C2 top track -2e-16")
        with self.assertRaises(coupling.CouplingError):
            measured("", aggressors=["track"], text=text)

    def test_cell_not_flat(self):
        with self.assertRaisesRegex(coupling.CouplingError, "not flat"):
            measured("coupling_cells.spice", aggressors=["track"], cell="channel_leaves")

    def test_cell_not_named(self):
        with self.assertRaisesRegex(coupling.CouplingError, "name the cell"):
            measured("coupling_cells.spice", aggressors=["track"])
        with self.assertRaisesRegex(coupling.CouplingError, "no subcircuit"):
            measured("coupling_cells.spice", aggressors=["track"], cell="comparator")

    def test_victim_as_aggressor(self):
        for aggressors in (["track", "top"], ["track", "track"], []):
            with self.assertRaises(coupling.CouplingError, msg=aggressors):
                measured("coupling_channel.spice", aggressors=aggressors)
        with self.assertRaises(coupling.CouplingError):
            measured("coupling_channel.spice", top="top", replica="top")

    def test_weight_refused(self):
        nets, pairs = coupling.read((CASES / "coupling_worst.spice").read_text())
        for weight in (0.0, -2.05, float("nan")):
            with self.assertRaises(coupling.CouplingError, msg=weight):
                coupling.couplings(nets, pairs, "top", "replica", ["track"], weight)


class Command(unittest.TestCase):
    def test_prints_figures(self):
        result = run(CASES / "coupling_channel.spice", "--top", "top", "--replica", "replica",
                     "--aggressors", ",".join(AGGRESSORS))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertEqual(figures["coupling_ff"], "1.0655")
        self.assertEqual(figures["top_replica_ff"], "0.07")
        self.assertIn("dac_drive: top 0.0500 fF, replica 0.3000 fF, top - 2.05 replica -0.5650 fF", result.stdout)
        self.assertIn("worst aggressor: dac_drive", result.stdout)

    def test_aggressors_by_spaces(self):
        result = run(CASES / "coupling_worst.spice", "--top", "top", "--replica", "replica",
                     "--aggressors", "track", "dac_drive")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("coupling_ff = 0.605", result.stdout)

    def test_failures_exit_non_zero(self):
        for arguments in ((CASES / "coupling_garbled_value.spice", "--aggressors", "track"),
                          (CASES / "coupling_channel.spice", "--aggressors", "bit8"),
                          (CASES / "no_such_netlist.spice", "--aggressors", "track")):
            result = run(*arguments, "--top", "top", "--replica", "replica")
            self.assertEqual(result.returncode, 1, arguments)
            self.assertEqual(result.stdout, "", arguments)
            self.assertTrue(result.stderr.startswith("coupling: "), result.stderr)


if __name__ == "__main__":
    unittest.main()
