#!/usr/bin/env python3
"""The difference amplifier's lag at f0 over process and temperature for candidate sizings of
korvane_opamp_lag (make lag_candidates; benches/diffamp_lag.inc; writes doc/lag_split.md)."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import noise_post  # noqa: E402
import opamp_sat_post  # noqa: E402

ROOT = HERE.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
F0 = 1.0 / (2.0 * math.pi * math.sqrt(730000.0 * 4e-15))   # benches/sensor.inc, lx cx
VCM = 0.35
RF = 1e6                  # each TIA's Rf: a rate current i gives 2 i Rf across pos - neg
TEMPS = (27, -40, 85)
STATES = (("hi", 1), ("lo", 0))   # both demodulator clocks high (each +1), then low (each -1)
SUPPLIES_TT = (1.7, 1.9)
# the drive check's corners: process, supply, temperature
DRIVE = {"ss": (1.7, -40), "ff": (1.9, 85)}
# the card's resistor TC (sky130_fd_pr__res_xhigh_po, tnom 25 C): tc1 = TC1_0 + TC1_RS x rs
TC1_0, TC1_RS, TC2 = -1.47e-3, -5e-7, 2.7e-6
OP_TOL = 0.05             # an amplifier output further from vcm (V) is a false operating point
GAIN_TOL = 0.01           # outd follows the input within 1 %
FULL_SCALE = 0.1          # |outd - vcm| at a full-scale 50 nA rate (2 x 50 nA x 1 Mohm)
# the drive staircase: 0 held, then STEPS steps of STEP_V each sign, each held HOLD (settles to
# about 1e-5 of a step at ss -40 C 1.7 V), read 1 us before its end
STEP_V, STEPS, HOLD, EDGE, READ = 0.01, 50, 20e-6, 1e-6, 1e-6
OPAMP_GROUP = ".xd.xop."  # the difference amplifier's op-amp in device and noise vector names
RES_GROUP = ".xnzd"       # its four resistors' restored noise

# name, sizes, what (korvane_opamp_lag's parameters; every candidate has its seventeen Cc units)
CANDIDATES = (
    ("A", dict(wp=40, lp=4, wt=300, ws=42, wc=28.4), "the design: pair W/L 10, 160 um2, tail 17 uA"),
    ("B", dict(wp=20, lp=2, wt=300, ws=42, wc=28.4), "A's pair at a quarter of the area"),
    ("C", dict(wp=16, lp=4, wt=300, ws=42, wc=28.4), "A with the pair at W/L 4, further into strong inversion"),
    ("D", dict(wp=20, lp=4, wt=150, ws=21, wc=28.4), "half A's current and pair width"),
    ("E", dict(wp=16, lp=8, wt=106, ws=15, wc=28.4), "the first cut: pair W/L 2, 128 um2, tail 6 uA"),
)
PROCESSES = {"ss": ("ss", "high", "high", "high__cap_high"),
             "tt": ("tt", "nom", "nom", "typical__cap_typical"),
             "ff": ("ff", "low", "low", "low__cap_low")}
CELLS = ("korvane_bias", "korvane_opamp", "korvane_diffamp", "korvane_demod")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


# ----------------------------------------------------------------------- measurement code

def echoed(log, name):
    """The value of the one `name = value` line of an ngspice log; missing, repeated or garbled
    raises ValueError."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise ValueError(f"ngspice printed {len(found)} lines of {name}")
    v = float(found[0])
    if not math.isfinite(v):
        raise ValueError(f"{name} = {found[0]}")
    return v


def lag_deg(re_h, im_h):
    """Lag (deg) of H = (outd - vcm) / (pos - neg), a non-inverting gain of about 1: -arg H. An
    inverted, dead or far-off gain raises ValueError (never a lag near 180 deg)."""
    h = complex(re_h, im_h)
    if not (math.isfinite(h.real) and math.isfinite(h.imag)):
        raise ValueError(f"H = {h}")
    if not 0.5 < abs(h) < 2.0:
        raise ValueError(f"|H| = {abs(h):.4g}, not a gain of about 1")
    ph = math.degrees(math.atan2(h.imag, h.real))
    if h.real <= 0.0 or abs(ph) > 45.0:
        raise ValueError(f"arg H = {ph:.3f} deg: inverted or far off")
    return -ph


def lag_from_log(log, tag):
    return lag_deg(echoed(log, f"h_re_{tag}"), echoed(log, f"h_im_{tag}"))


def rf_ratio(rs, temp, ref=27.0):
    """R(temp) / R(ref) of res_xhigh_po by the card's TC at sheet resistance rs (ohm/sq)."""
    tc1 = TC1_0 + TC1_RS * rs
    f = lambda t: 1.0 + tc1 * (t - 25.0) + TC2 * (t - 25.0) ** 2
    return f(temp) / f(ref)


def staircase():
    """The drive input's PWL points [(t, v)] and its reading instants [(t, v)]: 0, then
    +STEP_V .. +STEPS STEP_V, back to 0, then -STEP_V .. -STEPS STEP_V."""
    pts, reads = [(0.0, 0.0)], []
    t = HOLD
    reads.append((t - READ, 0.0))
    for sign in (1, -1):
        v = 0.0
        for k in range(1, STEPS + 1):
            pts.append((t, v))
            t += EDGE
            v = sign * k * STEP_V
            pts.append((t, v))
            t += HOLD - EDGE
            reads.append((t - READ, v))
        if sign > 0:             # back to 0 over a hold's edge, then two holds at 0
            pts.append((t, v))
            t += 10 * EDGE
            pts.append((t, 0.0))
            t += 2 * HOLD
    return pts, reads, t


def drive_margin(v, y, y0, tol=GAIN_TOL):
    """One sign's staircase: v the inputs from 0 outward (one sign, |v| rising), y = outd - vcm
    at each, y0 at v = 0. The gain (y - y0) / v must be 1 within tol. Returns (margin, reached):
    the largest |y - y0| up to which every step met it (0 when the first did not), and whether
    the last step met it (the margin is then at least that much)."""
    v = np.asarray(v, float)
    y = np.asarray(y, float)
    if v.ndim != 1 or v.size == 0 or v.shape != y.shape:
        raise ValueError("no drive steps, or inputs and outputs of different lengths")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(y)) and math.isfinite(y0)):
        raise ValueError("drive steps that are not finite")
    if np.any(v == 0.0) or not (np.all(v > 0) or np.all(v < 0)):
        raise ValueError("drive steps of both signs or at 0")
    if np.any(np.diff(np.abs(v)) <= 0):
        raise ValueError("drive steps not rising in size")
    err = (y - y0) / v - 1.0
    ok = np.abs(err) <= tol
    n = int(np.argmin(ok)) if not ok.all() else v.size
    margin = float(abs(y[n - 1] - y0)) if n else 0.0
    return margin, bool(ok.all())


def gain_err_at(v, y, y0, at):
    """(y - y0) / v - 1 at the step whose input is at."""
    k = int(np.argmin(np.abs(np.asarray(v) - at)))
    if abs(v[k] - at) > 1e-9:
        raise ValueError(f"no drive step at {at} V")
    return (y[k] - y0) / v[k] - 1.0


def read_drive(path, reads):
    """(vin, outd - vcm) at each reading instant of the drive transient's wrdata file."""
    if not path.is_file():
        raise ValueError(f"missing {path.name}")
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != 3 or d.shape[0] < 10:
        raise ValueError(f"{path.name}: not a time, vin, outd table")
    t, vin, y = d.T
    ts = np.array([r[0] for r in reads])
    if ts[-1] > t[-1]:
        raise ValueError(f"{path.name} ends at {t[-1]:.4g} s, before its last step")
    vs = np.interp(ts, t, vin)
    want = np.array([r[1] for r in reads])
    if np.max(np.abs(vs - want)) > 1e-6:
        raise ValueError(f"{path.name}: the input is not the staircase")
    return want, np.interp(ts, t, y)


def headroom(path):
    """(least vds - vdsat in V, its device, the tail's id in A) over the difference amplifier's
    op-amp devices of one `show m : vds vdsat id gm` table."""
    if not path.is_file():
        raise ValueError(f"missing {path.name}")
    devs = {n: p for n, p in opamp_sat_post.parse_show(path.read_text()).items()
            if OPAMP_GROUP in n}
    if len(devs) != 19:
        raise ValueError(f"{path.name}: {len(devs)} op-amp devices, not 19")
    m = opamp_sat_post.margins({n.replace(OPAMP_GROUP, ".xop."): p for n, p in devs.items()})
    worst = min(m, key=m.get)
    tail = [p["id"] for n, p in devs.items() if ".xmt." in n]
    return m[worst], re.sub(r".*\.xop\.(xm[a-z0-9]+).*", r"\1", worst), abs(tail[0])


def noise_point(path):
    """(total, op-amp part, resistors' part, the op-amp's largest device and its part) of the
    input-referred noise at f0, V/rtHz: the devices' contributions at outd (in power) over
    |G| = onoise / inoise."""
    raw = noise_post.read_raw(path)
    tot = noise_post.device_totals(raw)
    if "inoise_spectrum" not in raw or "onoise_spectrum" not in raw or not tot:
        raise ValueError(f"{path.name}: no spectra or no device contributions")
    s_out = float(raw["onoise_spectrum"][0]) ** 2
    if abs(sum(float(v[0]) ** 2 for v in tot.values()) / s_out - 1.0) > 1e-3:
        raise ValueError(f"{path.name}: the devices do not sum to onoise")
    g = float(raw["onoise_spectrum"][0]) / float(raw["inoise_spectrum"][0])
    part = lambda grp: math.sqrt(sum(float(v[0]) ** 2 for n, v in tot.items() if grp in n)) / g
    if part(OPAMP_GROUP) == 0.0 or part(RES_GROUP) == 0.0:
        raise ValueError(f"{path.name}: no op-amp or resistor contribution")
    big = max((n for n in tot if OPAMP_GROUP in n), key=lambda n: float(tot[n][0]))
    return (float(raw["inoise_spectrum"][0]), part(OPAMP_GROUP), part(RES_GROUP),
            re.sub(r".*\.xop\.(xm[a-z0-9]+).*", r"\1", big), float(tot[big][0]) / g)


def sized_opamp(text, sizes):
    """korvane_opamp_lag's netlist with its parameters' defaults set to sizes (the same names)."""
    pat = re.compile(r"^(\.subckt korvane_opamp_lag .*? params:)(.*)$", re.M)
    found = pat.findall(text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} korvane_opamp_lag headers")
    have = dict(kv.split("=") for kv in found[0][1].split())
    if set(have) != set(sizes):
        raise ValueError(f"parameters {sorted(have)}, candidate {sorted(sizes)}")
    new = " ".join(f"{k}={sizes[k]:g}" for k in have)
    return pat.sub(lambda m: f"{m.group(1)} {new}", text)


# ----------------------------------------------------------------------------- the decks

def header(proc):
    fet, res, cap, rescap = PROCESSES[proc]
    inc = lambda p: f".include {PDK / p}"
    return "\n".join([
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        inc(f"continuous/parameters_fet_{fet}.spice"),
        inc(f"continuous/parameters_res_{res}.spice"),
        inc(f"continuous/parameters_cap_{cap}.spice"),
        *[inc(f"continuous/models_{m}.spice")
          for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
        inc(f"corners/{fet}.spice"),
        inc(f"corners/{fet}/specialized_cells.spice"),
        inc(f"rescap/res_{rescap}.spice"),
        inc(f"rescap/res_{rescap}__lin.spice"),
        ".option seed=1",
    ])


OP_CHECK = """let dv = vector(3)
let dv[0] = abs(v(outd) - v(vcm))
let dv[1] = abs(v(outi) - v(vcm))
let dv[2] = abs(v(outq) - v(vcm))
let op_dev_v = vecmax(dv)
"""


def op_lines(tag):
    """Operating point, checked (every amplifier output within OP_TOL of vcm); a refused one is
    found again from a 100 us transient from rest, and refused again stops the run."""
    return (f"op\n{OP_CHECK}if op_dev_v > {OP_TOL}\n"
            f"  echo \"refused operating point at {tag}: transient start\"\n"
            f"  optran 0 0 0 100n 100u 0\n  op\n{OP_CHECK}"
            f"  if op_dev_v > {OP_TOL}\n    echo \"op_dev_v = $&op_dev_v\"\n"
            f"    echo \"false operating point\"\n    quit 1\n  end\nend\n"
            f"let gm1 = @m.xd.xop.xm1.msky130_fd_pr__pfet_01v8[gm]\n"
            f"let itail = @m.xd.xop.xmt.msky130_fd_pr__pfet_01v8[id]\n"
            f"echo \"gm1_{tag} = $&gm1\"\necho \"itail_{tag} = $&itail\"\n")


def ac_lines(tag, f0=F0):
    """The lag's AC point: H = (v(outd) - v(vcm)) / v(vdm) at f0, echoed as h_re_/h_im_<tag>."""
    return (f"ac lin 1 {f0:.9g} {f0:.9g}\nlet h = (v(outd) - v(vcm)) / v(vdm)\n"
            f"let hr = real(h)\nlet hi = imag(h)\n"
            f"echo \"h_re_{tag} = $&hr\"\necho \"h_im_{tag} = $&hi\"\ndestroy all\nsetplot const\n")


def supply(v):
    return f"alter vdd dc = {v:g}\nalter vtrk dc = {v:g}\nlet vddv = {v:g}\n"


def clocks(level):
    return f"alter vcki dc = vddv*{level}\nalter vckq dc = vddv*{level}\n"


def ttag(v, t, st):
    return f"v{round(v * 10):d}_t{'m' if t < 0 else 'p'}{abs(t):02d}_{st}"


def control(proc, tend):
    out = [".control", "set filetype=ascii", "set wr_vecnames", "set wr_singlescale",
           "set width=400", supply(1.8)]
    for t in TEMPS:
        out.append(f"option temp = {t}")
        for st, level in STATES:
            tag = ttag(1.8, t, st)
            out += [clocks(level), op_lines(tag)]
            if t == 27 and st == "hi":
                out += ["let rsqv = v(rsq)", "echo \"rsq = $&rsqv\""]
            out.append(ac_lines(tag))
    if proc == "tt":
        out.append("option temp = 27")
        for v in SUPPLIES_TT:
            out.append(supply(v))
            for st, level in STATES:
                tag = ttag(v, 27, st)
                out += [clocks(level), op_lines(tag), ac_lines(tag)]
        out.append(supply(1.8))
        for st, level in STATES:
            out += [clocks(level), op_lines(f"noise_{st}"),
                    f"noise v(outd, vcm) vdm lin 1 {F0:.9g} {F0:.9g} 1",
                    "setplot noise1", f"write noise_{st}.raw", "destroy all", "setplot const"]
    if proc in DRIVE:
        v, t = DRIVE[proc]
        out.append(supply(v))
        # the lag at the corner's own supply, 27 C and its temperature
        for tl in (27, t):
            out.append(f"option temp = {tl}")
            for st, level in STATES:
                tag = ttag(v, tl, st)
                out += [clocks(level), op_lines(tag), ac_lines(tag)]
        for st, level in STATES:
            out += [clocks(level), op_lines(f"drive_{st}"),
                    f"show m : vds vdsat id gm > show_{st}.txt"]
        # both demodulators at -1 (clocks low), the staircase from the checked operating point
        out += [clocks(0), f"tran 0.5u {tend * 1e6:.6g}u 0 1u",
                "let y = v(outd) - v(vcm)", "wrdata drive.dat v(vdm) y", "destroy all",
                "setplot const"]
    out += ["quit 0", ".endc"]
    return "\n".join(out)


def deck(proc, folder):
    pts, _, tend = staircase()
    pwl = " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)
    inc = lambda p: f".include {p}"
    return "\n".join([
        f"korvane lag_candidates: the difference amplifier alone at {proc}",
        inc(folder / "header.spice"),
        f".param vdd=1.8 vcmv={VCM:g}",
        ".temp 27",
        *[inc(ROOT / "cells" / f"{c}.spice") for c in CELLS],
        inc(folder / "korvane_opamp_lag.spice"),
        inc(ROOT / "benches" / "adc.inc"),
        inc(ROOT / "benches" / "rrestore.inc"),
        "vdd vdd 0 {vdd}",
        f"vdm vdm 0 dc 0 ac 1 pwl({pwl})",
        inc(ROOT / "benches" / "diffamp_lag.inc"),
        control(proc, tend),
        ".end", ""])


def run(job):
    name, sizes, proc, base = job
    folder = (base / f"{name}_{proc}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for f in folder.iterdir():
        f.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(proc) + "\n")
    (folder / "korvane_opamp_lag.spice").write_text(
        sized_opamp((ROOT / "cells" / "korvane_opamp_lag.spice").read_text(), sizes))
    (folder / "run.sp").write_text(deck(proc, folder))
    t0 = time.time()
    with open(folder / "run.log", "w") as out, open(folder / "run.err", "w") as err:
        proc_ = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=out, stderr=err)
    log = (folder / "run.log").read_text() + "\n" + (folder / "run.err").read_text()
    # 'out of range for ^': the kit resistor's expression during a far Newton step; the
    # operating point reached is checked instead (op_lines)
    bad = [l for l in log.splitlines()
           if re.search(r"\berror\b|too small|aborted|false operating point", l, re.I)
           and "redefinition" not in l and "out of range for ^" not in l]
    if proc_.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or proc_.returncode}")
    return folder, log, time.time() - t0


# ----------------------------------------------------------------------------- figures

def figures(proc, folder, log):
    """Every figure of one run, as a dict."""
    f = {"rs": echoed(log, "rsq")}
    for t in TEMPS:
        for st, _ in STATES:
            tag = ttag(1.8, t, st)
            f[("lag", 1.8, t, st)] = lag_from_log(log, tag)
            f[("itail", 1.8, t, st)] = abs(echoed(log, f"itail_{tag}"))
            f[("gm1", 1.8, t, st)] = echoed(log, f"gm1_{tag}")
        f[("L", t)] = max(f[("lag", 1.8, t, st)] for st, _ in STATES)
    for t in (-40, 85):
        f[("ratio", t)] = f[("L", t)] / f[("L", 27)]
        f[("rf", t)] = rf_ratio(f["rs"], t)
    # the Rf Cf lag at 27 C whose drift this lag's drift cancels: L27 (1 - r(T)) / (rRf(T) - 1)
    for t in (-40, 85):
        f[("cancels", t)] = f[("L", 27)] * (1 - f[("ratio", t)]) / (f[("rf", t)] - 1)
    if proc == "tt":
        for v in SUPPLIES_TT:
            f[("Lv", v)] = max(lag_from_log(log, ttag(v, 27, st)) for st, _ in STATES)
        worst = max((noise_point(folder / f"noise_{st}.raw") for st, _ in STATES),
                    key=lambda n: n[0])
        f["noise"] = worst
    if proc in DRIVE:
        v, t = DRIVE[proc]
        lv = {tl: max(lag_from_log(log, ttag(v, tl, st)) for st, _ in STATES) for tl in (27, t)}
        f["ratio_own"] = lv[t] / lv[27]
        hr = [headroom(folder / f"show_{st}.txt") for st, _ in STATES]
        f["headroom"] = min(hr, key=lambda h: h[0])
        f["itail_drive"] = min(h[2] for h in hr)
        _, reads, _ = staircase()
        vin, y = read_drive(folder / "drive.dat", reads)
        y0 = y[0]
        if abs(y0) > OP_TOL:
            raise ValueError(f"{folder}: the drive transient starts {y0:.3g} V off vcm")
        for sign, sl in (("neg", slice(STEPS + 1, None)), ("pos", slice(1, STEPS + 1))):
            f[("margin", sign)] = drive_margin(vin[sl], y[sl], y0)
            f[("err_fs", sign)] = gain_err_at(vin[sl], y[sl], y0,
                                              FULL_SCALE if sign == "pos" else -FULL_SCALE)
    return f


def cc_pf(wc):
    return 17 * wc * wc * 2.0e-3


def write_doc(path, res, nruns, wall, cpu):
    g = lambda x, d=3: f"{x:.{d}f}"
    lines = [
        "# Difference amplifier lag: candidate sizings of korvane_opamp_lag",
        "",
        "GENERATED by benches/lag_candidates.py (`make lag_candidates`): edit the script, not this file.",
        "",
        f"Schematic of every cell (cells/*.spice, no layout, no mismatch); {nruns} ngspice runs of "
        "benches/diffamp_lag.inc (korvane_diffamp alone with korvane_opamp_lag at each candidate's "
        "sizes, the bias tree, both demodulators and their ADC sampling inputs tracking as its load, "
        "driven differentially by ideal sources around vcm = 0.35 V; the card's TC on every "
        "res_xhigh_po and the thermal noise of the twelve signal-path resistors restored by "
        "benches/rrestore.inc), one a process corner and candidate, each over its temperatures in "
        f"one deck; {wall / 60:.1f} min of wall time and {cpu / 60:.1f} CPU-minutes of ngspice, "
        "3 runs at a time, on the run that wrote this file. Process corners with res and cap as "
        "the project's corners: ss with res/cap high, tt nominal, ff low.",
        "",
        "L(T): the lag at f0 "
        f"({F0:.1f} Hz) of outd behind the differential input, -arg((outd - vcm) / (pos - neg)), at "
        "1.8 V; the larger of the two static clock states (both demodulator clocks high, both low), "
        "both given at 27 C. rRf(T) = R(T)/R(27) of res_xhigh_po by the card's TC at the corner's "
        "sheet resistance. 'cancels' is the Rf Cf lag at 27 C whose drift this lag's drift would "
        "cancel at that end, L(27) (1 - L(T)/L(27)) / (rRf(T) - 1) (arithmetic on the figures "
        "beside it): a candidate tracks where the two ends ask the same Rf Cf lag, at every process. "
        "'L(27) + cancels' (with the mean of the two) is the chain lag at 27 C that the difference "
        "amplifier and that Rf Cf lag take together: the trim sets the whole chain lag to 1.5 deg, "
        "so it must stay below 1.5 deg less the chain's other lags, which this bench does not "
        "simulate.",
        "",
        "| cand. | wp | lp | wt | ws | wc | pair area (um2 each) | tail / sinks, nominal (uA) | Cc (pF, 17 wc^2 x 2 fF/um2) | what |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, z, what in CANDIDATES:
        lines.append(f"| {name} | {z['wp']:g} | {z['lp']:g} | {z['wt']:g} | {z['ws']:g} | {z['wc']:g} "
                     f"| {z['wp'] * z['lp']:g} | {5 * z['wt'] / 88:.3g} / {5 * z['ws'] / 10:g} "
                     f"| {cc_pf(z['wc']):.2f} | {what} |")
    lines += [
        "",
        "| cand. | process | L(27) hi / lo (deg) | L(-40)/L(27) | L(85)/L(27) | rRf(-40) / rRf(85) | cancels at -40 / 85 (deg) | L(27) + cancels (deg) | L(27) at 1.7 / 1.9 V (deg) | tail at -40 / 27 / 85 C (uA) | gm1 at 27 C (uS) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, sizes, _ in CANDIDATES:
        for proc in PROCESSES:
            f = res[(name, proc)]
            sup = (f"{g(f[('Lv', 1.7)])} / {g(f[('Lv', 1.9)])}" if proc == "tt" else "")
            tails = " / ".join(f"{1e6 * max(f[('itail', 1.8, t, st)] for st, _ in STATES):.2f}"
                               for t in (-40, 27, 85))
            lines.append(
                f"| {name} | {proc} | {g(f[('lag', 1.8, 27, 'hi')])} / {g(f[('lag', 1.8, 27, 'lo')])} "
                f"| {g(f[('ratio', -40)])} | {g(f[('ratio', 85)])} "
                f"| {g(f[('rf', -40)])} / {g(f[('rf', 85)])} "
                f"| {g(f[('cancels', -40)], 2)} / {g(f[('cancels', 85)], 2)} "
                f"| {g(f[('L', 27)] + (f[('cancels', -40)] + f[('cancels', 85)]) / 2, 2)} | {sup} | {tails} "
                f"| {1e6 * f[('gm1', 1.8, 27, 'hi')]:.1f} |")
    lines += [
        "",
        "Drive: both demodulators at -1 (clocks low), the differential input stepped by "
        f"{1e3 * STEP_V:g} mV to +-{1e3 * STEPS * STEP_V:g} mV, each step held {1e6 * HOLD:g} us; the "
        "gain (outd - outd(0)) / input must stay 1 within 1 %. 'margin' is the largest "
        "|outd - vcm| up to which every step met it (to the step, 10 mV; '>=' where the last step "
        "still met it); 'error at -/+100 mV' the gain error at a full-scale 50 nA rate of each sign "
        "(two TIAs of 1 Mohm: 100 mV across pos - neg). Headroom: the least VDS - VDSAT over the "
        "op-amp's 19 devices (`show m`) at the operating point, either clock state, and the device "
        "that holds it ('miss' below 0: out of saturation); tail: its current there; the lag's ratio "
        "at the corner's own supply and temperature to 27 C at that supply. A margin under 100 mV "
        "is marked a miss. Noise: `.noise` at f0 at tt, 27 C, 1.8 V, the "
        "worse clock state, input-referred to pos - neg (the kit's MOSFET noise, the resistors' "
        "thermal noise restored, the nulling resistors noiseless); 'op-amp' and 'resistors' are "
        "the parts of korvane_opamp_lag's devices and of the four 100 kohm resistors; fA/rtHz "
        "refers the total to the rate current through the two 1 Mohm TIAs (/ 2 Mohm).",
        "",
        "| cand. | corner | margin - / + (mV) | error at -/+100 mV (%) | headroom (mV, device) | tail (uA) | L(T)/L(27) at the corner's supply |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, sizes, what in CANDIDATES:
        for proc, (v, t) in DRIVE.items():
            f = res[(name, proc)]
            mg = " / ".join(("&ge; " if f[("margin", s)][1] else "") + f"{1e3 * f[('margin', s)][0]:.0f}"
                            + (" (miss)" if f[("margin", s)][0] < FULL_SCALE else "")
                            for s in ("neg", "pos"))
            er = " / ".join(f"{100 * f[('err_fs', s)]:+.3f}" for s in ("neg", "pos"))
            h = f["headroom"]
            lines.append(f"| {name} | {proc}, {t} C, {v:g} V | {mg} | {er} "
                         f"| {1e3 * h[0]:.0f} ({h[1]}{', miss' if h[0] < 0 else ''}) "
                         f"| {1e6 * f['itail_drive']:.2f} | {g(f['ratio_own'])} |")
    lines += [
        "",
        "| cand. | noise at f0, tt 27 C (nV/rtHz) | op-amp (nV/rtHz) | its largest device (nV/rtHz) | resistors (nV/rtHz) | referred to the rate input (fA/rtHz) |",
        "|---|---|---|---|---|---|",
    ]
    for name, sizes, what in CANDIDATES:
        n = res[(name, "tt")]["noise"]
        lines.append(f"| {name} | {1e9 * n[0]:.1f} | {1e9 * n[1]:.1f} | {n[3]} {1e9 * n[4]:.1f} "
                     f"| {1e9 * n[2]:.1f} | {1e15 * n[0] / (2 * RF):.1f} |")
    path.write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("doc", type=Path)
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--out", type=Path, default=ROOT / "build" / "lag_candidates")
    a = ap.parse_args()
    jobs = [(name, sizes, proc, a.out) for name, sizes, _ in CANDIDATES for proc in PROCESSES]
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=min(a.j, 3)) as ex:
        done = list(ex.map(run, jobs))
    wall = time.time() - t0
    res = {}
    for (name, _, proc, _), (folder, log, _) in zip(jobs, done):
        res[(name, proc)] = figures(proc, folder, log)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru.ru_utime + ru.ru_stime
    write_doc(a.doc, res, len(jobs), wall, cpu)
    print(a.doc.read_text())
    print(f"lag_candidates: {len(jobs)} ngspice runs, {wall:.0f} s wall, {cpu:.0f} s CPU of ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
