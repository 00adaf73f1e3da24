import re
import sys
from pathlib import Path

CAPACITOR = re.compile(r"^C\d+ (\S+ \S+ \S+.*)$")


def ordered(text):
    """The netlist with its capacitors sorted by their two nets and value and numbered in that order.
    Magic numbers them in an order that changes from one extraction of the same layout to the next,
    and the order steers ngspice's path to an operating point."""
    lines = text.split("\n")
    rest = []
    for number, line in enumerate(lines):
        if line.startswith("C"):
            match = CAPACITOR.match(line)
            if not match:
                raise ValueError(f"line {number + 1} is not a capacitor of two nets and a value: {line!r}")
            rest.append(match.group(1))
    if not rest:
        raise ValueError("the netlist holds no capacitor")
    sorted_rest = iter(sorted(rest))
    index = 0
    for number, line in enumerate(lines):
        if line.startswith("C"):
            lines[number] = f"C{index} {next(sorted_rest)}"
            index += 1
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: order_capacitors.py NETLIST")
    path = Path(arguments[0])
    try:
        path.write_text(ordered(path.read_text()))
    except (OSError, ValueError) as error:
        raise SystemExit(f"order_capacitors: {path}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
