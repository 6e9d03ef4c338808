#!/usr/bin/env python3
"""The trim logic's planted slips (tests/cases/slips/*.patch) against its command bench.

    python3 scripts/slips.py PAGE [-j 3] [--only NAME ...] [--no-baseline] [--timeout 3600]

Each slip runs in build/slips/NAME/: tree/ is a copy of the repository's tracked files as they
are in the working tree, with the untracked files under rtl/, model/, benches/ and tests/cases/,
and the slip applied (patch -p1 --batch --forward; a slip that does not apply stops the script
before any bench runs); `python3 benches/logic.py ../bench` runs in tree/, its output in
logic.out. The unpatched copy runs alike in build/slips/baseline/ (--no-baseline skips it).
--only keeps the slips whose name contains one of the given strings. At most -j runs at a time.

Every line `NAME = INTEGER` that the bench prints is a figure. A slip is caught by each check
whose figure is above 0: x_outputs (logic_reset), unit_failures (logic_bench: unit bench),
bench_failures (logic_bench: model bench), failures when neither part says more (logic_bench),
bad_input_failures (logic_bad_input). With none above 0 it is missed when the bench exited 0 and
printed x_outputs, failures and every check figure that the baseline printed; otherwise (no
figure, a figure printed twice or missing, a non-zero exit, a timeout) it is a bench error, never
caught or missed.

PAGE gets the table between its lines <!-- BEGIN GENERATED: scripts/slips.py --> and
<!-- END GENERATED: scripts/slips.py -->: the rows of this run replace those of the same slips,
the other rows stay as they were (each row names its run), and a missed row keeps the reason
that a person wrote in its last column. Prints `slips = N`, `caught = M`,
`missed = K`, `bench_errors = E`; exits 1 when a run was a bench error or the baseline failed.
"""
import argparse
import concurrent.futures
import datetime
import os
import re
import shutil
import signal
import subprocess
import sys
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "cases" / "slips"
BUILD = ROOT / "build" / "slips"
UNTRACKED = ("rtl", "model", "benches", "tests/cases")
BENCH_READS = ("rtl/", "model/", "benches/", "Makefile")    # named in the table's heading
BEGIN = "<!-- BEGIN GENERATED: scripts/slips.py -->"
END = "<!-- END GENERATED: scripts/slips.py -->"
BASELINE = "(none)"

# (check, its figure); failures is the sum of the two parts of logic_bench
CHECKS = [
    ("logic_reset", "x_outputs"),
    ("logic_bench: unit bench", "unit_failures"),
    ("logic_bench: model bench", "bench_failures"),
    ("logic_bench", "failures"),
    ("logic_bad_input", "bad_input_failures"),
]
PARTS = ("unit_failures", "bench_failures")
REQUIRED = ("x_outputs", "failures")
HEADING = ["Slip", "What it changes", "Caught by", "Figures", "Run", "Reason (missed)"]


# ---------------------------------------------------------------- judging one run

def parse_figures(text):
    """Every line `NAME = INTEGER`, in order: a list of (name, value)."""
    return [(m.group(1), int(m.group(2)))
            for m in re.finditer(r"^([A-Za-z_]\w*) = (-?\d+)\s*$", text, re.M)]


def judge(text, returncode, required=REQUIRED):
    """(outcome, caught_by, note): outcome is "caught", "missed" or "bench error"."""
    figs = parse_figures(text)
    if not figs:
        return "bench error", [], f"no figure line (exit {returncode})"
    values = {}
    for name, value in figs:
        if name in values:
            return "bench error", [], f"{name} printed twice"
        values[name] = value
    caught = [check for check, name in CHECKS
              if values.get(name, 0) > 0
              and not (name == "failures" and any(values.get(p, 0) > 0 for p in PARTS))]
    if caught:
        return "caught", caught, ""
    missing = [name for name in required if name not in values]
    if returncode != 0:
        return "bench error", [], f"exit {returncode} and no figure above 0"
    if missing:
        return "bench error", [], f"no {', '.join(missing)}"
    return "missed", [], ""


def figures_text(text, returncode):
    shown = ", ".join(f"{n} {v}" for n, v in parse_figures(text)) or "none"
    return shown if returncode == 0 else f"{shown} (exit {returncode})"


# ---------------------------------------------------------------- the table

def cell(text):
    return " ".join(text.split()).replace("|", "\\|")


def split_row(line):
    """The cells of a Markdown table row, `\\|` kept inside its cell."""
    body = line.strip()
    if not (body.startswith("|") and body.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", body[1:-1])
    return [c.strip() for c in cells]


def old_rows(block):
    """The rows of an earlier table: {slip: cells}."""
    rows = {}
    for line in block.splitlines():
        cells = split_row(line)
        if not cells or len(cells) != len(HEADING) or cells[0] in ("Slip", "") \
                or set(cells[0]) <= set("-: "):
            continue
        rows[cells[0].strip("`")] = cells
    return rows


def row_cells(result, run_id, old=None):
    """One row: result is a dict with name, change, outcome, caught_by, note, figures."""
    outcome = result["outcome"]
    if result["name"] == BASELINE:
        caught = {"caught": "fails: " + ", ".join(result["caught_by"]), "missed": "passes"}
        by = caught.get(outcome, "bench error")
    else:
        by = {"caught": ", ".join(result["caught_by"]), "missed": "missed"}.get(outcome,
                                                                                "bench error")
    reason = ""
    if outcome == "bench error":
        reason = cell(result["note"])
    elif outcome == "missed" and old and old[2] == "missed":
        reason = old[-1]                     # written by a person: kept as it was
    return [f"`{result['name']}`", cell(result["change"]), by, cell(result["figures"]),
            run_id, reason]


def table(rows):
    lines = ["| " + " | ".join(HEADING) + " |", "|" + "---|" * len(HEADING)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


def merge(results, changes, run_id, old):
    """The new table's rows: the baseline, then every slip of changes (sorted by name); one not
    run this time keeps its old row, one never run gets a row that says so."""
    by_name = {r["name"]: r for r in results}
    rows = []
    for name in [BASELINE] + sorted(n for n in changes if n != BASELINE):
        if name in by_name:
            rows.append(row_cells(by_name[name], run_id, old.get(name)))
        elif name in old:
            rows.append(old[name])
        elif name != BASELINE:
            rows.append([f"`{name}`", cell(changes[name]), "not run yet", "", "", ""])
    return rows


def split_page(page):
    """(text before BEGIN, the block between the markers, text from END on)."""
    text = page.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"slips: {page} lacks the lines {BEGIN} and {END}")
    head, rest = text.split(BEGIN, 1)
    block, tail = rest.split(END, 1)
    return head, block, tail


def write_page(page, lines):
    head, _, tail = split_page(page)
    page.write_text(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


# ---------------------------------------------------------------- the slips and their trees

def change_of(patch_text):
    """The header's `Change:` paragraph, up to `Wrong:`."""
    m = re.search(r"^Change:(.*?)^Wrong:", patch_text, re.M | re.S)
    return " ".join(m.group(1).split()) if m else "(no Change: line in the patch)"


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, check=True).stdout


def tree_files():
    tracked = [f for f in git("ls-files", "-z").decode().split("\0") if f]
    untracked = [f for f in git("ls-files", "-z", "--others", "--exclude-standard", "--",
                                *UNTRACKED).decode().split("\0") if f]
    return [f for f in tracked + untracked if os.path.lexists(ROOT / f)], untracked


def copy_tree(files, dest):
    for rel in files:
        src, dst = ROOT / rel, dest / rel
        dst.parent.mkdir(parents=True, exist_ok=True)
        if src.is_symlink():
            os.symlink(os.readlink(src), dst)
        else:
            shutil.copy2(src, dst)


def apply(patch, tree, dry=False):
    with open(patch) as f:
        flags = ["--dry-run"] if dry else []
        r = subprocess.run(["patch", "-p1", "--batch", "--forward", *flags], cwd=tree, stdin=f,
                           capture_output=True, text=True)
    if r.returncode != 0:
        raise SystemExit(f"slips: {patch.relative_to(ROOT)} does not apply:\n{r.stdout}{r.stderr}")


def run_bench(work, timeout):
    """benches/logic.py in work/tree, build folder work/bench: (returncode or None on a
    timeout, stdout)."""
    p = subprocess.Popen([sys.executable, "benches/logic.py", "../bench"], cwd=work / "tree",
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         start_new_session=True)
    try:
        out, err = p.communicate(timeout=timeout)
        code = p.returncode
    except subprocess.TimeoutExpired:
        os.killpg(p.pid, signal.SIGKILL)       # the bench's own process group: make, vvp, ...
        out, err = p.communicate()
        code = None
    (work / "logic.out").write_text(f"$ python3 benches/logic.py ../bench\n{out}\n{err}\n"
                                    f"exit {code}\n")
    return code, out


def run_one(name, patch, files, timeout):
    work = BUILD / ("baseline" if patch is None else name)
    shutil.rmtree(work, ignore_errors=True)
    copy_tree(files, work / "tree")
    if patch is not None:
        apply(patch, work / "tree")
    code, out = run_bench(work, timeout)
    return {"name": name, "code": code, "out": out}


def result_of(run, change, required, timeout):
    """A run judged: the row's contents."""
    name, code, out = run["name"], run["code"], run["out"]
    if code is None:
        outcome, by, note, figs = "bench error", [], f"timeout after {timeout:.0f} s", "none"
    else:
        outcome, by, note = judge(out, code, required)
        figs = figures_text(out, code)
    if outcome == "bench error":
        note += f" (build/slips/{'baseline' if name == BASELINE else name}/logic.out)"
    return {"name": name, "change": change, "outcome": outcome, "caught_by": by, "note": note,
            "figures": figs}


def run_id():
    """(the run's name: commit, + with uncommitted changes, date; the changed tracked files)"""
    sha = git("rev-parse", "--short", "HEAD").decode().strip()
    status = iter(git("status", "--porcelain", "-z", "--untracked-files=no").decode().split("\0"))
    changed = []
    for entry in status:
        if len(entry) > 3:
            changed.append(entry[3:])
            if entry[0] in "RC":
                next(status, None)           # a rename's or copy's former name follows
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"{sha}{'+' if changed else ''} {date}", changed


def main(argv):
    ap = argparse.ArgumentParser(prog="slips.py")
    ap.add_argument("page", type=Path)
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--only", action="append", default=[])
    ap.add_argument("--no-baseline", action="store_true")
    ap.add_argument("--timeout", type=float, default=3600.0)
    args = ap.parse_args(argv)
    old = old_rows(split_page(args.page)[1])

    patches = sorted(SLIPS.glob("*.patch"))
    if not patches:
        raise SystemExit(f"slips: no patch in {SLIPS.relative_to(ROOT)}")
    names = [p.stem for p in patches]
    chosen = [p for p in patches if not args.only or any(s in p.stem for s in args.only)]
    if not chosen:
        raise SystemExit(f"slips: no slip matches {args.only}")
    changes = {p.stem: change_of(p.read_text()) for p in patches}
    changes[BASELINE] = "nothing: the tree as it is"

    files, untracked = tree_files()
    ident, changed = run_id()
    # every chosen slip applies before any bench runs
    check = BUILD / "apply_check"
    shutil.rmtree(check, ignore_errors=True)
    copy_tree([f for f in files if f.startswith("rtl/")], check)
    for p in chosen:
        apply(p, check, dry=True)
    shutil.rmtree(check)

    jobs = ([] if args.no_baseline else [(BASELINE, None)]) + [(p.stem, p) for p in chosen]
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        futures = {pool.submit(run_one, n, p, files, args.timeout): n for n, p in jobs}
        for fut in concurrent.futures.as_completed(futures):
            r = fut.result()
            runs[r["name"]] = r
            print(f"# {r['name']}: ran (exit {r['code']})", flush=True)

    required = list(REQUIRED)
    if BASELINE in runs:
        base_figs = dict(parse_figures(runs[BASELINE]["out"]))
        required += [n for _, n in CHECKS if n in base_figs and n not in required]
    results = [result_of(runs[name], changes[name], required, args.timeout) for name, _ in jobs]
    for r in results:
        outcome = r["outcome"]
        if r["name"] == BASELINE:
            outcome = {"missed": "passes", "caught": "fails"}.get(outcome, outcome)
        print(f"{r['name']}: {outcome}" + "".join(f": {t}" for t in
                                                  (", ".join(r["caught_by"]), r["note"]) if t))

    slips = [r for r in results if r["name"] != BASELINE]
    caught = sum(r["outcome"] == "caught" for r in slips)
    missed = sum(r["outcome"] == "missed" for r in slips)
    errors = sum(r["outcome"] == "bench error" for r in slips)
    base = next((r for r in results if r["name"] == BASELINE), None)
    read = [f for f in changed if f.startswith(BENCH_READS)]
    others = len(changed) - len(read)
    heading = (
        "GENERATED by scripts/slips.py (`python3 scripts/slips.py PAGE`): edit the slips "
        "(tests/cases/slips/) or the script, not this table; a missed row keeps the reason "
        "written in its last column. Each row names its run: the commit, + when its tracked "
        f"files had uncommitted changes, and the date (UTC). Latest run {ident}: {len(slips)} of "
        f"{len(names)} slips, {caught} caught, {missed} missed, {errors} bench errors; "
        f"uncommitted changes in rtl/, model/, benches/ and the Makefile: "
        f"{', '.join(read) or 'none'}"
        + (f" (and {others} other files)" if others else "")
        + f"; {len(untracked)} untracked files copied from {'/, '.join(UNTRACKED)}/.")
    lines = textwrap.wrap(heading, 100, break_on_hyphens=False) + [""] \
        + table(merge(results, changes, ident, old))
    dropped = sorted(set(old) - set(names) - {BASELINE})
    if dropped:
        print(f"# dropped the rows of slips no longer in {SLIPS.relative_to(ROOT)}: "
              f"{', '.join(dropped)}")
    write_page(args.page, lines)
    print(f"slips = {len(slips)}")
    print(f"caught = {caught}")
    print(f"missed = {missed}")
    print(f"bench_errors = {errors}")
    base_ok = base is None or base["outcome"] == "missed"
    if not base_ok:
        print(f"slips: the unpatched tree did not pass ({base['outcome']}): a slip's catch may be"
              f" the tree's own failure", file=sys.stderr)
    return 0 if errors == 0 and base_ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
