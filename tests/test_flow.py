import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import flow  # noqa: E402

CASES = Path(__file__).parent / "cases"
CORNERS = ["slow", "fast"]


def run(*arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = flow.main([str(argument) for argument in arguments])
    return status, output.getvalue()


class Edited(unittest.TestCase):
    """A case file changed by one edit, in a scratch folder."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def edited(self, name, old, new):
        text = (CASES / name).read_text()
        self.assertIn(old, text)
        path = Path(self.folder.name) / name
        path.write_text(text.replace(old, new, 1))
        return path


class Route(Edited):
    def test_final_count(self):
        self.assertEqual(flow.route_violations(CASES / "flow_route.json"), 3)

    def test_missing_count(self):
        path = self.edited("flow_route.json", '"detailedroute__route__drc_errors":', '"detailedroute__route__drc":')
        with self.assertRaises(flow.FlowError):
            flow.route_violations(path)

    def test_count_not_a_whole_number(self):
        for value in ('"3"', "2.5", "-1", "null", "true"):
            with self.subTest(value=value):
                path = self.edited("flow_route.json", '"detailedroute__route__drc_errors": 3', f'"detailedroute__route__drc_errors": {value}')
                with self.assertRaises(flow.FlowError):
                    flow.route_violations(path)

    def test_garbled(self):
        path = self.edited("flow_route.json", "{", "")
        with self.assertRaises(flow.FlowError):
            flow.route_violations(path)


class Slack(Edited):
    def test_worst_of_both_corners(self):
        for name in ("flow_slack.txt", "flow_slack_swapped.txt"):
            with self.subTest(name=name):
                worst = flow.corner_slacks(CASES / name, CORNERS)
                self.assertAlmostEqual(worst["setup"], 27.8523, places=4)
                self.assertAlmostEqual(worst["hold"], -0.0959, places=4)

    def test_missing_corner(self):
        path = self.edited("flow_slack.txt", "hold fast -0.09587145237936899\n", "")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(path, CORNERS)

    def test_unconstrained(self):
        path = self.edited("flow_slack.txt", "-0.09587145237936899", "1.0000000433293989e+39")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(path, CORNERS)

    def test_garbled(self):
        for old, new in (("-0.09587145237936899", "-0.0958x"), ("hold fast", "hold typical"), ("setup slow", "setup")):
            with self.subTest(new=new):
                path = self.edited("flow_slack.txt", old, new)
                with self.assertRaises(flow.FlowError):
                    flow.corner_slacks(path, CORNERS)

    def test_repeated_line(self):
        path = self.edited("flow_slack.txt", "setup fast", "setup slow")
        with self.assertRaises(flow.FlowError):
            flow.corner_slacks(path, CORNERS)


class Main(Edited):
    def test_figures(self):
        status, output = run("--corners", *CORNERS, "--route", CASES / "flow_route.json", "--slack", CASES / "flow_slack.txt")
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines(), ["route_violations = 3", "setup_slack_ns = 27.8523", "hold_slack_ns = -0.0959"])

    def test_no_figure_on_failure(self):
        missing = Path(self.folder.name) / "none.txt"
        status, output = run("--corners", *CORNERS, "--route", CASES / "flow_route.json", "--slack", missing)
        self.assertEqual(status, 1)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
