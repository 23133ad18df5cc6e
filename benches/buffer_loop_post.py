#!/usr/bin/env python3
"""buffer_loop: charge delivered into C_nc against the held residue"""

import os
import sys
from pathlib import Path

import numpy as np

PERIOD, FIRST_EDGE, STEP_V = 15.625e-9, 1.0e-9, 0.1
COLUMNS = ["bop", "bon", "sp", "sn", "vcm", "qh", "ql", "tra", "trb", "i_avdd", "avdd",
           "ratp", "rabp", "ratn", "rabn", "rbtp", "rbbp", "rbtn", "rbbn"]
PLANNED_CODES = [1, 0, 1, -1, 0, 1, -1, 0]
FIRST_CAPTURE, LAST_CAPTURE = 2, 9
LEAST_CHANGE = 0.5


def fail(text):
    print(f"buffer_loop: {text}")
    sys.exit(1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    data_file = folder / "buffer_loop.txt"
    if not data_file.exists():
        fail("ngspice wrote no buffer_loop.txt")
    data = np.loadtxt(data_file)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        fail(f"buffer_loop.txt has shape {data.shape}")
    time = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    rise = FIRST_EDGE + 0.05e-9 + PERIOD * np.arange(LAST_CAPTURE + 2)
    if time[-1] < rise[-1] - 0.3e-9:
        fail(f"the transient stopped at {time[-1]:.4g} s")

    def at(name, when):
        return np.interp(when, time, w[name])

    # read the codes before the clock falls
    cycles = np.arange(LAST_CAPTURE + 1)
    code = ((at("qh", rise[cycles] + 7e-9) > dvdd / 2).astype(int)
            - (at("ql", rise[cycles] + 7e-9) > dvdd / 2).astype(int))

    # read the residue held on each C_res just after it opens
    held = np.full(len(cycles), np.nan)
    phase = np.zeros(len(cycles))
    for name, sign, plates in (("tra", 1, ("ratp", "rabp", "ratn", "rabn")),
                               ("trb", -1, ("rbtp", "rbbp", "rbtn", "rbbn"))):
        above = w[name] > dvdd / 2
        for i in np.where(above[:-1] & ~above[1:])[0]:
            n = int(np.floor((time[i] - FIRST_EDGE) / PERIOD))
            if 0 <= n < len(cycles):
                tp, bp, tn, bn = (at(p, time[i] + 0.15e-9) for p in plates)
                held[n] = ((tp - bp) - (tn - bn)) / STEP_V
                phase[n] = sign

    # read C_nc and the buffer's output at the end of each window
    window_end = rise[cycles + 1] - 0.4e-9
    across = ((at("bop", window_end) - at("sp", window_end)) - (at("bon", window_end) - at("sn", window_end))) / STEP_V
    output = (at("bop", window_end) - at("bon", window_end)) / STEP_V

    captured = np.arange(FIRST_CAPTURE, LAST_CAPTURE + 1)
    if np.isnan(held[captured]).any():
        fail("a C_res capture was not found (TRA or TRB never fell in some cycle)")
    print("buffer_loop: cycle code held(steps) across_C_nc(steps)")
    for n in captured:
        print(f"buffer_loop: {n:5d} {code[n]:4d} {held[n]:9.4f} {across[n]:9.4f}")
    seen = list(code[captured])
    print(f"codes_as_planned = {int(seen == PLANNED_CODES)}")
    if not {-1, 0, 1} <= set(seen):
        fail(f"the codes {seen} do not run through +1, 0 and -1")

    # compare each flip with the change of held residue it asks for
    shares = []
    for n in captured[1:]:
        asked = held[n] - held[n - 1]
        if abs(asked) >= LEAST_CHANGE:
            shares.append(100 * (across[n] - across[n - 1]) / asked)
    if len(shares) < 6:
        fail(f"only {len(shares)} flips change the held residue by {LEAST_CHANGE} step or more")
    shares = np.array(shares)
    worst = shares[np.argmax(np.abs(shares - 100))]
    print(f"delivered_pct = {worst:.3f}")
    print(f"delivered_mean_pct = {shares.mean():.3f}")
    print(f"flips = {len(shares)}")

    # fit the output against the held residue, the code and the A/B phase
    terms = np.column_stack([held[captured], code[captured], phase[captured], np.ones(len(captured))])
    coef, *_ = np.linalg.lstsq(terms, output[captured], rcond=None)
    print(f"buffer_gain = {coef[0]:.5f}")
    print(f"buffer_code_step = {coef[1]:.5f}")
    print(f"buffer_ab_step = {coef[2]:.5f}")
    print(f"buffer_offset_mv = {1e3 * STEP_V * coef[3]:.4f}")
    error = output[captured] - terms @ coef
    print(f"buffer_fit_rms_step = {np.sqrt(np.mean(error ** 2)):.5f}")

    # measure common mode and power over the captures
    start, stop = rise[FIRST_CAPTURE], rise[LAST_CAPTURE + 1]
    inside = (time >= start) & (time <= stop)
    common = 0.5 * (w["bop"] + w["bon"]) - w["vcm"]
    print(f"ocm_mv = {1e3 * np.median(common[inside]):.3f}")
    print(f"ocm_pk_mv = {1e3 * np.abs(common[inside]).max():.3f}")
    power = -np.trapezoid(w["i_avdd"][inside] * w["avdd"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    print(f"power_run_mw = {1e3 * power:.4f}")


if __name__ == "__main__":
    main()
