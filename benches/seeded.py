#!/usr/bin/env python3
"""Seeded DC sweeps."""

# ngspice in its HSPICE mode (ngbehavior=hsa, as signoff starts it) solves
# every point of a dc sweep as a fresh operating point, from the junction
# guesses rather than from the point before. The self-biased core then needs
# about 230 Newton iterations a point and falls back to gmin stepping at most
# points. This runner first solves, in place of each dc sweep of the deck, the
# operating point at the deck's own settings (its alter and alterparam lines
# kept, in order), then runs the deck with a .nodeset on every node, whose
# values are set to that sweep's operating point before each sweep. Each point
# then converges from a nearby solution. Nodesets are released before the
# final iterations, so they steer the solution without changing it.
#
# The deck's alter and alterparam lines must not sit inside a control branch
# or loop, since the first pass runs them unconditionally.
#
# Capacitors carry no current at DC, so the netlist is included without them.
# The extracted blocks hold thousands of wiring capacitors, which the solver
# would otherwise carry through every point.

import os
import re
import subprocess
import sys
from pathlib import Path

NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def defined_cells(path):
    """Names of the subcircuits that a netlist defines."""
    text = Path(path).read_text()
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def without_capacitors(netlist, target):
    """Write the netlist without its capacitors, for DC analyses only."""
    lines = Path(netlist).read_text().splitlines()
    kept, dropping = [], False
    for line in lines:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line[:1] in ("C", "c")
        if not dropping:
            kept.append(line)
    Path(target).write_text("\n".join(kept) + "\n")
    print(f"dropped {len(lines) - len(kept)} capacitor lines of {netlist} for DC", flush=True)
    return target


def circuit(deck, provided):
    """The deck's element lines, its control block and its title.

    Includes are made absolute, and an include whose subcircuits the netlist
    already provides (a drawn cell's extracted view) is dropped.
    """
    lines = deck.read_text().splitlines()
    title, body, control = lines[0], [], []
    inside = False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
            if word == ".endc":
                inside = False
            continue
        if word == ".end":
            break
        if word == ".include":
            path = (deck.parent / line.split(None, 1)[1].strip().strip("'\"")).resolve()
            if not path.is_file():
                fail(f"{deck} includes {path}, which does not exist")
            cells = defined_cells(path)
            if cells and cells <= provided:
                continue
            line = f".include {path}"
        body.append(line)
    if not control:
        fail(f"{deck} has no .control block")
    return title, body, control


def parameters(body):
    """The deck's .param lines with the values that signoff passes in the environment (--at NAME=VALUE)."""
    def told(match):
        value = os.environ.get(f"SIGNOFF_{match[1].upper()}")
        return match[0] if value is None else f"{match[1]}={value}"
    return [re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", told, line) if line.lower().startswith(".param") else line for line in body]


def run(folder, name, text):
    """Run one deck in batch mode; any error line fails the bench."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running ngspice on {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        fail(f"ngspice failed on {path.name}: {errors[0] if errors else f'exit {result.returncode}'}")
    return log


def seeds(path):
    """{node: voltage} from a wrdata file of the operating point."""
    rows = path.read_text().split("\n")
    if len(rows) < 2:
        fail(f"{path} holds no operating point")
    names, values = rows[0].split(), rows[1].split()
    if len(names) != len(values):
        fail(f"{path}: {len(names)} names against {len(values)} values")
    found = {}
    # wrdata writes a scale column before every vector
    for name, value in zip(names[1::2], values[1::2]):
        if name.startswith("v(") or "(" in name or "#" in name:
            continue
        found[name] = float(value)
    if not found:
        fail(f"{path} names no node")
    return found


def sweeps(control):
    """Pass 1: the deck's settings, with an operating point written in place of each dc sweep."""
    lines, count = ["set num_threads=1", "set wr_vecnames"], 0
    for line in control[1:-1]:
        word = line.split()[0].lower() if line.split() else ""
        if word in ("alter", "alterparam", "reset"):
            lines.append(line)
        elif word == "dc":
            lines += ["op", f"wrdata seed_{count}.dat all", "destroy all"]
            count += 1
    if not count:
        fail("the deck's control block runs no dc sweep")
    return [".control", *lines, ".endc"], count


def seeded(control, points, names):
    """Pass 2: the deck's control block, each dc sweep preceded by its seeds.

    The reset that takes the new seeds in also drops every alter since the
    deck's last reset, so those are made again after it.
    """
    lines, count, alters = [], 0, []
    for line in control:
        word = line.split()[0].lower() if line.split() else ""
        if word == "dc":
            lines += [f"alterparam seed_{index}={points[count][name]:.9g}" for index, name in enumerate(names)]
            lines += ["reset", *alters, line]
            count += 1
            continue
        if word == "reset":
            alters = []
        elif word == "alter":
            alters.append(line)
        lines.append(line)
    return lines


def nodesets(names):
    """A parameter and a .nodeset for every node, the parameters set before each sweep."""
    lines = [f".param seed_{index}=0" for index in range(len(names))]
    return lines + [f".nodeset v({name})={{seed_{index}}}" for index, name in enumerate(names)]


def node_names(points):
    """The nodes of the operating points, which must be the same in each."""
    names = sorted(points[0])
    if any(sorted(point) != names for point in points):
        fail("the operating points of the sweeps name different nodes")
    return names


def main():
    if len(sys.argv) != 2:
        fail("usage: seeded.py DECK")
    missing = [name for name in NAMES if not os.environ.get(name)]
    if missing:
        fail(f"not set: {' '.join(missing)}")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = Path(sys.argv[1]).resolve()

    title, body, control = circuit(deck, defined_cells(netlist))
    dc_netlist = without_capacitors(netlist, folder / "dc_cells.spice")
    front = [title, f".include {header}", f".include {dc_netlist}", *parameters(body)]

    # The operating point at the start of each sweep
    first, count = sweeps(control)
    run(folder, "seed", "\n".join(front + first + [".end", ""]))
    points = [seeds(folder / f"seed_{index}.dat") for index in range(count)]
    names = node_names(points)
    print(f"seeding {len(names)} nodes for each of {count} sweeps", flush=True)

    # The deck, each sweep from its own seeds
    log = run(folder, "sweep", "\n".join(front + nodesets(names) + seeded(control, points, names) + [".end", ""]))
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
