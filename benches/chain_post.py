"""Figures of the chain bench from the waveforms it wrote."""

import math
import os
import sys

from measure import (MeasureError, code_at_end, droop, first_rise, high_windows, read_table, report, settle_time,
                     span, window_mean)

AVERAGE_US = 50.0      # ten chopper cycles
POWERDOWN_US = 10.0    # window that ends 1 us before enable
COLUMNS = ["time", "vout", "vin", "isupply", "enable", "ready", "en_out", "cal", "clear", "common", "held_a",
           "held_b"] + [f"a{bit}" for bit in range(5)] + [f"b{bit}" for bit in range(5)]


def chain_figures(table):
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)}")
    time = table["time"]
    vout = table["vout"]
    supply = table["isupply"]
    logic_high = 0.5 * float(table["enable"].max())

    enable_at = first_rise(time, table["enable"], logic_high, 0.0)
    end = float(time[-1])
    last = end - AVERAGE_US * 1e-6

    final = window_mean(time, vout, last, end)
    level = window_mean(time, table["vin"], last, end)
    if final <= 0 or level <= 0:
        raise MeasureError(f"output {final} or input {level} has the wrong sign")

    settle = settle_time(time, vout, enable_at, final)
    ready = first_rise(time, table["ready"], logic_high, enable_at) - enable_at
    powerdown = window_mean(time, supply, enable_at - (POWERDOWN_US + 1) * 1e-6, enable_at - 1e-6)
    active = window_mean(time, supply, last, end)

    # CALIBRATION
    # Each integration starts as the CL reset opens and lasts one clock
    # period, half the spacing of a decision's two integrations. The reset
    # stays open after the last one, so only the openings are used.
    search = [w for w in high_windows(time, table["cal"], logic_high) if w[1] > enable_at]
    if len(search) != 1:
        raise MeasureError(f"{len(search)} calibration windows after enable")
    start, stop = search[0]
    openings = [a for a, _ in high_windows(time, -table["clear"], -logic_high) if start < a < stop]
    if len(openings) != 10:
        raise MeasureError(f"{len(openings)} integrations in the search, not 10")
    period = (openings[1] - openings[0]) / 2
    integrations = [(a, a + period) for a in openings]
    code_a = code_at_end([table[f"a{bit}"] for bit in range(5)], logic_high)
    code_b = code_at_end([table[f"b{bit}"] for bit in range(5)], logic_high)
    held = [droop(time, table[name], integrations) for name in ("held_a", "held_b")]

    # CURRENT OVER THE SEARCH
    # Whole clock periods from en's rise to cal_en's fall, so that each
    # period's switching counts once and the part period at the end drops out.
    en_at = first_rise(time, table["en_out"], logic_high, enable_at)
    periods = math.floor((stop - en_at) / period + 1e-6)
    if periods < 1:
        raise MeasureError(f"no whole clock period between en at {en_at} and the end of the search at {stop}")
    searching = window_mean(time, supply, en_at, en_at + periods * period)

    return {
        "code_a": code_a,
        "code_b": code_b,
        "cal_us": (stop - start) * 1e6,
        "cal_end_us": (stop - enable_at) * 1e6,
        "vcm_excursion_mv": span(time, table["common"], integrations[0][0], stop) * 1e3,
        "held_error_pct": max(held, key=abs) * 100,
        "gain_db": 20 * math.log10(final / level),
        "settle_us": settle * 1e6,
        "ready_us": ready * 1e6,
        "ready_margin_us": (ready - settle) * 1e6,
        "active_ua": active * 1e6,
        "search_ua": searching * 1e6,
        "pd_ua": powerdown * 1e6,
        "final_mv": final * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        report(chain_figures(read_table(os.path.join(folder, "chain.dat"))))
    except MeasureError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
