#!/usr/bin/env python3
"""Tables of the crossed-corner runs and of the mismatch record, from signoff sim's run folders.

    python3 scripts/tabulate.py crossings RUNS DOC --trim C1,C2,..   (make crossings)
    python3 scripts/tabulate.py mc RUNS DOC CSV                       (make mc)
    python3 scripts/tabulate.py trim_adc RUNS DOC                     (make trim_adc_check)

Each run folder of `signoff sim` (RUNS/.../spec/BENCH/RUN/) holds the figures that its deck,
post script or command printed as "name = number" (run.log, post.log, command.log). The script
rewrites the part of DOC between the lines "<!-- BEGIN generated -->" and
"<!-- END generated -->" and leaves the rest as written. A run that was asked for and printed
no figure is a failure: the table says so and the script exits 1 after writing it.

crossings: RUNS/short/spec/BENCH/CORNER[_cpad_Xp]/ for the short benches at every corner, and
RUNS/trim.CORNER/spec/trim/CORNER/ for the trim at the corners given by --trim. Each figure is
judged against the limit of the locked row that holds it (signoff/korvane.limits.toml); where
the row holds at fewer corners, a figure at another corner is compared for reference only.

mc: RUNS/BENCH/ or RUNS/BENCH.CORNER/, each spec/BENCH/CORNER[_temp_27.0][_cpad_10p][_sample_N]/,
for code_needed, opamp_offset and tia_loop (cpad 10 pF): mean, sigma (n - 1) and worst over
the samples of each corner, the nominal run beside them; the per-sample figures go to CSV.

trim_adc: RUNS/spec/trim/CORNER/ and RUNS/spec/trim_switched/CORNER/ at tt, slow and fast (no
mismatch): the trim bench with its ADC input held in track (as in CI) beside the same bench with
the ADC's switching sampling input, figure by figure, and their differences.
"""
import csv
import hashlib
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "korvane.limits.toml"
CONFIG = ROOT / "signoff" / "korvane.toml"
CROSSINGS = ROOT / "signoff" / "crossings" / "korvane_crossings.toml"
BEGIN = "<!-- BEGIN generated -->"
END = "<!-- END generated -->"
LOCKED = ("tt", "slow", "fast")
CODE_MAX = 15
TRIM_TEMP = 27.0


def figures(folder):
    """Every "name = number" line that the run printed (deck, post script, command)."""
    out = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for m in re.finditer(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", path.read_text(), re.M):
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def corners():
    """name -> (process, vdd, temp, res/cap) from the locked limits and the crossings config."""
    out = {}
    for path in (LIMITS, CROSSINGS):
        for c in tomllib.loads(path.read_text()).get("corner", []):
            rc = c.get("res", "nominal")
            out[c["name"]] = f"{c['process']}, {c['vdd']:g} V, {c['temp']:g} C, res/cap {rc}"
    return out


def rows():
    """figure -> [(row name, min, max, corners or None, stretch)] from the locked limits and the
    project's own rows (signoff/korvane.toml). A row's
    corners restrict it only where the row gives a reason (the specification names fewer
    corners); the mismatch rows list the three corners only to run their samples there."""
    out = {}
    specs = [s for p in (LIMITS, CONFIG) for s in tomllib.loads(p.read_text()).get("spec", [])]
    for s in specs:
        at = s.get("corners") if s.get("reason") else None
        out.setdefault(s["figure"], []).append(
            (s["name"], s.get("min"), s.get("max"), at, bool(s.get("stretch"))))
    return out


def bound_text(lo, hi, short=False):
    if short:
        return ", ".join(x for x in (lo is not None and f">= {lo:g}", hi is not None and f"<= {hi:g}") if x)
    return " and ".join(x for x in (lo is not None and f"at least {lo:g}",
                                    hi is not None and f"at most {hi:g}") if x)


def tree_state():
    try:
        head = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        head = "unknown"
    return head


def views(folders):
    """What the runs under RUNS simulated: 'schematic' when every netlist that signoff supplied
    was a schematic (CELL.schematic.spice), else which cells were extracted; and whether every
    run had the same netlist of each cell (a short digest of each), else the cells that differ."""
    extracted, digests = set(), {}
    for folder in folders:
        for f in (folder / "netlists").glob("*.spice"):
            cell = f.name.split(".")[0]
            if not f.name.endswith(".schematic.spice"):
                extracted.add(cell)
            digests.setdefault(cell, set()).add(hashlib.sha1(f.read_bytes()).hexdigest()[:8])
    view = ("schematic (every block)" if not extracted else
            "extracted " + ", ".join(sorted(extracted)) + "; schematic the rest")
    differ = sorted(c for c, d in digests.items() if len(d) > 1)
    cells = ", ".join(f"{c} {'/'.join(sorted(d))}" for c, d in sorted(digests.items())
                      if c.startswith("korvane_"))
    return view, cells, differ


def shown(path):
    """A path as the project names it: relative to its root where it lies inside."""
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def replace_generated(doc, lines):
    text = doc.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"tabulate: {doc} lacks the lines {BEGIN} and {END}")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    doc.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


# ---------------------------------------------------------------- crossings

SHORT = [  # (bench, run-folder suffix, figure, column heading)
    ("channel", "", "scale_mv_per_na", "scale factor, mV/nA"),
    ("channel", "", "idd_ua", "supply, uA"),
    ("tia_loop", "_cpad_2p", "pm_deg", "TIA PM 2 pF, deg"),
    ("tia_loop", "_cpad_10p", "pm_deg", "TIA PM 10 pF, deg"),
    ("diffamp_loop", "", "pm_deg", "diff-amp PM, deg"),
    ("demod_loop", "", "pm_deg", "demod PM, deg"),
    ("opamp_ugf", "", "ugf_mhz", "op-amp UGF, MHz"),
    ("noise", "", "in_fa", "noise, fA/rtHz"),
    ("startup", "", "settle_us", "start-up, us"),
]
TRIM = [
    ("trim", "", "code_ac", "AC code"),
    ("trim", "", "code", "code"),
    ("trim", "", "phase_trim27_deg", "phase at 27 C, deg"),
    ("trim", "", "phase_err_abs_deg", "phase error, deg"),
    ("trim", "", "drift_abs_deg", "drift, deg"),
]


def judge(value, figure, corner, limits):
    """The cell's text and the misses of rows that hold at this corner."""
    text = f"{value:.4g}" if figure not in ("trim.code", "trim.code_ac") else f"{value:.0f}"
    notes, misses = [], []
    held = [r for r in limits.get(figure, []) if not r[4] and (r[3] is None or corner in r[3])]
    for name, lo, hi, at, stretch in limits.get(figure, []):
        out = (lo is not None and value < lo) or (hi is not None and value > hi)
        if not out:
            continue
        if stretch:
            notes.append(f"stretch {bound_text(lo, hi, True)} missed")
        elif at is None or corner in at:
            misses.append(f"{name} at {corner}: {value:.4g} ({bound_text(lo, hi)})")
        elif not held:
            notes.append(f"beyond the {'/'.join(at)} limit")
    if misses:
        text = f"**{text} missed**"
    if notes:
        text += " (" + "; ".join(notes) + ")"
    return text, misses


def heading(columns, limits):
    cells = []
    for bench, _, fig, label in columns:
        parts = []
        for name, lo, hi, at, stretch in limits.get(f"{bench}.{fig}", []):
            where = f" ({'/'.join(at)} only)" if at else ""
            parts.append(f"{name}{' (stretch)' if stretch else ''}: {bound_text(lo, hi, True)}{where}")
        cells.append(label + (f" [{'; '.join(parts)}]" if parts else ""))
    return cells


def crossings(runs, doc, trim_corners):
    desc = corners()
    limits = rows()
    order = [c for c in LOCKED] + [c for c in desc if c not in LOCKED]
    failed, missed = [], []

    def table(columns, corner_list, folder_of):
        lines = ["| corner | " + " | ".join(heading(columns, limits)) + " |",
                 "|---|" + "---|" * len(columns)]
        for corner in corner_list:
            cells = []
            for bench, suffix, fig, _ in columns:
                folder = folder_of(bench, corner + suffix)
                got = figures(folder) if folder.is_dir() else {}
                if fig not in got:
                    why = "run failed" if folder.is_dir() else "not run"
                    cells.append(f"**no figure ({why})**")
                    failed.append(f"{bench}{suffix} at {corner}: {why} "
                                  f"({shown(folder)})")
                    continue
                text, misses = judge(got[fig], f"{bench}.{fig}", corner, limits)
                cells.append(text)
                missed.extend(f"{bench}{suffix}: {m}" for m in misses)
            lines.append(f"| {corner} ({desc[corner]}) | " + " | ".join(cells) + " |")
        return lines

    short = lambda bench, run: runs / "short" / "spec" / bench / run
    trim = lambda bench, run: runs / f"trim.{run}" / "spec" / "trim" / run
    view, cells, differ = views([runs / "short"] + [runs / f"trim.{c}" for c in trim_corners])
    failed += [f"runs with another netlist of {c}" for c in differ]
    lines = [f"Written by scripts/tabulate.py (the last step of `make crossings`) from {shown(runs)}, "
             f"work tree {tree_state()}; {view}; netlists (sha1) {cells}.", "",
             "Short benches, one run each (no mismatch):", ""]
    lines += table(SHORT, [c for c in order if c in desc], short)
    lines += ["", "Trim bench, one run each (no mismatch), at " + ", ".join(trim_corners) + ":", ""]
    lines += table(TRIM, trim_corners, trim)
    lines += ["", "Missed rows at corners where the row holds:", ""]
    lines += [f"- {m}" for m in missed] or ["- none"]
    lines += ["", "Failures (runs that printed no figure; cells whose netlist differed between runs):", ""]
    lines += [f"- {f}" for f in dict.fromkeys(failed)] or ["- none"]
    replace_generated(doc, lines)
    print("\n".join(lines))
    return 1 if failed else 0


# ---------------------------------------------------------------- mismatch

MC = [  # (bench, figure, worst: "min" | "max" | "abs" | "both", mean - 3 sigma too)
    ("code_needed", "code_needed", "both", False),
    ("code_needed", "spare_lo", "min", True),
    ("code_needed", "spare_hi", "min", True),
    ("code_needed", "lsb_deg", "both", False),
    ("opamp_offset", "vos_mv", "abs", False),
    ("opamp_offset", "vos_n_mv", "abs", False),
    ("opamp_offset", "vos_d_mv", "abs", False),
    ("opamp_offset", "outd_mv", "abs", False),
    ("tia_loop", "pm_c00", "min", True),
    ("tia_loop", "pm_c01", "min", True),
]


# a run of these benches counts only if it printed this figure: the post script's, which runs
# only after a deck that ngspice finished, or the deck's last line; a voided run may have
# printed some figures before its error
GATE = {"code_needed": "code_needed", "opamp_offset": "vos_d_mv", "tia_loop": "pm_deg"}


def mc_runs(runs, bench):
    """corner -> {"nominal": figures, samples: {n: figures}} for one bench."""
    bases = [d / "spec" / bench for d in [runs / bench] + sorted(runs.glob(bench + ".*"))]
    out = {}
    for folder in sorted(f for base in bases if base.is_dir() for f in base.iterdir()):
        # CORNER, then signoff's tags of --at values (_temp_27.0, _cpad_10p), then _sample_N
        corner = next((c for c in LOCKED if folder.name == c or folder.name.startswith(c + "_")),
                      None)
        if corner is None or not folder.is_dir():
            continue
        m = re.search(r"_sample_(\d+)$", folder.name)
        entry = out.setdefault(corner, {"nominal": None, "samples": {}})
        got = figures(folder)
        if GATE.get(bench, "") not in got:
            got = {}
        if m is None:
            entry["nominal"] = got
        else:
            entry["samples"][int(m.group(1))] = got
    return out


def stats(values):
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1)) if n > 1 else float("nan")
    return n, mean, sigma


def mc(runs, doc, csv_path, want=30):
    failed = []
    data = {b: mc_runs(runs, b) for b in {b for b, *_ in MC}}
    view, cells, differ = views([d for d in runs.iterdir() if d.is_dir()])
    failed += [f"runs with another netlist of {c}" for c in differ]
    lines = [f"Written by scripts/tabulate.py (the last step of `make mc`) from {shown(runs)}, "
             f"work tree {tree_state()}; {view}; netlists (sha1) {cells}; kit mismatch, fixed seeds "
             f"(sample N has seed N). sigma over n - 1; worst: the least for a margin or a spare, "
             f"the largest magnitude for an offset, both ends for the code needed.", ""]
    lines += ["| corner | figure | nominal | n | mean | sigma | worst | mean - 3 sigma |",
              "|---|---|---|---|---|---|---|---|"]
    samples_out = {}
    for corner in LOCKED:
        for bench, fig, worst, three in MC:
            entry = data[bench].get(corner)
            nominal = entry["nominal"].get(fig) if entry and entry["nominal"] else None
            got = {}
            for n, f in (entry["samples"].items() if entry else []):
                if fig in f:
                    got[n] = f[fig]
                if bench == "code_needed" and "temp_c" in f and abs(f["temp_c"] - TRIM_TEMP) > 1e-6:
                    failed.append(f"code_needed {corner} sample {n} ran at {f['temp_c']} C")
            missing = sorted(set(range(1, want + 1)) - set(got))
            if missing:
                failed.append(f"{bench}.{fig} at {corner}: samples {missing} printed no figure")
            for n, v in got.items():
                samples_out.setdefault((corner, n), {})[f"{bench}.{fig}"] = v
            if not got:
                lines.append(f"| {corner} | {bench}.{fig} | | 0 | | | **no figure** | |")
                continue
            vals = [got[n] for n in sorted(got)]
            n, mean, sigma = stats(vals)
            if worst == "min":
                w = f"{min(vals):.4g}"
            elif worst == "max":
                w = f"{max(vals):.4g}"
            elif worst == "abs":
                w = f"{max(vals, key=abs):.4g}"
            else:
                w = f"{min(vals):.4g} .. {max(vals):.4g}"
            m3 = f"{mean - 3 * sigma:.4g}" if three else ""
            nom = "not run" if nominal is None else f"{nominal:.4g}"
            lines.append(f"| {corner} | {bench}.{fig} | {nom} | {n} | {mean:.4g} | {sigma:.3g} "
                         f"| {w} | {m3} |")
    lines += ["", "Failures (samples that printed no figure or ran at the wrong temperature; cells whose "
              "netlist differed between runs):", ""]
    lines += [f"- {f}" for f in failed] or ["- none"]
    names = [f"{b}.{f}" for b, f, *_ in MC]
    with open(csv_path, "w", newline="") as out:
        w = csv.writer(out)
        w.writerow(["corner", "sample"] + names)
        for (corner, n) in sorted(samples_out, key=lambda k: (LOCKED.index(k[0]), k[1])):
            row = samples_out[(corner, n)]
            w.writerow([corner, n] + [f"{row[k]:.6g}" if k in row else "" for k in names])
    replace_generated(doc, lines)
    print("\n".join(lines))
    return 1 if failed else 0


# ---------------------------------------------------------------- trim_adc

TRIM_ADC = [  # (figure, heading, format)
    ("code_start", "start code", "{:.0f}"),
    ("code", "code", "{:.0f}"),
    ("transients", "transients", "{:.0f}"),
    ("phase_trim27_deg", "phase at 27 C, deg", "{:.4f}"),
    ("phase_err_deg", "phase error, deg", "{:.4f}"),
    ("drift_abs_deg", "drift, deg", "{:.4f}"),
    ("tran_s_max", "longest transient, s", "{:.0f}"),
]


def trim_adc(runs, doc):
    """The trim bench held (trim) against switching (trim_switched), no mismatch."""
    lines = [f"Runs: {shown(runs)} (tree {tree_state()}); both benches at each corner with no "
             "mismatch, six ngspice runs at a time, so the transient times are wall seconds on a "
             "shared machine.", ""]
    view, cells, differ = views([runs])
    lines += [f"View: {view}; netlists {cells}" + (f"; differ: {', '.join(differ)}" if differ
                                                   else ""), ""]
    lines += ["| corner | figure | ADC held in track | ADC switching | held - switching |",
              "|---|---|---|---|---|"]
    missing = []
    for c in LOCKED:
        held = figures(runs / "spec" / "trim" / c)
        switched = figures(runs / "spec" / "trim_switched" / c)
        for bench, figs in (("trim", held), ("trim_switched", switched)):
            if "phase_err_deg" not in figs:
                missing.append(f"{bench} at {c}")
        names = list(TRIM_ADC)
        # the chopped I of the ADC samples at every code that either run measured
        codes = sorted({k for k in (*held, *switched) if k.startswith("i_adc_mv_c")})
        names += [(k, f"I of the ADC samples at code {int(k[-2:])}, mV", "{:.4f}") for k in codes]
        ends = sorted({k for k in (*held, *switched) if k.startswith("phase_deg_c")})
        names += [(k, f"phase at code {int(k[11:13])}, {k[14:].replace('m', '-').replace('p', '')}"
                      " C, deg", "{:.4f}") for k in ends]
        for f, h, fmt in names:
            a, b = held.get(f), switched.get(f)
            cell = lambda x: "no figure" if x is None else fmt.format(x)
            diff = "" if a is None or b is None or f in ("tran_s_max", "transients") else \
                fmt.replace("{:", "{:+").format(a - b)
            lines.append(f"| {c} | {h} | {cell(a)} | {cell(b)} | {diff} |")
    if missing:
        lines += ["", "No figure: " + "; ".join(missing) + "."]
    replace_generated(doc, lines)
    return 1 if missing else 0


def main(argv):
    if len(argv) >= 3 and argv[0] == "crossings":
        trim = []
        if "--trim" in argv:
            trim = [c for c in argv[argv.index("--trim") + 1].split(",") if c]
        return crossings((ROOT / argv[1]).resolve(), ROOT / argv[2], trim)
    if len(argv) == 4 and argv[0] == "mc":
        return mc((ROOT / argv[1]).resolve(), ROOT / argv[2], ROOT / argv[3])
    if len(argv) == 3 and argv[0] == "trim_adc":
        return trim_adc((ROOT / argv[1]).resolve(), ROOT / argv[2])
    raise SystemExit(__doc__)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
