import json
import math
import pathlib
import re
import sys

DESIGN = pathlib.PurePath("sky130hd", "lulring_control", "base")
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack of each corner over its path groups, from the flow's
    6_corners.rpt (report_checks -format slack_only for one corner at a time)."""
    groups = {}
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words or words == ["Group", "Slack"] or set(line.strip()) == {"-"}:
            continue
        if len(words) == 3 and words[0] == "corner" and words[2] in ("setup", "hold"):
            section = (words[1], words[2])
            if section in groups:
                raise ReportError(f"the {words[2]} slack of corner {words[1]} is reported twice")
            groups[section] = []
        elif len(words) == 2 and section is not None:
            groups[section].append(number(words[1], f"{section[1]} slack of corner {section[0]}, group {words[0]}"))
        else:
            raise ReportError(f"unexpected line '{line.strip()}'")
    slacks = {}
    for name in corners:
        for check in ("setup", "hold"):
            if not groups.get((name, check)):
                raise ReportError(f"no {check} slack for corner {name}")
        slacks[name] = {check: min(groups[(name, check)]) for check in ("setup", "hold")}
    return slacks


def worst_slacks(text, corners=CORNERS):
    slacks = corner_slacks(text, corners)
    setup = min(slacks[name]["setup"] for name in corners)
    hold = min(slacks[name]["hold"] for name in corners)
    return setup, hold


def route_violations(text):
    """Violations left by the detailed router, from its metrics file 5_2_route.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the route metrics do not parse: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("the route metrics are not an object")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"detailedroute__route__drc_errors is {value!r}, not a count")
    return value


DERATE = re.compile(r"set_timing_derate\s+-(early|late)(?:\s+-(cell_delay|net_delay))?\s+(\S+)\s*$")


def derate_pct(text):
    """The smallest derate on cell and net delays, early and late, from the flow's final SDC."""
    factors = {}
    for line in text.splitlines():
        if not line.strip().startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise ReportError(f"unread derate '{line.strip()}'")
        when, kind, factor = match.groups()
        for delay in [kind] if kind else ["cell_delay", "net_delay"]:
            factors[(when, delay)] = number(factor, f"derate {when} {delay}")
    needed = [(when, delay) for when in ("early", "late") for delay in ("cell_delay", "net_delay")]
    missing = [f"{when} {delay}" for when, delay in needed if (when, delay) not in factors]
    if missing:
        raise ReportError("no derate on " + ", ".join(missing))
    shares = [1 - factors[("early", delay)] for delay in ("cell_delay", "net_delay")]
    shares += [factors[("late", delay)] - 1 for delay in ("cell_delay", "net_delay")]
    return 100 * min(shares)


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = pathlib.Path(work)
    readers = [
        (("setup_slack_ns", "hold_slack_ns"), lambda: worst_slacks(read(work / "reports" / DESIGN / "6_corners.rpt"))),
        (("route_violations",), lambda: (route_violations(read(work / "logs" / DESIGN / "5_2_route.json")),)),
        (("derate_pct",), lambda: (derate_pct(read(work / "results" / DESIGN / "6_final.sdc")),)),
    ]
    values, errors = {}, []
    for names, reader in readers:
        try:
            values.update(zip(names, reader()))
        except ReportError as error:
            errors.append(f"{', '.join(names)}: {error}")
    return values, errors


# the worst of the hardenings, which the rows judge
WORST = {"setup_slack_ns": min, "hold_slack_ns": min, "route_violations": max, "derate_pct": min}


def worst(values_by_variant):
    """The worst of each figure over the variants' hardenings, for the figures that every
    hardening gave."""
    found = {}
    for name, pick in WORST.items():
        values = [values[name] for values in values_by_variant.values() if name in values]
        if values and len(values) == len(values_by_variant):
            found[name] = pick(values)
    return found


def text(name, value):
    return f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}"


def main(arguments):
    if not arguments:
        print("usage: python3 -m flow.figures FLOW_FOLDER...", file=sys.stderr)
        return 2
    variants = [pathlib.Path(folder).name for folder in arguments]
    if len(set(variants)) != len(variants):
        print("flow: two flow folders have the same name", file=sys.stderr)
        return 2

    # one folder prints the plain names, several add each variant's figures after the worst
    values_by_variant, failed = {}, []
    for variant, folder in zip(variants, arguments):
        values, errors = figures(folder)
        values_by_variant[variant] = values
        failed += [f"flow: {variant}: {error}" if len(arguments) > 1 else f"flow: {error}" for error in errors]
    for name, value in worst(values_by_variant).items():
        print(text(name, value))
    if len(arguments) > 1:
        for variant, values in values_by_variant.items():
            for name, value in values.items():
                print(text(f"{name}_{variant}", value))
    for error in failed:
        print(error, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
