#!/usr/bin/env python3
# ============================================================================
# decimate_powerup.py : shortens a power-up record for a test case
# ============================================================================
"""Keeps the points of an ngspice wrdata power-up record that bracket the
edges of the clock, the reset, the strobe and done, and the instants that the
power-up measurement samples, so that it reads the same figures from the
copy. Usage: decimate_powerup.py RECORD OUTPUT
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import powerup  # noqa: E402
import waveform  # noqa: E402

def decimate(data):
    time = data["time"]
    instants = [waveform.end_of_phase1(time, data["clk"]),
                waveform.clock_edges(time, data["strobe"], "fall", "the strobe") - powerup.CMP_LEAD]
    for name in ("clk", "rstn", "strobe", "done"):
        for edge in ("rise", "fall"):
            instants.append(waveform.clock_edges(time, data[name], edge, name))
    index = np.searchsorted(time, np.concatenate(instants))
    keep = np.zeros(time.size, dtype=bool)
    keep[np.clip(index, 0, time.size - 1)] = True
    keep[np.clip(index - 1, 0, time.size - 1)] = True
    keep[[0, -1]] = True
    return keep


def main(argv):
    if len(argv) != 3:
        print("usage: decimate_powerup.py RECORD OUTPUT", file=sys.stderr)
        return 2
    data = waveform.read_wrdata(argv[1], powerup.SIGNALS)
    keep = decimate(data)
    time = data["time"][keep]
    with open(argv[2], "w") as handle:
        for row, instant in enumerate(time):
            values = (data[name][keep][row] for name in powerup.SIGNALS)
            handle.write(" ".join(f"{instant:.12e} {value:.7e}" for value in values) + "\n")
    print(f"kept {keep.sum()} of {keep.size} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
