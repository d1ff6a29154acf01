#!/usr/bin/env python3
"""Largest contributors to the in-band output noise."""

import os
import re
import sys
from pathlib import Path

BLOCKS = {"x1": "iref_core", "x2": "trim_mirror", "x3": "ramp", "x4": "comparator"}
SHOWN = 5


def devices(netlist):
    """{(cell, instance): 'model W w L l'} for every MOSFET of each subcircuit."""
    found, cell = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell and words[0][0] in "Xx":
            model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
            sizes = dict(re.findall(r"\b([wl])=(\S+)", line, re.IGNORECASE))
            if model and sizes:
                sizes = {key.lower(): value for key, value in sizes.items()}
                found[(cell, words[0].lower())] = f"{model[14:]} W {sizes.get('w')} L {sizes.get('l')}"
    return found


def contributions(text):
    """{device path: integrated output noise in A rms} from the band's noise totals."""
    found = {}
    for name, value in re.findall(r"^onoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+\s*=\s*(\S+)$", text, re.MULTILINE):
        found[name] = float(value)
    if not found:
        raise ValueError("no device totals in the noise table")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading {folder / 'contributors.txt'}")
    try:
        table = contributions((folder / "contributors.txt").read_text())
        sizes = devices((folder / "cells.spice").read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    total = sum(value ** 2 for value in table.values())
    ranked = sorted(table, key=table.get, reverse=True)
    for rank, path in enumerate(ranked[:SHOWN], 1):
        parts = path.split(".")
        cell = BLOCKS.get(parts[1], parts[1]) if len(parts) > 2 else "bench"
        size = sizes.get((cell, parts[-1]), "size not found")
        print(f"contributor {rank}: {cell} {parts[-1]} ({size}), {table[path] ** 2 / total * 100:.1f}% of the band's noise power")
    print(f"top_share_pct = {sum(table[path] ** 2 for path in ranked[:SHOWN]) / total * 100:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
