"""Figures of the chain bench from the waveforms it wrote."""

import math
import os
import sys

from measure import MeasureError, first_rise, read_table, report, settle_time, window_mean

AVERAGE_US = 50.0      # ten chopper cycles
POWERDOWN_US = 10.0    # window that ends 1 us before enable


def chain_figures(table):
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

    return {
        "gain_db": 20 * math.log10(final / level),
        "settle_us": settle * 1e6,
        "ready_us": ready * 1e6,
        "ready_margin_us": (ready - settle) * 1e6,
        "active_ua": active * 1e6,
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
