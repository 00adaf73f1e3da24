import pathlib
import re
import subprocess
import tempfile
import unittest

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "duty.sp"
START = "* duty measure"
END = "* end of duty measure"

PERIOD = 1.5e-9
RISE = 100e-12
FALL = 40e-12
SETTLE = 3 * PERIOD
STOP = SETTLE + 6 * PERIOD

PRINTED = re.compile(r"(?m)^duty_pct = (\S+)\s*$")


def measure_block():
    """The duty measure of benches/duty.sp, as the bench runs it."""
    lines = [line.strip() for line in DECK.read_text().split("\n")]
    if lines.count(START) != 1 or lines.count(END) != 1:
        raise ValueError(f"{DECK} must hold '{START}' and '{END}' once each")
    first, last = lines.index(START), lines.index(END)
    if last <= first + 1:
        raise ValueError(f"{DECK} has no lines between '{START}' and '{END}'")
    return "\n".join(lines[first + 1:last])


def pulse(duty, period=PERIOD, delay=0.2e-9):
    """A clock whose high time at the half level is duty times its period, with unequal edges."""
    width = duty * period - RISE / 2 - FALL / 2
    return f"pulse(0 1.8 {delay:g} {RISE:g} {FALL:g} {width:g} {period:g})"


def printed(source):
    """Every value the measure block prints as duty_pct for clk_out driven by the source."""
    deck = "\n".join([
        "duty measure on a known clock",
        f"vclock clk_out 0 {source}",
        "rload clk_out 0 10k",
        ".option method=trap",
        ".control",
        "let half = 0.9",
        f"let settle = {SETTLE:g}",
        "let duty_cycles = 4",
        f"tran {PERIOD / 125:g} {STOP:g} 0 {PERIOD / 125:g}",
        measure_block(),
        "echo duty_period = $&duty_period",
        ".endc",
        ".end",
        "",
    ])
    with tempfile.TemporaryDirectory(prefix="duty_measure.") as folder:
        path = pathlib.Path(folder) / "duty_measure.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=True)
    period = re.search(r"(?m)^duty_period = (\S+)\s*$", done.stdout)
    return PRINTED.findall(done.stdout), period and period[1]


class DutyMeasureTest(unittest.TestCase):
    def test_known_duty(self):
        for duty in (0.4, 0.6):
            for delay in (0.2e-9, 0.9e-9):
                with self.subTest(duty=duty, delay=delay):
                    values, period = printed(pulse(duty, delay=delay))
                    self.assertEqual(len(values), 1)
                    self.assertAlmostEqual(float(values[0]), 100 * duty, delta=0.5)
                    self.assertAlmostEqual(float(period), PERIOD, delta=1e-3 * PERIOD)

    def test_never_crosses(self):
        values, _ = printed(f"sin(0.4 0.4 {1 / PERIOD:g})")
        self.assertEqual(values, ["failed"])

    def test_too_few_cycles(self):
        values, _ = printed(pulse(0.5, period=3 * PERIOD))
        self.assertEqual(values, ["failed"])

    def test_block_present(self):
        block = measure_block()
        self.assertIn("v(clk_out)", block)
        self.assertIn("echo duty_pct", block)


if __name__ == "__main__":
    unittest.main()
