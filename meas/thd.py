#!/usr/bin/env python3
# ============================================================================
# thd.py : harmonic distortion at 5 kHz and 300 mVpp
# ============================================================================
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402

# One period of 5 kHz holds harmonics 2 to 9 in bins of their own. After 35
# periods the start-up transient reads near -83 dBc at fast, 33 dB under the
# limit, and moves the worst corner's figure by 0.2 dB.
WINDOW = 20           # one period of 5 kHz at the 100 kHz clock
CYCLES = 1
SETTLE = 35
SWING_MVPP = 300.0    # the output level the row is stated at
SWING_TOLERANCE = 0.05


def measure(path):
    data = waveform.read_wrdata(path, ("vout", "clk"))
    at = waveform.end_of_phase1(data["time"], data["clk"])
    if at.size < WINDOW + SETTLE:
        raise waveform.MeasureError(f"{at.size} clock periods recorded, {WINDOW + SETTLE} needed")
    out = waveform.last(waveform.sample(data["time"], data["vout"], at), WINDOW)
    swing = 2 * abs(waveform.tone(out, CYCLES)) * 1000
    if abs(swing / SWING_MVPP - 1) > SWING_TOLERANCE:
        raise waveform.MeasureError(f"the output swings {swing:.1f} mVpp, not {SWING_MVPP:g} mVpp")
    return {"thd_dbc": waveform.thd_db(out, CYCLES)}


def main():
    return waveform.report("thd", measure, "thd.txt")


if __name__ == "__main__":
    sys.exit(main())
