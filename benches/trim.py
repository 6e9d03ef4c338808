#!/usr/bin/env python3
"""trim: the production trim of the Korvane channel, then the phase error and its drift.

A signoff command bench (cell korvane_tia): it runs once per corner and mismatch sample, in
SIGNOFF_DIR, with the corner's models in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.
Every deck it writes has the same netlist (benches/channel_tb.inc around korvane_channel, with
quadrature 30 nA alone and Cpad 10 pF), so every run of one sample draws the same mismatch;
only the code, the temperature and the analysis change. The ADC input on each output is held in
track (benches/clocks_quad_track.inc: its 2 pF through the closed gate, no sampling edges, for
CI's CPU time; benches/gen_clocks.py says what that changed); with --adc-switching (the
trim_switched bench, make trim_adc_check) the decks take the switching input of
benches/clocks_quad.inc instead.

1. floor = floor_code(Cpad) (benches/korvane_meas.py).
2. AC pre-search at 27 C: the chain lag at f0 (motional current to outd) for every code, in one
   ngspice run; code_ac is the one whose lag is nearest 1.5 deg, at or above floor, and the
   search starts at the code whose lag is nearest 1.5 - ADC_SHIFT_DEG (below).
3. Trim at 27 C as in production, by the trim logic itself (rtl/korvane_trim.sv, its Verilator
   build, logic_trim below): the ADC samples of I (16 a cycle on the 12.75 deg grid, 4 cycles per
   clock polarity, as 16-bit ADC codes) of each transient are replayed into the logic from reset,
   its start_code seeded with the predicted code, and the logic asks for the next code until it
   answers (it walks toward the sign change of the chopped I and takes the better of the two
   codes around it by |I|). Each transient starts from the checked operating point of its code
   and temperature (op_guess). benches/korvane_meas.py's trim_local is the same walk in Python,
   a test oracle (tests/test_logic.py), not used here.
4. The chosen code at the corner's temperature, at -40 C and at 85 C: phase error
   -atan2(I, Q) from the continuous chopped means; drift = the larger change from 27 C. At 27 C
   the trim's own transient gives it; at each temperature end a short transient, one cycle a
   polarity (benches/clocks_quad_track_short.inc: 2.25 cycles simulated against 8.25), which
   needs no 64-sample groups. Its phase against a four-cycle run's was not recorded on its own.
Prints phase_pre_deg (the AC chain lag at the reset code, 27 C, less 1.5 deg), floor, code,
code_ac, phase_err_deg, phase_err_abs_deg, drift_abs_deg, the I of each measured code, the count
of transients and the wall time of the longest (tran_s_max, s).
Exits non-zero when a simulation or a measurement fails.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import korvane_meas as km  # noqa: E402

ROOT = HERE.parent
CPAD_PF = 10.0
QUAD_NA = 30.0
RESET_CODE = 8
TRIM_TEMP = 27.0
ENDS = (-40.0, 85.0)
SETTLE = km.CHOP_SETTLE  # cycles before polarity A (benches/gen_clocks.py)
# The ADC's grid lies the demodulators' nominal delay after its phases (doc/interface.md), so the
# samples' zero of I is the continuous one: the search starts at the code whose AC lag is nearest
# 1.5 - ADC_SHIFT_DEG deg, with no shift left (0 deg); the search itself does not depend on it.
ADC_SHIFT_DEG = 0.0
# Maximum time step of the transients (s): 0.3 us. The sensor's own error over cycles 2 to 5 is
# 0.0004 / 0.0016 deg at 0.1 / 0.2 us (tests/test_sensor.py checks 0.1, 0.2 and 0.3 us within
# 0.005 deg) and grows as the step squared (0.0063 deg at 0.4 us, over that bound). On the whole
# extracted channel (make step_check CORNER=slow, benches/step_check.py: code 1 at 27 C, no
# mismatch) the continuous phase error was -0.0528 / -0.0516 / -0.0472 deg at 0.1 / 0.2 / 0.4 us
# and the ADC samples' I -0.031 / -0.037 / -0.037 mV (they scatter by about 0.02 mV with where
# the sample instants fall among the time points, with no trend toward the smaller step); the
# runs took 693 / 173 / 121 s of wall time on a loaded machine (those runs had the ADC's switching
# input, before the decks held it in track; not rerun since). 0.3 us keeps the sensor inside
# its bound and the channel within about 0.003 deg of the 0.1 us run, for CI's CPU budget.
TRAN_STEP = 0.3e-6
# the op-amp's inner nets on which the benches restore its resistors' TC (xr1: vcn-vbn, xrz: o1-nz)
TC_NETS = ("vcn", "vbn", "o1", "nz")
# nodes that the Cf code sets: cf0..cf3, and in each TIA the tie inverters' outputs cfb0..cfb3
# and the switched plates s0..s3 (with the code's sources, their names end in these)
CODE_NODE = re.compile(r"(^|[._])(cf|cfb|s)[0-3]$")
NAMES = ["v(outi)", "v(outq)", "v(t0)"]
TIMEOUT_S = 1500         # one ngspice run
# the trim logic's Verilator build (make logic_replay) and its sources
REPLAY = ROOT / "build" / "rtl" / "korvane_trim_replay"
REPLAY_SRC = ("rtl/korvane_trim.sv", "rtl/tb/korvane_trim_replay.sv")


# the clock sources of the decks: demodulator clocks with quadrature alone, ADC input held in
# track (main() takes benches/clocks_quad.inc, the switching input, with --adc-switching)
CLOCKS = "benches/clocks_quad_track.inc"
# the runs at the temperature ends need only the continuous chopped means of I and Q (the phase),
# not the trim logic's 64-sample groups: one cycle a polarity (benches/gen_clocks.py)
CLOCKS_SHORT = "benches/clocks_quad_track_short.inc"
NCYC_SHORT = 1


def netlist(code, temp, control, acm=0.0, guess=None, clocks=None):
    """The trim deck: the same netlist for every code and temperature (acm, the AC magnitude of
    the motional current, changes a value only; guess, a file of .nodeset lines, only the
    operating point's start)."""
    inc = lambda p: f".include {ROOT / p}"
    return "\n".join([
        "korvane trim deck",
        f".include {os.environ['SIGNOFF_HEADER']}",
        # every block of the channel, drawn and extracted where it has a layout (the bench's
        # cell list in signoff/korvane.toml names them all); the top joins them
        f".include {os.environ['SIGNOFF_NETLIST']}",
        inc("cells/korvane_channel.spice"),
        inc("benches/sensor.inc"),
        inc("benches/adc.inc"),
        inc("benches/rrestore.inc"),
        inc(clocks or CLOCKS),
        ".param lx=730000 cx=4f",
        ".param T0={6.283185307179586*sqrt(lx*cx)}",
        f".param isig={QUAD_NA}n acm={acm:g} cpad={CPAD_PF}p vcmv=0.35 code={code}",
        inc("benches/channel_tb.inc"),
        "vdd vdd 0 {vdd}",
        f".temp {temp:g}",
        *([f".include {guess}"] if guess else []),
        control,
        ".end",
        "",
    ])


def ngspice(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    # standard output and errors apart: ngspice's notes (on stderr) would otherwise cut into the
    # lines that the deck echoes
    with open(log, "w") as out, open(err, "w") as errs:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=errs, timeout=TIMEOUT_S)
    body = log.read_text()
    notes = err.read_text()
    # 'out of range for ^' comes from the kit's res_xhigh_po expression while the operating
    # point iterates (a Newton step far off); ngspice then goes on (by gmin stepping or a
    # transient from rest). The operating point that it reaches is checked instead: op_guess's
    # and every AC code's outputs near vcm, the AC lags rising with the code, and every
    # transient output near vcm.
    bad = [l for l in (body + "\n" + notes).splitlines()
           if re.search(r"\berror\b|too small|aborted|false operating point", l, re.I)
           and "redefinition" not in l and "out of range for ^" not in l]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:3] or proc.returncode}")
    return body + "\n" + notes


# ngspice lines that put the largest distance of an amplifier output (and of vcm) from vcm's
# 0.35 V into op_dev_v, for the operating point just found
OP_CHECK = "".join(f"let dv[{k}] = abs({x})\n" for k, x in enumerate((
    "v(xdut.vtp) - v(vcm)", "v(xdut.vtn) - v(vcm)", "v(outd) - v(vcm)", "v(outi) - v(vcm)",
    "v(outq) - v(vcm)", "v(vcm) - 0.35")))
OP_CHECK = "let dv = vector(6)\n" + OP_CHECK + "let op_dev_v = vecmax(dv)\n"


def ac_lags(guess=None):
    """Chain lag at f0 (deg) for every code, 27 C, one ngspice run (its operating points start
    from the .nodeset lines of guess, where given)."""
    check = lambda indent: "".join(indent + line + "\n" for line in OP_CHECK.splitlines())
    control = """.control
* operating point of every code: Newton from the .nodeset lines of the checked 27 C operating
* point at the reset code (guess), and ngspice's dynamic gmin stepping where Newton fails (a
* transient from rest in its place took 240 s for the 16 codes and gave the same lags within
* 0.0003 deg at slow on the extracted cells, but once landed on a false point). Every code's
* operating point is checked before its AC run: each amplifier output within 50 mV of vcm. A
* refused point is found again with a transient from rest in place of gmin stepping (for that
* code and every later one); refused again, ngspice stops with op_dev_v printed and the bench
* fails.
op
let f0 = 1/v(t0)
set f0s = "$&f0"
destroy all
setplot const
let vddv = @vdd[dc]
let code = 0
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 4*b3 - 2*b2
  let b0 = code - 8*b3 - 4*b2 - 2*b1
  alter vcf3 dc = vddv*b3
  alter vcf2 dc = vddv*b2
  alter vcf1 dc = vddv*b1
  alter vcf0 dc = vddv*b0
  op
@CHECK2@
  if op_dev_v > 0.05
*   refused: from here on a failed Newton falls back to a transient from rest, not gmin
    echo "refused operating point at code $&code: $&op_dev_v V off vcm; transient start"
    optran 0 0 0 100n 100u 0
    op
@CHECK4@
    if op_dev_v > 0.05
      echo "op_dev_v = $&op_dev_v"
      echo "false operating point at code $&code"
      quit 1
    end
  end
  destroy all
  setplot const
  ac lin 1 $f0s $f0s
  let im = v(xsen.ap) - v(xsen.bp)
  let lag = 180/pi*(cph(im) - cph(v(outd) - v(vcm)))
  set lagv = "$&lag"
  destroy all
  setplot const
  echo "lag_code $&code $lagv"
  let code = code + 1
end
.endc""".replace("@CHECK2@\n", check("  ")).replace("@CHECK4@\n", check("    "))
    body = ngspice("ac_lag", netlist(RESET_CODE, TRIM_TEMP, control, acm=1e-9, guess=guess))
    lags = {}
    for m in re.finditer(r"^lag_code\s+(\S+)\s+(\S+)", body, re.M):
        lags[int(round(float(m.group(1))))] = float(m.group(2))
    if sorted(lags) != list(range(16)):
        raise RuntimeError(f"AC lags missing: got codes {sorted(lags)}")
    # unwrap to (-180, 180]
    lags = {c: (v + 180.0) % 360.0 - 180.0 for c, v in lags.items()}
    if not all(0.0 < lags[c] < lags[c + 1] < 10.0 for c in range(15)):
        raise RuntimeError(f"AC lags do not rise with the code within 0..10 deg: {lags}")
    return lags


def op_guess(code, temp):
    """The channel's operating point at one code and temperature, checked (every amplifier
    output near vcm, the TIA op-amps' TC restores on their real nets) and written as .nodeset
    lines for every node outside the sensor (whose motional capacitor the transient starts by
    .ic). A transient that starts from these guesses reaches the same point by Newton at once.
    First by Newton from the bench's .nodeset guesses alone; where Newton fails (ngspice would
    then step gmin or the sources, which can land on the kit resistor's false solutions) or the
    point fails the check, again from a 100 us transient from rest as the fallback (`optran 0 0
    0`: no first Newton iteration and no gmin or source stepping, so the transient alone).
    Returns the file's path."""
    tag = f"c{code:02d}_t{temp:+04.0f}".replace("+", "p").replace("-", "m")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for attempt, start in enumerate(("", "optran 0 0 0 100n 100u 0")):
        name = f"op_{tag}" + ("_optran" if attempt else "")
        control = "\n".join([".control", start, "op", "set filetype=ascii",
                              f"write {name}.raw", ".endc"])
        body = ngspice(name, netlist(code, temp, control))
        try:
            if re.search(r"gmin stepping|source stepping", body, re.I):
                raise ValueError("Newton failed from the bench's guesses")
            volts = km.read_op_raw(folder / f"{name}.raw")
            for node in ("vcm", "xdut.vtp", "xdut.vtn", "outd", "outi", "outq"):
                if node not in volts:
                    raise ValueError(f"no node {node}")
                km.check_near(f"op {node} at {temp:g} C", [volts[node]], 0.35, 0.1)
            # the TIA op-amps' TC restores sit on the simulated view's nets
            for tia in ("xdut.xtp", "xdut.xtn"):
                km.tc_sets_attached(volts, {
                    "extracted": [f"{tia}.xop_{n}" for n in TC_NETS],
                    "schematic": [f"{tia}.xop.{n}" for n in TC_NETS]})
            break
        except ValueError as exc:
            if attempt:
                raise RuntimeError(f"operating point at {temp:g} C: {exc}") from exc
    # the nodes that the code sets (its inputs, the tie inverters' outputs, the switched plates)
    # are left to Newton: the AC pre-search starts every code from the reset code's point, and a
    # guess at the wrong rail there sent Newton to a false solution (doc/failures.md)
    volts = {n: v for n, v in volts.items() if not CODE_NODE.search(n)}
    path = folder / f"nodeset_{tag}.inc"
    path.write_text(f"* operating point at {temp:g} C, code {code} (benches/trim.py op_guess)\n"
                    + km.nodeset_lines(volts, skip=("xsen.",)))
    return path


class Transients:
    """Chopped I (ADC samples and continuous) and Q of one code at one temperature, cached.
    Each transient starts from the checked operating point of its code and temperature."""

    def __init__(self, step=TRAN_STEP):
        self.step = step
        self.done = {}
        self.seconds = []
        self.guesses = {}

    def guess(self, code, temp):
        """The operating point's .nodeset file at this code and temperature (one op_guess
        each: the code's inverter outputs and switch plates differ from code to code)."""
        if (code, temp) not in self.guesses:
            self.guesses[(code, temp)] = op_guess(code, temp)
        return self.guesses[(code, temp)]

    def run(self, code, temp, short=False):
        """short: one cycle a polarity (CLOCKS_SHORT), the phase alone (no ADC samples)."""
        key = (code, temp, short)
        if key not in self.done:
            name = f"tran_c{code:02d}_t{temp:+04.0f}{'_s' if short else ''}".replace("+", "p").replace("-", "m")
            control = "\n".join([
                f".tran {self.step:g} {{tstop}} 0 {self.step:g}",
                ".control",
                "set wr_singlescale",
                "set wr_vecnames",
                "save v(outi) v(outq) v(t0)",
                "run",
                f"wrdata {name}.dat v(outi) v(outq) v(t0)",
                ".endc",
            ])
            start = time.monotonic()
            ngspice(name, netlist(code, temp, control, guess=self.guess(code, temp),
                                  clocks=CLOCKS_SHORT if short else None))
            self.seconds.append(time.monotonic() - start)
            t, v = km.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / f"{name}.dat", NAMES)
            for node in ("v(outi)", "v(outq)"):
                km.check_near(node, v[node], 0.35, 0.3)   # full scale about +-0.1 V
            f0, t_a, t_b, n = km.chop_windows(float(v["v(t0)"][0]), SETTLE,
                                              NCYC_SHORT if short else km.CHOP_CYCLES)
            _, _, i_c = km.chopped_mean(t, v["v(outi)"], f0, t_a, t_b, n)
            _, _, q_c = km.chopped_mean(t, v["v(outq)"], f0, t_a, t_b, n)
            self.done[key] = {"i": i_c, "q": q_c, "phase": km.phase_error_deg(i_c, q_c)}
            if not short:
                period = 1.0 / f0
                # quadrature alone: the drive reference leads the current by 90 deg
                t_ref0 = -period / 4.0
                s_a, s_b = km.chopped_adc_samples(t, v["v(outi)"], f0, t_ref0, t_a, t_b, n)
                self.done[key].update({
                    "i_adc": (float(np.mean(s_a)) - float(np.mean(s_b))) / 2.0,
                    "codes_a": km.adc_codes(s_a), "codes_b": km.adc_codes(s_b)})
        return self.done[key]


def logic_trim(tr, start, floor):
    """The trim logic's walk (rtl/korvane_trim.sv in its Verilator build, rtl/tb/
    korvane_trim_replay.sv) on the ADC codes of the transients at 27 C: the logic is replayed
    from reset on the codes measured so far and asks for the next code, whose transient is then
    run, until it answers. start is the logic's start_code input (seeded from the AC pre-search),
    floor its floor_code. Returns (code, {code: chopped I of the ADC samples, V})."""
    if not REPLAY.exists():
        raise RuntimeError(f"{REPLAY} is missing: run `make logic_replay`")
    built = REPLAY.stat().st_mtime
    for src in REPLAY_SRC:
        if (ROOT / src).stat().st_mtime > built:
            raise RuntimeError(f"{REPLAY} is older than {src}: run `make logic_replay`")
    path = Path(os.environ["SIGNOFF_DIR"]) / "trim_samples.txt"
    measured = []
    for _ in range(km.CODE_MAX + 2):
        lines = ["# ADC codes of outi - vcm (LSB 20 uV) from the trim transients at 27 C "
                 "(benches/trim.py)"]
        for c in measured:
            r = tr.done[(c, TRIM_TEMP, False)]
            lines += [f"code {c}", "A " + " ".join(map(str, r["codes_a"])),
                      "B " + " ".join(map(str, r["codes_b"]))]
        path.write_text("\n".join(lines) + "\n")
        proc = subprocess.run([str(REPLAY), f"+samples={path}", f"+start={start}",
                               f"+floor={floor}"], capture_output=True, text=True, timeout=600)
        # one answer line (Verilator adds its own '- ... $finish' note to stdout)
        found = re.findall(r"^(next|code|error) = (\d+)$", proc.stdout, re.M)
        m = found[0] if len(found) == 1 else None
        if proc.returncode != 0 or not m:
            raise RuntimeError(f"trim logic replay failed ({proc.returncode}): "
                               f"{proc.stdout.strip()!r} {proc.stderr.strip()[-300:]!r}")
        if m[0] == "error":
            raise km.TrimError(f"the trim logic ended in error (err_cause {m[1]}) after "
                               f"measuring {measured}")
        code = int(m[1])
        if m[0] == "code":
            return code, {c: tr.done[(c, TRIM_TEMP, False)]["i_adc"] for c in measured}
        if code in measured or not floor <= code <= km.CODE_MAX:
            raise RuntimeError(f"trim logic asked again for code {code} (measured {measured})")
        tr.run(code, TRIM_TEMP)
        measured.append(code)
    raise km.TrimError(f"the trim logic did not answer after {measured}")


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(var):
            raise SystemExit(f"trim: {var} is not set")
    global CLOCKS
    args = sys.argv[1:]
    if args not in ([], ["--adc-switching"]):
        raise SystemExit(f"trim: unknown arguments {args} (only --adc-switching)")
    if args:
        CLOCKS = "benches/clocks_quad.inc"
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    floor = km.floor_code(CPAD_PF)

    tr = Transients()
    lags = ac_lags(tr.guess(RESET_CODE, TRIM_TEMP))
    phase_pre = lags[RESET_CODE] - km.CLOCK_LAG_DEG
    allowed = range(floor, km.CODE_MAX + 1)
    code_ac = min(allowed, key=lambda c: (abs(lags[c] - km.CLOCK_LAG_DEG), c))
    # start at the code nearest the predicted ADC zero: then that code and one neighbour
    # bracket the sign change whenever the prediction is within about one code
    start = min(allowed, key=lambda c: (abs(lags[c] - (km.CLOCK_LAG_DEG - ADC_SHIFT_DEG)), c))

    code, values = logic_trim(tr, start, floor)

    # the chosen code at 27 C from the trim's own run; at each temperature end (the slow and fast
    # corners' own temperatures among them) from a short run
    at_trim = tr.run(code, TRIM_TEMP)["phase"]
    at_corner = at_trim if corner_temp == TRIM_TEMP else tr.run(code, corner_temp, short=True)["phase"]
    drift = max(abs(tr.run(code, t, short=True)["phase"] - at_trim) for t in ENDS)

    out = {
        "phase_pre_deg": phase_pre,
        "floor": floor,
        "code_ac": code_ac,
        "code_start": start,
        "code": code,
        "phase_err_deg": at_corner,
        "phase_err_abs_deg": abs(at_corner),
        "phase_trim27_deg": at_trim,
        "drift_abs_deg": drift,
        "transients": len(tr.seconds),
        "tran_s_max": max(tr.seconds),
    }
    for c in sorted(values):
        out[f"i_adc_mv_c{c:02d}"] = values[c] * 1e3
    for (c, t, short), r in sorted(tr.done.items()):
        tag = f"c{c:02d}_{'m' if t < 0 else 'p'}{abs(t):.0f}{'_s' if short else ''}"
        out[f"phase_deg_{tag}"] = r["phase"]
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
