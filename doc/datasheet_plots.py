#!/usr/bin/env python3
# Datasheet curves

import csv
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "datasheet")
CONFIG = "signoff/iref.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SCRIPT = "doc/datasheet_plots.py"


def run(command):
    print("running", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def simulate(name, benches, corners, *extra, config=CONFIG):
    out = os.path.join(BUILD, name)
    run(["signoff", "sim", config, *benches, "--corner", ",".join(corners),
         "--out", out, "-j", "4", *extra])
    return os.path.join(out, "spec")


def read_dat(path):
    # Read a wrdata table written with one scale and vector names
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit(f"unreadable table {path}")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def one_file(pattern):
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"expected one file for {pattern}, found {len(found)}")
    return found[0]


def revision():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode
    return result.stdout.strip() + (" with local changes" if dirty else "")


def save(figure, name, source):
    # Stamp the figure with the script and run that made it
    figure.text(0.01, 0.005, f"{SCRIPT}, {source}, commit {REVISION}",
                fontsize=6, color="grey", ha="left", va="bottom")
    path = os.path.join(ROOT, "doc", name)
    figure.savefig(path, dpi=100, metadata={"Software": SCRIPT})
    print("wrote", path, flush=True)


def plot_temperature(plt, spec):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = one_file(os.path.join(spec, "model", corner, "temperature.csv"))
        with open(path) as handle:
            rows = list(csv.DictReader(handle))
        temps = [float(row["temp_c"]) for row in rows]
        axis.plot(temps, [float(row["transistor_a"]) * 1e6 for row in rows],
                  color=COLOURS[corner], label=f"{corner}, extracted core")
        axis.plot(temps, [float(row["model_a"]) * 1e6 for row in rows],
                  color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("IOUT at code 32 (uA)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_temperature.png", "signoff sim model")


def plot_calibration(plt, spec):
    data = read_dat(one_file(os.path.join(spec, "powerup", "tt*temp_27*", "powerup.dat")))
    time_us = [value * 1e6 for value in data["time"]]
    bits = ["v(xdut.code5)", "v(xdut.code4)", "v(xdut.code3)",
            "v(xdut.code2)", "v(xdut.code1)", "v(xdut.code0)"]
    high = max(data["v(DONE)"]) / 2
    codes = [sum(32 >> index for index, bit in enumerate(bits) if data[bit][point] > high)
             for point in range(len(time_us))]
    figure, (ramp_axis, code_axis) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    ramp_axis.plot(time_us, data["v(xdut.x1.ramp)"], color="tab:blue", linewidth=0.8)
    ramp_axis.axhline(0.6, color="grey", linestyle=":", linewidth=0.8)
    ramp_axis.set_ylabel("RAMP (V)")
    ramp_axis.grid(True, alpha=0.3)
    code_axis.step(time_us, codes, where="post", color="tab:orange")
    code_axis.plot(time_us, [value / high * 16 for value in data["v(DONE)"]],
                   color="grey", linewidth=0.8, label="DONE")
    code_axis.set_ylabel("Code")
    code_axis.set_xlabel("Time (us)")
    code_axis.set_xlim(10, 90)
    code_axis.grid(True, alpha=0.3)
    code_axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_calibration.png", "signoff sim powerup --at plot=1, tt")


def plot_supply(plt, spec):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = read_dat(one_file(os.path.join(spec, "supply", f"{corner}*", "supply.dat")))
        supplies = data["v-sweep"]
        current = data["i(vsense)"]
        nominal = current[min(range(len(supplies)), key=lambda index: abs(supplies[index] - 1.8))]
        axis.plot(supplies, [(value / nominal - 1) * 100 for value in current],
                  color=COLOURS[corner], label=f"{corner}, {nominal * 1e6:.2f} uA at 1.8 V")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("IOUT change from 1.8 V (%)")
    axis.set_title("Code 32, at each corner's temperature", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_supply.png", "signoff sim supply --at plot=1")


def plot_square_wave(plt, spec):
    data = read_dat(one_file(os.path.join(spec, "psr", "tt*", "psr.dat")))
    time_us = [value * 1e6 for value in data["time"]]
    figure, (supply_axis, output_axis) = plt.subplots(2, 1, figsize=(6, 4.0), sharex=True)
    supply_axis.plot(time_us, data["v(VDD)"], color="grey", linewidth=0.8)
    supply_axis.set_ylabel("VDD (V)")
    supply_axis.grid(True, alpha=0.3)
    output_axis.plot(time_us, [value * 1e6 for value in data["i(vsense)"]],
                     color="tab:blue", linewidth=0.8)
    output_axis.set_ylabel("IOUT (uA)")
    output_axis.set_xlabel("Time (us)")
    output_axis.set_xlim(1.5, 3.0)
    output_axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_square_wave.png", "signoff sim psr --at plot=1, tt")


def plot_noise(plt, spec):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = read_dat(one_file(os.path.join(spec, "noise", corner, "noise.dat")))
        axis.loglog(data["frequency"], [value * 1e12 for value in data["onoise_spectrum"]],
                    color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("IOUT noise (pA/sqrt(Hz))")
    axis.set_title("Code 32 into the standard load", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_noise.png", "signoff sim records/iref_datasheet.toml noise")


def plot_trim(plt, spec):
    figure, (current_axis, step_axis) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in CORNERS:
        data = read_dat(one_file(os.path.join(spec, "trim", f"{corner}*", "trim.dat")))
        codes, current = data["code"], data["iout_ua"]
        lsb = (current[-1] - current[0]) / (len(current) - 1)
        current_axis.plot(codes, current, color=COLOURS[corner], label=corner)
        step_axis.plot(codes[1:], [(current[index] - current[index - 1]) / lsb - 1 for index in range(1, len(current))],
                       color=COLOURS[corner], linewidth=0.8)
    current_axis.set_ylabel("IOUT (uA)")
    current_axis.set_title("Trim mirror alone, IDIFF 1.40 uA, 27 C", fontsize=9)
    current_axis.grid(True, alpha=0.3)
    current_axis.legend(fontsize=7)
    step_axis.set_ylabel("Step error (LSB)")
    step_axis.set_xlabel("Code")
    step_axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_trim.png", "signoff sim signoff/trim_mirror.toml trim --at plot=1")


def plot_mismatch(plt, spec):
    paths = sorted(glob.glob(os.path.join(spec, "tempco", "tt*sample*", "tempco.dat")))
    if len(paths) != 30:
        raise SystemExit(f"expected 30 mismatch samples, found {len(paths)}")
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for path in paths:
        data = read_dat(path)
        temps = data["temp-sweep"]
        current = data["i(vsense)"]
        nominal = current[min(range(len(temps)), key=lambda index: abs(temps[index] - 27))]
        axis.plot(temps, [(value / nominal - 1) * 100 for value in current],
                  color="tab:blue", linewidth=0.6, alpha=0.6)
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("IOUT change from 27 C (%)")
    axis.set_title("30 mismatch samples at tt, code 32", fontsize=9)
    axis.grid(True, alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, "datasheet_mismatch.png", "signoff sim tempco --samples 30 --at plot=1, tt")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    global REVISION
    REVISION = revision()
    os.makedirs(BUILD, exist_ok=True)

    # Run the benches that hold the curves
    model = simulate("model", ["model"], CORNERS)
    powerup = simulate("powerup", ["powerup"], ["tt"], "--samples", "0", "--at", "plot=1")
    supply = simulate("supply", ["supply"], CORNERS, "--at", "plot=1")
    square = simulate("psr", ["psr"], ["tt"], "--at", "plot=1")
    mismatch = simulate("mismatch", ["tempco"], ["tt"], "--samples", "30", "--at", "plot=1")
    noise = simulate("noise", ["noise"], CORNERS, config="records/iref_datasheet.toml")
    trim = simulate("trim", ["trim"], CORNERS, "--at", "plot=1", config="signoff/trim_mirror.toml")

    # Draw each curve
    plot_temperature(plt, model)
    plot_calibration(plt, powerup)
    plot_supply(plt, supply)
    plot_square_wave(plt, square)
    plot_mismatch(plt, mismatch)
    plot_noise(plt, noise)
    plot_trim(plt, trim)


if __name__ == "__main__":
    sys.exit(main())
