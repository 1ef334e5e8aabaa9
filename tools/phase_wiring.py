import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6}

netlist = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/pcg_core.spice"
total = {"PC": 0.0, "PC_B": 0.0}
for line in open(netlist):
    words = line.split()
    if len(words) < 4 or words[0][0] not in "Cc":
        continue
    value = re.fullmatch(r"([\d.eE+-]+)([fpn]?)", words[3])
    for net in words[1:3]:
        if net in total:
            total[net] += float(value[1]) * SCALE[value[2]]
for net, farads in total.items():
    print(f"{net}_wiring_fF = {farads:.1f}")
