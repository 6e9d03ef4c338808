#!/usr/bin/env python3
"""Writes doc/results.md, and the results table of README.md, from two runs of the channel.

    signoff run signoff/korvane.toml      # the whole run, extracted op-amp and TIA: build/signoff/korvane/
    make schematic                        # the same benches on the schematic: build/signoff/schematic/
    python3 scripts/results.py            # rewrites doc/results.md and README's table

GENERATED files: edit this script, not doc/results.md or README's table. It reads each run's
spec/values.csv (signoff's figure of every row at every place: row, where, value, unit, netlist)
and the whole run's spec/table.md; the limits come from signoff/korvane.limits.toml and the
project's own rows in signoff/korvane.toml; the trim bench's run folders of the whole run
(spec/trim/CORNER_sample_N/command.log and ac_lag.log) give the per-sample tables. A row is
compared at its own corners only (the schematic run may cover more). A missing file, a row
without figures in the whole run, or a figure that does not parse stops the script.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from code_needed_post import code_needed  # noqa: E402  (the bench's own interpolation)
RUN = ROOT / "build" / "signoff" / "korvane"
TIA = ROOT / "build" / "signoff" / "korvane_tia"
SCH = ROOT / "build" / "signoff" / "schematic"
CORNERS = ("tt", "slow", "fast")


def rows_and_limits():
    specs = []
    for path in (ROOT / "signoff" / "korvane.limits.toml", ROOT / "signoff" / "korvane.toml",
                 ROOT / "signoff" / "korvane_tia.limits.toml"):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    if not specs:
        raise SystemExit("results: no [[spec]] rows found")
    return specs


def values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"results: {path} is missing (run the whole run, and make schematic)")
    out = {}
    with open(path, newline="") as handle:
        for rec in csv.DictReader(handle):
            try:
                v = float(rec["value"])
            except ValueError as exc:
                raise SystemExit(f"results: {path}: {rec}") from exc
            out.setdefault(rec["row"], []).append((rec["where"], v, rec["netlist"]))
    return out


def corner_of(where):
    return where.split()[0]


def worst(spec, figs, corners):
    """The figure nearest its limit (or beyond it) over the given corners, with its place."""
    figs = [f for f in figs if corner_of(f[0]) in corners]
    if not figs:
        return None
    lo, hi = spec.get("min"), spec.get("max")
    def margin(f):
        m = []
        if lo is not None:
            m.append(f[1] - lo)
        if hi is not None:
            m.append(hi - f[1])
        return min(m)
    return min(figs, key=margin), margin(min(figs, key=margin))


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def side_by_side(specs, ext, sch):
    out = ["| Row | Limit | Unit | Schematic: worst (where) | margin | Extracted: worst (where) | margin | Status (extracted) |",
           "|---|---|---|---|---|---|---|---|"]
    for spec in specs:
        name = spec["name"]
        corners = spec.get("corners", list(CORNERS))
        e = worst(spec, ext.get(name, []), corners)
        s = worst(spec, sch.get(name, []), corners)
        cell = lambda w: ("not measured", "") if w is None else (
            f"{w[0][1]:.5g} ({w[0][0]})", f"{w[1]:+.4g}")
        es, em = cell(e)
        ss, sm = cell(s)
        if e is None:
            status = "not measured"
        else:
            # signoff's models kind labels every figure 'schematic'; its run took the op-amp
            # and the TIA from their extracted layouts (it names korvane_bias alone as schematic)
            status = (("met" if e[1] >= 0 else "missed") + " (extracted)"
                      + (" (stretch)" if spec.get("stretch") else ""))
        about = spec.get("about", name)
        out.append(f"| {about} | {limit_text(spec)} | {spec.get('unit', '')} | {ss} | {sm} | "
                   f"{es} | {em} | {status} |")
    return "\n".join(out)


def figures(text):
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def lags(text):
    got = {int(float(a)): float(b) for a, b in re.findall(r"^lag_code\s+(\S+)\s+(\S+)", text, re.M)}
    if sorted(got) != list(range(16)):
        raise SystemExit(f"results: an ac_lag.log lacks codes: {sorted(got)}")
    return got


def trim_rows():
    rows = []
    for corner in CORNERS:
        for folder in sorted((RUN / "spec" / "trim").glob(f"{corner}_sample_*")):
            log = folder / "command.log"
            ac = folder / "ac_lag.log"
            if not log.exists() or not ac.exists():
                raise SystemExit(f"results: {folder} lacks command.log or ac_lag.log")
            rows.append((corner, folder.name.split("_")[-1], lags(ac.read_text()),
                         figures(log.read_text())))
    if not rows:
        raise SystemExit(f"results: no trim runs under {RUN / 'spec' / 'trim'}")
    return rows


def bench_figures(run, bench):
    """Every run folder of a bench in a run: [(folder name, {figure: value})], from the logs that
    print its figures (a command bench's command.log, a deck's post.log and run.log)."""
    out = []
    for folder in sorted((run / "spec" / bench).glob("*")):
        text = ""
        for name in ("command.log", "post.log", "run.log"):
            if (folder / name).exists():
                text += (folder / name).read_text() + "\n"
        if text:
            out.append((folder.name, figures(text)))
    return out


# The datasheet's electrical characteristics: (characteristic, conditions, unit, bench, figure
# of the transistor runs, figure of the model bench or None, digits). min and max are over the
# three corners (and the mismatch samples where the bench has them); typ is the tt run (the mean
# of its samples).
EC = [
    ("rate scale factor", "20 nA rate, code 8, Cpad 10 pF", "mV/nA", "channel", "scale_mv_per_na",
     "model_scale_mv_per_na", 4),
    ("phase error before trim", "reset code 8, 27 C (AC)", "deg", "trim", "phase_pre_deg", None, 3),
    ("trim code chosen", "27 C, Cpad 10 pF", "", "trim", "code", "model_code", 0),
    ("phase error after trim", "at the corner's temperature, trimmed at 27 C", "deg", "trim",
     "phase_err_deg", "model_phase_err_corner_deg", 3),
    ("phase-error change, 27 C to -40 C or 85 C", "same code", "deg", "trim", "drift_abs_deg",
     "model_drift_abs_deg", 3),
    ("quadrature rejection into I, -40 to 85 C", "after the 27 C trim", "dB", "model", None,
     "quad_reject_db", 1),
    ("model against transistors, I amplitude", "20 nA rate, code 8", "%", "model", "i_amp_err_pct",
     None, 3),
    ("model against transistors, lag drift", "-40 and 85 C against 27 C", "deg", "model",
     "drift_err_deg", None, 4),
    ("TIA loop phase margin, least", "Cpad 2 and 10 pF, floor code and 15", "deg", "tia_loop",
     "pm_deg", None, 1),
    ("difference amplifier loop phase margin", "both demodulators as load", "deg", "diffamp_loop",
     "pm_deg", None, 1),
    ("demodulator loop phase margin", "either clock state, ADC input as load", "deg",
     "demod_loop", "pm_deg", None, 1),
    ("TIA op-amp unity-gain frequency", "into its load", "MHz", "opamp_ugf", "ugf_mhz", None, 2),
    ("input-referred current noise at f0", "chopped outputs, .noise estimate", "fA/rtHz", "noise",
     "in_fa", None, 1),
    ("outi integrated noise", "1 Hz to 100 MHz", "uV rms", "noise", "outi_rms_uv", None, 1),
    ("supply current", "whole channel", "uA", "channel", "idd_ua", None, 1),
    ("start-up time", "vdd, vcm, ibias ramped over 10 us", "us", "startup", "settle_us", None, 2),
]


def mtm(found, digits):
    """min / typ / max text of [(folder, value)]: typ from the tt folders (their mean)."""
    if not found:
        return "not run"
    vals = [v for _, v in found]
    tt = [v for w, v in found if w == "tt" or w.startswith("tt_")]
    f = lambda x: f"{x:.{digits}f}"
    typ = f(sum(tt) / len(tt)) if tt else "-"
    if len(vals) == 1:
        return f(vals[0]) + ("" if tt else f" ({found[0][0]} only)")
    return f"{f(min(vals))} / {typ} / {f(max(vals))}"


def ec_table():
    out = ["| characteristic | conditions | unit | schematic min / typ / max | extracted min / typ / max | model min / typ / max | bench |",
           "|---|---|---|---|---|---|---|"]
    for name, cond, unit, bench, fig, mfig, nd in EC:
        cols = []
        for run, key, src in ((SCH, fig, bench), (RUN, fig, bench), (RUN, mfig, "model")):
            if key is None:
                cols.append("n/a")
                continue
            found = [(w, f[key]) for w, f in bench_figures(run, src) if key in f]
            cols.append(mtm(found, nd))
        out.append(f"| {name} | {cond} | {unit} | {' | '.join(cols)} | {bench} |")
    return "\n".join(out)


def pending_list():
    lines = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"- {key}: {reason.strip()}")
    return "\n".join(lines) if lines else "- none"


def replace_block(path, tag, body):
    text = path.read_text()
    start = f"<!-- BEGIN GENERATED: {tag} -->\n"
    end = f"<!-- END GENERATED: {tag} -->"
    i, j = text.index(start) + len(start), text.index(end)
    path.write_text(text[:i] + body + "\n" + text[j:])


def fmt(x, nd=3):
    return "n/a" if x is None else f"{x:.{nd}f}"


def main():
    specs = rows_and_limits()
    # the schematic run (make schematic) is optional: without it the schematic columns read
    # 'not measured' / 'not run', and the text says that it was not run
    sch_run = (SCH / "spec" / "values.csv").exists()
    ext, sch = values(RUN), (values(SCH) if sch_run else {})
    ext.update(values(TIA))
    table = side_by_side(specs, ext, sch)
    rows = trim_rows()
    out = [
        "# Korvane: measured results",
        "",
        "GENERATED by scripts/results.py: edit the script, not this file. Two runs:",
        "",
        "- extracted: the whole run `signoff run signoff/korvane.toml` (build/signoff/korvane), in",
        "  which the op-amp (all five instances) and the TIA (both) are the netlists that signoff",
        "  extracted from the drawn layout (Magic, capacitance only); the bias tree, the difference",
        "  amplifier and the demodulators are schematics with their estimated wire loads; and",
        "  `signoff run signoff/korvane_tia.toml` (build/signoff/korvane_tia) for the drawn TIA alone",
        "  (its row tia_pm_drawn, which no schematic run makes);",
        *(["- schematic: `make schematic` (build/signoff/schematic), the same benches on the schematic",
           "  of every cell (the drawn cells' schematics carry no wire loads)."] if sch_run else
          ["- schematic: `make schematic` was not run for this commit; the schematic columns are empty",
           "  (the schematic figures quoted in doc/ name the runs that made them)."]),
        "",
        "The rows model_agree, leak_temp and model_drift come from the whole run's model bench",
        "(benches/model.py: the model, model/, with its parameters from block simulations on the",
        "extracted cells, against the transistor channel); the logic's and the flow's rows from",
        "their benches (benches/logic.py, flow/run.sh), which have no schematic run. Every other",
        "figure is a transistor simulation. Margins are the distance to the limit (positive: met).",
        "",
        "## The specification's rows and the project's own",
        "",
        table,
        "",
        "## Code needed at 27 C, per corner (extracted)",
        "",
        "From the trim bench's AC pre-search (benches/trim.py): the chain lag at f0 of every code at",
        "27 C with the corner's process, resistor and capacitor spread, the real op-amp lags and each",
        "sample's mismatch. 'needed' is the fractional code whose AC lag is 1.5 deg; 'chosen' is the",
        "code that the production trim picked from the ADC samples of the transients, which sit",
        "about 0.05 to 0.1 deg of lag below the AC zero (the demodulator's closed-loop delay).",
        "",
        "| corner | sample | lag code 0 (deg) | lag code 15 (deg) | deg per code | needed (AC) | chosen | spare below (needed - 0) | spare above (15 - needed) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, sample, lag, f in rows:
        need = code_needed(lag)
        step = (lag[15] - lag[0]) / 15
        chosen = f.get("code")
        out.append(f"| {corner} | {sample} | {lag[0]:.3f} | {lag[15]:.3f} | {step:.4f} | "
                   f"{need:.2f} | {'n/a' if chosen is None else int(chosen)} | "
                   f"{need:.2f} | {15 - need:.2f} |")
    out += [
        "",
        "## Trim, phase error and drift per sample (extracted)",
        "",
        "phase_pre: AC chain lag at the reset code 8 at 27 C, less 1.5 deg. phase_err: -atan2(I, Q)",
        "from the continuous chopped means at the corner's own temperature with the chosen code;",
        "at 27: the same at 27 C; drift: the larger change from 27 C to -40 C or 85 C. tran_s_max:",
        "wall time of the longest transient of that sample (ngspice, one thread, while the run's",
        "other benches ran beside it).",
        "",
        "| corner | sample | floor | code (AC) | start | code | phase_pre (deg) | phase_err (deg) | at 27 (deg) | drift (deg) | transients | tran_s_max (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, sample, lag, f in rows:
        g = lambda k, nd=3: fmt(f.get(k), nd)
        out.append(f"| {corner} | {sample} | {g('floor', 0)} | {g('code_ac', 0)} | "
                   f"{g('code_start', 0)} | {g('code', 0)} | "
                   f"{g('phase_pre_deg')} | {g('phase_err_deg')} | {g('phase_trim27_deg')} | "
                   f"{g('drift_abs_deg')} | {g('transients', 0)} | {g('tran_s_max', 0)} |")
    out.append("")
    (ROOT / "doc" / "results.md").write_text("\n".join(out))

    readme = ROOT / "README.md"
    text = readme.read_text()
    block = ("GENERATED by scripts/results.py from the whole runs `signoff run signoff/korvane.toml` "
             "and `signoff run signoff/korvane_tia.toml` (the op-amp and the TIA extracted from "
             "their layouts)" + (" and `make schematic` (every cell's schematic), side by side"
                                  if sch_run else "; `make schematic` was not run for this commit, "
                                  "so the schematic columns are empty") + "; "
             "doc/results.md has the trim bench's figures per sample.\n\n" + table + "\n")
    sheet = ROOT / "doc" / "datasheet.md"
    replace_block(sheet, "scripts/results.py", "\n".join([
        "GENERATED by scripts/results.py. Transistor columns: the whole run `signoff run",
        "signoff/korvane.toml` (extracted: the op-amp and both TIAs from their layouts, the",
        "other blocks schematic)" + (" and `make schematic` (every cell's schematic)," if sch_run
                                      else "; `make schematic` not run for this commit:") + " at tt, slow and",
        "fast, with the trim bench's four mismatch samples a corner; the model column: the same",
        "whole run's model bench (benches/model.py: the model with its parameters from block",
        "simulations at each corner, nominal part). min and max are over the corners and samples",
        "that the bench runs; typ is tt (the mean of its samples); a single figure is tt only.",
        "'not run': the bench is not in that run; 'n/a': the figure has no such source.",
        "",
        ec_table(),
    ]))
    replace_block(sheet, "pending", "GENERATED by scripts/results.py from signoff/pending: "
                  "what is not met, with its best figure, and what is not built.\n\n"
                  + pending_list())
    start = text.index("## Results\n") + len("## Results\n\n")
    end = text.index("## Two commands")
    readme.write_text(text[:start] + block + "\n" + text[end:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
