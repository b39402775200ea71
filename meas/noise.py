#!/usr/bin/env python3
# ============================================================================
# noise.py : output noise estimate, OTAs and kT/C
# ============================================================================
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import leapfrog  # noqa: E402
import waveform  # noqa: E402

# ngspice prints the totals in the deck's order: OTA 1 integrating, holding,
# then OTA 2 and OTA 3
LOOPS = 6
CAPACITOR_CORNER = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
TRIM_PF = 31 * 2.15e-3


def loop_totals(text):
    values = [float(value) for value in re.findall(r"(?m)^onoise_total\s*=\s*(\S+)\s*$", text)]
    if len(values) != LOOPS:
        raise waveform.MeasureError(f"the log holds {len(values)} noise totals, not {LOOPS}")
    return values


def estimate(text, temperature_c, capacitor_corner, caps_path=leapfrog.CAPS):
    if capacitor_corner not in CAPACITOR_CORNER:
        raise waveform.MeasureError(f"capacitor corner {capacitor_corner!r} is unknown")
    totals = loop_totals(text)
    caps = leapfrog.read_caps(caps_path)
    ktc = leapfrog.ktc_noise_vrms(caps, temperature_c, CAPACITOR_CORNER[capacitor_corner], TRIM_PF)
    squares = [value ** 2 for value in totals]
    ota = leapfrog.ota_noise_vrms(caps, squares[0::2], squares[1::2])
    return {"vn_ktc_uvrms": ktc * 1e6, "vn_ota_uvrms": ota * 1e6, "vn_uvrms": (ktc ** 2 + ota ** 2) ** 0.5 * 1e6}


def main():
    try:
        log = waveform.run_folder() / "run.log"
        if not log.is_file():
            raise waveform.MeasureError(f"{log} is missing")
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature is None:
            raise waveform.MeasureError("SIGNOFF_TEMP is not set")
        figures = estimate(log.read_text(), float(temperature), os.environ.get("SIGNOFF_CAP", "typ"))
    except (waveform.MeasureError, leapfrog.SpecError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise: an estimate from .noise of each held loop and the capacitors' kT/C, not a periodic noise analysis")
    for name, value in figures.items():
        waveform.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
