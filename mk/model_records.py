"""Linearity and interferer records of the channel model at tt, into doc/model_records.md."""

import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model import BenchError, parse_values, require  # noqa: E402

BUILD = ROOT / "build" / "model_records"
IMAGE = BUILD / "model.vvp"
RECORD = ROOT / "doc" / "model_records.md"
PLOT = ROOT / "doc" / "model_records.png"

FULL_SCALE_V = {"high": 1e-3, "low": 5e-3}
LEVELS = [0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
OVERRANGE = [1.5, 2.0, 5.0, 10.0]
TONE_LEVEL_V = 0.5e-3
TONE_V = 1e-3
TONE_HZ = sorted({round(10 ** (4 + step / 10), -1) for step in range(31)} | {200e3, 400e3, 600e3, 1e6, 2e6})
LINEARITY_LIMIT_PCT = 1.0


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(IMAGE), str(ROOT / "benches/model_tb.sv"),
                    str(ROOT / "model/cuechop_model.sv")], check=True)


def simulate(**plusargs):
    """One model run; its figures, or the reason it failed."""
    command = ["vvp", "-n", str(IMAGE), *(f"+{name}={value:.9g}" for name, value in plusargs.items())]
    done = subprocess.run(command, capture_output=True, text=True)
    try:
        if done.returncode != 0:
            raise BenchError(f"vvp exited with {done.returncode}")
        return require(parse_values(done.stdout), ("model_vout_mean", "model_vout_min", "model_vout_max"), "model")
    except BenchError as error:
        return {"failed": str(error)}


# LINEARITY

def linearity(pool):
    rows = []
    for name, full_scale in FULL_SCALE_V.items():
        fractions = LEVELS + OVERRANGE
        runs = pool.map(lambda fraction: simulate(vin_v=fraction * full_scale, range_high=int(name == "high")), fractions)
        rows += [(name, fraction, fraction * full_scale, run) for fraction, run in zip(fractions, runs)]
    return rows


def linearity_table(rows):
    """Gain at each level and its deviation from the gain at a tenth of full scale."""
    lines = ["| Range | Input (mV) | Fraction of full scale | Output (mV) | Gain (dB) | Deviation (%) | Within 1% |",
             "|---|---|---|---|---|---|---|"]
    small = {name: run["model_vout_mean"] / (fraction * FULL_SCALE_V[name])
             for name, fraction, _, run in rows if fraction == 0.1 and "failed" not in run}
    deviations = []
    for name, fraction, level, run in rows:
        if "failed" in run:
            lines.append(f"| {name} | {level * 1e3:.3f} | {fraction:g} | FAILED: {run['failed']} | | | |")
            continue
        vout = run["model_vout_mean"]
        if fraction == 0:
            lines.append(f"| {name} | 0 | 0 | {vout * 1e3:.4f} | | | |")
            continue
        gain = vout / level
        deviation = (gain / small[name] - 1) * 100 if name in small else math.nan
        deviation = 0.0 if abs(deviation) < 5e-4 else deviation
        within = "yes" if abs(deviation) <= LINEARITY_LIMIT_PCT else "MISS"
        if fraction > 1:
            within = f"{within} (over range)"
        else:
            deviations.append((name, fraction, deviation))
        lines.append(f"| {name} | {level * 1e3:.3f} | {fraction:g} | {vout * 1e3:.4f} | {20 * math.log10(gain):.3f} | "
                     f"{deviation:+.3f} | {within} |")
    return lines, deviations


# INTERFERER

def interferer(pool):
    reference = simulate(vin_v=TONE_LEVEL_V, range_high=1, window_us=1000)
    runs = list(pool.map(lambda hz: simulate(vin_v=TONE_LEVEL_V, range_high=1, tone_v=TONE_V, tone_hz=hz, window_us=1000),
                         TONE_HZ))
    return reference, list(zip(TONE_HZ, runs))


def interferer_table(reference, rows):
    """Output error against the run with no tone, referred to the input by the gain at that level."""
    if "failed" in reference:
        return [f"The reference run with no interferer FAILED: {reference['failed']}"], []
    base = reference["model_vout_mean"]
    gain = base / TONE_LEVEL_V
    lines = ["| Interferer (kHz) | Mean error (uV, input) | Peak error (uV, input) | Peak error (% of output) |",
             "|---|---|---|---|"]
    points = []
    for hz, run in rows:
        if "failed" in run:
            lines.append(f"| {hz / 1e3:g} | FAILED: {run['failed']} | | |")
            continue
        mean = (run["model_vout_mean"] - base) / gain
        peak = max(abs(run["model_vout_max"] - base), abs(run["model_vout_min"] - base))
        lines.append(f"| {hz / 1e3:g} | {mean * 1e6:+.4g} | {peak / gain * 1e6:.4g} | {peak / base * 100:.4g} |")
        points.append((hz, peak / gain))
    return lines, points


def plot(deviations, points):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for name in FULL_SCALE_V:
        chosen = [(fraction, deviation) for range_name, fraction, deviation in deviations if range_name == name]
        left.plot(*zip(*chosen), marker="o", label=f"{name} range")
    left.set_xlabel("input / full scale")
    left.set_ylabel("gain deviation (%)")
    left.legend()
    left.grid(True)
    right.loglog([hz for hz, _ in points], [error * 1e6 for _, error in points], marker=".")
    right.set_xlabel("interferer (Hz)")
    right.set_ylabel("peak output error, input-referred (uV)")
    right.grid(True, which="both")
    figure.tight_layout()
    figure.savefig(PLOT)


def main():
    build()
    with ThreadPoolExecutor(2) as pool:
        linear_rows = linearity(pool)
        reference, tone_rows = interferer(pool)
    linear_lines, deviations = linearity_table(linear_rows)
    tone_lines, points = interferer_table(reference, tone_rows)
    if deviations and points:
        plot(deviations, points)

    text = [
        "Generated by mk/model_records.py (make model-records). Do not edit by hand.",
        "",
        "# Model records",
        "",
        "These records come from the real-number model in Icarus with its tt parameters, not from transistors.",
        "The model has no compression below its sections' clipping swings (1.0 V for section A and 1.2 V for",
        "section B, differential peak), so its linearity shows only that clipping and the numerics of its",
        "difference equations. The transistors' compression is not in these records.",
        "",
        "## Linearity",
        "",
        f"The detector level is swept from 0 to full scale ({FULL_SCALE_V['high'] * 1e3:g} mV in the high range and "
        f"{FULL_SCALE_V['low'] * 1e3:g} mV in the low range) and beyond it.",
        "The output is the mean over 100 us, 1 ms after the low-pass is released.",
        "The deviation is the gain at each level against the gain at a tenth of full scale, marked MISS beyond "
        f"{LINEARITY_LIMIT_PCT:g}%.",
        "",
        *linear_lines,
        "",
        "## Interferer",
        "",
        f"A sine of {TONE_V * 1e3:g} mV peak (the high range's full scale) is added to a detector level of "
        f"{TONE_LEVEL_V * 1e3:g} mV in the high range.",
        "The error is the output's departure from the run without the interferer over 1 ms, referred to the input.",
        "A tone below the low-pass corner passes like a detector signal. A tone near an even multiple of the",
        "chopping frequency is moved onto the sections' centre by the modulator and to DC by the demodulator,",
        "so it gives the largest errors.",
        "",
        *tone_lines,
        "",
    ]
    if PLOT.exists() and deviations and points:
        text += ["![Gain deviation and interferer error](model_records.png)", ""]
    RECORD.write_text("\n".join(text))
    failed = sum("FAILED" in line for line in linear_lines + tone_lines)
    print(f"wrote {RECORD.relative_to(ROOT)}, {failed} failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
