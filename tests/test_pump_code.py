import pathlib
import re
import subprocess
import tempfile
import unittest

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pfdcp_dc.sp"
START = "* pump code error"
END = "* end of pump code error"
PRINTED = re.compile(r"(?m)^pump_code_error_pct = (\S+)\s*$")
# current per code unit, in uA, at codes 5, 8, 14 and 15
EVEN = [6.5, 6.5, 6.5, 6.5]


def block():
    """The lines of benches/pfdcp_dc.sp between its pump code markers, as the bench runs them."""
    lines = [line.strip() for line in DECK.read_text().split("\n")]
    if lines.count(START) != 1 or lines.count(END) != 1:
        raise ValueError(f"{DECK} must hold '{START}' and '{END}' once each")
    return "\n".join(lines[lines.index(START) + 1:lines.index(END)])


def printed(up, down):
    """Every value that the block prints as pump_code_error_pct for the given units."""
    deck = "\n".join([
        "pump code error on known currents",
        "r1 a 0 1",
        "i1 0 a 1",
        ".control",
        "op",
        f"set up_units = ( {' '.join(f'{value:g}' for value in up)} )",
        f"set down_units = ( {' '.join(f'{value:g}' for value in down)} )",
        block(),
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "deck.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=60)
    return [float(value) for value in PRINTED.findall(done.stdout)]


class PumpCodeErrorTest(unittest.TestCase):
    def test_even_currents(self):
        self.assertEqual(printed(EVEN, EVEN), [0.0])

    def test_reversed_bits(self):
        # code 8 read as code 1 gives an eighth of its current
        up = [6.5, 6.5 / 8, 6.5, 6.5]
        self.assertAlmostEqual(printed(up, EVEN)[0], 87.5, places=6)

    def test_worse_side_either_order(self):
        low, high = [6.5, 6.5 * 1.02, 6.5, 6.5], [6.5, 6.5, 6.5 * 0.95, 6.5]
        self.assertAlmostEqual(printed(low, high)[0], 5.0, places=6)
        self.assertAlmostEqual(printed(high, low)[0], 5.0, places=6)

    def test_against_code_fifteen(self):
        # a high code 15 shows on every other code, not as a factor of 2 or with its sign turned
        up = [6.5, 6.5, 6.5, 6.5 * 1.25]
        self.assertAlmostEqual(printed(up, EVEN)[0], 20.0, places=6)

    def test_missing_current(self):
        self.assertEqual(printed(EVEN[:3], EVEN), [])

    def test_extra_current(self):
        self.assertEqual(printed(EVEN, EVEN + [6.5]), [])

    def test_no_current(self):
        self.assertEqual(printed(EVEN, [6.5, 6.5, 6.5, 0]), [])


if __name__ == "__main__":
    unittest.main()
