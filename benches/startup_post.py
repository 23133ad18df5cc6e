#!/usr/bin/env python3
"""Measures the startup bench (benches/startup.sp). Prints settle_us, mean_after_pct and the final figures used.

Each condition is read once per cycle: the op-amp's output common mode and V_int at the sampling instant, the
buffer's output common mode at the end of its window, and the mean AVDD current over the cycle. settle_us is the
time from the ramp's end (1 us) to the end of the last cycle in which any condition failed; a core that has not
settled over the run's last 16 cycles gives no figure.

V_int is held to the loop's envelope at half scale: discrete-time runs of the loop stay within -0.9 to +2.8
steps over the RC spread (kTs 0.83 to 1.23), gamma 0.78 to 1 and the DAC's excess delay, and the transistor loop
read 2.91 steps at tt. The bound of 4 steps leaves room for the continuous-time loop at the other corners and lies
inside the op-amp's linear range (5 steps), so an integrator that has not settled, or sits at its limit, fails.
"""

import os
import sys
from pathlib import Path

import numpy as np

PERIOD, FIRST_EDGE, RAMP, VCM, STEP_V = 15.625e-9, 1.0e-9, 1.0e-6, 0.6, 0.1
ENVELOPE_STEPS = 4.0
COLUMNS = ["dp", "dn", "vop", "von", "bop", "bon", "i_avdd"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    half = float(os.environ["SIGNOFF_DVDD"]) / 2
    data = np.loadtxt(folder / "startup.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        print(f"startup: startup.txt has shape {data.shape}")
        sys.exit(1)
    time = data[:, 0]
    w = {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}
    cycles = int(round((time[-1] - FIRST_EDGE) / PERIOD))
    rise = FIRST_EDGE + 0.05e-9 + PERIOD * np.arange(cycles + 1)

    def at(name, when):
        return np.interp(when, time, w[name])

    sample = rise[:cycles] + 0.2e-9
    opamp_cm = (at("vop", sample) + at("von", sample)) / 2
    vint = (at("vop", sample) - at("von", sample)) / STEP_V
    buffer_cm = (at("bop", rise[1:] - 0.4e-9) + at("bon", rise[1:] - 0.4e-9)) / 2
    current = np.array([-np.mean(w["i_avdd"][(time >= a) & (time < a + PERIOD)]) for a in rise[:cycles]])
    final = current[-16:].mean()
    bad = ((np.abs(opamp_cm - VCM) > 0.02) | (np.abs(buffer_cm - VCM) > 0.02) |
           (np.abs(current - final) > 0.05 * abs(final)) | (np.abs(vint) > ENVELOPE_STEPS))
    # A core still moving over the last 16 cycles has not settled within the run: no figure.
    if bad[-16:].any():
        np.savetxt(folder / "startup_cycles.txt", np.column_stack([rise[:cycles], vint, opamp_cm, buffer_cm, current]),
                   header="t vint opamp_cm buffer_cm i_avdd", fmt="%.6g")
        print(f"startup: not settled by the end of the run (V_int {vint[-16:].min():.2f} to {vint[-16:].max():.2f} steps)")
        sys.exit(1)
    last_bad = np.where(bad)[0]
    settle = max(0.0, (rise[last_bad[-1] + 1] - RAMP)) if len(last_bad) else 0.0
    code = (at("dp", rise[:cycles] + PERIOD / 2) > half).astype(int) - (at("dn", rise[:cycles] + PERIOD / 2) > half).astype(int)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"mean_after_pct = {100 * abs(code[-64:].mean() - 0.5):.4f}")
    print(f"opamp_cm_final_mv = {1e3 * (opamp_cm[-16:].mean() - VCM):.3f}")
    print(f"buffer_cm_final_mv = {1e3 * (buffer_cm[-16:].mean() - VCM):.3f}")
    print(f"i_avdd_final_ma = {1e3 * final:.4f}")
    print(f"vint_peak_after_steps = {np.abs(vint[-64:]).max():.4f}")
    np.savetxt(folder / "startup_cycles.txt", np.column_stack([rise[:cycles], code, vint, opamp_cm, buffer_cm, current]),
               header="t V vint opamp_cm buffer_cm i_avdd", fmt="%.6g")


if __name__ == "__main__":
    main()
