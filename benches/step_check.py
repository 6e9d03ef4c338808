#!/usr/bin/env python3
"""step_check: how the trim bench's transient depends on its maximum time step.

A signoff command bench (no row judges it; make step_check CORNER=...): at the corner, with no
mismatch, the whole channel as the trim bench builds it (benches/trim.py) with quadrature alone
at one code (STEP_CODE) and 27 C, run at maximum steps of 0.1, 0.2 and 0.4 us. Prints, for each
step, the chopped I of the ADC samples (i_adc_mv_*), the continuous phase error
(phase_deg_*) and the run's wall time (s_*). Exits non-zero when a run fails.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

STEP_CODE = 1
STEPS = (0.1e-6, 0.2e-6, 0.4e-6)


def main():
    for step in STEPS:
        tr = trim.Transients(step=step)
        r = tr.run(STEP_CODE, trim.TRIM_TEMP)
        tag = f"{step * 1e9:.0f}ns"
        print(f"i_adc_mv_{tag} = {r['i_adc'] * 1e3:.6g}")
        print(f"phase_deg_{tag} = {r['phase']:.6g}")
        print(f"s_{tag} = {tr.seconds[-1]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
