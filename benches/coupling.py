"""Extracted coupling from the pixel's digital nets to its sensitive nets.

Reads the flat extracted netlist ($SIGNOFF_NETLIST, or the first argument) and prints,
for each sensitive net, the largest total capacitance to any one digital net in fF.
"""

import os
import re
import sys

DIGITAL = {"req_on": "req_on", "req_off": "req_off", "ack": "ack", "ack_b": "xlatch_ack_b",
           "reset": "reset", "reset_b": "reset_b"}
SENSITIVE = {"pd": "pd", "vsf": "vsf", "vx": "xdiff_vx", "vdiff": "vdiff"}

SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(lines):
    """Every two-terminal capacitor as (net, net, farads), continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line with no value: {line.strip()}")
        found.append((words[1], words[2], farads(words[3])))
    return found


def coupling(netlist_text):
    """{sensitive: (fF, digital)} with the digital net that couples most."""
    lines = netlist_text.splitlines()
    nets = set()
    for line in lines:
        nets.update(line.split()[1:])
    for name in list(SENSITIVE.values()) + list(DIGITAL.values()):
        if name not in nets:
            raise ValueError(f"net {name} is not in the netlist")
    pairs = {}
    for first, second, value in capacitors(lines):
        pairs[(first, second)] = pairs.get((first, second), 0.0) + value
        pairs[(second, first)] = pairs.get((second, first), 0.0) + value
    worst = {}
    for label, net in SENSITIVE.items():
        totals = [(pairs.get((net, other), 0.0) * 1e15, name) for name, other in DIGITAL.items()]
        worst[label] = max(totals)
    return worst


def main(arguments):
    path = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"coupling.py: no extracted netlist at '{path}'", file=sys.stderr)
        return 1
    try:
        worst = coupling(open(path).read())
    except ValueError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 1
    for label, (value, name) in worst.items():
        print(f"{label}_ff = {value:.4g}")
        print(f"{label}_from = {name}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
