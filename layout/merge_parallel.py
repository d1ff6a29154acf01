#!/usr/bin/env python3
"""Merge parallel fingers of an extracted netlist."""

# Magic extracts every finger of a unit array as a device of its own, and the
# trim mirror's 244 units then cost four times the simulation time of its
# schematic. Fingers of one model and size between the same four nets carry
# the same current, so each such set becomes one instance with m, as LVS
# merges them. The kit's models scale each mismatch draw by 1 / sqrt(l w mult),
# so mult is set to the same count: one draw then has the spread of the sum
# of the fingers' own draws. Every capacitor is kept.

import re
import sys
from pathlib import Path


def merge(text):
    """The netlist with each set of parallel kit devices as one instance."""
    lines, merged, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        if line.lower().startswith(".ends"):
            for key in order:
                first, count = merged[key]
                lines.append(first if count == 1 else f"{first} m={count} mult={count}")
            merged, order = {}, []
            lines.append(line)
            continue
        if words and words[0][0] in "Xx" and len(words) > 6 and words[5].startswith("sky130_fd_pr__") \
                and "fet" in words[5] and not re.search(r"\b(m|mult)=", line):
            source, drain = sorted(words[1:4:2])
            key = (source, words[2], drain, words[4], words[5],
                   re.search(r"\bw=(\S+)", line)[1], re.search(r"\bl=(\S+)", line)[1])
            if key in merged:
                merged[key][1] += 1
            else:
                merged[key] = [line, 1]
                order.append(key)
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: merge_parallel.py EXTRACTED MERGED")
        return 1
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text = source.read_text()
    result = merge(text)
    before = len(re.findall(r"(?m)^X\S* .*sky130_fd_pr__\S*fet", text))
    after = len(re.findall(r"(?m)^X\S* .*sky130_fd_pr__\S*fet", result))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(result)
    print(f"{source.name}: {before} transistors merged into {after} instances, written to {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
