import pathlib
import unittest

from benches import fit, model

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class Readings(unittest.TestCase):
    def setUp(self):
        self.table = fit.read_fit(CASES / "fit_tt.txt")

    def locked(self, step, icp, band=8, vtune=0.9):
        return {"step": step, "icp": icp, "band": band, "vtune": vtune}

    def test_codes_follow_the_reading(self):
        # 123 * 14 / (8 * 20) = 10.76, 123 * 14 / 168 = 10.25, 123 * 14 / 152 = 11.33
        read = model.readings(self.table, 14, self.locked(20, 11))
        self.assertEqual([read[name]["code"] for name in ("measured", "high", "low")], [11, 10, 11])

    def test_high_reading_lowers_the_bandwidth(self):
        # 123 * 8 / (8 * 27) = 4.56, a count high 4.39, a count low 4.73
        read = model.readings(self.table, 8, self.locked(27, 5))
        self.assertEqual([read[name]["code"] for name in ("measured", "high", "low")], [5, 4, 5])
        self.assertLess(read["high"]["bandwidth_mhz"], 0.9 * read["measured"]["bandwidth_mhz"])
        self.assertAlmostEqual(read["low"]["bandwidth_mhz"], read["measured"]["bandwidth_mhz"], places=9)

    def test_bandwidth_scales_with_the_code(self):
        read = model.readings(self.table, 14, self.locked(22, 10))
        ratio = read["low"]["bandwidth_mhz"] / read["high"]["bandwidth_mhz"]
        self.assertEqual((read["high"]["code"], read["low"]["code"]), (9, 10))
        self.assertGreater(ratio, 1.05)
        self.assertLess(ratio, 10 / 9 * 1.05)

    def test_code_other_than_the_rule_fails(self):
        with self.assertRaises(SystemExit):
            model.readings(self.table, 14, self.locked(20, 13))

    def test_absent_band_fails(self):
        table = dict(self.table)
        table["vco"] = fit.BandRows({3: self.table["vco"][3]})
        with self.assertRaises(fit.AbsentBand):
            model.readings(table, 14, self.locked(20, 11))


if __name__ == "__main__":
    unittest.main()
