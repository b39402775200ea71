#!/usr/bin/env python3
# ============================================================================
# tones.py : 5 kHz gain error and 30 kHz attenuation
# ============================================================================
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import leapfrog  # noqa: E402
import waveform  # noqa: E402

WINDOW = 100          # samples, one period of 1 kHz at the 100 kHz clock
TONES = (1, 5, 30)    # cycles in the window: 1, 5 and 30 kHz
SETTLE = 15           # samples discarded at least
PASSBAND_DB = 1.0     # largest 1 kHz gain error, in dB, of a working filter


def measure(path, caps_path=leapfrog.CAPS, clock_hz=1e5):
    data = waveform.read_wrdata(path, ("vout", "clk", "src"))
    at = waveform.end_of_phase1(data["time"], data["clk"])
    if at.size < WINDOW + SETTLE:
        raise waveform.MeasureError(f"{at.size} clock periods recorded, {WINDOW + SETTLE} needed")
    out = waveform.last(waveform.sample(data["time"], data["vout"], at), WINDOW)
    src = waveform.last(waveform.sample(data["time"], data["src"], at), WINDOW)
    gain = {cycles: abs(waveform.tone(out, cycles)) / abs(waveform.tone(src, cycles)) for cycles in TONES}
    # A dead filter attenuates everything: its figures are withheld.
    g1k = 20 * math.log10(gain[1]) if gain[1] > 0 else -math.inf
    if abs(g1k) > PASSBAND_DB:
        raise waveform.MeasureError(f"the gain at 1 kHz is {g1k:.2f} dB, beyond the {PASSBAND_DB} dB of a working filter")
    design_g5k, _ = leapfrog.tone_figures(leapfrog.read_caps(caps_path), clock_hz)
    g5k = 20 * math.log10(gain[5] / gain[1])
    return {"g5k_err_db": g5k - design_g5k, "att30k_db": -20 * math.log10(gain[30])}


def main():
    return waveform.report("tones", measure, "tones.txt", (leapfrog.SpecError,))


if __name__ == "__main__":
    sys.exit(main())
