"""Noise-coupling fit on a synthetic loop"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loopfit  # noqa: E402

GAMMA, K, DAC_DELAY, THRESHOLD = 0.9, 1.0, 0.1, 0.6


def run_loop(u, c0, c1):
    """Discrete-time loop in steps: V_int, the codes and the residues, with the DAC's excess delay."""
    cycles = len(u)
    vint = np.zeros(cycles + 1)
    code = np.zeros(cycles + 3, dtype=int)
    residue = np.zeros(cycles + 3)
    # index i + 2 holds cycle i, so cycles -2 and -1 read as zero
    for i in range(cycles):
        if i > 0:
            vint[i] = (vint[i - 1] + K * u[i - 1] - K * (1 - DAC_DELAY) * code[i] - K * DAC_DELAY * code[i - 1]
                       + c0 * (residue[i + 1] - residue[i]) + c1 * (residue[i] - residue[i - 1]))
        y = vint[i] - GAMMA * code[i + 1]
        code[i + 2] = 1 if y > THRESHOLD * GAMMA else -1 if y < -THRESHOLD * GAMMA else 0
        residue[i + 2] = y - GAMMA * code[i + 2]
    return vint, code[2:], residue[2:]


def fitted(u, c0, c1, noise=0.0, ramp=True):
    vint, code, residue = run_loop(u, c0, c1)
    # add a read error on V_int at each sampling instant
    vint = vint + noise * np.random.default_rng(7).standard_normal(len(vint))
    cycles = np.arange(8, len(u) - 1)
    return loopfit.fit(vint, code, residue, cycles, u=u if ramp else None)


RAMP = np.linspace(-0.75, 0.75, 256)
SINE = 0.6 * np.sin(2 * np.pi * np.arange(256) / 128)
HALF_SCALE = np.full(256, 0.5)


def test_ramp_recovers_both_parts():
    found = fitted(RAMP, 0.85, 0.15)
    print(f"ramp: c0 {found['c0_loop']:.4f}, c1 {found['c1_loop']:.4f}, gamma {found['gamma']:.4f}")
    assert found["separable"]
    assert abs(found["c0_loop"] - 0.85) < 0.02
    assert abs(found["c1_loop"] - 0.15) < 0.02
    assert abs(found["gamma"] - GAMMA) < 0.02
    assert abs(found["dac_delay"] - DAC_DELAY) < 0.02


def test_sine_with_read_error():
    # 0.3 mV differential at each sampling instant
    found = fitted(SINE, 0.85, 0.15, noise=0.003)
    print(f"sine, 0.3 mV read error: c0 {found['c0_loop']:.4f}, c1 {found['c1_loop']:.4f}")
    assert found["separable"]
    assert abs(found["c0_loop"] - 0.85) < 0.02
    assert abs(found["c1_loop"] - 0.15) < 0.02


def test_held_residue_recovers_both_parts():
    found = fitted(RAMP, 0.85, 0.15)
    assert abs(found["c0_hold"] - 0.85) < 0.02
    assert abs(found["c1_hold"] - 0.15) < 0.02


def test_swapped_sign_reads_outside_the_row():
    for u in (RAMP, SINE):
        found = fitted(u, -0.85, -0.15)
        print(f"swapped sign: c0 {found['c0_loop']:.4f}")
        assert not 0.5 < found["c0_loop"] < 1.5


def test_half_scale_dc():
    # At half scale the 1.2-step dead zone gives a ten-cycle pattern, enough to tell c0 from c1 without noise.
    found = fitted(HALF_SCALE, 0.85, 0.15, ramp=False)
    print(f"half scale: c0 {found['c0_loop']:.4f}, c1 {found['c1_loop']:.4f}, cond {found['loop_cond']:.1f}")
    assert found["separable"]
    assert abs(found["c0_loop"] - 0.85) < 0.02

    # With the sign swapped the pattern is too short, and the fit must say so.
    found = fitted(HALF_SCALE, -0.85, -0.15, ramp=False)
    print(f"half scale, swapped sign: cond {found['loop_cond']:.3g}")
    assert not found["separable"] or not 0.5 < found["c0_loop"] < 1.5


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            print(f"{name}: running")
            test()
            print(f"{name}: passed")
