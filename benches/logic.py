#!/usr/bin/env python3
"""logic: the trim logic's benches (rtl/korvane_trim.sv), as one signoff command bench.

Run once (no corner bears on it), from the root of the tree whose rtl/ it is to judge (a
planted fault is applied to a copy of the repository and this bench is rerun there):

    python3 benches/logic.py [BUILD_DIR]

BUILD_DIR defaults to $SIGNOFF_DIR, else build/logic. Two parts, each run even if the other
fails:
1. the Icarus reset test, `make -f rtl/rtl.mk logic_reset` (rtl/tb/korvane_trim_reset_tb.sv,
   built in BUILD_DIR/rtl): prints `x_outputs = N`, the count of unknown output bits after
   reset;
2. the self-checking bench of the logic around the model, `make logic_bench`
   (model/korvane_trim_bench.sv, target logic_bench of model/model.mk; given
   LOGIC_BUILD=BUILD_DIR/bench): prints `failures = N` and `checks = M`.
Each tool's whole output goes to BUILD_DIR/logic_reset.log and BUILD_DIR/logic_bench.log;
only the figures are printed on stdout. Exits non-zero when a tool is missing, a part's source
is missing, a build or run fails, a figure line is not found exactly once, or the model bench
made no check; a part that did not run prints no figure (never a zero for it).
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


def run_make(args, log):
    """make in ROOT; the whole output into log. Returns (ok, stdout)."""
    r = subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT,
                       capture_output=True, text=True)
    log.write_text(f"$ make {' '.join(args)}\n{r.stdout}\n{r.stderr}\nexit {r.returncode}\n")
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


def reset_test(build):
    log = build / "logic_reset.log"
    for src in ("rtl/korvane_trim.sv", "rtl/tb/korvane_trim_reset_tb.sv", "rtl/rtl.mk"):
        if not (ROOT / src).is_file():
            return fail(f"reset test: {src} is missing")
    ok, out = run_make(["-f", "rtl/rtl.mk", "logic_reset", f"RTL_BUILD={build / 'rtl'}"], log)
    if not ok:
        return False
    n = figure(out, "x_outputs", log)
    if n is None:
        return False
    print(f"x_outputs = {n}")
    return True


def model_bench(build):
    log = build / "logic_bench.log"
    for src in ("rtl/korvane_trim.sv", "model/korvane_trim_bench.sv", "model/model.mk"):
        if not (ROOT / src).is_file():
            return fail(f"model bench: {src} is missing (not built yet)")
    ok, out = run_make(["logic_bench", f"LOGIC_BUILD={build / 'bench'}",
                        f"RTL_BUILD={build / 'rtl'}"], log)
    if not ok:
        return False
    failures = figure(out, "failures", log)
    checks = figure(out, "checks", log)
    if failures is None or checks is None:
        return False
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    if checks <= 0:
        return fail(f"the model bench made {checks} checks")
    return True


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
    ok_bench = model_bench(build)
    return 0 if ok_reset and ok_bench else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
