#!/usr/bin/env python3
# ============================================================================
# powerup.py : calibration result of the power-up record
# ============================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402
import waveform  # noqa: E402

SIGNALS = ("vout", "clk", "vcm", "rstn", "done", "strobe") + trim.PINS
SETTLE = 10           # periods after done before the residual is read
AVERAGE = 5           # samples averaged for the residual
ALIVE_MV = 9.0        # half the 18 mV that the trial of B4 moves the output


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise waveform.MeasureError(f"{what} never comes after {start * 1e6:.1f} us")
    return float(later[0])


def measure(path):
    data = waveform.read_wrdata(path, SIGNALS)
    time = data["time"]
    release = first_after(waveform.clock_edges(time, data["rstn"], "rise", "the reset"), 0.0, "the reset release")
    done = first_after(waveform.clock_edges(time, data["done"], "rise", "done"), release, "done")
    rises = waveform.clock_edges(time, data["clk"], "rise")
    cycles = int(np.count_nonzero((rises > release) & (rises <= done)))

    held = waveform.end_of_phase1(time, data["clk"])

    def offset(at):
        """VOUT - VCM at the given instants."""
        return waveform.sample(time, data["vout"], at) - waveform.sample(time, data["vcm"], at)

    first_strobe = first_after(waveform.clock_edges(time, data["strobe"], "rise", "the strobe"), release, "the first strobe")
    before = held[held < first_strobe]
    if before.size == 0:
        raise waveform.MeasureError("no held sample comes before the first strobe")
    at = before[-1:]
    untrimmed = float(offset(at)[0])

    # A dead filter or trim array reads a small residual too: the output must
    # follow the trial codes during calibration.
    during = held[(held > first_strobe) & (held < done)]
    moved = float(np.ptp(offset(during))) * 1000 if during.size else 0.0
    if moved < ALIVE_MV:
        raise waveform.MeasureError(f"the output moved {moved:.2f} mV during calibration, "
                                    f"under the {ALIVE_MV} mV of a working filter")

    after = held[held > done]
    if after.size < SETTLE + AVERAGE:
        raise waveform.MeasureError(f"{after.size} held samples after done, {SETTLE + AVERAGE} needed")
    at = after[SETTLE:SETTLE + AVERAGE]
    residual = float(np.mean(offset(at)))
    code = int(trim.codes(data, after[-1:])[0])
    return {"residual_mv": abs(residual) * 1000, "cal_cycles": cycles,
            "untrimmed_mv": untrimmed * 1000, "code": code}


def main():
    return waveform.report("powerup", measure, "powerup.txt")


if __name__ == "__main__":
    sys.exit(main())
