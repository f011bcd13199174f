"""Datasheet plots from the benches of one `signoff run` of signoff/cuechop.toml.

    python3 mk/plots.py [ROOT]

ROOT is the project tree that ran it (default .), whose build/signoff/cuechop/spec
holds each bench's run folders. The plots go to doc/plots/ of this tree, and
each one names the commit of ROOT that made it.
"""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
OUT = os.path.join(os.path.dirname(__file__), "..", "doc", "plots")


def table(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise ValueError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    return {name: rows[:, k] for k, name in enumerate(names)}


def commit(root):
    result = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True)
    return result.stdout.strip()


def bandpass(spec, run):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        data = table(os.path.join(spec, "ac", corner, "ac_response.dat"))
        for axis, name in zip(axes, ["gain_a", "gain_b"]):
            axis.semilogx(data["frequency"], data[name], label=corner)
    for axis, title in zip(axes, ["Section A (schematic)", "Section B (extracted)"]):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_xlim(1e4, 1e7)
        axis.set_ylim(-20, 25)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("Gain (dB)")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Band-pass sections in place, ac bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "bandpass.png"), dpi=110)
    plt.close(figure)


def wakeup(spec, run):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for corner in ["tt", "slow_hot"]:
        data = table(os.path.join(spec, "chain", corner, "chain.dat"))
        top.plot(data["time"] * 1e6, data["vout"] * 1e3, label=corner)
        if corner == "tt":
            high = data["enable"].max()
            for offset, name in enumerate(["enable", "en_out", "lpf_rst_out", "ready"]):
                bottom.plot(data["time"] * 1e6, data[name] / high + 1.2 * offset,
                            label=name.replace("_out", ""))
    top.set_ylabel("Output (mV)")
    top.legend(fontsize=7)
    top.grid(True, linewidth=0.3)
    bottom.set_yticks([0.5 + 1.2 * k for k in range(4)], ["enable", "en", "lpf_rst", "ready"])
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle(f"Wake-up at 1 mV, logic at tt, chain bench, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "wakeup.png"), dpi=110)
    plt.close(figure)


def noise(spec, run):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner in ["tt", "slow_hot"]:
        data = table(os.path.join(spec, "noise", corner, "noise_spectrum.dat"))
        axis.loglog(data["frequency"], data["vn"] * 1e9, label=corner)
    axis.axvline(200e3, color="grey", linewidth=0.5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"Input-referred noise, switches held, .noise estimate, noise bench, {run}",
                   fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, "noise.png"), dpi=110)
    plt.close(figure)


def main(argv):
    root = argv[1] if len(argv) > 1 else "."
    spec = os.path.join(root, "build", "signoff", "cuechop", "spec")
    if not os.path.isdir(spec):
        print(f"plots: no signoff run in {spec}", file=sys.stderr)
        return 1
    run = f"signoff run of {commit(root)}"
    os.makedirs(OUT, exist_ok=True)
    bandpass(spec, run)
    wakeup(spec, run)
    noise(spec, run)
    print(f"plots: doc/plots/bandpass.png, wakeup.png, noise.png from {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
