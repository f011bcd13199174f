"""Section B's extracted netlist with its fingers merged.

Magic writes every finger of the drawn section as its own device: 1,322 of
them against the schematic's 484, of which 370 are dummies. Every bench that
holds the section then runs about three times longer. This script reads the
netlist that `signoff extract` writes and writes one that simulates the same:

- a dummy, a device whose four terminals are one net, is dropped: it carries
  no current and its junctions and gate see no voltage;
- fingers of one model, W and L on the same gate, bulk and pair of
  source/drain nets become one device with m and mult equal to their count.
  m multiplies current, charge and noise in ngspice; mult divides the kit's
  mismatch sigma by its square root, as for that many independent fingers.
  Drain and source areas and perimeters are the fingers' mean, taken with
  each finger turned to the merged device's orientation, so their sums hold.

Every capacitor and every other line is kept as Magic wrote it.

    python3 layout/merge.py build/extracted/biquad.spice build/extracted/biquad_merged.spice
"""

import sys

DEVICE_KEYS = ("ad", "pd", "as", "ps", "w", "l")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix."""
    low = text.lower()
    for suffix in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if low.endswith(suffix):
            return float(low[: -len(suffix)]) * SUFFIX[suffix]
    return float(low)


def parse_device(line):
    """(name, [d, g, s, b], model, {key: value}) of one Magic device line."""
    fields = line.split()
    if len(fields) != 6 + len(DEVICE_KEYS):
        raise ValueError(f"unexpected device line: {line}")
    name, d, g, s, b, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sep, value = field.partition("=")
        if not sep or key not in DEVICE_KEYS or key in params:
            raise ValueError(f"unexpected parameter {field!r} in: {line}")
        params[key] = number(value)
    return name, [d, g, s, b], model, params


def merge(lines):
    """The merged netlist's lines, and the counts (devices in, dummies, devices out)."""
    out, groups, order = [], {}, []
    body = False
    devices = dummies = 0
    for raw in lines:
        line = raw.rstrip("\n")
        head = line[:1].lower()
        if line.lower().startswith(".subckt"):
            if body:
                raise ValueError("nested .subckt")
            body = True
            out.append(line)
            continue
        if line.lower().startswith(".ends"):
            if not body:
                raise ValueError(".ends without .subckt")
            body = False
            for key in order:
                out.append(write(groups[key]))
            order.clear()
            groups.clear()
            out.append(line)
            continue
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not expected: {line}")
        if head != "x" or not body:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = parse_device(line)
        devices += 1
        if d == g == s == b:
            dummies += 1
            continue
        first, second = sorted((d, s))
        turned = (d, s) != (first, second)
        key = (model, params["w"], params["l"], g, b, first, second)
        if key not in groups:
            groups[key] = {"name": name, "nets": (first, g, second, b), "model": model,
                           "w": params["w"], "l": params["l"], "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        group["ad"] += params["as" if turned else "ad"]
        group["as"] += params["ad" if turned else "as"]
        group["pd"] += params["ps" if turned else "pd"]
        group["ps"] += params["pd" if turned else "ps"]
    if body:
        raise ValueError("missing .ends")
    if devices == 0:
        raise ValueError("no devices found")
    merged = sum(1 for line in out if line[:1].lower() == "x")
    return out, (devices, dummies, merged)


def write(group):
    count = group["count"]
    d, g, s, b = group["nets"]
    text = (f"{group['name']} {d} {g} {s} {b} {group['model']}"
            f" ad={group['ad'] / count:.6g} pd={group['pd'] / count:.6g}"
            f" as={group['as'] / count:.6g} ps={group['ps'] / count:.6g}"
            f" w={group['w']:.6g} l={group['l']:.6g}")
    if count > 1:
        text += f" mult={count} m={count}"
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    out, (devices, dummies, merged) = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("* generated by layout/merge.py from Magic's extraction: dummies dropped,"
                     " parallel fingers merged with m and mult\n")
        handle.write("\n".join(out) + "\n")
    print(f"merge: {devices} devices, {dummies} dummies dropped, {merged} devices written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
