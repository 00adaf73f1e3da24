import tempfile
import unittest
from pathlib import Path

from layout.order_capacitors import main, ordered

HEAD = ".subckt ring_vco vdd vss osc\nX0 osc vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"


class Ordered(unittest.TestCase):
    def test_known_order(self):
        text = HEAD + "C0 vdd vss 1.2p $ **FLOATING\nC1 a_1# osc 0.5f\nC2 a_1# osc 0.25f\n.ends\n"
        self.assertEqual(ordered(text), HEAD + "C0 a_1# osc 0.25f\nC1 a_1# osc 0.5f\n"
                                              "C2 vdd vss 1.2p $ **FLOATING\n.ends\n")

    def test_two_extractions_agree(self):
        first = HEAD + "C0 en n2 0.06f\nC1 n2 vss 6.6f\nC2 a_9# vpt 2.1f\n.ends\n"
        second = HEAD + "C0 a_9# vpt 2.1f\nC1 en n2 0.06f\nC2 n2 vss 6.6f\n.ends\n"
        self.assertEqual(ordered(first), ordered(second))
        self.assertNotEqual(first, second)

    def test_devices_kept(self):
        text = HEAD + "C0 osc vss 8f\n.ends\n"
        self.assertEqual(ordered(text), text)

    def test_garbled_capacitor(self):
        with self.assertRaises(ValueError):
            ordered(HEAD + "C0 osc vss\n.ends\n")

    def test_no_capacitor(self):
        with self.assertRaises(ValueError):
            ordered(HEAD + ".ends\n")


class Main(unittest.TestCase):
    def test_rewrites_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ring_vco.spice"
            path.write_text(HEAD + "C0 vdd vss 1p\nC1 osc vss 8f\n.ends\n")
            main([str(path)])
            self.assertEqual(path.read_text(), HEAD + "C0 osc vss 8f\nC1 vdd vss 1p\n.ends\n")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                main([str(Path(folder) / "none.spice")])

    def test_no_argument(self):
        with self.assertRaises(SystemExit):
            main([])


if __name__ == "__main__":
    unittest.main()
