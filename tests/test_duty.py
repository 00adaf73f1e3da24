import pathlib
import re
import subprocess
import tempfile
import unittest

DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "duty_body.inc"
START = "* duty measure"
END = "* end of duty measure"

PERIOD = 1.5e-9
RISE = 100e-12
FALL = 40e-12
SETTLE = 3 * PERIOD
STOP = SETTLE + 6 * PERIOD

PRINTED = re.compile(r"(?m)^duty_pct = (\S+)\s*$")


def block(start=START, end=END):
    """The lines of benches/duty_body.inc between two markers, as the bench runs them."""
    lines = [line.strip() for line in DECK.read_text().split("\n")]
    if lines.count(start) != 1 or lines.count(end) != 1:
        raise ValueError(f"{DECK} must hold '{start}' and '{end}' once each")
    first, last = lines.index(start), lines.index(end)
    if last <= first + 1:
        raise ValueError(f"{DECK} has no lines between '{start}' and '{end}'")
    return "\n".join(lines[first + 1:last])


def measure_block():
    """The duty measure of benches/duty_body.inc, as the bench runs it."""
    return block()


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
    stdout = ngspice(deck)
    period = re.search(r"(?m)^duty_period = (\S+)\s*$", stdout)
    return PRINTED.findall(stdout), period and period[1]


def ngspice(deck):
    with tempfile.TemporaryDirectory(prefix="duty_measure.") as folder:
        path = pathlib.Path(folder) / "duty_measure.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=True)
    return done.stdout


FIXED = 0.4e-9
SLOPE = 12e-9
FLOOR = 4.2
MID = 0.9
GAIN_LOW = 4.0
GAIN_HIGH = 2.5


def law(steps):
    """Frequency of a ring whose period is FIXED plus SLOPE over the stage current in band steps."""
    return 1 / (FIXED + SLOPE / (steps + FLOOR))


def choice(target, low=3, high=8, low_frequency=None, high_frequency=None, ratios=()):
    """(seeds_valid, chosen, vtune) of the deck's band formula and band choice, for seeds read on law."""
    lines = [
        "band choice on a known ring",
        "vprobe probe 0 0",
        "rprobe probe 0 1k",
        ".control",
        "let fmid = 0*vector(16)",
        "let fit_ratio = 0*vector(16)",
        "let scale = 0",
        "let nearest = 0",
        "let distance = 0",
        "let index = 0",
        f"let floor_steps = {FLOOR}",
        f"let seed_low = {low}",
        f"let seed_high = {high}",
        f"let fmid[{low}] = {law(low) if low_frequency is None else low_frequency!r}",
        f"let fmid[{high}] = {law(high) if high_frequency is None else high_frequency!r}",
        f"let mid = {MID}",
        f"let gain_low = {GAIN_LOW}",
        f"let gain_high = {GAIN_HIGH}",
        "let period_slope = 0",
        "let period_fixed = 0",
        f"let target = {target!r}",
        block("* band formula", "* end of band formula"),
        *(f"let fit_ratio[{band}] = {ratio!r}" for band, ratio in ratios),
        "echo seeds_valid = $&seeds_valid",
        "if seeds_valid > 0",
        block("* band choice", "* end of band choice"),
        "echo chosen = $&chosen",
        "echo vtune = $&vnow",
        "end",
        "op",
        ".endc",
        ".end",
        "",
    ]
    stdout = ngspice("\n".join(lines))
    found = dict(re.findall(r"(?m)^(seeds_valid|chosen|vtune) = (\S+)\s*$", stdout))
    if "seeds_valid" not in found:
        raise ValueError(f"the band formula printed nothing:\n{stdout}")
    valid = float(found["seeds_valid"]) > 0
    return valid, valid and int(float(found["chosen"])), valid and float(found["vtune"])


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


class DeckTest(unittest.TestCase):
    def test_vectors_declared_before_the_first_run(self):
        # a vector first set after a transient lives in that run's plot and is lost at the next
        control = DECK.read_text().split("\n.control\n", 1)[1].split("\n.endc\n", 1)[0]
        lines = [line.strip() for line in control.split("\n")]
        first = next(i for i, line in enumerate(lines) if line.startswith(("while ", "tran ")))
        declared = {match[1] for line in lines[:first] if (match := re.match(r"let (\w+) =", line))}
        assigned = {match[1] for line in lines if (match := re.match(r"let (\w+) =", line))}
        self.assertGreater(len(declared), 40)
        self.assertEqual(assigned - declared, set())

    def test_duty_run_kept(self):
        control = DECK.read_text()
        for line in ("let tmax = period/125", "let settle = duty_startup + 3*period", "let duty_cycles = 4",
                     "let tstop = settle + (duty_cycles + 2)*period", ".option method=trap klu gminsteps=0 rshunt=1e12"):
            with self.subTest(line=line):
                self.assertIn(line, control)


class BandChoiceTest(unittest.TestCase):
    def test_seed_bands_read_back(self):
        for band in (0, 3, 6, 8, 15):
            with self.subTest(band=band):
                valid, chosen, vtune = choice(law(band))
                self.assertTrue(valid)
                self.assertEqual(chosen, band)
                self.assertAlmostEqual(vtune, MID, delta=1e-6)

    def test_nearest_band(self):
        for steps, band, vtune in ((5.3, 5, MID + 0.3 / GAIN_HIGH), (5.7, 6, MID - 0.3 / GAIN_LOW),
                                   (11.45, 11, MID + 0.45 / GAIN_HIGH), (11.55, 12, MID - 0.45 / GAIN_LOW)):
            with self.subTest(steps=steps):
                valid, chosen, found = choice(law(steps))
                self.assertTrue(valid)
                self.assertEqual(chosen, band)
                self.assertAlmostEqual(found, vtune, delta=1e-4)

    def test_seeds_in_either_place(self):
        for low, high in ((1, 8), (5, 12)):
            with self.subTest(low=low, high=high):
                valid, chosen, vtune = choice(law(9.2), low, high)
                self.assertEqual((valid, chosen), (True, 9))
                self.assertAlmostEqual(vtune, MID + 0.2 / GAIN_HIGH, delta=1e-4)

    def test_ratio_of_the_nearest_band(self):
        ratios = [(12, 1.05)]
        valid, chosen, vtune = choice(1.05 * law(11.8), ratios=ratios)
        self.assertEqual((valid, chosen), (True, 12))
        self.assertAlmostEqual(vtune, MID - 0.2 / GAIN_LOW, delta=1e-4)
        valid, chosen, vtune = choice(law(4.3), ratios=ratios)
        self.assertEqual((valid, chosen), (True, 4))
        self.assertAlmostEqual(vtune, MID + 0.3 / GAIN_HIGH, delta=1e-4)
        valid, chosen, vtune = choice(0.95 * law(0.3), ratios=[(0, 0.95)])
        self.assertEqual((valid, chosen), (True, 0))
        self.assertAlmostEqual(vtune, MID + 0.3 / GAIN_HIGH, delta=1e-4)

    def test_ends_of_the_code(self):
        self.assertEqual(choice(law(-2))[1], 0)
        self.assertEqual(choice(law(19))[1], 15)
        self.assertEqual(choice(3 / FIXED)[1], 15)

    def test_failed_or_swapped_seeds(self):
        self.assertFalse(choice(500e6, low_frequency=0)[0])
        self.assertFalse(choice(500e6, high_frequency=0)[0])
        self.assertFalse(choice(500e6, low_frequency=law(8), high_frequency=law(3))[0])


if __name__ == "__main__":
    unittest.main()
