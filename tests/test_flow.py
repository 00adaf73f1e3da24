import contextlib
import io
import pathlib
import shutil
import tempfile
import unittest

from flow import figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        slacks = figures.corner_slacks(case("flow_corners.rpt"))
        self.assertEqual(slacks["slow"], {"setup": 1.8214, "hold": 0.2984})
        self.assertEqual(slacks["fast"], {"setup": 4.1085, "hold": 0.1392})

    def test_slow_setup_and_fast_hold_worse(self):
        self.assertEqual(figures.worst_slacks(case("flow_corners.rpt")), (1.8214, 0.1392))

    def test_fast_setup_and_slow_hold_worse(self):
        self.assertEqual(figures.worst_slacks(case("flow_corners_swapped.rpt")), (0.9125, -0.0421))

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "0.68O1"):
            figures.worst_slacks(case("flow_corners_garbled.rpt"))

    def test_missing_corner_fails(self):
        text = case("flow_corners.rpt")
        with self.assertRaisesRegex(figures.ReportError, "hold slack for corner fast"):
            figures.worst_slacks(text[:text.index("corner fast hold")])

    def test_empty_section_fails(self):
        text = case("flow_corners.rpt").replace("asynchronous                            0.1392\n", "")
        text = text.replace("fb_clk                                  0.2066\n", "")
        text = text.replace("ref_clk                                 0.2134\n", "")
        with self.assertRaisesRegex(figures.ReportError, "hold slack for corner fast"):
            figures.worst_slacks(text)


class RouteViolations(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(figures.route_violations(case("flow_route.json")), 0)

    def test_final_count_not_an_iteration(self):
        self.assertEqual(figures.route_violations(case("flow_route_left.json")), 3)

    def test_garbled_metrics_fail(self):
        with self.assertRaises(figures.ReportError):
            figures.route_violations(case("flow_route_garbled.json"))

    def test_missing_count_fails(self):
        text = case("flow_route.json").replace('"detailedroute__route__drc_errors":', '"other":')
        with self.assertRaisesRegex(figures.ReportError, "drc_errors"):
            figures.route_violations(text)


class Derate(unittest.TestCase):
    def test_flow_sdc(self):
        self.assertAlmostEqual(figures.derate_pct(case("flow_final.sdc")), 5.0, places=9)

    def test_late_net_smallest(self):
        self.assertAlmostEqual(figures.derate_pct(case("flow_derate_split.sdc")), 3.0, places=9)

    def test_early_net_smallest(self):
        text = case("flow_derate_split.sdc").replace("-late -net_delay 1.0300", "-late -net_delay 1.0500")
        self.assertAlmostEqual(figures.derate_pct(text), 4.0, places=9)

    def test_missing_net_derate_fails(self):
        with self.assertRaisesRegex(figures.ReportError, "net_delay"):
            figures.derate_pct(case("flow_derate_no_net.sdc"))

    def test_unread_derate_fails(self):
        text = case("flow_final.sdc").replace("-late 1.0500", "-late -rise 1.0500")
        with self.assertRaisesRegex(figures.ReportError, "unread derate"):
            figures.derate_pct(text)


class Bench(unittest.TestCase):
    def setUp(self):
        self.work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        files = {
            ("reports", "6_corners.rpt"): "flow_corners.rpt",
            ("logs", "5_2_route.json"): "flow_route.json",
            ("results", "6_final.sdc"): "flow_final.sdc",
        }
        for (kind, name), source in files.items():
            folder = self.work / kind / figures.DESIGN
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, folder / name)

    def run_bench(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = figures.main([str(self.work)])
        return status, out.getvalue().splitlines(), err.getvalue()

    def test_every_figure(self):
        status, lines, _ = self.run_bench()
        self.assertEqual(status, 0)
        self.assertEqual(lines, ["setup_slack_ns = 1.8214", "hold_slack_ns = 0.1392",
                                 "route_violations = 0", "derate_pct = 5"])

    def test_missing_report_fails(self):
        (self.work / "reports" / figures.DESIGN / "6_corners.rpt").unlink()
        status, lines, err = self.run_bench()
        self.assertEqual(status, 1)
        self.assertEqual(lines, ["route_violations = 0", "derate_pct = 5"])
        self.assertIn("6_corners.rpt", err)

    def test_garbled_report_fails(self):
        shutil.copy(CASES / "flow_route_garbled.json", self.work / "logs" / figures.DESIGN / "5_2_route.json")
        status, lines, _ = self.run_bench()
        self.assertEqual(status, 1)
        self.assertEqual(lines, ["setup_slack_ns = 1.8214", "hold_slack_ns = 0.1392", "derate_pct = 5"])


class Variants(unittest.TestCase):
    def setUp(self):
        self.work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)

    def folder(self, variant, corners, route):
        files = {
            ("reports", "6_corners.rpt"): corners,
            ("logs", "5_2_route.json"): route,
            ("results", "6_final.sdc"): "flow_final.sdc",
        }
        for (kind, name), source in files.items():
            folder = self.work / variant / kind / figures.DESIGN
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / source, folder / name)
        return str(self.work / variant)

    def run_bench(self, folders):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = figures.main(folders)
        return status, out.getvalue().splitlines(), err.getvalue()

    def test_worst_of_both_hardenings(self):
        bare = self.folder("bare", "flow_corners.rpt", "flow_route.json")
        regulated = self.folder("regulated", "flow_corners_swapped.rpt", "flow_route_left.json")
        status, lines, _ = self.run_bench([bare, regulated])
        self.assertEqual(status, 0)
        self.assertEqual(lines[:4], ["setup_slack_ns = 0.9125", "hold_slack_ns = -0.0421",
                                     "route_violations = 3", "derate_pct = 5"])
        self.assertIn("setup_slack_ns_bare = 1.8214", lines)
        self.assertIn("hold_slack_ns_regulated = -0.0421", lines)
        self.assertIn("route_violations_bare = 0", lines)

    def test_worst_in_either_order(self):
        bare = self.folder("bare", "flow_corners_swapped.rpt", "flow_route_left.json")
        regulated = self.folder("regulated", "flow_corners.rpt", "flow_route.json")
        status, lines, _ = self.run_bench([bare, regulated])
        self.assertEqual(status, 0)
        self.assertEqual(lines[:4], ["setup_slack_ns = 0.9125", "hold_slack_ns = -0.0421",
                                     "route_violations = 3", "derate_pct = 5"])
        self.assertIn("setup_slack_ns_regulated = 1.8214", lines)

    def test_one_hardening_missing_a_report_fails(self):
        bare = self.folder("bare", "flow_corners.rpt", "flow_route.json")
        regulated = self.folder("regulated", "flow_corners_swapped.rpt", "flow_route.json")
        (self.work / "regulated" / "reports" / figures.DESIGN / "6_corners.rpt").unlink()
        status, lines, err = self.run_bench([bare, regulated])
        self.assertEqual(status, 1)
        self.assertNotIn("setup_slack_ns = 1.8214", lines)
        self.assertFalse(any(line.startswith(("setup_slack_ns =", "hold_slack_ns =")) for line in lines))
        self.assertIn("regulated", err)

    def test_same_name_twice_fails(self):
        bare = self.folder("bare", "flow_corners.rpt", "flow_route.json")
        status, lines, _ = self.run_bench([bare, bare])
        self.assertEqual(status, 2)
        self.assertEqual(lines, [])


if __name__ == "__main__":
    unittest.main()
