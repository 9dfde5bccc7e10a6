import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import coupling  # noqa: E402

PORTS = " ".join(coupling.PRINTED) + " vss"


def netlist(*capacitors, ports=PORTS):
    lines = [f".subckt channel {ports}", "X0 top reset_top vcm vss sg13_lv_nmos w=2u l=0.5u",
             "X1 replica reset_top vcm vss sg13_lv_nmos w=0.93u l=0.5u", "X2 dac_enable dac_drive vss vss sg13_lv_nmos w=1u l=0.13u"]
    lines += [f"C{n} {a} {b} {value}" for n, (a, b, value) in enumerate(capacitors)]
    lines.append(".ends channel")
    return "\n".join(lines)


class KnownAnswers(unittest.TestCase):
    def test_balanced_pair_cancels(self):
        found = coupling.couplings(netlist(("top", "vss", "30f"), ("replica", "vss", "10f"),
                                           ("track", "top", "0.205f"), ("replica", "track", "0.1f")))
        figures, _ = coupling.judge(found)
        self.assertAlmostEqual(figures["track_top_ff"], 0.205)
        self.assertAlmostEqual(figures["track_replica_ff"], 0.1)
        self.assertAlmostEqual(figures["imbalance_ff"], 0.0, places=12)

    def test_replica_weighs_double(self):
        # 0.1 fF into the replica alone counts 0.205 fF, and 0.3 fF into the top alone 0.3 fF.
        found = coupling.couplings(netlist(("top", "vss", "30f"), ("replica", "vss", "10f"),
                                           ("bit3", "replica", "1e-16"), ("latch_clk", "top", "3e-16")))
        figures, worst = coupling.judge(found)
        self.assertAlmostEqual(figures["imbalance_ff"], 0.505)
        self.assertEqual(worst, "latch_clk")
        self.assertAlmostEqual(figures["worst_imbalance_ff"], 0.3)

    def test_reset_top_printed_not_added(self):
        found = coupling.couplings(netlist(("top", "vss", "30f"), ("replica", "vss", "10f"),
                                           ("reset_top", "top", "0.2f")))
        figures, _ = coupling.judge(found)
        self.assertAlmostEqual(figures["reset_top_imbalance_ff"], 0.2)
        self.assertAlmostEqual(figures["imbalance_ff"], 0.0)

    def test_pieces_of_one_pair_add(self):
        found = coupling.couplings(netlist(("top", "vss", "30f"), ("replica", "vss", "10f"),
                                           ("sel3", "top", "0.1f"), ("top", "sel3", "0.05f")))
        self.assertAlmostEqual(found["sel3"][0], 1.5e-16)

    def test_missing_net_fails(self):
        ports = " ".join(net for net in coupling.PRINTED if net != "bit5") + " vss"
        with self.assertRaises(coupling.CouplingError):
            coupling.couplings(netlist(("top", "vss", "30f"), ("replica", "vss", "10f"), ports=ports))

    def test_no_capacitor_on_top_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.couplings(netlist(("replica", "vss", "10f")))

    def test_other_subcircuit_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.couplings(netlist(("top", "vss", "30f")).replace("channel", "sampler"))

    def test_unreadable_value_fails(self):
        with self.assertRaises(coupling.CouplingError):
            coupling.couplings(netlist(("top", "vss", "30f"), ("replica", "vss", "ten")))


if __name__ == "__main__":
    unittest.main()
