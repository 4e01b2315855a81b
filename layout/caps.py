"""Print the extracted wiring capacitance of some nets beside the schematic's estimates."""

import collections
import sys

# the wire loads the schematic carried before the core was drawn, in fF
ESTIMATES = {"rfin": 20.0, "y": 10.0, "rfout": 10.0, "vbp": 0.0}
GROUNDS = ("vss", "0")


def read(path):
    """Capacitance per net to the grounds and to all nets, in fF, and every net named."""
    to_ground, total, named = collections.Counter(), collections.Counter(), set()
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                named.update(words[2:])
                continue
            if words[0][0].upper() == "C" and len(words) >= 4:
                ends, value = words[1:3], float(words[3]) * 1e15
                named.update(ends)
                for net, other in (ends, ends[::-1]):
                    total[net] += value
                    if other in GROUNDS:
                        to_ground[net] += value
            elif words[0][0].upper() == "X":
                named.update(word for word in words[1:] if "=" not in word)
    return to_ground, total, named


def main(argv):
    if len(argv) < 3:
        print("usage: caps.py NETLIST NET...", file=sys.stderr)
        return 2
    path, nets = argv[1], argv[2:]
    to_ground, total, named = read(path)
    missing = [net for net in nets if net not in named]
    if missing:
        print(f"caps: no net {', '.join(missing)} in {path}", file=sys.stderr)
        return 1

    print(f"{'net':<14} {'estimate (fF)':>14} {'to vss (fF)':>12} {'to all (fF)':>12}")
    for net in nets:
        estimate = f"{ESTIMATES[net]:.1f}" if net in ESTIMATES else "-"
        print(f"{net:<14} {estimate:>14} {to_ground[net]:12.1f} {total[net]:12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
