#!/usr/bin/env python3
"""Measures the track bench (benches/track.sp). Prints:

  track_err_pct  the larger tracking error of the first sample after each 4-step jump of V_int, in % of the jump
  g_mean         the sampling gain, top plates against V_int, over the settled levels
  g_spread_pct   the spread of that gain between adjacent levels (-2.5, 0, +1.4, +2.4 steps), in % of g_mean
  offset_mv      the sampled top plates less V_int at V_int = 0, mV differential

A sample is TP - TN when PT falls, after the top-plate switch has opened and before C_DAC1 moves; it is set
against V_int when the switch opens (its gate through 1 V). V_int's own settling after a jump is the op-amp's
and counts in the ncgain bench's lag. Settled figures average two cycles, one with each C_res in the array.
"""

import os
import sys
from pathlib import Path

import numpy as np

PERIOD, FIRST_EDGE, STEP_V, GATE_OFF = 15.625e-9, 1.0e-9, 0.1, 1.0
COLUMNS = ["vop", "von", "tp", "tn", "pt", "gate"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_DVDD"]) / 2
    data = np.loadtxt(folder / "track.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        print(f"track: track.txt has shape {data.shape}")
        sys.exit(1)
    time = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}

    def falls(name, level):
        x = w[name]
        index = np.where((x[:-1] > level) & (x[1:] <= level))[0]
        return time[index] + (x[index] - level) * (time[index + 1] - time[index]) / (x[index] - x[index + 1])

    opens, pt_falls = falls("gate", GATE_OFF), falls("pt", half)
    sample, vint = {}, {}
    for moment in opens:
        later = pt_falls[pt_falls > moment]
        if not len(later) or later[0] - moment > 2e-9:
            continue
        n = int(np.floor((moment - FIRST_EDGE) / PERIOD))
        read = later[0] - 0.02e-9
        sample[n] = (np.interp(read, time, w["tp"]) - np.interp(read, time, w["tn"])) / STEP_V
        vint[n] = (np.interp(moment, time, w["vop"]) - np.interp(moment, time, w["von"])) / STEP_V
    needed = [2, 3, 4, 5, 6, 7, 8, 9, 11, 12, 14, 15]
    if any(n not in sample for n in needed):
        print(f"track: no sample found in some cycle (found cycles {sorted(sample)})")
        sys.exit(1)
    error = {n: sample[n] - vint[n] for n in sample}

    # jumps land 5 ns after the edges of cycles 3 and 6: first samples in cycles 4 and 7
    worst = 0.0
    for before, first in ((3, 4), (6, 7)):
        jump = vint[first + 1] - vint[before]
        settled = (error[first + 1] + error[first + 2]) / 2
        worst = max(worst, abs(error[first] - settled) / abs(jump))
        print(f"jump_{first}_steps = {jump:.4f}")
    print(f"track_err_pct = {100 * worst:.4f}")

    levels = sorted(((vint[a] + vint[b]) / 2, (sample[a] + sample[b]) / 2) for a, b in ((2, 3), (5, 6), (11, 12), (14, 15)))
    gains = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(levels[:-1], levels[1:])]
    line = np.polyfit([v for v, _ in levels], [s for _, s in levels], 1)
    print(f"g_mean = {line[0]:.5f}")
    print(f"g_spread_pct = {100 * (max(gains) - min(gains)) / line[0]:.4f}")
    print(f"offset_mv = {1e3 * STEP_V * line[1]:.4f}")


if __name__ == "__main__":
    main()
