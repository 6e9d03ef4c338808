"""Test of benches/rrestore.inc with ngspice and the sky130A kit (about 10 s: one kit load).

One deck, written here with its own header (`.lib $PDK_ROOT/sky130A/libs.tech/combined/
sky130.lib.spice tt`), runs op and .noise at -40, 25, 27 and 85 C in a .control loop
(`option temp=`). Resistor terminals sit at vcm (0.35 V) above their sub terminal (0 V), as the
TIA's Rf does and as the include's default vt assumes.
  x1  one w=0.35 l=20 segment, restored (rnoise from the kit card: the default)
  x2  two such segments in series, restored with nseg=2 and rnoise given
  x3  one segment, bare: no TC and almost no noise (why the include exists)
The figures: R(T)/R(25) = f(T) = 1 + tc1 dT + tc2 dT^2 within 0.1% (tc1 = -1.47e-3 - 5e-7 x
2000 at tt, tc2 = 2.7e-6), and the .noise voltage density across the resistor fed by a 0 A
current source = sqrt(4 k T R(T)) within 1%.
"""

import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
INCLUDE = os.path.abspath(os.path.join(HERE, "..", "benches", "rrestore.inc"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
TEMPS = (-40, 25, 27, 85)
TC1 = -1.47e-3 - 5e-7 * 2000.0       # the card's resbody tc1 at nominal sheet resistance
TC2 = 2.7e-6
K_B = 1.380649e-23
VCM = 0.35
VDRIVE = 0.01                        # across the resistors whose R is measured

DECK = f"""korvane_rrestore check
.lib {LIB} tt
.include {INCLUDE}
vcm cm 0 {VCM}
* R(T): 10 mV across each, terminals at vcm, sub at 0
v1 a1 cm {VDRIVE}
x1 a1 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
xr1 a1 cm korvane_rrestore w=0.35 l=20
v2 a2 cm {VDRIVE}
x2a a2 m2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
x2b m2 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
xr2 a2 cm korvane_rrestore w=0.35 l=20 nseg=2 rnoise=294.6k
v3 a3 cm {VDRIVE}
x3 a3 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
* noise: the same three, each fed by a 0 A current source
in4 cm n4 dc 0 ac 1
x4 n4 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
xr4 n4 cm korvane_rrestore w=0.35 l=20
in5 cm n5 dc 0 ac 1
x5a n5 m5 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
x5b m5 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
xr5 n5 cm korvane_rrestore w=0.35 l=20 nseg=2 rnoise=294.6k
in6 cm n6 dc 0 ac 1
x6 n6 cm 0 sky130_fd_pr__res_xhigh_po w=0.35 l=20
.control
foreach tc {' '.join(str(t) for t in TEMPS)}
  option temp=$tc
  op
  let r1 = -{VDRIVE}/i(v1)
  let r2 = -{VDRIVE}/i(v2)
  let r3 = -{VDRIVE}/i(v3)
  let vm2 = v(m2)
  let vn4 = v(n4)
  echo "RESULT op $tc"
  print r1 r2 r3 vm2 vn4
  destroy all
  noise v(n4, cm) in4 lin 1 2945 2945
  echo "RESULT n1 $tc"
  print onoise_spectrum
  destroy all
  noise v(n5, cm) in5 lin 1 2945 2945
  echo "RESULT n2 $tc"
  print onoise_spectrum
  destroy all
  noise v(n6, cm) in6 lin 1 2945 2945
  echo "RESULT n3 $tc"
  print onoise_spectrum
  destroy all
end
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=12
"""


def f_card(temp):
    d = temp - 25.0
    return 1.0 + TC1 * d + TC2 * d * d


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the rrestore test cannot run")
    if not os.path.isfile(LIB):
        pytest.fail(f"no sky130A combined library at {LIB} (PDK_ROOT={PDK_ROOT})")
    work = tmp_path_factory.mktemp("rrestore")
    out, log = run_deck(work, "rrestore_check.sp", DECK)
    for key, values in out.items():
        assert len(values) == (5 if key[0] == "op" else 1), (key, values, log[-3000:])
    for temp in TEMPS:
        for kind in ("op", "n1", "n2", "n3"):
            assert (kind, temp) in out, f"no {kind} result at {temp} C:\n{log[-3000:]}"
    return out


def test_operating_point_sane(results):
    """The kit resistor's operating point is where the sources put it (no false op)."""
    for temp in TEMPS:
        r1, r2, r3, vm2, vn4 = results[("op", temp)]
        assert vm2 == pytest.approx(VCM + VDRIVE / 2, abs=1e-5)
        assert vn4 == pytest.approx(VCM, abs=1e-9)
        assert 140e3 < r3 < 155e3


def test_restore_follows_card_tc(results):
    r25 = results[("op", 25)]
    for temp in TEMPS:
        r1, r2, r3 = results[("op", temp)][:3]
        print(f"{temp:4d} C: R1 {r1:.1f}  R1/R1(25) {r1 / r25[0]:.6f}  "
              f"R2/R2(25) {r2 / r25[1]:.6f}  f(T) {f_card(temp):.6f}  bare {r3 / r25[2]:.6f}")
        assert r1 / r25[0] == pytest.approx(f_card(temp), rel=1e-3)
        assert r2 / r25[1] == pytest.approx(f_card(temp), rel=1e-3)
    # at 25 C the restore adds nothing; two segments are twice one
    assert r25[0] == pytest.approx(r25[2], rel=1e-6)
    assert r25[1] == pytest.approx(2 * r25[2], rel=1e-4)
    # the ends of the range move by the card's +17% / -14%: not a near miss of 0.1%
    assert results[("op", -40)][0] / r25[0] > 1.15
    assert results[("op", 85)][0] / r25[0] < 0.87


def test_restore_noise_is_4ktr(results):
    for temp in TEMPS:
        r1, r2 = results[("op", temp)][:2]
        for kind, r in (("n1", r1), ("n2", r2)):
            want = math.sqrt(4 * K_B * (temp + 273.15) * r)
            got = results[(kind, temp)][0]
            print(f"{temp:4d} C {kind}: {got * 1e9:.3f} nV/rtHz, 4kTR {want * 1e9:.3f}")
            assert got == pytest.approx(want, rel=0.01)


def test_bare_kit_resistor_has_no_tc_and_little_noise(results):
    """Why the include exists: the kit's res_xhigh_po alone keeps its 25 C value at every
    temperature and shows only its heads' noise (about 1.9 of 49 nV/rtHz)."""
    r25 = results[("op", 25)][2]
    for temp in TEMPS:
        r3 = results[("op", temp)][2]
        assert r3 / r25 == pytest.approx(1.0, abs=5e-4)
        want = math.sqrt(4 * K_B * (temp + 273.15) * r3)
        got = results[("n3", temp)][0]
        assert got < 0.1 * want


# ---- korvane_rtc (TC alone, the card's R0, no replica) and korvane_rnoise (noise alone) ----
# One deck a resistor corner, with the kit's parameter files as signoff's corners load them
# (tt: res nominal; slow: ss, res high; fast: ff, res low), op and .noise at -40, 25, 27 and
# 85 C. Three resistor sizes of the channel, each with 10 mV across and terminals at 0.35 V:
#   a  kit + korvane_rtc                  (the light TC restore)
#   b  kit + korvane_rrestore             (the replica restore, TC and noise)
#   c  kit + korvane_rtc + korvane_rnoise (light TC and noise)
# Checked: a against b within LIGHT_TOL at every corner and temperature, R(T)/R(27) of the
# op-amp's bias resistor (w=1.41 l=12.9) against f(T)/f(27), and c's noise against b's.
LIGHT_TOL = 2e-4        # relative; the card's R0 against the replica's measured one
CARD_TOL = 5e-4         # R(T)/R(27) against f(T)/f(27): the kit's heads keep their own small TC
CORNERS = {"tt": ("tt", "nom"), "slow": ("ss", "high"), "fast": ("ff", "low")}
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
SIZES = {"opamp_r1": (1.41, 12.9), "opamp_rz": (2.85, 12.22), "r100k": (2.85, 139.7)}


def corner_header(fet, res):
    cont = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{fet}", f"parameters_res_{res}", "parameters_cap_nom",
                 "models_global", "models_resistors", "models_capacitors"):
        lines.append(f".include {os.path.join(cont, name + '.spice')}")
    return "\n".join(lines)


def light_deck(fet, res):
    body = []
    for k, (name, (w, l)) in enumerate(SIZES.items()):
        for tag, sub in (("a", "korvane_rtc"), ("b", "korvane_rrestore")):
            body.append(f"v{tag}{k} p{tag}{k} cm {VDRIVE}")
            body.append(f"xk{tag}{k} p{tag}{k} cm 0 sky130_fd_pr__res_xhigh_po w={w} l={l}")
            body.append(f"x{tag}{k} p{tag}{k} cm {sub} w={w} l={l}")
        # noise: b (replica restore) and c (light TC and noise), each fed by a 0 A source
        body.append(f"inb{k} cm nb{k} dc 0 ac 1")
        body.append(f"xknb{k} nb{k} cm 0 sky130_fd_pr__res_xhigh_po w={w} l={l}")
        body.append(f"xrb{k} nb{k} cm korvane_rrestore w={w} l={l}")
        body.append(f"inc{k} cm nc{k} dc 0 ac 1")
        body.append(f"xknc{k} nc{k} cm 0 sky130_fd_pr__res_xhigh_po w={w} l={l}")
        body.append(f"xtc{k} nc{k} cm korvane_rtc w={w} l={l}")
        body.append(f"xnc{k} nc{k} cm korvane_rnoise w={w} l={l}")
    n = len(SIZES)
    prints = " ".join(f"ra{k} rb{k}" for k in range(n))
    lets = "\n".join(f"  let ra{k} = -{VDRIVE}/i(va{k})\n  let rb{k} = -{VDRIVE}/i(vb{k})"
                     for k in range(n))
    noises = "\n".join(
        f"  noise v(nb{k}, cm) inb{k} lin 1 2945 2945\n  echo \"RESULT nb{k} $tc\"\n"
        f"  print onoise_spectrum\n  destroy all\n"
        f"  noise v(nc{k}, cm) inc{k} lin 1 2945 2945\n  echo \"RESULT nc{k} $tc\"\n"
        f"  print onoise_spectrum\n  destroy all" for k in range(n))
    return f"""korvane light restore check ({fet}, res {res})
{corner_header(fet, res)}
.include {INCLUDE}
vcm cm 0 {VCM}
{chr(10).join(body)}
.control
foreach tc {' '.join(str(t) for t in TEMPS)}
  option temp=$tc
  op
{lets}
  echo "RESULT op $tc"
  print {prints}
  destroy all
{noises}
end
.endc
.end
"""


def run_deck(work, name, deck):
    """Run a check deck in work with ngspice and collect its results: each "RESULT kind temp"
    line is followed by the printed values, "name = value". Returns ({(kind, temp): [values]},
    the log); a non-zero exit or an error line fails."""
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / name).write_text(deck)
    proc = subprocess.run(["ngspice", "-b", name], cwd=work,
                          capture_output=True, text=True, timeout=300)
    log = proc.stdout + proc.stderr
    (work / "run.log").write_text(log)
    assert proc.returncode == 0, log[-3000:]
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-3000:]
    out, key = {}, None
    for line in log.splitlines():
        if line.startswith("RESULT "):
            tok = line.split()
            key = (tok[1], int(float(tok[2])))
            out[key] = []
        elif key is not None:
            m = re.match(r"^\s*\w+\s*=\s*(\S+)\s*$", line)
            if m:
                out[key].append(float(m.group(1)))
    return out, log


def run_results(work, deck, n_op):
    out, log = run_deck(work, "check.sp", deck)
    for temp in TEMPS:
        assert len(out.get(("op", temp), [])) == n_op, (temp, out, log[-3000:])
        for k in range(len(SIZES)):
            for kind in (f"nb{k}", f"nc{k}"):
                assert len(out.get((kind, temp), [])) == 1, (kind, temp, log[-3000:])
    return out


@pytest.fixture(scope="module")
def light(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the light-restore test cannot run")
    if not os.path.isfile(LIB):
        pytest.fail(f"no sky130A kit at {PDK_ROOT}")
    res = {}
    for corner, (fet, rc) in CORNERS.items():
        work = tmp_path_factory.mktemp(f"light_{corner}")
        res[corner] = run_results(work, light_deck(fet, rc), 2 * len(SIZES))
    return res


def f_sheet(temp, sheet):
    d = temp - 25.0
    return 1.0 + (-1.47e-3 - 5e-7 * sheet) * d + TC2 * d * d


def test_light_tc_matches_replica(light):
    for corner, out in light.items():
        for temp in TEMPS:
            vals = out[("op", temp)]
            for k, name in enumerate(SIZES):
                ra, rb = vals[2 * k], vals[2 * k + 1]
                print(f"{corner:4s} {temp:4d} C {name:9s} light {ra:.2f} replica {rb:.2f} "
                      f"diff {ra / rb - 1:+.2e}")
                assert ra / rb == pytest.approx(1.0, abs=LIGHT_TOL), (corner, temp, name)


def test_light_tc_on_opamp_resistor_follows_card(light):
    """The op-amp's bias resistor xr1 (w=1.41 l=12.9) restored by korvane_rtc: R(T)/R(27)
    follows f(T)/f(27) with the corner's sheet resistance in tc1."""
    for corner, out in light.items():
        sheet = SHEET[CORNERS[corner][1]]
        r27 = out[("op", 27)][0]
        for temp in TEMPS:
            ra = out[("op", temp)][0]
            want = f_sheet(temp, sheet) / f_sheet(27, sheet)
            print(f"{corner:4s} {temp:4d} C R/R(27) {ra / r27:.6f} f/f(27) {want:.6f}")
            assert ra / r27 == pytest.approx(want, abs=CARD_TOL)
        # a missing restore would show: the ends move by 12% or more (the bare kit, 0.01%)
        assert out[("op", -40)][0] / r27 > 1.10 and out[("op", 85)][0] / r27 < 0.90


def test_light_noise_matches_replica(light):
    for corner, out in light.items():
        for temp in TEMPS:
            for k, name in enumerate(SIZES):
                nb, nc = out[(f"nb{k}", temp)][0], out[(f"nc{k}", temp)][0]
                r = out[("op", temp)][2 * k + 1]
                want = math.sqrt(4 * K_B * (temp + 273.15) * r)
                assert nc == pytest.approx(nb, rel=1e-3), (corner, temp, name)
                assert nc == pytest.approx(want, rel=0.01), (corner, temp, name)
