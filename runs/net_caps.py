# ----------------------------------------------------------------------------
# net_caps.py
# Wiring capacitance of mirror net pairs
# ----------------------------------------------------------------------------
# Usage: python3 runs/net_caps.py EXTRACTED.spice [NET...]
# Sums the capacitors of a netlist extracted by signoff per net (the part of a
# node name before "__") and prints each mirror pair of fia_comparator, then
# each NET given.

import collections
import re
import sys

MIRROR = [("xp", "xn"), ("a", "b"), ("lp", "ln"), ("lpb", "lnb"), ("outp", "outn"), ("inp", "inn")]
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def farads(text):
    match = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise SystemExit(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower()[:1], 1)


def main(path, nets=()):
    total, pair = collections.Counter(), collections.Counter()
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            first, second = (word.split("__")[0].lower() for word in words[1:3])
            value = farads(words[3])
            total[first] += value
            total[second] += value
            pair[frozenset((first, second))] += value
    if not total:
        raise SystemExit(f"no capacitor in {path}")

    print("pair       total fF          difference")
    for positive, negative in MIRROR:
        print(f"{positive:4s} {negative:4s}  {total[positive] * 1e15:7.3f} {total[negative] * 1e15:7.3f}"
              f"  {(total[positive] - total[negative]) * 1e15:+7.3f}")
    print(f"lp to ln   {pair[frozenset(('lp', 'ln'))] * 1e15:7.3f}")
    for net in nets:
        if net.lower() not in total:
            raise SystemExit(f"no capacitor on net {net}")
        print(f"{net:10s} {total[net.lower()] * 1e15:7.3f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
