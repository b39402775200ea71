#!/usr/bin/env python3
# ============================================================================
# agree.py : model against transistors at 5 kHz
# ============================================================================
import math
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
HERE = ROOT / "model"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "meas"))
import fit  # noqa: E402
import icarus  # noqa: E402
import response  # noqa: E402
import waveform  # noqa: E402

DECK = HERE / "agree_tone.sp"
TONE_HZ = 5e3
CLOCK_HZ = 1e5
# The tone starts with the supply, and the slowest pole (0.70 a period)
# leaves 1e-3 of the start after 20 periods; one whole period of 5 kHz follows.
SETTLE = 20
WINDOW = 20


def transistor_gain(record):
    """Complex gain VOUT/VIN at 5 kHz of the output held at the end of phase 1."""
    data = waveform.read_wrdata(record, ("vout", "clk", "src"))
    at = waveform.end_of_phase1(data["time"], data["clk"])
    if at.size < SETTLE + WINDOW:
        raise waveform.MeasureError(f"{at.size} clock periods recorded, {SETTLE + WINDOW} needed")
    at = at[SETTLE:SETTLE + WINDOW]
    _, tone_in = response.fit(waveform.sample(data["time"], data["src"], at), TONE_HZ / CLOCK_HZ)
    _, tone_out = response.fit(waveform.sample(data["time"], data["vout"], at), TONE_HZ / CLOCK_HZ)
    return tone_out / tone_in


def run():
    run, parameters = fit.fitted()
    model = {row["frequency_hz"]: row["gain"] for row in response.run(parameters, run.folder,
                                                                       (1e3, TONE_HZ))}
    fit.ngspice(fit.compose(DECK, run), "agree_tone", run.folder)
    transistors = transistor_gain(run.folder / "agree.txt")
    return {"g1k_model_db": 20 * math.log10(abs(model[1e3])),
            "g5k_model_db": 20 * math.log10(abs(model[TONE_HZ])),
            "g5k_transistors_db": 20 * math.log10(abs(transistors)),
            "dg5k_db": 20 * math.log10(abs(model[TONE_HZ]) / abs(transistors))}


def main():
    try:
        figures = run()
    except (icarus.RunError, OSError) + fit.ERRORS as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
