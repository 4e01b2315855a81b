"""Print the extracted wiring capacitance of some nets: to vss, and to every net together."""

import collections
import sys

path, *nets = sys.argv[1:]
to_ground, total = collections.Counter(), collections.Counter()
for line in open(path):
    words = line.split()
    if len(words) < 4 or not words[0].upper().startswith("C"):
        continue
    ends, value = words[1:3], float(words[3])
    for net, other in (ends, ends[::-1]):
        total[net] += value
        if other in ("vss", "0"):
            to_ground[net] += value

print(f"{'net':<8} {'to vss (fF)':>12} {'to all (fF)':>12}")
for net in nets:
    print(f"{net:<8} {to_ground[net] * 1e15:12.1f} {total[net] * 1e15:12.1f}")
