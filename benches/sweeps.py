#!/usr/bin/env python3
"""Slope and bow of each source current against temperature."""

import csv
import math
import os
import sys
from pathlib import Path

SOURCES = ("i1", "ni2", "idiff")
LABELS = {"i1": "I1", "ni2": "N x I2", "idiff": "Id"}
NOMINAL_TEMP = 27.0

# The copy units are read one by one, so their sum must agree with the
# current that leaves the core. A larger gap means a wrong device name or unit.
MOST_GAP = 0.01


def read_sweep(path):
    """{column: [values]} from the table that wrdata writes, with temperature first."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if "temp-sweep" not in header[0] or [name for name in SOURCES if name not in header]:
        raise ValueError(f"{path} has the columns {' '.join(header)}, not temp-sweep and {' '.join(SOURCES)}")
    if len(rows) < 3:
        raise ValueError(f"{path} holds {len(rows)} temperatures, too few for a fit")
    sweep = {name: [] for name in header}
    for number, row in enumerate(rows, 2):
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} values under {len(header)} columns")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise ValueError(f"{path} line {number} is not numbers: {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            sweep[name].append(value)
    sweep["temp"] = sweep.pop(header[0])
    return sweep


def at_temperature(temps, values, temp):
    """The value at temp, interpolated between the two nearest points."""
    pairs = sorted(zip(temps, values))
    for (low_temp, low), (high_temp, high) in zip(pairs, pairs[1:]):
        if low_temp <= temp <= high_temp:
            return low + (high - low) * (temp - low_temp) / (high_temp - low_temp)
    raise ValueError(f"the sweep from {pairs[0][0]:g} to {pairs[-1][0]:g} C does not hold {temp:g} C")


def fit(temps, values):
    """{nominal, slope, slope_pct, change_pct, drift_pct, bow, bow_pct} of a least-squares line through the sweep.

    slope is per degree, bow is the departure from the line that is largest in
    magnitude, with its sign (positive above the line), and drift is the largest
    change from the 27 C value, as in the temperature row. Shares are of the 27 C value.
    """
    count = len(temps)
    mean_temp, mean_value = sum(temps) / count, sum(values) / count
    spread = sum((temp - mean_temp) ** 2 for temp in temps)
    if spread == 0:
        raise ValueError("the sweep holds one temperature")
    slope = sum((temp - mean_temp) * (value - mean_value) for temp, value in zip(temps, values)) / spread
    offset = mean_value - slope * mean_temp
    departures = [value - (offset + slope * temp) for temp, value in zip(temps, values)]
    bow = max(departures, key=abs)
    nominal = at_temperature(temps, values, NOMINAL_TEMP)
    if nominal <= 0:
        raise ValueError(f"the current at {NOMINAL_TEMP:g} C is {nominal:g}, not positive")
    coldest, hottest = temps.index(min(temps)), temps.index(max(temps))
    return {"nominal": nominal, "slope": slope, "slope_pct": slope / nominal * 100,
            "change_pct": (values[hottest] - values[coldest]) / nominal * 100,
            "drift_pct": max(abs(value / nominal - 1) for value in values) * 100,
            "bow": bow, "bow_pct": bow / nominal * 100}


def analyse(sweep):
    """{source: fit} for I1, N x I2 and Id, after checking that Id = I1 - N x I2."""
    for temp, i1, ni2, idiff in zip(sweep["temp"], sweep["i1"], sweep["ni2"], sweep["idiff"]):
        if abs(i1 - ni2 - idiff) > MOST_GAP * abs(idiff):
            raise ValueError(f"at {temp:g} C, I1 - N x I2 = {(i1 - ni2) * 1e6:.4f} uA but Id = {idiff * 1e6:.4f} uA")
    return {name: fit(sweep["temp"], sweep[name]) for name in SOURCES}


def figures(result):
    """Lines 'name = number' for one corner."""
    lines = []
    for name in SOURCES:
        found = result[name]
        lines += [f"{name}_nominal_ua = {found['nominal'] * 1e6:.5g}",
                  f"{name}_slope_na_per_c = {found['slope'] * 1e9:.5g}",
                  f"{name}_slope_pct_per_c = {found['slope_pct']:.5g}",
                  f"{name}_change_pct = {found['change_pct']:.5g}",
                  f"{name}_drift_pct = {found['drift_pct']:.5g}",
                  f"{name}_bow_pct = {found['bow_pct']:.5g}"]
    return lines


def table(results):
    """A text table of every corner and source, and the rows for the record."""
    head = ("corner", "source", "at 27 C (uA)", "slope (nA/C)", "slope (%/C)", "-20 to 85 C (%)", "from 27 C (%)",
            "bow (nA)", "bow (%)")
    rows = []
    for corner, result in results.items():
        for name in SOURCES:
            found = result[name]
            rows.append((corner, LABELS[name], f"{found['nominal'] * 1e6:.4f}", f"{found['slope'] * 1e9:.3f}",
                         f"{found['slope_pct']:.4f}", f"{found['change_pct']:.2f}", f"{found['drift_pct']:.2f}",
                         f"{found['bow'] * 1e9:.2f}", f"{found['bow_pct']:.3f}"))
    widths = [max(len(str(row[column])) for row in [head, *rows]) for column in range(len(head))]
    text = ["  ".join(str(word).ljust(width) for word, width in zip(row, widths)).rstrip() for row in [head, *rows]]
    return "\n".join(text), head, rows


def post():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "sweeps.dat"
    print(f"reading {path}")
    result = analyse(read_sweep(path))
    print("\n".join(figures(result)))


def collect(runs, record, corners):
    results, sweeps = {}, {}
    for corner in corners:
        path = Path(runs) / corner / "sweeps.dat"
        print(f"reading {path}")
        sweeps[corner] = read_sweep(path)
        results[corner] = analyse(sweeps[corner])
    text, head, rows = table(results)
    print(text)

    # write the fits and the sweeps themselves
    record = Path(record)
    record.mkdir(parents=True, exist_ok=True)
    with open(record / "fits.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(head)
        writer.writerows(rows)
    with open(record / "sweeps.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "temp (C)", *(f"{LABELS[name]} (uA)" for name in SOURCES)])
        for corner, sweep in sweeps.items():
            for index, temp in enumerate(sweep["temp"]):
                writer.writerow([corner, f"{temp:g}", *(f"{sweep[name][index] * 1e6:.6f}" for name in SOURCES)])
    print(f"wrote {record / 'fits.csv'} and {record / 'sweeps.csv'}")


def main():
    try:
        if len(sys.argv) == 1:
            post()
        elif len(sys.argv) == 4:
            collect(sys.argv[1], sys.argv[2], sys.argv[3].split(","))
        else:
            print("usage: sweeps.py [RUNS FOLDER CORNERS]")
            return 2
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
