"""Device area of the calibration's parts, summed from the cells' SPICE netlists.

    python3 mk/area.py

The sum counts each device's own area (W L of a transistor or MIM capacitor,
0.35 um by L of a poly resistor), with no spacing or wiring, so it is a lower
bound of the drawn area.
"""

import os
import re
import sys

CELLS = os.path.join(os.path.dirname(__file__), "..", "cells")
RESISTOR_WIDTH = {"sky130_fd_pr__res_high_po_0p35": 0.35, "sky130_fd_pr__res_xhigh_po_0p35": 0.35}
AREA_DEVICES = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet", "sky130_fd_pr__cap_mim")

# CALIBRATION'S PARTS
# Whole cells, and the devices of the sections that only the calibration needs.
WHOLE = [("tuner", 1), ("trim_driver", 2)]
SECTION_PARTS = {"biquad_in": r"xb\w+|xhold\w|xclr", "biquad": r"xc(p|n|lp|ln)\d|xhold\w|xclr"}


def subcircuits(paths):
    """Subcircuit name -> list of its instance lines, continuations joined."""
    found = {}
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                text = raw.split("$", 1)[0].rstrip()
                if text.startswith("+") and lines:
                    lines[-1] += " " + text[1:].strip()
                elif text and not text.startswith("*"):
                    lines.append(text.strip())
        current = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                found[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0].lower().startswith("x"):
                found[current].append(line)
    return found


def model_and_parameters(line):
    words = line.split()
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ValueError(f"no model or subcircuit in: {line}")
    return words[0], names[-1], parameters


def device_area(model, parameters, line):
    """Own area of one kit device in um2, or None for a device without one (a logic cell)."""
    try:
        if model in RESISTOR_WIDTH:
            return RESISTOR_WIDTH[model] * float(parameters["l"])
        if model.startswith(AREA_DEVICES):
            return float(parameters["w"]) * float(parameters["l"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"no size in: {line}") from error
    if model.startswith("sky130_fd_"):
        return None
    raise ValueError(f"unknown device or subcircuit {model} in: {line}")


def cell_area(name, circuits, pattern=None):
    """Device area of a subcircuit, its own subcircuits included; a pattern keeps the instances it matches."""
    if name not in circuits:
        raise ValueError(f"no subcircuit {name}")
    total = 0.0
    for line in circuits[name]:
        instance, model, parameters = model_and_parameters(line)
        if pattern and not re.fullmatch(pattern, instance.lower()):
            continue
        if model in circuits:
            total += cell_area(model, circuits)
        else:
            total += device_area(model, parameters, line) or 0.0
    return total


def calibration_area(circuits):
    """(part, area) of every part that the calibration adds, then the total."""
    parts = [(f"{name} x{count}", count * cell_area(name, circuits)) for name, count in WHOLE]
    parts += [(f"{name} banks and switches", cell_area(name, circuits, pattern))
              for name, pattern in SECTION_PARTS.items()]
    return parts, sum(area for _, area in parts)


def main():
    paths = [os.path.join(CELLS, name) for name in sorted(os.listdir(CELLS)) if name.endswith(".spice")]
    circuits = subcircuits(paths)
    parts, total = calibration_area(circuits)
    for part, area in parts:
        print(f"{part}: {area:,.0f} um2")
    print(f"calibration: {total:,.0f} um2 of device area")
    print(f"section B (biquad): {cell_area('biquad', circuits):,.0f} um2 of device area")
    return 0


if __name__ == "__main__":
    sys.exit(main())
