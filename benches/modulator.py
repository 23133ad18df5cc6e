#!/usr/bin/env python3
"""Sawnec modulator bench (architecture, section 6): the whole core on transistors, DC input at half scale.

Runs benches/modulator.sp through $SIGNOFF_HEADER (models, corner, {vdd}, {dvdd}) and $SIGNOFF_NETLIST (the leaf
cells) in $SIGNOFF_DIR, then measures the saved waveforms. Every figure comes from that one transient, on the
schematic netlists. Prints `name = value`:

  mean_code        mean of the code V = DP - DN over cycles 32..255 (224 codes)
  mean_error_pct   100 * |mean_code - Vin,diff / 0.8 V|  (rows dc_mean_tt and dc_mean)
  power_mw         AVDD and DVDD power over the same window (row power); i_avdd_ma, i_dvdd_ma apart
  ref_ua           current drawn from VREFP over the window, printed apart from the power
  nc_loop_c        the on-time part c0 of the noise-coupling coefficient fitted in the loop (benches/loopfit.py),
                   with the residue taken from V_int at each sampling instant and the codes, so errors made while the
                   residue forms and is captured count against it, and with terms for the lagged part c1 and the
                   DAC's excess delay; not printed where the codes do not tell c0 and c1 apart
  nc_loop_c1       the lagged part c1 from the same fit; nc_loop_cond its condition number
  nc_hold_c        c0 + c1 fitted against the volts held on C_res after it opens (architecture section 6's form)
  nc_hold_lag_pct  100*|c1|/(c0 + c1) from that fit: the part of each injection that lands a period late
  dac_delay_pct    the part of each period that the code of two cycles back still drives (the DAC's excess delay)
  gamma_fit        the array's gamma, where the codes move enough to tell it; k_ts the integrator's k*Ts
  vint_peak_steps  largest |V_int| at a sampling instant, in steps (0.1 V differential)

Exits non-zero when ngspice fails or a waveform is missing. --cycles N (at least 24) shortens the run while
designing, with its window from an eighth of the way in (the configuration always runs the full 256 cycles).
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopfit  # noqa: E402

PERIOD = 15.625e-9          # 64 MHz
FIRST_EDGE = 1.0e-9         # the bench clock's first rising edge starts here (10% point)
STEP_V = 0.1                # one quantizer step on V_int, differential
FULL_SCALE_V = 0.8          # full scale, peak differential
VIN_DIFF = 0.4              # the bench's input: half scale
WINDOW = (32, 256)          # cycles whose codes count: the last 224 of 256

COLUMNS = ["clk", "dp", "dn", "vop", "von", "tra", "trb", "ratp", "rabp", "ratn", "rabn",
           "rbtp", "rbbp", "rbtn", "rbbn", "i_avdd", "i_dvdd", "i_refp", "i_refn", "i_vcm"]


def fail(text):
    print(f"modulator bench: {text}")
    sys.exit(1)


def deck_text(root, cycles):
    """The bench deck with the header and the cells ahead of it, and the project's includes made absolute."""
    lines = (root / "benches" / "modulator.sp").read_text().split("\n")
    body = "\n".join(lines[1:])
    body = re.sub(r"(?m)^\.include\s+(cells/\S+)", lambda m: f".include {root / m[1]}", body)
    if cycles != 256:
        stop = FIRST_EDGE + cycles * PERIOD
        body = re.sub(r"(?m)^\.tran\s+(\S+)\s+\S+", lambda m: f".tran {m[1]} {stop:.6g}", body)
    return "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}", body])


def simulate(root, folder, cycles):
    deck = folder / "modulator_run.sp"
    deck.write_text(deck_text(root, cycles))
    log = folder / "modulator_ngspice.log"
    print(f"modulator: simulating {cycles} cycles of the whole core in {folder}", flush=True)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = re.search(r"(?m)^.*(Error|ERROR|Fatal|Timestep too small|simulation\(s\) aborted).*$", text)
    if done.returncode or trouble:
        fail(f"ngspice did not finish cleanly ({trouble[0].strip()[:160] if trouble else f'exit {done.returncode}'}); "
             f"see {log}")
    data_file = folder / "modulator.txt"
    if not data_file.exists():
        fail(f"ngspice wrote no waveforms; see {log}")
    data = np.loadtxt(data_file)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        fail(f"{data_file} has {data.shape} columns, not {2 * len(COLUMNS)}")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def at(time, wave, when):
    return np.interp(when, time, wave)


def mean_over(time, wave, start, stop):
    """Time average of a waveform between two instants (trapezoids over ngspice's uneven steps)."""
    inside = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[inside], [stop]])
    w = np.concatenate([[at(time, wave, start)], wave[inside], [at(time, wave, stop)]])
    return np.trapezoid(w, t) / (stop - start)


def falls(time, wave, level):
    above = wave > level
    index = np.where(above[:-1] & ~above[1:])[0]
    return time[index] + (wave[index] - level) * (time[index + 1] - time[index]) / (wave[index] - wave[index + 1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cycles", type=int, default=256, help="cycles to simulate (256 in the configuration)")
    args = parser.parse_args()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_DVDD"):
        if name not in os.environ:
            fail(f"${name} is not set: run this bench through signoff")
    root, folder = Path.cwd(), Path(os.environ["SIGNOFF_DIR"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = args.cycles
    time, w = simulate(root, folder, cycles)
    if time[-1] < FIRST_EDGE + cycles * PERIOD * 0.999:
        fail(f"the transient stopped at {time[-1]:.4g} s")

    rise = FIRST_EDGE + 0.05e-9 + PERIOD * np.arange(cycles + 1)   # 50% points of the clock's rising edges
    # Code pins: the DAC's flops take V[n-1] on rise n; read them mid-cycle.
    mid = rise[:cycles] + PERIOD / 2
    dac_code = (at(time, w["dp"], mid) > dvdd / 2).astype(int) - (at(time, w["dn"], mid) > dvdd / 2).astype(int)
    first, last = WINDOW[0], min(WINDOW[1], cycles)
    if cycles != 256:
        # A shortened design run counts its codes from an eighth of the way in.
        first = min(first, cycles // 8 + 3)
    mean_code = dac_code[first:last].mean()
    print(f"mean_code = {mean_code:.6f}")
    print(f"mean_error_pct = {100 * abs(mean_code - VIN_DIFF / FULL_SCALE_V):.4f}")

    start, stop = rise[first], rise[last]
    p_avdd = -vdd * mean_over(time, w["i_avdd"], start, stop)
    p_dvdd = -dvdd * mean_over(time, w["i_dvdd"], start, stop)
    print(f"i_avdd_ma = {1e3 * p_avdd / vdd:.5f}")
    print(f"i_dvdd_ma = {1e3 * p_dvdd / dvdd:.5f}")
    print(f"power_mw = {1e3 * (p_avdd + p_dvdd):.5f}")
    print(f"ref_ua = {-1e6 * mean_over(time, w['i_refp'], start, stop):.4f}")

    # The loop's own state: V_int at each sampling instant (PS falls ~0.2 ns after the clock's 50% point), the code
    # V[n] decided in cycle n (the DAC shows it in cycle n+1), and the volts held on the C_res that captured.
    vint = (at(time, w["vop"], rise + 0.2e-9) - at(time, w["von"], rise + 0.2e-9)) / STEP_V
    code = np.append(dac_code[1:], 0)                 # code[n] = V[n]
    held = np.full(cycles, np.nan)
    for name, plates in (("tra", ("ratp", "rabp", "ratn", "rabn")), ("trb", ("rbtp", "rbbp", "rbtn", "rbbn"))):
        for moment in falls(time, w[name], dvdd / 2):
            n = int(np.floor((moment - FIRST_EDGE) / PERIOD))
            if 0 <= n < cycles:
                when = moment + 0.15e-9
                tp, bp, tn, bn = (at(time, w[p], when) for p in plates)
                held[n] = ((tp - bp) - (tn - bn)) / STEP_V
    window = np.arange(max(first, 3), last - 1)
    print(f"vint_peak_steps = {np.abs(vint[first:last]).max():.4f}")
    print(f"residue_peak_steps = {np.nanmax(np.abs(held[first:last])):.4f}")
    if np.isnan(held[window - 2]).any() or np.isnan(held[window]).any():
        fail("a C_res capture was not found in the window (TRA/TRB never fell in some cycle)")
    found = loopfit.fit(vint, code, held, window)
    print(f"nc_loop_cond = {found['loop_cond']:.2f}")
    if found["separable"]:
        print(f"nc_loop_c = {found['c0_loop']:.5f}")
        print(f"nc_loop_c1 = {found['c1_loop']:.5f}")
    else:
        print("modulator: the codes at this input do not tell the on-time and lagged parts apart; "
              "nc_loop_c is not read")
    print(f"nc_hold_c = {found['c_hold']:.5f}")
    print(f"nc_hold_lag_pct = {100 * abs(found['c1_hold']) / found['c_hold']:.4f}")
    print(f"dac_delay_pct = {100 * found['dac_delay']:.4f}")
    print(f"gamma_fit = {found['gamma']:.5f}")
    print(f"k_ts = {found['k']:.5f}")
    np.savetxt(folder / "modulator_cycles.txt", np.column_stack([np.arange(cycles), code, vint[:cycles], held]),
               header="cycle V[n] V_int[n](steps) r_held[n](steps)", fmt="%.6g")


if __name__ == "__main__":
    main()
