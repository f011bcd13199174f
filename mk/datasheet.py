"""Fills the generated tables of doc/datasheet.md from one `signoff run` of each configuration.

    python3 mk/datasheet.py [ROOT]

ROOT is the project tree that ran them (default .). The tables go between the
datasheet's 'generated' markers, and name the commit of ROOT.
"""

import csv
import json
import os
import re
import subprocess
import sys

import numpy as np

DATASHEET = os.path.join(os.path.dirname(__file__), "..", "doc", "datasheet.md")
CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]

# ROW, LABEL, UNIT, DIGITS, VIEW
ELECTRICAL = [
    ("gain_high", "High-range DC gain", "dB", 2, "B extracted"),
    ("gain_low", "Low-range DC gain at 5 mV", "dB", 2, "B extracted"),
    ("f0", "Centre frequency of the AC amplifier", "kHz", 1, "B extracted"),
    ("q_a", "Q of section A", "", 3, "B extracted"),
    ("q_b", "Q of section B", "", 3, "B extracted"),
    ("reject_2mhz", "Response at 200 kHz over 2 MHz", "dB", 1, "B extracted"),
    ("noise_200k", "Input noise at 200 kHz, .noise estimate", "nV/rtHz", 1, "B extracted"),
    ("offset", "Input offset, 30 mismatch samples at tt", "uV", 1, "B extracted"),
    ("gain_samples", "High-range gain, 30 mismatch samples at tt", "dB", 2, "B extracted"),
    ("gm_compression", "Gm compression of section B at 127 mV", "%", 2, "B extracted"),
    ("wake_settle", "Output within 1% after enable", "us", 1, "B extracted"),
    ("active_current", "Active supply current", "uA", 1, "B extracted"),
    ("search_current", "Mean supply current over the search", "uA", 1, "B extracted"),
    ("powerdown_current", "Power-down supply current", "uA", 3, "B extracted"),
    ("lpf_stability", "Low-pass phase margin, loaded", "deg", 1, "schematic"),
    ("lpf_stability_unloaded", "Low-pass phase margin, no load", "deg", 1, "schematic"),
    ("cmfb_stability", "Common-mode loop phase margin, worst node", "deg", 1, "schematic"),
    ("bias_startup", "Bias start-up", "us", 2, "schematic"),
    ("model_agreement", "Model gain minus transistors' gain", "dB", 2, "model and B extracted"),
]
# FIGURE, LABEL, DIGITS; before the search means at the mid code 16, its first trial
CALIBRATION = [("code_a", "code_a", 0), ("code_b", "code_b", 0),
               ("f0_a_mid_khz", "f0_a before (kHz)", 1), ("f0_b_mid_khz", "f0_b before (kHz)", 1),
               ("f0_a_khz", "f0_a (kHz)", 1), ("f0_b_khz", "f0_b (kHz)", 1), ("f0_khz", "f0 (kHz)", 1)]
WAKE = [("settle_us", "Output within 1% after enable"), ("ready_us", "ready after enable"),
        ("ready_margin_us", "ready after the output settled")]


def commit(root):
    result = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def values(path):
    """Row -> list of (where, value) from signoff's values.csv."""
    rows = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for row in reader:
            rows.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return rows


def printed(path):
    """name = number lines of a run's log."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def summary(points):
    """(least, typical, greatest): typical is tt, or the mean over samples."""
    numbers = [value for _, value in points]
    at_tt = [value for where, value in points if where == "tt"]
    typical = at_tt[0] if at_tt else float(np.mean(numbers))
    return min(numbers), typical, max(numbers)


def electrical(rows):
    lines = ["| Parameter | Min | Typ | Max | Unit | Corners | View |", "|---|---|---|---|---|---|---|"]
    for row, label, unit, digits, view in ELECTRICAL:
        points = rows.get(row)
        if not points:
            lines.append(f"| {label} | | | | {unit} | not measured | |")
            continue
        least, typical, greatest = summary(points)
        wheres = sorted({where.split(" sample")[0] for where, _ in points}, key=CORNERS.index)
        lines.append(f"| {label} | {number(least, digits)} | {number(typical, digits)} | "
                     f"{number(greatest, digits)} | {unit} | {', '.join(wheres)} | {view} |")
    return lines


def wake(spec):
    lines = ["| Time after enable (us) | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    logs = {corner: printed(os.path.join(spec, "chain", corner, "post.log")) for corner in CORNERS}
    for name, label in WAKE:
        cells = [number(logs[corner].get(name), 1) for corner in CORNERS]
        if "" in cells:
            raise ValueError(f"chain bench: {name} missing at a corner")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def calibration(spec):
    """Codes and centres of the ac bench at each corner, and the chain's codes."""
    lines = ["| Corner | " + " | ".join(label for _, label, _ in CALIBRATION) + " | Chain codes |",
             "|---|" + "---|" * (len(CALIBRATION) + 1)]
    for corner in CORNERS:
        found = printed(os.path.join(spec, "ac", corner, "run.log"))
        chain = printed(os.path.join(spec, "chain", corner, "post.log"))
        cells = []
        for figure, _, digits in CALIBRATION:
            if figure not in found:
                raise ValueError(f"ac bench: {figure} missing at {corner}")
            cells.append(number(found[figure], digits))
        if "code_a" not in chain or "code_b" not in chain:
            raise ValueError(f"chain bench: codes missing at {corner}")
        cells.append(f"{chain['code_a']:.0f}, {chain['code_b']:.0f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def section_b(root):
    with open(os.path.join(root, "build", "signoff", "biquad", "report.json")) as handle:
        figures = json.load(handle)["figures"]
    return figures["biquad.area_um2"]


def main(argv):
    root = argv[1] if len(argv) > 1 else "."
    spec = os.path.join(root, "build", "signoff", "cuechop", "spec")
    run = f"signoff run of {commit(root)}"
    rows = values(os.path.join(spec, "values.csv"))
    block = [f"<!-- generated by `make datasheet` (mk/datasheet.py) from the {run} -->", ""]
    block += [f"Figures from the {run}, at the five corners unless the table says otherwise.", ""]
    block += electrical(rows) + [""]
    block += [f"Wake-up times from the chain bench of the same run (B extracted):", ""]
    block += wake(spec) + [""]
    block += [f"Codes and centres before and after the search, ac bench of the same run (B extracted):", ""]
    block += calibration(spec) + [""]
    block += [f"Section B's drawn area is {section_b(root):,.0f} um2 (signoff/biquad.toml, same run).", ""]
    block += ["<!-- end of generated tables -->"]
    with open(DATASHEET) as handle:
        text = handle.read()
    start = text.index("<!-- generated by")
    end = text.index("<!-- end of generated tables -->") + len("<!-- end of generated tables -->")
    with open(DATASHEET, "w") as handle:
        handle.write(text[:start] + "\n".join(block) + text[end:])
    print(f"datasheet: tables from the {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
