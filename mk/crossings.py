import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "mk/crossings.toml"
OUTPUT = "doc/crossings.md"
BUILD = ROOT / "build" / "crossings"

# BENCHES AND THE BLOCKS THEY SHOW
# Longest first, so that two workers finish close together.
BENCHES = [
    ("offset", "whole channel with mismatch (2 samples, the fewest signoff runs), each sample with its own search",
     ["--samples", "2"]),
    ("lowrange", "range mux, section B clipping, low range", []),
    ("section", "section B at its full swing", []),
    ("logic_probe", "clock driver and sequencer", []),
    ("stability", "low-pass OTA loop, section common-mode loops", []),
    ("startup", "constant-gm bias", []),
    ("switches", "modulator, demodulator, range mux, clock driver", []),
    ("gm", "gm, gm_wide, gm_in", []),
    ("ac", "band-pass sections A and B with their search, and the search at 45% and 55% clock duty", ["--samples", "0"]),
    ("lowpass_check", "low-pass wake-up and power-down", []),
]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$")
TROUBLE = re.compile(r"error|failed|void|aborted|singular|timestep too small", re.IGNORECASE)


def load_config(path, seen=None):
    """Corners and rows of a configuration, with the corners of each file kept apart."""
    seen = seen or set()
    path = (ROOT / path).resolve()
    if path in seen:
        return [], [], []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    included_corners, rows = [], []
    if "include" in data:
        for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            own, inner, inner_rows = load_config(name, seen)
            included_corners += own + inner
            rows += inner_rows
    rows += data.get("spec", [])
    return data.get("corner", []), included_corners, rows


def run_one(bench, corner, extra):
    out = BUILD / f"{bench}.{corner}"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)] + extra
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / f"{bench}.{corner}.log").write_text(done.stdout + done.stderr)
    (BUILD / f"{bench}.{corner}.rc").write_text(f"{done.returncode}\n")
    return bench, corner


def run_status(bench, corner, runs):
    """Empty for a run that simulated, else why it counts as failed.

    signoff sim exits 1 when a row is missed, which is judged separately.
    """
    log = BUILD / f"{bench}.{corner}.log"
    code = BUILD / f"{bench}.{corner}.rc"
    if not log.exists() or not code.exists():
        return "not run"
    text = log.read_text(errors="replace")
    code = int(code.read_text())
    missed = any(line.startswith("row ") and " missed" in line for line in text.splitlines())
    trouble = trouble_lines(text)
    if code not in (0, 1) or (code == 1 and not missed):
        return f"signoff exited {code}: " + "; ".join(trouble[:3] or text.strip().splitlines()[-1:])
    if not any(runs.values()):
        return "no figure printed"
    if trouble:
        return "; ".join(trouble[:3])
    return ""


def read_figures(bench, corner):
    """Every name = number line of every run of the bench, one dict per run."""
    runs = {}
    if not (BUILD / f"{bench}.{corner}" / "spec" / bench).is_dir():
        return runs
    for log in sorted((BUILD / f"{bench}.{corner}" / "spec" / bench).rglob("run.log")):
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
        runs[str(log.parent.relative_to(BUILD / f"{bench}.{corner}" / "spec" / bench))] = figures
    return runs


def trouble_lines(text):
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line) and not line.startswith(("row ", "Not a sign-off"))]


def judge(row, value):
    if not math.isfinite(value):
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    return f"at most {row['max']}{unit}"


def number(value):
    return "nan" if not math.isfinite(value) else f"{value:.4g}"


def section_view():
    config = tomllib.loads(Path("signoff/cuechop.toml").read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if "biquad" in drawn:
        return "section B from its extracted layout and every other block from its schematic"
    return "every block from its schematic"


def write_report(corners, rows, benches, results):
    names = [corner["name"] for corner in corners]
    rows_by_figure = {}
    for row in rows:
        rows_by_figure.setdefault(row["figure"], []).append(row)

    lines = [
        "# Crossings",
        "",
        f"Generated by mk/crossings.py (make crossings) from {CONFIG}. Do not edit by hand.",
        "",
        "The locked corners pair slow process with the low supply and high passives, and fast process with the high supply and low passives.",
        "These runs cross those pairings within the specification's ranges (1.62 V to 1.98 V, -20 C to 85 C).",
        "slow_cold_rc_typ differs from the locked slow_cold only in its typical passives.",
        f"Every run is one bench at one corner through signoff sim, two at a time, with {section_view()}.",
        "A figure that feeds a row is judged against that row's limit, and a miss is marked MISS.",
        "A run that crashed, printed nothing or reported an error is marked FAILED with its reason.",
        "",
        "## Corners",
        "",
        "| Corner | Process | vdd, vddd | Temperature | res, cap |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")

    lines += ["", "## Rows", "", "| Row | Figure | Limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    misses = []
    for bench, _, _ in benches:
        for row in rows:
            if not row["figure"].startswith(bench + "."):
                continue
            figure = row["figure"].split(".", 1)[1]
            cells = []
            for name in names:
                status, runs = results[(bench, name)]
                values = [run[figure] for run in runs.values() if figure in run]
                if status:
                    cells.append("FAILED")
                elif not values:
                    cells.append("not printed")
                    misses.append(f"{row['name']} at {name}: {figure} was not printed")
                else:
                    bad = [value for value in values if not judge(row, value)]
                    text = ", ".join(number(value) for value in values)
                    if bad:
                        cells.append(f"{text} MISS")
                        misses.append(f"{row['name']} at {name}: {text} against {limit_text(row)}")
                    else:
                        cells.append(text)
            stretch = " (stretch)" if row.get("stretch") else ""
            lines.append(f"| {row['name']}{stretch} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells) + " |")

    for bench, _, _ in benches:
        for name in names:
            if results[(bench, name)][0]:
                misses.insert(0, f"{bench} at {name}: FAILED, {results[(bench, name)][0]}")

    lines += ["", "## Misses and failures", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]

    for bench, blocks, extra in benches:
        lines += ["", f"## {bench}", "", f"Blocks: {blocks}." + (f" Options: {' '.join(extra)}." if extra else "")]
        failed = [f"- {name}: {results[(bench, name)][0]}" for name in names if results[(bench, name)][0]]
        if failed:
            lines += ["", "Failed runs:", ""] + failed
        columns = []
        for name in names:
            status, runs = results[(bench, name)]
            for key in runs:
                label = name if key == name else f"{name} {key.removeprefix(name).strip('/_').replace('_', ' ')}"
                columns.append((label, runs[key]))
        figures = []
        for _, run in columns:
            figures += [figure for figure in run if figure not in figures]
        lines += ["", "| Figure | " + " | ".join(label for label, _ in columns) + " |", "|---|" + "---|" * len(columns)]
        for figure in figures:
            cells = []
            for _, run in columns:
                if figure not in run:
                    cells.append("")
                    continue
                text = number(run[figure])
                for row in rows_by_figure.get(f"{bench}.{figure}", []):
                    if not judge(row, run[figure]):
                        text += " MISS"
                cells.append(text)
            lines.append(f"| {figure} | " + " | ".join(cells) + " |")

    (ROOT / OUTPUT).write_text("\n".join(lines) + "\n")
    return misses


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossing corners and write the crossings table.")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, at most 2")
    parser.add_argument("--bench", action="append", help="rerun only these benches and report the others from their last run")
    arguments = parser.parse_args()
    jobs = max(1, min(arguments.jobs, 2))

    corners, _, rows = load_config(CONFIG)
    benches = [entry for entry in BENCHES if not arguments.bench or entry[0] in arguments.bench]
    BUILD.mkdir(parents=True, exist_ok=True)

    tasks = [(bench, corner["name"], extra) for bench, _, extra in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, *task) for task in tasks]
        for future in concurrent.futures.as_completed(futures):
            bench, corner = future.result()
            print(f"{bench} {corner}: {run_status(bench, corner, read_figures(bench, corner)) or 'ran'}", flush=True)

    # The report covers every bench, from the last run of each.
    results = {}
    for bench, _, _ in BENCHES:
        for corner in corners:
            runs = read_figures(bench, corner["name"])
            results[(bench, corner["name"])] = (run_status(bench, corner["name"], runs), runs)

    misses = write_report(corners, rows, BENCHES, results)
    print(f"wrote {OUTPUT}, {len(misses)} misses or failures")


if __name__ == "__main__":
    sys.exit(main())
