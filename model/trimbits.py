#!/usr/bin/env python3
# ============================================================================
# trimbits.py : single trim bits from the core block record
# ============================================================================
"""Each single trim bit's charge into the first integrator, on transistors.

The fit's core deck (bias, clocks, three integrators and the trim array, one
code a period) gives each bit's charge from the first integrator's charge
equation. A charge that raises VOUT is negative, as in the model's
parameter file.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import fit  # noqa: E402
import params  # noqa: E402
import trim  # noqa: E402
import waveform  # noqa: E402

# The integrator's pole is fitted with the charges, from the decay after
# each B4 period, since a pole taken from the capacitors alone left about
# 0.05 fC in every bit's charge.
CODES = (0, 16, 0, 0, -16, 0, 0, 8, -8, 4, -4, 2, -2, 1, -1)
POLE_TOLERANCE = 0.05     # fitted pole against the capacitors' c1i / (c1i + c1d)


def carry_error(charges, lsb):
    """Worst step at a major carry (code 2^k - 1 to 2^k) against one LSB, in LSB."""
    return max(abs((charges[bit] - sum(charges[:bit])) / lsb - 1) for bit in range(1, len(charges)))


def bit_figures(values):
    """Fitted LSB of each sign (fC), its worst bit's error (%) and the worst carry step's error (LSB)."""
    up = [-values[f"qup{bit}"] * 1e15 for bit in range(params.BITS)]
    down = [values[f"qdown{bit}"] * 1e15 for bit in range(params.BITS)]
    weights = [1 << bit for bit in range(params.BITS)]
    lsb_up, err_up = trim.fitted_lsb(list(zip(up, weights)), "upward")
    lsb_down, err_down = trim.fitted_lsb(list(zip(down, weights)), "downward")
    carry = max(carry_error(up, lsb_up), carry_error(down, lsb_down))
    return {"lsb_up_fc": lsb_up, "lsb_down_fc": lsb_down, "bit_err_up_pct": err_up, "bit_err_down_pct": err_down,
            "carry_err_lsb": carry}


def charges(segments, caps):
    """{bit name: charge} of each single bit, and the fitted pole, from the sampled runs."""
    damped = caps["c1i"] + caps["c1d"]
    held = [(samples["held_cap1"] + np.mean(samples["held_sum1"]), codes) for samples, codes in segments]
    steps, _, pole, _ = fit.code_steps(held)
    design = caps["c1i"] / damped
    if abs(pole / design - 1) > POLE_TOLERANCE:
        raise waveform.MeasureError(f"the first integrator's fitted pole is {pole:.4f}, not near {design:.4f}, "
                                    "so it does not follow its charge equation")
    values = {}
    for bit in range(params.BITS):
        for name, sign in (("qup", 1), ("qdown", -1)):
            if sign * (1 << bit) not in steps:
                raise waveform.MeasureError(f"the record holds no period at code {sign * (1 << bit):+d}")
            values[f"{name}{bit}"] = steps[sign * (1 << bit)] * damped
    return values, pole


def measure():
    run = fit.environment()
    caps = fit.run_capacitors(run)
    segments, runs = fit.core_record(run, CODES)
    values, pole = charges(segments, caps)
    return {**bit_figures(values), "pole": pole}, runs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("trimbits: takes no arguments; signoff sets the corner in the environment", file=sys.stderr)
        return 2
    try:
        figures, runs = measure()
    except fit.ERRORS as error:
        print(f"trimbits: {error}", file=sys.stderr)
        return 1
    for start, setting, done, _ in runs:
        if done:
            print(f"trimbits: {fit.periods(start, done)} at reltol {setting[0]:.0e} trtol {setting[1]:g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
