"""The op-amps' saturation margins from benches/opamp_sat.sp's `show` tables (one per clock
state): every MOSFET whose name holds '.xop.' or '.xop_' (the op-amp instance in each block, in
the schematic and in the extracted TIA), margin = |vds| - vdsat (ngspice prints both with the
device type's sign removed; an extracted device may carry its source and drain swapped). Prints
sat_min_mv (the least over both states and every op-amp device), the device and state that
hold it (sat_min_at, a line signoff does not read as a figure), and sat_<device>_mv for each
op-amp device of the least state, the least over the op-amps. Reads the run folder
$SIGNOFF_DIR (or its argument). Exits non-zero when a table is missing, garbled or holds no op-amp device."""
import os
import re
import sys
from pathlib import Path


def parse_show(text):
    """{device name: {parameter: value}} from ngspice `show` output (blocks of a 'device' row
    followed by one row per parameter, columns aligned)."""
    devs = {}
    names = None
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "device":
            names = f[1:]
            for n in names:
                devs.setdefault(n, {})
            continue
        if names is None or f[0] in ("model",) or len(f) != len(names) + 1:
            continue
        key = f[0]
        try:
            vals = [float(x) for x in f[1:]]
        except ValueError:
            continue
        for n, v in zip(names, vals):
            devs[n][key] = v
    return devs


def margins(devs):
    """{device: margin in V} for the op-amp devices that have vds and vdsat."""
    out = {}
    for n, p in devs.items():
        if ".xop." not in n and ".xop_" not in n:
            continue
        if "vds" not in p or "vdsat" not in p:
            raise ValueError(f"{n}: no vds or vdsat in the table")
        # |vds|: an extracted device may carry its source and drain the other way round
        out[n] = abs(p["vds"]) - p["vdsat"]
    return out


def main(folder):
    worst = None
    per_state = {}
    for state in ("hi", "lo"):
        path = Path(folder) / f"opamp_sat_{state}.txt"
        if not path.is_file():
            print(f"opamp_sat: {path} missing")
            return 1
        m = margins(parse_show(path.read_text()))
        if not m:
            print(f"opamp_sat: no op-amp device in {path}")
            return 1
        per_state[state] = m
        n = min(m, key=m.get)
        if worst is None or m[n] < worst[2]:
            worst = (state, n, m[n])
    state, name, v = worst
    print(f"sat_min_mv = {1e3 * v:.1f}")
    print(f"sat_min_at: {name} (clocks {state})")
    least = {}
    for n, v in per_state[state].items():
        m = re.search(r"xop[._](xm[a-z0-9]+)", n.lower())
        tag = m.group(1) if m else re.sub(r"[^a-z0-9]+", "_", n.lower())
        least[tag] = min(v, least.get(tag, v))
    for tag, v in sorted(least.items(), key=lambda kv: kv[1]):
        print(f"sat_{tag}_mv = {1e3 * v:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
