#!/usr/bin/env python3
"""Writes the bench clock sources: chopped I and Q demodulator clocks and the ADC sampling phases.

    python3 benches/gen_clocks.py   # writes benches/clocks_{rate,quad}.inc and clocks_{rate,quad}_track.inc

Each include is generated: edit this script, not the include. Times are written as fractions of
the period T0, a parameter that each deck computes from the sensor's Lx and Cx, so f0 is never
typed. Conventions (doc/conventions.md):
- time zero is a rising zero crossing of the motional current into inp;
- the drive reference is sin(w t + phref): phref = 0 with rate alone (rate is in phase with the
  reference), phref = 90 deg with quadrature alone (quadrature lags the reference by 90 deg);
- the I clock is high while sin(w t + phref - 1.5 deg) > 0, the Q clock lags it by 90 deg;
- chopping: after a settle to the Q clock's rising edge (reference phase 91.5 deg, where the
  inversion makes no edge on Q and a whole quarter-cycle pulse on I, doc/interface.md), NCYC
  cycles of polarity A, then the clocks invert (polarity B) for NCYC more; the I and Q figures
  are half the difference of the two means;
- the ADC samples 16 times a cycle at reference phases 12.75 + k 22.5 deg, each instant ADC_DELAY_NS
  later (the demodulators' nominal delay, doc/interface.md): its track phase is high for 0.55 of a
  sample period before each instant, its reset phase from 0.05 to 0.40 after it.
The sources feed kit inverters in the bench, so each source is the complement of its clock.

clocks_quad_track.inc (the trim bench's decks) and clocks_rate_track.inc (the model bench's
transistor channel) have the same demodulator clocks with the ADC input held in track: trk high
and rst low throughout, so that each output carries the sampling capacitor through its closed
gate, without the 64 sampling edges a cycle. A trim transient then takes about half the time,
and its continuous phase error moves by at most 0.0006 deg: the demodulator settles from each
kick within the track window, and the bench reads the ADC's samples from the output at the sample
instants either way. The channel bench keeps the switching input. make trim_adc_check records the
trim bench both ways at the three corners (doc/trim_adc.md).

clocks_quad_track_short.inc and clocks_rate_track_short.inc are the track sources with one cycle
a polarity (stop 2.25 T0): the trim bench's runs at the temperature ends and the full-scale
channel bench (benches/channel_fs.sp), which need the continuous chopped means alone, not the
64-sample groups of the trim logic (benches/trim.py says what it moved).
"""
import sys
from pathlib import Path

SETTLE = 91.5 / 360.0  # cycles of settling before polarity A: the chopping boundary on a Q edge
NCYC = 4               # whole cycles per polarity
LAG_I = 1.5            # deg, I clock behind the reference
LAG_Q = 91.5           # deg, Q clock behind the reference
GRID = 12.75           # deg, ADC sample grid behind the reference
ADC_DELAY_NS = 70      # ns after each grid instant: the demodulators' nominal closed-loop delay
                       # (benches/korvane_meas.py ADC_DELAY_S, the model's ADC_DELAY_S)
NSAMP = 16
TRACK = 0.55           # of a sample period, before the instant
RESET = (0.05, 0.40)   # of a sample period, after the instant
TEDGE = "2n"           # source edge time
TSTOP = SETTLE + 2 * NCYC   # cycles
NCYC_SHORT = 1         # whole cycles per polarity of the short sources (the trim's end runs)


def square_edges(phase0_deg, tflip=None, tstop=TSTOP):
    """Edge list [(t_cycles, new_level)] of a square wave high while sin(2 pi t + phase0) > 0,
    inverted from tflip (cycles) on; plus its level at t = 0."""
    ph = phase0_deg % 360.0
    level0 = 1 if 0.0 < ph < 180.0 else 0
    edges = []
    k = -2
    while True:
        for deg, lvl in ((0.0, 1), (180.0, 0)):
            t = (k * 360.0 + deg - phase0_deg) / 360.0
            if 0.0 < t < tstop:
                edges.append((t, lvl))
        k += 1
        if (k * 360.0 - phase0_deg) / 360.0 > tstop + 1:
            break
    edges.sort()
    if tflip is not None:
        flipped = []
        for t, lvl in edges:
            flipped.append((t, lvl if t < tflip else 1 - lvl))
        # the inversion itself is an edge at tflip
        before = level0
        for t, lvl in flipped:
            if t < tflip:
                before = lvl
        flipped.append((tflip, 1 - before))
        edges = sorted(flipped)
    return level0, edges


def pulse_edges(instants, start, stop, tstop=TSTOP):
    """Level 1 from instant+start to instant+stop (cycles), for each instant."""
    edges = []
    for t in instants:
        a, b = t + start, t + stop
        if a > 0.0 and b < tstop:
            edges += [(a, 1), (b, 0)]
    return 0, sorted(edges)


def pwl(name, node, level0, edges, invert=True, delay=""):
    """A PWL source line (complement of the clock when invert) with TEDGE edges, each edge
    delay later (a time with its unit, e.g. "75n") where given."""
    hi, lo = ("0", "{vdd}") if invert else ("{vdd}", "0")
    val = lambda lvl: hi if lvl else lo
    pts = [f"0 {val(level0)}"]
    cur = level0
    for t, lvl in edges:
        if lvl == cur:
            continue
        d = f"+{delay}" if delay else ""
        pts.append(f"{{T0*{t:.9f}{d}}} {val(cur)}")
        pts.append(f"{{T0*{t:.9f}{d}+{TEDGE}}} {val(lvl)}")
        cur = lvl
    lines = [f"{name} {node} 0 pwl("]
    for i in range(0, len(pts), 4):
        lines.append("+ " + " ".join(pts[i:i + 4]))
    lines.append("+ )")
    return "\n".join(lines)


def held(name, node, level):
    """A constant source (the complement of a clock held at level)."""
    return f"{name} {node} 0 {'0' if level else '{vdd}'}"


def write(phref, path, adc_switching=True, ncyc=NCYC):
    tflip = SETTLE + ncyc
    tstop = SETTLE + 2 * ncyc
    li, ei = square_edges(phref - LAG_I, tflip, tstop)
    lq, eq = square_edges(phref - LAG_Q, tflip, tstop)
    ts = 1.0 / NSAMP
    instants = [((GRID + k * 360.0 / NSAMP - phref) / 360.0)
                for k in range(-NSAMP, int((tstop + 2) * NSAMP))]
    instants = [t for t in instants if 0.0 < t < tstop]
    lt, et = pulse_edges(instants, -TRACK * ts, 0.0, tstop)
    lr, er = pulse_edges(instants, RESET[0] * ts, RESET[1] * ts, tstop)
    out = [
        f"* GENERATED by benches/gen_clocks.py: do not edit. Reference phase at t = 0: {phref} deg.",
        f"* I clock {LAG_I} deg and Q clock {LAG_Q} deg behind the reference, chopped at "
        f"{tflip} T0 (settle {SETTLE} T0, {ncyc} cycles a polarity, stop {tstop} T0).",
        (f"* ADC instants at reference phase {GRID} + k x {360.0 / NSAMP} deg, then {ADC_DELAY_NS} ns. "
         "Each source is the"
         if adc_switching else
         "* ADC input held in track (trk high, rst low): no sampling edges. Each source is the"),
        "* complement of its clock: the bench drives the channel through a kit inverter.",
        f".param tsettle={{{SETTLE}*T0}} tflip={{{tflip}*T0}} tstop={{{tstop}*T0}}",
        f".param phref={phref}",
        pwl("vclki_n", "clki_n", li, ei),
        pwl("vclkq_n", "clkq_n", lq, eq),
        pwl("vtrk_n", "trk_n", lt, et, delay=f"{ADC_DELAY_NS}n") if adc_switching
        else held("vtrk_n", "trk_n", 1),
        pwl("vrst_n", "rst_n", lr, er, delay=f"{ADC_DELAY_NS}n") if adc_switching
        else held("vrst_n", "rst_n", 0),
        "",
    ]
    Path(path).write_text("\n".join(out))


def main():
    here = Path(__file__).resolve().parent
    write(0, here / "clocks_rate.inc")
    write(90, here / "clocks_quad.inc")
    write(0, here / "clocks_rate_track.inc", adc_switching=False)
    write(90, here / "clocks_quad_track.inc", adc_switching=False)
    write(90, here / "clocks_quad_track_short.inc", adc_switching=False, ncyc=NCYC_SHORT)
    write(0, here / "clocks_rate_track_short.inc", adc_switching=False, ncyc=NCYC_SHORT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
