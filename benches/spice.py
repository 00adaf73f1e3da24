import dataclasses
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

# ngspice's own words for a run that failed. It only warns of an initial condition on a missing node,
# which would leave the ring unstarted, so that counts too.
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such vector|"
                      r"unable to open|too (few|many) parameters|singular matrix|ic on non-existent node", re.I | re.M)


@dataclasses.dataclass
class Corner:
    name: str
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"lulring: the sign-off environment lacks {', '.join(missing)}")
        return cls(os.environ["SIGNOFF_CORNER"], pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                   pathlib.Path(os.environ["SIGNOFF_NETLIST"]), pathlib.Path(os.environ["SIGNOFF_DIR"]),
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))


class SimulationError(SystemExit):
    pass


def run_ngspice(deck, name, corner):
    """Run one deck in the corner's folder; returns the log's text, or stops the bench on any failure."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if done.returncode or failure:
        raise SimulationError(f"lulring: ngspice failed in {path.name} "
                              f"({failure[0].strip() if failure else f'exit {done.returncode}'}); see {log}")
    return text


def analysis_seconds(text):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    if not found:
        raise SimulationError("lulring: ngspice printed no analysis time")
    return float(found[-1])


def preamble(corner, title):
    return [f"* {title} at {corner.name}", f".include {corner.header}", f".include {corner.netlist}",
            f"vdd vdd 0 {corner.vdd:g}"]
