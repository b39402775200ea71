#!/usr/bin/env python3
# ============================================================================
# trim.py : trim range and shift at code zero
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

PINS = ("trim5", "trim4", "trim3", "trim2", "trim1", "trim0")
LEVEL_SAMPLES = 4         # samples averaged at the end of each code window
SETTLED_MV = 0.05         # largest spread of those samples
FULL = 31


def codes(data, at):
    """Signed code at each instant, from the TRIM pin levels (trim5 is the sign)."""
    bits = []
    for pin in PINS:
        level = waveform.sample(data["time"], data[pin], at)
        swing = float(np.max(data[pin]) - np.min(data[pin]))
        if swing > 0.5 and np.any((level > 0.25 * swing) & (level < 0.75 * swing)):
            raise waveform.MeasureError(f"{pin} is between levels at a sampling instant")
        bits.append(level > 0.5 * max(swing, 1.0))
    sign = np.where(bits[0], -1, 1)
    magnitude = sum(bit.astype(int) << (4 - index) for index, bit in enumerate(bits[1:]))
    return sign * magnitude


def window_levels(code, out):
    """Settled output level of each run of one code, in order: [(code, volts)]."""
    levels = []
    start = 0
    for index in range(1, code.size + 1):
        if index == code.size or code[index] != code[start]:
            if index - start < LEVEL_SAMPLES + 4:
                raise waveform.MeasureError(f"code {code[start]} is held for only {index - start} samples")
            tail = out[index - LEVEL_SAMPLES:index]
            if (tail.max() - tail.min()) * 1000 > SETTLED_MV:
                raise waveform.MeasureError(f"the output at code {code[start]} has not settled")
            levels.append((int(code[start]), float(tail.mean())))
            start = index
    return levels


def levels_by_code(path):
    data = waveform.read_wrdata(path, ("vout", "clk", "vcm") + PINS)
    at = waveform.end_of_phase1(data["time"], data["clk"])
    code = codes(data, at)
    out = waveform.sample(data["time"], data["vout"], at)
    vcm = waveform.sample(data["time"], data["vcm"], at)
    by_code = {}
    for value, level in window_levels(code, out):
        by_code.setdefault(value, level)
    return by_code, float(vcm.mean())


def need(by_code, wanted):
    for value in wanted:
        if value not in by_code:
            raise waveform.MeasureError(f"the record holds no window of code {value}")


def fitted_lsb(shifts, name):
    """A fitted LSB of [(shift, weight)] and the worst bit's error against its binary share, in %."""
    lsb = sum(shift * weight for shift, weight in shifts) / sum(weight * weight for _, weight in shifts)
    if lsb <= 0:
        raise waveform.MeasureError(f"the fitted {name} LSB is {lsb:.4g}, so the bits move the output the wrong way")
    errors = [abs(shift / (weight * lsb) - 1) * 100 for shift, weight in shifts]
    return lsb, max(errors)


def measure(path):
    """Full-range shifts from code zero, and code zero from VCM."""
    by_code, vcm = levels_by_code(path)
    need(by_code, (0, FULL, -FULL))
    zero = by_code[0]
    return {"up_mv": (by_code[FULL] - zero) * 1000, "down_mv": (zero - by_code[-FULL]) * 1000,
            "zero_mv": (zero - vcm) * 1000}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("trim: takes no arguments", file=sys.stderr)
        return 2
    return waveform.report("trim", measure, "trim.txt")


if __name__ == "__main__":
    sys.exit(main())
