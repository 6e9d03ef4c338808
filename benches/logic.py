#!/usr/bin/env python3
"""logic: the trim logic's benches (rtl/korvane_trim.sv), as one signoff command bench.

Run once (no corner bears on it), from the root of the tree whose rtl/ it is to judge (a
planted fault is applied to a copy of the repository and this bench is rerun there):

    python3 benches/logic.py [BUILD_DIR]

BUILD_DIR defaults to $SIGNOFF_DIR, else build/logic. Three parts, each run even if another
fails:
1. the Icarus reset test, `make -f rtl/rtl.mk logic_reset` (rtl/tb/korvane_trim_reset_tb.sv,
   built in BUILD_DIR/rtl): prints `x_outputs = N`, the count of unknown output bits after
   reset;
2. the Icarus unit bench, `make -f rtl/rtl.mk logic_unit` (rtl/tb/korvane_trim_tb.sv): prints
   `unit_failures = N` and `unit_checks = M` (its `failures` and `checks`; it exits non-zero
   after printing them when a check failed, and those failures are the figure);
3. the self-checking bench of the logic around the model, `make logic_bench`
   (model/korvane_trim_bench.sv, target logic_bench of model/model.mk; given
   LOGIC_BUILD=BUILD_DIR/bench): prints `bench_failures = N` and `bench_checks = M` (its
   `failures` and `checks` on clean inputs), and `bad_input_failures = N` and
   `bad_input_cases = M` (its bad-input cases not met, and run).
Then `failures` and `checks`, the unit bench's and the model bench's added (row logic_bench),
once both ran. Each tool's whole output goes to BUILD_DIR/logic_reset.log, logic_unit.log and
logic_bench.log; only the figures are printed on stdout. Exits non-zero when a tool is missing,
a part's source is missing, a build or run fails, a figure line is not found exactly once, or
a bench made no check; a part that did not run prints no figure (never a zero for it).
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("make", "iverilog", "vvp", "verilator")


def fail(msg):
    print(f"logic: {msg}", file=sys.stderr)
    return False


def run_make(args, log, fails_after=None):
    """make in ROOT; the whole output into log. Returns (ok, stdout). fails_after names a figure
    line: a non-zero exit that follows one such line with a value above zero is the bench
    reporting its failed checks, not a failure to run."""
    r = subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT,
                       capture_output=True, text=True)
    log.write_text(f"$ make {' '.join(args)}\n{r.stdout}\n{r.stderr}\nexit {r.returncode}\n")
    if fails_after and r.returncode != 0:
        found = re.findall(rf"^{fails_after} = (\d+)\s*$", r.stdout, re.M)
        if len(found) == 1 and int(found[0]) > 0:
            return True, r.stdout
    if r.returncode != 0:
        tail = (r.stdout + r.stderr).strip().splitlines()[-15:]
        print("\n".join(f"| {line}" for line in tail), file=sys.stderr)
        return fail(f"make {' '.join(args)} exited {r.returncode} (log: {log})"), r.stdout
    return True, r.stdout


def figure(text, name, log):
    """The value of the one line `name = N` (an integer), or None."""
    found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    if len(found) != 1:
        fail(f"expected one line `{name} = N`, found {len(found)} (log: {log})")
        return None
    return int(found[0])


def sources_missing(part, sources):
    """True (with a message) when one of a part's sources is not in the tree."""
    for src in ("rtl/korvane_trim.sv", *sources):
        if not (ROOT / src).is_file():
            fail(f"{part}: {src} is missing")
            return True
    return False


def reset_test(build):
    log = build / "logic_reset.log"
    if sources_missing("reset test", ("rtl/tb/korvane_trim_reset_tb.sv", "rtl/rtl.mk")):
        return False
    ok, out = run_make(["-f", "rtl/rtl.mk", "logic_reset", f"RTL_BUILD={build / 'rtl'}"], log)
    if not ok:
        return False
    n = figure(out, "x_outputs", log)
    if n is None:
        return False
    print(f"x_outputs = {n}")
    return True


def counted(out, log, names, what):
    """The figure lines `name = N` of names, each found once, or None."""
    values = [figure(out, name, log) for name in names]
    if any(v is None for v in values):
        return None
    if values[-1] <= 0:
        fail(f"the {what} made {values[-1]} {names[-1]}")
        return None
    return values


def unit_bench(build):
    log = build / "logic_unit.log"
    if sources_missing("unit bench", ("rtl/tb/korvane_trim_tb.sv", "rtl/rtl.mk")):
        return None
    ok, out = run_make(["-f", "rtl/rtl.mk", "logic_unit", f"RTL_BUILD={build / 'rtl'}"], log,
                       fails_after="failures")
    if not ok:
        return None
    values = counted(out, log, ("failures", "checks"), "unit bench")
    if values is None:
        return None
    print(f"unit_failures = {values[0]}")
    print(f"unit_checks = {values[1]}")
    return values


def model_bench(build):
    log = build / "logic_bench.log"
    if sources_missing("model bench", ("model/korvane_trim_bench.sv", "model/model.mk")):
        return None
    ok, out = run_make(["logic_bench", f"LOGIC_BUILD={build / 'bench'}",
                        f"RTL_BUILD={build / 'rtl'}"], log)
    if not ok:
        return None
    clean = counted(out, log, ("failures", "checks"), "model bench")
    bad = counted(out, log, ("bad_failures", "bad_cases"), "model bench")
    if clean is not None:
        print(f"bench_failures = {clean[0]}")
        print(f"bench_checks = {clean[1]}")
    if bad is not None:
        print(f"bad_input_failures = {bad[0]}")
        print(f"bad_input_cases = {bad[1]}")
    return clean if bad is not None else None


def main(argv):
    if len(argv) > 2:
        print("usage: python3 benches/logic.py [BUILD_DIR]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        build = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        build = Path(os.environ["SIGNOFF_DIR"])
    else:
        build = ROOT / "build" / "logic"
    build = build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        fail(f"missing tool(s): {', '.join(missing)}")
        return 1
    ok_reset = reset_test(build)
    unit = unit_bench(build)
    bench = model_bench(build)
    if unit is None or bench is None:
        return 1
    print(f"failures = {unit[0] + bench[0]}")
    print(f"checks = {unit[1] + bench[1]}")
    return 0 if ok_reset else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
