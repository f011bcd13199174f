"""Real-number model against the transistors, high-range gain at 1 mV."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVEL_V = 1e-3
CHOP_HZ = 200e3

# Figures that each simulation must print
SECTION_FIGURES = ("code_a", "code_b", "f0_a_hz", "q_a", "gain_a_vv", "f0_b_hz", "q_b", "gain_b_vv",
                   "front_re", "front_im", "fc_lpf_hz", "q_lpf", "gain_lpf")
TRANSISTOR_FIGURES = ("code_a", "code_b", "dem_gain")
MODEL_FIGURES = ("model_vout_mean",)

# Lines of an ngspice or Icarus log that void its figures
FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|timestep too small|"
                     r"no such vector|unable to open|undefined parameter|failed!|"
                     r"^\s*warning: .*(no convergence|singular)", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def parse_values(text):
    """Every 'name = number' line of a log. A value that is not a number is an error."""
    values = {}
    for name, word in VALUE.findall(text):
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"{name} = {word} is not a number") from None
    return values


def check_log(text, what):
    """Raise on the first line that says the simulation failed."""
    found = FAILURE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
        raise BenchError(f"{what}: {line.strip()}")


def require(values, names, what):
    """The named figures, each present and finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{what} printed {', '.join(bad)} not finite")
    return {name: values[name] for name in names}


def front_pole(real, imaginary, frequency):
    """Flat gain and pole frequency of G / (1 + j f / fp) from its value at f."""
    if not real > 0 or not imaginary < 0:
        raise BenchError(f"front end {real:+.6g} {imaginary:+.6g}j is not a lagging pole")
    pole_hz = frequency * real / -imaginary
    gain = (real * real + imaginary * imaginary) / real
    return gain, pole_hz


def decibels(ratio, what):
    if not ratio > 0:
        raise BenchError(f"{what} gain {ratio:.6g} is not positive")
    return 20.0 * math.log10(ratio)


# SIMULATIONS

def deck(template, includes, header, netlist):
    """A runnable deck: the template's title, the corner's header and cells, the levels above them."""
    lines = (ROOT / template).read_text().split("\n")
    head = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    head += [f'.include "{ROOT / name}"' for name in includes]
    body = []
    for line in lines[1:]:
        # The project's own included pieces name $ROOT inside, which ngspice
        # does not expand, so they are inlined here.
        if line.startswith(".include $ROOT/"):
            line = (ROOT / line.split("$ROOT/", 1)[1]).read_text()
        body.append(line)
    return "\n".join(head + body).replace("$ROOT", str(ROOT))


def run(command, log, what, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}, see {log}")
    check_log(text, what)
    return parse_values(text)


def spice(folder, name, text, what):
    path = folder / f"{name}.sp"
    path.write_text(text)
    return run(["ngspice", "-b", path.name], folder / f"{name}.log", what, folder)


def model(folder, parameters):
    image = folder / "model.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "benches/model_tb.sv"),
         str(ROOT / "model/cuechop_model.sv")], folder / "model_build.log", "iverilog", folder)
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    return run(["vvp", "-n", str(image), f"+vin_v={LEVEL_V}", "+range_high=1", *plusargs],
               folder / "model.log", "model", folder)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this through signoff") from None

    # SECTION AND TRANSISTOR RUNS
    sections_deck = deck("benches/model_ac.sp", ["cells/biquad_in.spice", "cells/lowpass.spice"], header, netlist)
    chain_deck = deck("benches/model_tran.sp", ["cells/biquad_in.spice", "cells/lowpass.spice",
                                                "cells/channel.spice", "cells/cuechop.spice"], header, netlist)
    with ThreadPoolExecutor(2) as pool:
        sections_run = pool.submit(spice, folder, "sections", sections_deck, "section runs")
        chain_run = pool.submit(spice, folder, "chain", chain_deck, "transistor run")
        sections = require(sections_run.result(), SECTION_FIGURES, "section runs")
        chain = require(chain_run.result(), TRANSISTOR_FIGURES, "transistor run")

    # MODEL PARAMETERS
    gain_front, fc_front_hz = front_pole(sections["front_re"], sections["front_im"], CHOP_HZ)
    parameters = {
        "f0_a_hz": sections["f0_a_hz"], "q_a": sections["q_a"], "gain_a": sections["gain_a_vv"],
        "f0_b_hz": sections["f0_b_hz"], "q_b": sections["q_b"], "gain_b": sections["gain_b_vv"],
        "fc_lpf_hz": sections["fc_lpf_hz"], "q_lpf": sections["q_lpf"], "gain_lpf": sections["gain_lpf"],
        "fc_front_hz": fc_front_hz, "gain_front": gain_front,
        "code_a": sections["code_a"], "code_b": sections["code_b"],
    }

    # MODEL IN ICARUS
    vout = require(model(folder, parameters), MODEL_FIGURES, "model")["model_vout_mean"]

    # COMPARISON
    model_gain_db = decibels(vout / LEVEL_V, "model")
    transistor_gain_db = decibels(chain["dem_gain"] * sections["gain_lpf"], "transistor")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"chain_code_a = {chain['code_a']:.0f}")
    print(f"chain_code_b = {chain['code_b']:.0f}")
    print(f"model_gain_db = {model_gain_db:.4f}")
    print(f"transistor_gain_db = {transistor_gain_db:.4f}")
    print(f"gain_error_db = {model_gain_db - transistor_gain_db:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
