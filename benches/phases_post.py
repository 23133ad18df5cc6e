#!/usr/bin/env python3
"""Measures the phases bench (benches/phases.sp): the order and gaps of architecture section 4's events.

Prints each gap in ns (gap_*), min_gap_ns (the least; negative where two events come in the wrong order) and
hold_ns (CKD rising to CK rising). Exits non-zero when an expected edge is missing.
"""

import os
import sys
from pathlib import Path

import numpy as np

PERIOD, FIRST_EDGE = 15.625e-9, 1.0e-9
COLUMNS = ["clk", "ps", "pt", "ck", "tra", "trb", "fla", "flb", "ckd"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_DVDD"]) / 2
    data = np.loadtxt(folder / "phases.txt")
    time = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}

    def edge(name, rising, after, needed=True):
        x = w[name]
        up = x > half
        index = np.where((~up[:-1] & up[1:]) if rising else (up[:-1] & ~up[1:]))[0]
        moments = time[index] + (half - x[index]) * (time[index + 1] - time[index]) / (x[index + 1] - x[index])
        later = moments[(moments > after) & (moments < after + PERIOD / 2)]
        if not len(later) and not needed:
            return np.inf
        if not len(later):
            print(f"phases: no {'rising' if rising else 'falling'} edge of {name.upper()} within half a period after {after * 1e9:.2f} ns")
            sys.exit(1)
        return later[0]

    gaps = {}
    for k in (4, 5):
        rise = FIRST_EDGE + k * PERIOD
        fall = rise + PERIOD / 2
        ps_f, pt_f, ck_r = edge("ps", False, rise - 1e-9), edge("pt", False, rise - 1e-9), edge("ck", True, rise - 1e-9)
        ckd_r = edge("ckd", True, rise - 1e-9)
        ck_f = edge("ck", False, fall - 1e-9)
        tra_f, trb_f = edge("tra", False, fall - 1e-9, False), edge("trb", False, fall - 1e-9, False)
        if np.isinf(min(tra_f, trb_f)):
            print(f"phases: neither TRA nor TRB falls after the clock's fall at {fall * 1e9:.2f} ns")
            sys.exit(1)
        x, y = ("a", "b") if tra_f < trb_f else ("b", "a")
        tr_x_f = min(tra_f, trb_f)
        fl_y_f = edge(f"fl{y}", False, fall - 1e-9)
        fl_x_r = edge(f"fl{x}", True, fall - 1e-9)
        resume = min(edge(f"tr{y}", True, fall - 1e-9), edge("ps", True, fall - 1e-9), edge("pt", True, fall - 1e-9))
        found = {"ps_pt": pt_f - ps_f, "pt_ck": ck_r - pt_f, "ck_tr": tr_x_f - ck_f, "tr_fl": fl_y_f - tr_x_f,
                 "fl_fl": fl_x_r - fl_y_f, "fl_track": resume - fl_x_r, "hold": ck_r - ckd_r}
        for name, value in found.items():
            gaps[name] = min(gaps.get(name, np.inf), value)
    for name, value in gaps.items():
        print(f"gap_{name}_ns = {value * 1e9:.4f}" if name != "hold" else f"hold_ns = {value * 1e9:.4f}")
    print(f"min_gap_ns = {min(v for k, v in gaps.items() if k != 'hold') * 1e9:.4f}")


if __name__ == "__main__":
    main()
