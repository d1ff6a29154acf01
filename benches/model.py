#!/usr/bin/env python3
"""Model bench: the real-number model against the transistors."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "xschem"))

from core_cells import P as SIZES  # noqa: E402
import seeded  # noqa: E402

GRID_TEMPS = list(range(-20, 86, 5))
GRID_SUPPLIES = (1.62, 1.8, 1.98)
CHECK_TEMPS = [temp / 2 for temp in range(-40, 171, 5)]
MODEL_TEMPS = [temp / 2 for temp in range(-40, 171)]
NOMINAL_TEMP = 27
CODE = 32
BITS = 6
BASE_UNITS = 48
INPUT_UNITS = 20

# Copy units hold their drains 0.2 V under VDD, the design Vds of both source mirrors
COPY_VDS = 0.2

# A core that settles in its zero-current state gives Id in pA
LEAST_CURRENT = 1e-7

# The residual of the Id fit must stay well inside the 2% agreement row
MOST_FIT_ERROR = 0.01

# Start ngspice as signoff does. Without the hsa mode the kit's lvt models
# fail their parameter checks.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def environment():
    """The corner's settings from signoff, each one required."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def sensed_analog():
    """iref_analog with Id sensed and a copy unit of each source mirror.

    The lines are taken from spice/iref_analog.spice, so the bench follows any
    change there. Device names of the extracted core are renumbered, so I1 and
    I2 are read from copy units outside the core: one of the four 16/6 fingers
    of the lntc4 mirror on PD4 (= PG4) and one of the ten 4/8 units of the
    lntc5 mirror on BIAS.
    """
    text = (ROOT / "spice/iref_analog.spice").read_text()
    core = "x1 VDD VSS IDIFF BIAS BIAS PD4 PD4 iref_core"
    if text.count(core) != 1:
        raise BenchError(f"spice/iref_analog.spice does not hold the core line '{core}' exactly once")

    width4 = SIZES["pm4_w"] / SIZES["pm4_nf"]
    length4 = SIZES["pm4_l"]
    width5, length5 = SIZES["pm5_w"], SIZES["pm5_l"]
    copies = "\n".join([
        "x1 VDD VSS CORE_OUT BIAS BIAS PD4 PD4 iref_core",
        "vidiff CORE_OUT IDIFF 0",
        mos("xcopy1", "copy1", "PD4", width4, length4),
        f"vcopy1 VDD copy1 {COPY_VDS}",
        mos("xcopy2", "copy2", "BIAS", width5, length5),
        f"vcopy2 VDD copy2 {COPY_VDS}",
    ])
    return text.replace(core, copies)


def mos(name, drain, gate, width, length):
    """One pfet_01v8_lvt unit from VDD, with the junctions of a single finger."""
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} VDD VDD sky130_fd_pr__pfet_01v8_lvt W={width:g} L={length:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def deck(title, env, circuit, control):
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        circuit,
        "vsupply supply 0 {vdd}",
        "rsupply supply VDD 0.5",
        f".include {ROOT / 'benches/analog_drive.spice'}",
        # A sweep point that falls back to gmin stepping can stop 1.5% off on
        # Id at the default reltol (seen at ff_hot and 55 C), so the fit
        # would fail on it. A tenfold tighter reltol holds every point.
        ".option reltol=1e-4",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control,
        ".endc",
        ".end",
        "",
    ])


def run_spice(folder, name, text):
    """Run one deck in batch mode and fail on any error line."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running ngspice on {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lower().lstrip().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors[:5] or log.splitlines()[-10:])
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode}):\n{tail}")


def read_table(path, columns, temps):
    """{column: [values]} from a wrdata file, checked against the temperatures swept."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["temp-sweep", *columns]:
        raise BenchError(f"{path.name} does not start with the columns temp-sweep {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numbers") from None
        if len(values) != len(columns) + 1 or not all(map(math.isfinite, values)):
            raise BenchError(f"{path.name} line {number} is incomplete or not finite")
        rows.append(values)
    swept = [round(row[0], 6) for row in rows]
    if swept != [float(temp) for temp in temps]:
        raise BenchError(f"{path.name} holds {len(rows)} temperatures, not the {len(temps)} swept")
    table = {column: [row[index + 1] for row in rows] for index, column in enumerate(columns)}
    table["temp"] = swept
    return table


def sweep_control(temps):
    step = temps[1] - temps[0]
    return f"dc temp {temps[0]} {temps[-1]} {step}"


def simulate_sources(folder, env):
    """I1, I2 and Id against temperature at the three grid supplies, code 32."""
    control = ["save i(v.xdut.vidiff) i(v.xdut.vcopy1) i(v.xdut.vcopy2)"]
    for index, supply in enumerate(GRID_SUPPLIES):
        control += [
            f"alterparam vdd={supply}",
            "reset",
            sweep_control(GRID_TEMPS),
            f"let i1 = abs(i(v.xdut.vcopy1)) * {SIZES['pm4_nf']}",
            f"let i2 = abs(i(v.xdut.vcopy2)) * {SIZES['pm5_n']}",
            "let idiff = abs(i(v.xdut.vidiff))",
            f"wrdata sources_{index}.dat i1 i2 idiff",
        ]
    run_spice(folder, "sources", deck("iref model bench: source currents", env, sensed_analog(), "\n".join(control)))
    grids = [read_table(folder / f"sources_{index}.dat", ["i1", "i2", "idiff"], GRID_TEMPS)
             for index in range(len(GRID_SUPPLIES))]
    for supply, grid in zip(GRID_SUPPLIES, grids):
        if min(grid["idiff"]) < LEAST_CURRENT:
            raise BenchError(f"Id falls to {min(grid['idiff']):.3g} A at {supply} V, so the core did not start")
    return grids


def simulate_gains(folder, env):
    """Output over Id at code 0 and at each single bit, at 27 C and the corner's supply.

    The code sources are altered in place, so that each point starts without
    a reset of the circuit.
    """
    vdd = float(env["SIGNOFF_VDD"])
    codes = [0] + [1 << bit for bit in range(BITS)]
    control = ["save i(v.xdut.vidiff) i(vsense)"]
    for code in codes:
        control += [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(BITS)]
        control += [
            f"dc temp {NOMINAL_TEMP} {NOMINAL_TEMP} 1",
            "let gain = abs(i(vsense)) / abs(i(v.xdut.vidiff))",
            f"wrdata gain_{code}.dat gain",
        ]
    run_spice(folder, "gains", deck("iref model bench: trim mirror gain", env, sensed_analog(), "\n".join(control)))
    return {code: read_table(folder / f"gain_{code}.dat", ["gain"], [NOMINAL_TEMP])["gain"][0] for code in codes}


def simulate_output(folder, env):
    """iref_analog at code 32 against temperature, as the tempco bench holds it."""
    control = "\n".join([
        "save i(vsense)",
        *[f"alterparam bit{bit}={(CODE >> bit) & 1}" for bit in range(BITS)],
        "reset",
        sweep_control(CHECK_TEMPS),
        "let iout = abs(i(vsense))",
        "wrdata output.dat iout",
    ])
    circuit = f".include {ROOT / 'spice/iref_analog.spice'}"
    run_spice(folder, "output", deck("iref model bench: output on transistors", env, circuit, control))
    output = read_table(folder / "output.dat", ["iout"], CHECK_TEMPS)["iout"]
    if min(output) < LEAST_CURRENT:
        raise BenchError(f"the output falls to {min(output):.3g} A, so the core did not start")
    return output


def fit_subtracter(grids):
    """Copy scale of I1 and the ratio N, by least squares of Id = k x I1 - N x I2 over the grid.

    The subtracter mirrors I1 through its own NMOS units, at another Vds than
    the copy unit, so the fit takes a scale k on the copy's I1 as well as N.
    The table then holds k x I1, the lntc4 current as the subtracter copies it.
    """
    i1 = [value for grid in grids for value in grid["i1"]]
    i2 = [value for grid in grids for value in grid["i2"]]
    idiff = [value for grid in grids for value in grid["idiff"]]
    s11 = sum(a * a for a in i1)
    s22 = sum(b * b for b in i2)
    s12 = sum(a * b for a, b in zip(i1, i2))
    s1d = sum(a * d for a, d in zip(i1, idiff))
    s2d = sum(b * d for b, d in zip(i2, idiff))
    determinant = s11 * s22 - s12 * s12
    if determinant <= 0:
        raise BenchError("I1 and I2 are proportional over the grid, so N can't be fitted")
    scale = (s1d * s22 - s2d * s12) / determinant
    ratio = (s1d * s12 - s2d * s11) / determinant
    worst = max(abs((scale * a - ratio * b) / d - 1) for a, b, d in zip(i1, i2, idiff))
    return scale, ratio, worst


def weights(gains):
    """Base weight and the six bit weights, each 1.0 when the units are ideal."""
    base = gains[0] * INPUT_UNITS / BASE_UNITS
    bits = [(gains[1 << bit] - gains[0]) * INPUT_UNITS / (1 << bit) for bit in range(BITS)]
    return base, bits


def write_parameters(path, corner, scale, ratio, base, bits, grids):
    lines = [f"iref_model parameters at corner {corner}, written by benches/model.py",
             f"{ratio:.9g}", f"{base:.9g}", *[f"{weight:.9g}" for weight in bits],
             f"{len(GRID_TEMPS)} {len(GRID_SUPPLIES)}"]
    for index, temp in enumerate(GRID_TEMPS):
        for supply, grid in zip(GRID_SUPPLIES, grids):
            lines.append(f"{temp} {supply} {scale * grid['i1'][index]:.9e} {grid['i2'][index]:.9e}")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, vdd):
    """Compile the model with its testbench and evaluate it at code 32."""
    binary = folder / "model_tb.vvp"
    output = folder / "model.dat"
    sources = [ROOT / "model/iref_model.sv", ROOT / "benches/model_tb.sv"]
    print("compiling the model in Icarus", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    print("running the model", flush=True)
    ran = subprocess.run(["vvp", "-n", str(binary), f"+params={parameters}", f"+out={output}",
                          f"+vdd={vdd}", f"+code={CODE}"], capture_output=True, text=True)
    (folder / "model.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr or not output.exists():
        raise BenchError(f"the model run failed:\n{ran.stdout}{ran.stderr}")
    rows = {}
    for line in output.read_text().splitlines():
        words = line.split()
        try:
            rows[float(words[0])] = float(words[1])
        except (IndexError, ValueError):
            raise BenchError(f"model.dat holds a bad line: {line}") from None
    if sorted(rows) != MODEL_TEMPS or not all(map(math.isfinite, rows.values())):
        raise BenchError("model.dat does not hold a finite output at every half degree")
    return rows


def at_nominal(temps, values):
    """The value at 27 C, interpolated between grid points."""
    for (low_temp, low), (high_temp, high) in zip(zip(temps, values), zip(temps[1:], values[1:])):
        if low_temp <= NOMINAL_TEMP <= high_temp:
            return low + (high - low) * (NOMINAL_TEMP - low_temp) / (high_temp - low_temp)
    raise BenchError("the grid does not hold 27 C")


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Every analysis here is DC, where the wiring capacitors carry no current
    env = dict(env, SIGNOFF_NETLIST=str(seeded.without_capacitors(env["SIGNOFF_NETLIST"], folder / "dc_cells.spice")))

    # Simulate the core and the trim mirror
    grids = simulate_sources(folder, env)
    gains = simulate_gains(folder, env)

    # Fit the subtracter and weigh the trim units
    scale, ratio, fit_error = fit_subtracter(grids)
    print(f"subtracter fit: I1 copy scale {scale:.4f}, N {ratio:.4f}, largest Id residual {fit_error * 100:.3f}%")
    if fit_error > MOST_FIT_ERROR:
        raise BenchError(f"Id departs from k x I1 - N x I2 by {fit_error * 100:.2f}% at a grid point")
    base, bits = weights(gains)

    # Write the parameters and run the model
    parameters = folder / "iref_model.params"
    write_parameters(parameters, env["SIGNOFF_CORNER"], scale, ratio, base, bits, grids)
    model = run_model(folder, parameters, vdd)

    # Run iref_analog on transistors
    transistors = simulate_output(folder, env)

    # Compare them
    with open(folder / "temperature.csv", "w") as table:
        table.write("temp_c,transistor_a,model_a\n")
        for temp, real in zip(CHECK_TEMPS, transistors):
            table.write(f"{temp:g},{real:.6e},{model[temp]:.6e}\n")
    error = max(abs(model[temp] / real - 1) for temp, real in zip(CHECK_TEMPS, transistors)) * 100
    nominal = model[NOMINAL_TEMP]
    variation = max(abs(value / nominal - 1) for value in model.values()) * 100

    # Report the figures and the parameters at 27 C
    supply = min(range(len(GRID_SUPPLIES)), key=lambda index: abs(GRID_SUPPLIES[index] - vdd))
    grid = grids[supply]
    i1 = scale * at_nominal(GRID_TEMPS, grid["i1"])
    i2 = at_nominal(GRID_TEMPS, grid["i2"])
    print(f"error_pct = {error:.4f}")
    print(f"variation_pct = {variation:.4f}")
    print(f"ratio_n = {ratio:.5f}")
    print(f"i1_scale = {scale:.5f}")
    print(f"base_weight = {base:.5f}")
    for bit, weight in enumerate(bits):
        print(f"bit{bit}_weight = {weight:.5f}")
    print(f"i1_ua = {i1 * 1e6:.5f}")
    print(f"i2_ua = {i2 * 1e6:.5f}")
    print(f"idiff_ua = {(i1 - ratio * i2) * 1e6:.5f}")
    print(f"iout_ua = {nominal * 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
