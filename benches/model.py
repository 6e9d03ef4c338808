#!/usr/bin/env python3
"""model: the channel's real-number model (model/) against the transistors at one corner.

A signoff command bench (cells korvane_bias, korvane_opamp, korvane_tia: the drawn ones are
simulated from their extracted netlists): it runs once per corner, in SIGNOFF_DIR, with the
corner's models in SIGNOFF_HEADER and the cells in SIGNOFF_NETLIST.

1. Block simulations (benches/model_blocks.inc: each block alone with its next stage as load, the
   card's TC on every res_xhigh_po), in one ngspice run at 27 C, then -40 C and 85 C (`option
   temp`; operating points and AC only):
   - the TIA: Z = v(out) / I at 10 Hz (Rf) and at f0 for every code (its lag: Cf(code)), at
     27 C; Rf at -40 and 85 C (its ratio to 27 C is printed beside the kit's f(T)/f(27), which
     the model applies: the resistor's TC enters the model there alone);
   - the difference amplifier: both inputs' gains at f0 and its lag there (gd_p, gd_n, fd) at
     -40, 27 and 85 C;
   - the demodulator: its gain in both clock states and its closed-loop delay (gdm, fdm) at -40,
     27 and 85 C;
   and in a second ngspice run the TIA op-amp's unity-gain frequency into its load
   (benches/opamp_ugf.sp) at -40, 27 and 85 C. The model interpolates each of the values taken
   at the three temperatures piecewise-linearly in temperature (korvane_pkg::at_temp).
   They are written as the model's parameters (model_params.txt here; `make model_params`
   copies each corner's file to model/params/).
2. The model (build/model/korvane_model, built first by `make model`, a no-op when it is newer
   than model/*.sv; corners run at once take turns through a lock file): I with the channel bench's rate
   input (20 nA alone, code 8, Cpad 10 pF) at the corner's temperature; the production trim at
   27 C with quadrature 30 nA alone and the quadrature rejection into I from -40 to 85 C in 5 C
   steps; the chain lag at the trimmed code at -40, 27 and 85 C.
3. The transistors: the whole channel with the same rate input (benches/channel.sp, the
   channel bench's deck, at the trim bench's 0.3 us step and with its ADC input held in
   track, as in the trim bench), and the chain lag at f0 (AC,
   motional current to outd) at the model's trimmed code at 27, -40 and 85 C in one ngspice run,
   each operating point checked (chain_lags).
Prints
  i_amp_err_pct   100 |I_model - I_transistors| / |I_transistors| (signed I: a sign error counts)
  quad_reject_db  the model's worst quadrature rejection into I over -40..85 C after the 27 C trim
  drift_err_deg   the larger difference between the model's and the transistors' change of the
                  chain lag from 27 C to -40 C and to 85 C, at the same code
and the figures that make them. Exits non-zero when a simulation, the model or a measurement
fails.
"""
import cmath
import fcntl
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import korvane_meas as km  # noqa: E402
import trim  # noqa: E402
import channel_post  # noqa: E402

ROOT = HERE.parent
MODEL = ROOT / "build" / "model" / "korvane_model"
LX, CX = 730000.0, 4e-15
F0 = 1.0 / (2.0 * math.pi * math.sqrt(LX * CX))
CPAD = 10e-12
# Capacitance on the TIA's summing node besides the pad: the op-amp's input pair and the
# wiring, an estimate. It enters the model's TIA only through the op-amp's error term, whose
# phase at f0 moves by about 1e-4 deg per pF of it (w0/w_u x w0 Rf Cf): the estimate cannot
# move a figure here.
CIN_EXTRA = 0.5e-12
RATE_NA = channel_post.RATE_NA
ENDS = trim.ENDS
# make ibias_tc: a temperature coefficient of the bias reference (ppm/K, from the environment;
# 0 in CI): every bias source of the block runs and of the op-amp bandwidth run takes
# I0 (1 + tc (T - 27)) at each temperature, which moves every op-amp's current as a chip's
# reference with that TC would
IBIAS_TC_PPM = float(os.environ.get("KORVANE_IBIAS_TC_PPM", "0"))
BIAS_SOURCES = {"ibt": 10e-6, "ibtl": 10e-6, "ibtll": 5e-6, "ibd": 10e-6, "ibdl": 5e-6,
                "ibdi": 10e-6, "ibdq": 10e-6, "ibm": 10e-6, "ibmb": 10e-6}


def bias_at(temp, sources):
    """ngspice alter lines setting each bias source to its current at temp (none when the
    reference's TC is 0)."""
    if IBIAS_TC_PPM == 0.0:
        return []
    k = 1.0 + IBIAS_TC_PPM * 1e-6 * (temp - trim.TRIM_TEMP)
    return [f"alter {name} dc = {i0 * k:.9g}" for name, i0 in sources.items()]
TEMPS = (ENDS[0], trim.TRIM_TEMP, ENDS[1])
# the parameters taken at each of TEMPS (NAME_m40, NAME_27, NAME_85 in the parameter file)
PARAMS_AT_TEMPS = ("ugf_hz", "gd_p", "gd_n", "fd_hz", "gdm", "fdm_hz")
TIMEOUT_S = 600


def include_abs(text):
    """A deck of benches/ with its relative .include paths made absolute (runs in SIGNOFF_DIR)."""
    def fix(m):
        p = m.group(2)
        return m.group(1) + (p if p.startswith("/") else str(ROOT / p))
    return re.sub(r"^(\.include\s+)(\S+)", fix, text, flags=re.M | re.I)


def corner_deck(title, body, temp=None):
    """The corner's models and cells, a temperature where given, and body."""
    return "\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        *([f".temp {temp:g}"] if temp is not None else []),
        include_abs(body),
        ".end",
        "",
    ])


def echoed(body, name):
    """The value of an `echo "name = value"` line of an ngspice log; missing or garbled fails."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", body, re.M)
    if len(found) != 1:
        raise RuntimeError(f"ngspice printed {len(found)} lines of {name}")
    return km._scalar(name, float(found[0]))


# ------------------------------------------------------------------------- block simulations

OP_LIST = ("v(vtp) - v(vcmt)", "v(outtl) - v(vcmt)", "v(outdb) - v(vcmd)",
           "v(outdli) - v(vcmd)", "v(outdlq) - v(vcmd)", "v(outm) - v(vcmm)",
           "v(outmb) - v(vcmmb)")


def op_block(indent):
    """ngspice lines: operating point (Newton, then a transient from rest where a block output
    is off its vcm by more than 50 mV), checked; stops the run when refused twice."""
    chk = f"let dv = vector({len(OP_LIST)})\n" + "".join(
        f"let dv[{k}] = abs({x})\n" for k, x in enumerate(OP_LIST)) + "let op_dev_v = vecmax(dv)\n"
    lines = ["op", chk,
             "if op_dev_v > 0.05",
             "  echo \"refused operating point: $&op_dev_v V off vcm; transient start\"",
             "  optran 0 0 0 100n 100u 0",
             "  op", chk,
             "  if op_dev_v > 0.05",
             "    echo \"op_dev_v = $&op_dev_v\"",
             "    echo \"false operating point\"",
             "    quit 1",
             "  end",
             "end"]
    return "".join(indent + l + "\n" for l in "\n".join(lines).splitlines())


def blocks_control():
    """The .control part of the block deck: at 27 C the TIA at every code; then at each
    temperature end (`option temp`, which the kit's models and the TC restores follow) the TIA
    at the reset code; the difference amplifier and both demodulators at each of the three
    temperatures, in the analyses of that temperature's first TIA code (blocks_temp). Operating
    points and AC only (no transient but the operating point's fallback). Each figure's name
    carries its temperature's tag (t27, tm40, tp85)."""
    out = [".control", "let vddv = @vdd[dc]"]
    out += blocks_temp(trim.TRIM_TEMP, range(16), True)
    for t in ENDS:
        out.append(f"option temp = {t:g}")
        out += bias_at(t, BIAS_SOURCES)
        out += blocks_temp(t, [trim.RESET_CODE], False)
    out.append(".endc")
    return "\n".join(out)


def ttag(t):
    return f"t{'m' if t < 0 else 'p'}{abs(t):02.0f}"


def ptag(t):
    """A temperature's tag in the parameter file's names (m40, 27, 85: ugf_hz_m40, fd_hz_27)."""
    return f"{'m' if t < 0 else ''}{abs(t):.0f}"


def three_points():
    """ngspice lines after an `ac lin 3`: stop the run unless it gave three frequencies (ngspice
    gives one for `ac lin 2`, hence three points where two are read)."""
    return ["let nfq = length(frequency)",
            "if nfq <> 3",
            "  echo \"error: ac lin 3 gave $&nfq frequencies\"",
            "  quit 1",
            "end"]


def echo_c(vec, index, name):
    """ngspice lines: echo the real and imaginary parts of vec[index] (of vec, a one-point
    vector, where index is None) as name_re, name_im."""
    x = vec if index is None else f"{vec}[{index}]"
    return [f"let gr = real({x})", f"let gi = imag({x})",
            f"echo \"{name}_re = $&gr\"", f"echo \"{name}_im = $&gi\""]


def blocks_temp(temp, codes, first):
    """ngspice lines of one temperature: the TIA at codes, each at its checked operating point,
    its Z at 10 Hz and at f0 from one `ac lin 3 10 f0` (its first and last points); with the
    first code also the other blocks, whose AC sources are on in that code's analyses (the
    blocks are apart: benches/model_blocks.inc): the difference amplifier's input posd alone in
    the TIA's analysis (gd_n at f0), then negd alone (gd_p, `ac lin 1 f0 f0`), then both
    demodulators (clock high xdm, clock low xdmb) at 1 kHz and 100 kHz, the ends of one
    `ac lin 3 1k 100k`. At -40 C an analysis costs seconds (each operating point is found again
    by gmin stepping from nodesets made for 27 C): at a temperature end the TIA takes two
    analyses and the other blocks two more. The sheet resistance where first (the run's first
    temperature)."""
    tg = ttag(temp)
    out = []
    for code in codes:
        bits = [(code >> b) & 1 for b in (3, 2, 1, 0)]
        out += [f"alter vcf{3 - k} dc = vddv*{b}" for k, b in enumerate(bits)]
        out.append(op_block(""))
        others = code == codes[0]
        if others and first:
            out.append("let rsqv = v(rsq)")
            out.append("echo \"rsq = $&rsqv\"")
        out += ["alter iin acmag = 1"] + (["alter vpd acmag = 1"] if others else [])
        out += [
            f"ac lin 3 10 {F0:.9g}",
            *three_points(),
            "let z = v(vtp) - v(vcmt)",
            "let zr = real(z[0])",
            f"echo \"z10_re_c{code:02d}_{tg} = $&zr\"",
            *echo_c("z", 2, f"zf0_c{code:02d}_{tg}"),
        ]
        if others:
            # the difference amplifier with posd driven: outd = Gd_n posd
            out += ["let g = v(outdb) - v(vcmd)", *echo_c("g", 2, f"gd_n_{tg}")]
        out += ["destroy all", "setplot const", "alter iin acmag = 0"]
        if not others:
            continue
        # negd driven: outd = -Gd_p negd
        out += ["alter vpd acmag = 0", "alter vnd acmag = 1", f"ac lin 1 {F0:.9g} {F0:.9g}",
                "let g = v(outdb) - v(vcmd)", *echo_c("g", None, f"gd_p_{tg}"),
                "destroy all", "setplot const", "alter vnd acmag = 0"]
        # the demodulators: clock high (+1, xdm) and low (-1, xdmb) in one analysis
        out += ["alter vinm acmag = 1", "alter vinmb acmag = 1", "ac lin 3 1e3 1e5",
                *three_points()]
        for state, outn, vcm in (("hi", "outm", "vcmm"), ("lo", "outmb", "vcmmb")):
            out.append(f"let g = v({outn}) - v({vcm})")
            for k, tag in ((0, "1k"), (2, "100k")):
                out += echo_c("g", k, f"gdm_{state}_{tag}_{tg}")
        out += ["destroy all", "setplot const", "alter vinm acmag = 0", "alter vinmb acmag = 0"]
    return out


def blocks_deck():
    body = "\n".join([
        ".include benches/sensor.inc",
        ".include benches/adc.inc",
        ".include benches/rrestore.inc",
        ".include cells/korvane_diffamp.spice",
        ".include cells/korvane_demod.spice",
        ".include benches/model_blocks.inc",
        "vdd vdd 0 {vdd}",
        blocks_control(),
    ])
    return corner_deck("korvane model blocks", body, trim.TRIM_TEMP)


def cplx(body, name):
    return complex(echoed(body, name + "_re"), echoed(body, name + "_im"))


def tia_h(rf, cf, cin, ugf, f):
    """The model's TIA at f (the equation of model/korvane_tia_m.sv):
    H = -Z / (1 + (1 + Z s Cin) / A), Z = Rf / (1 + s Rf Cf), A = w_u / s."""
    s = 2j * math.pi * f
    z = rf / (1.0 + s * rf * cf)
    a = 2.0 * math.pi * ugf / s
    return -z / (1.0 + (1.0 + z * s * cin) / a)


def lag_deg(h):
    """Lag in degrees of an inverting transfer h (0 for a real negative h)."""
    return -math.degrees(cmath.phase(-h))


def fit_cf(rf, cin, ugf, h_meas):
    """Cf such that the model's TIA has the measured lag at f0 (bisection; the lag rises with
    Cf)."""
    target = lag_deg(h_meas)
    lo, hi = 1e-15, 20e-12
    if not lag_deg(tia_h(rf, lo, cin, ugf, F0)) < target < lag_deg(tia_h(rf, hi, cin, ugf, F0)):
        raise RuntimeError(f"TIA lag {target:.4f} deg outside the model's range")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if lag_deg(tia_h(rf, mid, cin, ugf, F0)) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def opamp_ugfs():
    """The TIA op-amp's unity-gain frequency into its load (benches/opamp_ugf.sp) at 27, -40 and
    85 C, Hz: the deck's own .control part once for each temperature (`option temp`), in one
    ngspice run; every plot is destroyed between temperatures, so that a measurement that fails
    at one cannot keep the value of the one before (the run then stops with an error)."""
    text = (ROOT / "benches" / "opamp_ugf.sp").read_text()
    title, body = text.split("\n", 1)
    m = re.search(r"^\.control\s*\n(.*?)^\.endc\s*$", body, re.M | re.S)
    if not m:
        raise RuntimeError("benches/opamp_ugf.sp: no .control part")
    order = (trim.TRIM_TEMP, *ENDS)
    loop = "".join(f"option temp = {t:g}\n" + "".join(l + "\n" for l in bias_at(t, {"ibs": 10e-6}))
                   + f"{m.group(1)}destroy all\nsetplot const\n" for t in order)
    body = body[:m.start(1)] + loop + body[m.end(1):]
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    log = trim.ngspice("ugf", corner_deck(title, body))
    found = re.findall(r"^ugf_mhz\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != len(order):
        raise RuntimeError(f"opamp_ugf printed {len(found)} ugf_mhz lines, not {len(order)}")
    return {t: km._scalar("ugf_mhz", float(v)) * 1e6 for t, v in zip(order, found)}


def kit_f(tc1, tc2, t):
    """The kit's resistor factor f(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2 (tnom 25 C)."""
    return 1.0 + tc1 * (t - 25.0) + tc2 * (t - 25.0) ** 2


def diffamp_params(log, t):
    """The difference amplifier's gains (gd_p, gd_n) and pole (fd, Hz) at temperature t from the
    block run's log: fd from the mean lag of the two inputs at f0, lag = atan(f0 / fd)."""
    tg = ttag(t)
    gd_n = cplx(log, f"gd_n_{tg}")
    gd_p = -cplx(log, f"gd_p_{tg}")
    lag_d = -0.5 * (cmath.phase(gd_p) + cmath.phase(gd_n))
    if not 0.0 < lag_d < 0.1:
        raise RuntimeError(f"difference amplifier lag at f0 at {t:g} C "
                           f"{math.degrees(lag_d):.4f} deg")
    return abs(gd_p), abs(gd_n), F0 / math.tan(lag_d)


def demod_params(log, t):
    """The demodulator's gain magnitude (gdm) and closed-loop pole (fdm, Hz) at temperature t from
    the block run's log, the means of its two clock states, and each state's delay (s): the
    delay tau from the phase between 1 kHz and 100 kHz, fdm = 1 / (2 pi tau)."""
    tg = ttag(t)
    taus, gains = {}, []
    for state, sign in (("hi", 1.0), ("lo", -1.0)):
        g1 = sign * cplx(log, f"gdm_{state}_1k_{tg}")
        g2 = sign * cplx(log, f"gdm_{state}_100k_{tg}")
        if not 0.9 < g1.real < 1.1:
            raise RuntimeError(f"demodulator gain {g1} at {t:g} C with its clock {state}: "
                               f"not {sign:+g}")
        gains.append(abs(g1))
        taus[state] = -(cmath.phase(g2) - cmath.phase(g1)) / (2.0 * math.pi * (1e5 - 1e3))
    if not all(x > 0.0 for x in taus.values()):
        raise RuntimeError(f"demodulator delay at {t:g} C not positive: {taus}")
    return sum(gains) / 2.0, 1.0 / (2.0 * math.pi * sum(taus.values()) / 2.0), taus


def block_params():
    """The model's parameters from the block simulations, and the block figures to print."""
    fig = {}
    blk = trim.ngspice("blocks", blocks_deck())
    t27 = ttag(trim.TRIM_TEMP)
    rsq = echoed(blk, "rsq")
    tc1, tc2 = -1.47e-3 - 5e-7 * rsq, 2.7e-6
    ugf = opamp_ugfs()
    cin = CPAD + CIN_EXTRA
    rc = f"c{trim.RESET_CODE:02d}"
    rf27 = -echoed(blk, f"z10_re_{rc}_{t27}")
    if not 0.5e6 < rf27 < 2e6:
        raise RuntimeError(f"TIA transresistance at 10 Hz {rf27:g} ohm: not a 1 Mohm TIA")
    p = {"f0_hz": F0, "rf_p_ohm": rf27, "rf_n_ohm": rf27, "rf_tc1": tc1, "rf_tc2": tc2,
         "cin_f": cin, "code_floor": km.floor_code(CPAD * 1e12)}
    for code in range(16):
        cf = fit_cf(rf27, cin, ugf[trim.TRIM_TEMP], cplx(blk, f"zf0_c{code:02d}_{t27}"))
        p[f"cf_p_f_{code:02d}"] = p[f"cf_n_f_{code:02d}"] = cf
    for t in ENDS:
        ratio = -echoed(blk, f"z10_re_{rc}_{ttag(t)}") / rf27
        tag = f"{'m' if t < 0 else 'p'}{abs(t):.0f}"
        fig[f"rf_ratio_{tag}_block"] = ratio
        fig[f"rf_ratio_{tag}_model"] = kit_f(tc1, tc2, t) / kit_f(tc1, tc2, 27.0)
    # the values taken at -40, 27 and 85 C (TEMPS), NAME_m40, NAME_27, NAME_85 in the file
    at = {}
    for t in TEMPS:
        gd_p, gd_n, fd = diffamp_params(blk, t)
        gdm, fdm, taus = demod_params(blk, t)
        at[t] = {"ugf_hz": ugf[t], "gd_p": gd_p, "gd_n": gd_n, "fd_hz": fd, "gdm": gdm,
                 "fdm_hz": fdm}
        for state, tau in taus.items():
            fig[f"demod_tau_ns_{state}" + ("" if t == trim.TRIM_TEMP else f"_{ptag(t)}")] = tau * 1e9
    for name in PARAMS_AT_TEMPS:
        for t in TEMPS:
            p[f"{name}_{ptag(t)}"] = at[t][name]
    p["vos_dm_v"] = 0.0
    return p, fig


def write_params(p, path):
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    lines = [
        f"# Korvane model parameters, corner {corner}: GENERATED by benches/model.py from block",
        "# simulations on the corner's models (the drawn op-amp and TIA from their extracted",
        "# netlists) with the card's TC restored: Rf and Cf(code) at 27 C (Rf's TC enters the",
        "# model by the kit's f(T) alone); at -40, 27 and 85 C the op-amp's unity-gain frequency",
        "# (ugf_hz_*), the difference amplifier's gains and pole (gd_p_*, gd_n_*, fd_hz_*) and",
        "# the demodulator's gain and pole (gdm_*, fdm_hz_*), which the model interpolates in",
        "# temperature. Do not edit: `make model_params` rewrites the files under model/params/.",
        f"corner {corner}",
    ]
    for k, v in p.items():
        lines.append(f"{k} {v:d}" if isinstance(v, int) else f"{k} {v:.9g}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------ the model

def build_model():
    """`make model` in ROOT (a no-op when the binary is current), one bench at a time: the
    corners of one signoff run may start together, and two builds would share one object
    folder."""
    MODEL.parent.mkdir(parents=True, exist_ok=True)
    with open(MODEL.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        proc = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    if proc.returncode != 0 or not MODEL.exists():
        raise RuntimeError(f"make model failed ({proc.returncode}): "
                           f"{(proc.stdout + proc.stderr).strip()[-800:]}")


def run_model(params, *args):
    """Run the model binary; returns its `name = value` figures (any other line fails)."""
    if not MODEL.exists():
        raise RuntimeError(f"{MODEL} is missing: build_model() was not run")
    proc = subprocess.run([str(MODEL), f"+params={params}", *args], capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    if proc.returncode != 0:
        raise RuntimeError(f"model {' '.join(args)} failed: {proc.stderr.strip()[-500:]}")
    out = {}
    for line in proc.stdout.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m:
            raise RuntimeError(f"model printed an unparsed line: {line!r}")
        out[m.group(1)] = m.group(2)
    return out


def model_num(figs, name):
    if name not in figs:
        raise RuntimeError(f"the model printed no {name}")
    return km._scalar(name, float(figs[name]))


# ----------------------------------------------------------------------- the transistors

def channel_i():
    """The whole transistor channel with the channel bench's deck (benches/channel.sp) at the
    trim bench's maximum time step (benches/trim.py TRAN_STEP, 0.3 us, where the channel bench
    takes 0.2 us) and, as in the trim bench, the ADC input held in track
    (benches/clocks_rate_track.inc, no sampling edges): CI's CPU time. Returns the chopped
    continuous I (V) and the channel bench's figures."""
    text = (ROOT / "benches" / "channel.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    body, n = re.subn(r"^\.include benches/clocks_rate\.inc$", ".include benches/clocks_rate_track.inc",
                      body, flags=re.M)
    if n != 1:
        raise RuntimeError("benches/channel.sp: no single include of benches/clocks_rate.inc")
    step = f"{trim.TRAN_STEP:g}"
    body, n = re.subn(r"^\.tran\s+\S+\s+(\S+)\s+0\s+\S+\s*$", rf".tran {step} \1 0 {step}", body,
                      flags=re.M)
    if n != 1:
        raise RuntimeError("benches/channel.sp: no single .tran line to set the step of")
    trim.ngspice("channel", corner_deck(title, body))
    figs = channel_post.figures(Path(os.environ["SIGNOFF_DIR"]) / "channel.dat")
    return figs["i_mv"] * 1e-3, figs


def chain_lags(code):
    """The transistor chain lag at f0 (motional current to outd, deg) at one code at 27 C, -40 C
    and 85 C, in one ngspice run (`option temp`, which the kit's models and the TC restores
    follow): each temperature's operating point by Newton from the one before (the first from
    the checked 27 C point of benches/trim.py's op_guess), checked (every amplifier output within
    50 mV of vcm), found again by a transient from rest if refused; refused twice, the run
    fails."""
    guess = trim.op_guess(code, trim.TRIM_TEMP)
    check = lambda indent: "".join(indent + line + "\n" for line in trim.OP_CHECK.splitlines())
    lines = [".control"]
    for t in (trim.TRIM_TEMP, *ENDS):
        lines += [
            f"option temp = {t:g}",
            "op",
            check(""),
            "if op_dev_v > 0.05",
            f"  echo \"refused operating point at {t:g} C: $&op_dev_v V off vcm; transient start\"",
            "  optran 0 0 0 100n 100u 0",
            "  op",
            check("  "),
            "  if op_dev_v > 0.05",
            "    echo \"op_dev_v = $&op_dev_v\"",
            f"    echo \"false operating point at {t:g} C\"",
            "    quit 1",
            "  end",
            "end",
            "destroy all",
            "setplot const",
            f"ac lin 1 {F0:.9g} {F0:.9g}",
            "let im = v(xsen.ap) - v(xsen.bp)",
            "let lag = 180/pi*(cph(im) - cph(v(outd) - v(vcm)))",
            f"echo \"chain_lag_{ttag(t)} = $&lag\"",
            "destroy all",
            "setplot const",
        ]
    lines.append(".endc")
    body = trim.ngspice(f"lag_c{code:02d}", trim.netlist(code, trim.TRIM_TEMP, "\n".join(lines),
                                                         acm=1e-9, guess=guess))
    return {t: (echoed(body, f"chain_lag_{ttag(t)}") + 180.0) % 360.0 - 180.0 for t in TEMPS}


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(var):
            raise SystemExit(f"model: {var} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_tag = {ENDS[0]: "phase_err_m40_deg", trim.TRIM_TEMP: "phase_err_deg",
                  ENDS[1]: "phase_err_85_deg"}
    if corner_temp not in corner_tag:
        raise RuntimeError(f"the model prints the phase error at {sorted(corner_tag)} C only, "
                           f"not at {corner_temp:g} C")
    build_model()
    params, out = block_params()
    pfile = folder / "model_params.txt"
    write_params(params, pfile)

    # the model: the channel bench's rate input at the corner's temperature
    m_rate = run_model(pfile, "+task=measure", f"+code={trim.RESET_CODE}",
                       f"+temp={corner_temp:g}", f"+rate_na={RATE_NA:g}", "+quad_na=0")
    i_model = model_num(m_rate, "i_mv") * 1e-3
    # the production trim at 27 C and the quadrature rejection over temperature
    m_trim = run_model(pfile, "+task=trim")
    code = int(round(model_num(m_trim, "code")))
    lag_m = {t: model_num(run_model(pfile, "+task=measure", f"+code={code}", f"+temp={t:g}",
                                    "+rate_na=0", f"+quad_na={trim.QUAD_NA:g}"), "lag_deg")
             for t in TEMPS}

    # the transistors
    i_tr, ch = channel_i()
    lag_t = chain_lags(code)

    t27 = trim.TRIM_TEMP
    drift_err = max(abs((lag_m[t] - lag_m[t27]) - (lag_t[t] - lag_t[t27])) for t in ENDS)
    out.update({
        "i_amp_err_pct": 100.0 * abs(i_model - i_tr) / abs(i_tr),
        "model_scale_mv_per_na": i_model * 1e3 / RATE_NA,
        "model_phase_err_corner_deg": model_num(
            m_trim, corner_tag[corner_temp]),
        "i_model_mv": i_model * 1e3,
        "i_transistors_mv": i_tr * 1e3,
        "q_transistors_mv": ch["q_mv"],
        "quad_reject_db": model_num(m_trim, "quad_reject_db"),
        "model_code": code,
        "drift_err_deg": drift_err,
    })
    for name in ("phase_err_deg", "drift_abs_deg", "code_needed"):
        if name in m_trim:
            out[f"model_{name}"] = model_num(m_trim, name)
    for t in TEMPS:
        tag = f"{'m' if t < 0 else 'p'}{abs(t):.0f}"
        out[f"lag_model_{tag}"] = lag_m[t]
        out[f"lag_transistors_{tag}"] = lag_t[t]
    for k in ("rf_p_ohm", *(f"{name}_{ptag(t)}" for name in PARAMS_AT_TEMPS for t in TEMPS)):
        out[f"param_{k}"] = params[k]
    for name, value in out.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
