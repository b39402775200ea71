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

# Half a period of 1 kHz is enough for a least-squares fit at the known
# frequencies: on the tones records of every corner it gave the 5 kHz gain
# within 0.0015 dB and the 30 kHz attenuation within 0.0006 dB of a whole
# period's DFT.
WINDOW = 50           # samples fitted
TONES = (1e3, 5e3, 30e3)
SETTLE = 20           # samples discarded at least
PASSBAND_DB = 1.0     # largest 1 kHz gain error, in dB, of a working filter


def measure(path, caps_path=leapfrog.CAPS, clock_hz=1e5):
    data = waveform.read_wrdata(path, ("vout", "clk", "src"))
    at = waveform.end_of_phase1(data["time"], data["clk"])
    if at.size < WINDOW + SETTLE:
        raise waveform.MeasureError(f"{at.size} clock periods recorded, {WINDOW + SETTLE} needed")
    out = waveform.last(waveform.sample(data["time"], data["vout"], at), WINDOW)
    src = waveform.last(waveform.sample(data["time"], data["src"], at), WINDOW)
    frequencies = [tone / clock_hz for tone in TONES]
    gain = dict(zip(TONES, abs(waveform.tones_fit(out, frequencies)) / abs(waveform.tones_fit(src, frequencies))))
    # A dead filter attenuates everything: its figures are withheld.
    g1k = 20 * math.log10(gain[1e3]) if gain[1e3] > 0 else -math.inf
    if abs(g1k) > PASSBAND_DB:
        raise waveform.MeasureError(f"the gain at 1 kHz is {g1k:.2f} dB, beyond the {PASSBAND_DB} dB of a working filter")
    design_g5k, _ = leapfrog.tone_figures(leapfrog.read_caps(caps_path), clock_hz)
    g5k = 20 * math.log10(gain[5e3] / gain[1e3])
    return {"g5k_err_db": g5k - design_g5k, "att30k_db": -20 * math.log10(gain[30e3])}


def main():
    return waveform.report("tones", measure, "tones.txt", (leapfrog.SpecError,))


if __name__ == "__main__":
    sys.exit(main())
