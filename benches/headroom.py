#!/usr/bin/env python3
"""Smallest saturation margin of each block, from ngspice's device table."""

import os
import re
import sys
from pathlib import Path

BLOCKS = {"core": "m.xdut.x1.", "trim": "m.xdut.x2.", "comparator": "m.xdut.x4."}
FIELDS = ("vds", "vdsat", "vgs", "vth", "id")

# A device in a bias stack conducts and sits near threshold. Switches,
# inverters and MOS capacitors are left out: switches and inverters run
# far above threshold, capacitors and off devices carry no current. A switch
# whose source sits well below VDD is not far above threshold, so switches
# that are meant to sit in triode are named MSW in the schematics. An
# extracted block keeps no device names, so in the comparator, whose only
# pfet_01v8 devices are its enable switches, that model marks a switch.
LEAST_CURRENT = 1e-9
MOST_OVERDRIVE = 0.4
SWITCH = ".xmsw"
SWITCH_MODELS = {"comparator": ":pshort"}


def devices(text):
    """{device name: {field: value}} from every table of `show m : ...`."""
    found = {}
    names = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                # ngspice cuts names to 21 characters, so two devices can print alike
                if name in found:
                    raise ValueError(f"device {name} printed twice, so its name was cut short")
                found[name] = {}
        elif words[0] == "model" and names:
            if len(words) != len(names) + 1:
                raise ValueError(f"a row of {len(words) - 1} models under {len(names)} devices: {line.strip()}")
            for name, word in zip(names, words[1:]):
                found[name]["model"] = word
        elif words[0] in FIELDS and names:
            if len(words) != len(names) + 1:
                raise ValueError(f"a row of {len(words) - 1} values under {len(names)} devices: {line.strip()}")
            for name, word in zip(names, words[1:]):
                found[name][words[0]] = float(word)
    if not found:
        raise ValueError("no device table in the log")
    for name, values in found.items():
        if missing := [field for field in FIELDS if field not in values]:
            raise ValueError(f"{name} has no {', '.join(missing)}")
    return found


def margins(found):
    """{block: (smallest Vds - Vdsat in mV, device)} over the stack devices of each block."""
    result = {}
    for block, prefix in BLOCKS.items():
        switch_model = SWITCH_MODELS.get(block)
        stack = {name: values for name, values in found.items()
                 if name.startswith(prefix) and SWITCH not in name
                 and not (switch_model and switch_model in values.get("model", ""))
                 and abs(values["id"]) > LEAST_CURRENT
                 and abs(values["vgs"]) - abs(values["vth"]) < MOST_OVERDRIVE}
        if not stack:
            raise ValueError(f"no stack device of block {block} under {prefix}")
        worst = min(stack, key=lambda name: abs(stack[name]["vds"]) - abs(stack[name]["vdsat"]))
        result[block] = ((abs(stack[worst]["vds"]) - abs(stack[worst]["vdsat"])) * 1e3, worst)
    return result


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if len(sys.argv) > 1:
        log = Path(sys.argv[1])
    print(f"reading {log}")
    try:
        result = margins(devices(log.read_text()))
    except (OSError, ValueError) as error:
        print(f"error: {error}")
        return 1
    for block, (margin, worst) in result.items():
        print(f"worst stack device of {block}: {worst}")
        print(f"{block}_mv = {margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
