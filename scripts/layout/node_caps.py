"""Wiring capacitance of nodes in an extracted netlist (signoff's flat pex).

python3 scripts/layout/node_caps.py NETLIST NODE ... [--to NET ...]

For each node: the sum of every extracted wiring capacitor on it, the part to
vss, and the part to each net given after --to (phases, say), in fF.
"""
import re
import sys

args = sys.argv[1:]
to = []
if "--to" in args:
    at = args.index("--to")
    args, to = args[:at], args[at + 1:]
path, nodes = args[0], [n.lower() for n in args[1:]]
caps = []
for line in open(path):
    words = line.split()
    if len(words) >= 4 and re.match(r"(?i)^cw\d", words[0]):
        caps.append((words[1].lower(), words[2].lower(), float(words[3]) * 1e15))
print("node total_fF to_vss_fF" + "".join(f" to_{t}_fF" for t in to))
for node in nodes:
    mine = [(b if a == node else a, c) for a, b, c in caps if node in (a, b)]
    total = sum(c for _, c in mine)
    vss = sum(c for other, c in mine if other == "vss")
    parts = [sum(c for other, c in mine if other == t.lower()) for t in to]
    print(f"{node} {total:.2f} {vss:.2f}" + "".join(f" {p:.3f}" for p in parts))
