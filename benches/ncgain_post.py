#!/usr/bin/env python3
"""Measures the ncgain bench (benches/ncgain.sp) from the waveforms it wrote in $SIGNOFF_DIR. Prints:

  gain_error_pct    100*(c0 + c1 - 1), with the residue from V_int and the codes (benches/loopfit.py)
  nc_loop_c         c0 from the same fit: the part of each injection delivered before the next sampling instant
  nc_loop_c1        c1 from the same fit: the part that lands a period late
  loop_cond         that fit's condition number (c0 and c1 are told apart below loopfit.SEPARABLE_COND)
  lag_pct           100*|c1|/(c0 + c1) with the residue held on C_res: the share of each injection that lands a
                    period late (or, negative c1, is taken back)
  gain0_pct         100*c0 with the held residue
  hold_error_pct    100*(c0 + c1 - 1) with the residue taken as the volts held on C_res (blind to capture errors)
  dac_delay_pct     the part of each period that the code of two cycles back still drives (the DAC's excess delay)
  gamma_fit         the array's gamma from the loop fit
  buffer_gain       the buffer's output at the end of its window, fitted against the residue held on C_res,
  buffer_code_step  the code V[n] (steps per unit code)
  buffer_ab_step    and the A/B phase (+1 for C_res A, -1 for B), all in steps
  offset_mv         that fit's offset, in mV differential
  fit_cycles        cycles whose new and replaced residues lie inside +-2 steps
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopfit  # noqa: E402

PERIOD, FIRST_EDGE, STEP_V = 15.625e-9, 1.0e-9, 0.1
COLUMNS = ["inp", "inn", "vop", "von", "qh", "ql", "bop", "bon", "tra", "trb",
           "ratp", "rabp", "ratn", "rabn", "rbtp", "rbbp", "rbtn", "rbbn"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    limit = 2.0
    data = np.loadtxt(folder / "ncgain.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        print(f"ncgain: ncgain.txt has shape {data.shape}")
        sys.exit(1)
    time = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    cycles = int((time[-1] - FIRST_EDGE) / PERIOD) - 1
    rise = FIRST_EDGE + 0.05e-9 + PERIOD * np.arange(cycles + 1)

    def at(name, when):
        return np.interp(when, time, w[name])

    vint = (at("vop", rise + 0.2e-9) - at("von", rise + 0.2e-9)) / STEP_V
    # the input over each period, in full scale (0.8 V differential)
    u = np.array([np.mean(np.interp(np.linspace(a, a + PERIOD, 64), time, w["inp"] - w["inn"])) for a in rise[:cycles]]) / 0.8
    # V[n]: the SR latches hold the decision of cycle n until the next one; read them before the clock falls.
    code = (at("qh", rise[:cycles] + 7e-9) > dvdd / 2).astype(int) - (at("ql", rise[:cycles] + 7e-9) > dvdd / 2).astype(int)
    vb = (at("bop", rise[1:] - 0.4e-9) - at("bon", rise[1:] - 0.4e-9))
    held = np.full(cycles, np.nan)
    phase = np.zeros(cycles)
    for name, sign, plates in (("tra", 1, ("ratp", "rabp", "ratn", "rabn")),
                               ("trb", -1, ("rbtp", "rbbp", "rbtn", "rbbn"))):
        above = w[name] > dvdd / 2
        for i in np.where(above[:-1] & ~above[1:])[0]:
            n = int(np.floor((time[i] - FIRST_EDGE) / PERIOD))
            if 0 <= n < cycles:
                tp, bp, tn, bn = (at(p, time[i] + 0.15e-9) for p in plates)
                held[n] = ((tp - bp) - (tn - bn)) / STEP_V
                phase[n] = sign
    # A cycle counts where the residue it adds to the loop, and the one it replaces, lie inside the range.
    chosen = np.array([n for n in range(3, cycles - 1)
                       if np.all(np.isfinite(held[n - 2:n + 1])) and np.all(np.abs(held[n - 1:n + 1]) <= limit)])
    if len(chosen) < 16:
        print(f"ncgain: only {len(chosen)} cycles with the residue inside +-{limit} steps")
        sys.exit(1)
    found = loopfit.fit(vint, code, held, chosen, u=u)
    print(f"loop_cond = {found['loop_cond']:.2f}")
    if found["separable"]:
        print(f"gain_error_pct = {100 * (found['c_loop'] - 1):.4f}")
        print(f"nc_loop_c = {found['c0_loop']:.5f}")
        print(f"nc_loop_c1 = {found['c1_loop']:.5f}")
        print(f"gamma_fit = {found['gamma']:.5f}")
    else:
        print("ncgain: the ramp did not tell the on-time and lagged parts apart; gain_error_pct is not read")
    print(f"lag_pct = {100 * abs(found['c1_hold']) / found['c_hold']:.4f}")
    print(f"gain0_pct = {100 * found['c0_hold']:.4f}")
    print(f"hold_error_pct = {100 * (found['c_hold'] - 1):.4f}")
    print(f"dac_delay_pct = {100 * found['dac_delay']:.4f}")

    # fit the buffer's output against the held residue, the code and the A/B phase
    terms = np.column_stack([held[chosen], code[chosen], phase[chosen], np.ones(len(chosen))])
    coef, *_ = np.linalg.lstsq(terms, vb[chosen] / STEP_V, rcond=None)
    print(f"buffer_gain = {coef[0]:.5f}")
    print(f"buffer_code_step = {coef[1]:.5f}")
    print(f"buffer_ab_step = {coef[2]:.5f}")
    print(f"offset_mv = {1e3 * STEP_V * coef[3]:.4f}")
    error = vb[chosen] / STEP_V - terms @ coef
    print(f"buffer_fit_rms_step = {np.sqrt(np.mean(error ** 2)):.5f}")
    print(f"fit_cycles = {len(chosen)}")
    print(f"residue_span_steps = {np.nanmax(np.abs(held[3:])):.4f}")
    np.savetxt(folder / "ncgain_cycles.txt", np.column_stack([np.arange(cycles), code, vint[:cycles], held, vb]),
               header="cycle V[n] V_int[n] r_held[n] V_b[n](V)", fmt="%.6g")


if __name__ == "__main__":
    main()
