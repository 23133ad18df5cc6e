#!/usr/bin/env python3
"""Measures the phases bench: order and gaps of the sampling and capture events at the switches' gates.

Prints gap_*_ns for each ordered pair, min_gap_ns (negative where two events come in the wrong order) and
hold_ns (the DAC flops' clock CKD rising to CK rising). With NC_OFF raised, the buffer reset must close only
after the last flip phase has fallen, and with NC_OFF dropped it must open before a flip phase rises: both gaps
are read at the switches' gates and count in min_gap_ns. Exits non-zero when an expected edge is missing.
"""

import os
import sys
from pathlib import Path

import numpy as np

PERIOD, FIRST_EDGE = 15.625e-9, 1.0e-9
COLUMNS = ["clk", "gate", "pt", "ck", "trat", "trbt", "tradt", "trbdt", "flat", "flbt", "ckd", "vop", "brstt"]
NC_OFF_RISE, NC_OFF_FALL = 88e-9, 112e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_DVDD"]) / 2
    data = np.loadtxt(folder / "phases.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        print(f"phases: phases.txt has shape {data.shape}")
        sys.exit(1)
    time = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}

    def crossings(name, rising, level=half):
        x = w[name]
        up = x > level
        index = np.where((~up[:-1] & up[1:]) if rising else (up[:-1] & ~up[1:]))[0]
        return time[index] + (level - x[index]) * (time[index + 1] - time[index]) / (x[index + 1] - x[index])

    def edge(name, rising, after, level=half, needed=True):
        moments = crossings(name, rising, level)
        later = moments[(moments > after) & (moments < after + PERIOD)]
        if not len(later) and not needed:
            return np.inf
        if not len(later):
            print(f"phases: no {'rising' if rising else 'falling'} edge of {name} in the period after {after * 1e9:.2f} ns")
            sys.exit(1)
        return later[0]

    # The bootstrapped gate opens the switch when it falls below the tracked V_int by a threshold.
    gate_level = 0.6 + 0.35
    gaps = {}
    for k in (4, 5):
        rise = FIRST_EDGE + k * PERIOD - 0.5e-9
        sample = edge("gate", False, rise, gate_level)
        pt_f = edge("pt", False, sample - 0.2e-9)
        ck_r = edge("ck", True, pt_f)
        ckd_r = edge("ckd", True, rise)
        ck_f = edge("ck", False, ck_r)
        a_f, b_f = edge("trat", False, ck_r, needed=False), edge("trbt", False, ck_r, needed=False)
        if np.isinf(min(a_f, b_f)):
            print(f"phases: neither C_res opens after the decision of cycle {k}")
            sys.exit(1)
        x, y = ("a", "b") if a_f < b_f else ("b", "a")
        bottom_f = min(a_f, b_f)
        top_f = edge(f"tr{x}dt", False, ck_r)
        fl_y_f = edge(f"fl{y}t", False, ck_r)
        fl_x_r = edge(f"fl{x}t", True, ck_r)
        resume = min(edge(f"tr{y}t", True, fl_y_f), edge("gate", True, ck_r, gate_level), edge("pt", True, ck_r))
        found = {"sample_pt": pt_f - sample, "pt_ck": ck_r - pt_f, "ck_capture": bottom_f - ck_f,
                 "bottom_top": top_f - bottom_f, "capture_unflip": fl_y_f - bottom_f, "unflip_flip": fl_x_r - fl_y_f,
                 "flip_track": resume - fl_x_r, "hold": ck_r - ckd_r}
        for name, value in found.items():
            gaps[name] = min(gaps.get(name, np.inf), value)

    # buffer reset against the flip phases, NC_OFF raised and then dropped
    closes = crossings("brstt", True)
    closes = closes[closes > NC_OFF_RISE]
    opens = crossings("brstt", False)
    opens = opens[opens > NC_OFF_FALL]
    if not len(closes) or not len(opens):
        print("phases: the buffer reset does not close and open again with NC_OFF")
        sys.exit(1)
    flips_fall = np.concatenate([crossings("flat", False), crossings("flbt", False)])
    flips_rise = np.concatenate([crossings("flat", True), crossings("flbt", True)])
    before = flips_fall[flips_fall < closes[0] + 0.5e-9]
    after = flips_rise[flips_rise > opens[0] - 0.5e-9]
    if not len(before) or not len(after):
        print("phases: no flip phase around the buffer reset")
        sys.exit(1)
    gaps["unflip_reset"] = closes[0] - before.max()
    gaps["reset_flip"] = after.min() - opens[0]
    held = (time > closes[0]) & (time < opens[0])
    if np.any(w["flat"][held] > half) or np.any(w["flbt"][held] > half):
        gaps["reset_flip"] = -1e-9

    for name, value in gaps.items():
        print(f"gap_{name}_ns = {value * 1e9:.4f}" if name != "hold" else f"hold_ns = {value * 1e9:.4f}")
    print(f"min_gap_ns = {min(v for k, v in gaps.items() if k != 'hold') * 1e9:.4f}")


if __name__ == "__main__":
    main()
