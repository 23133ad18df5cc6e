"""Startup measurement: a core that settles passes, and a V_int beyond the loop's envelope fails."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD, FIRST_EDGE, STOP = 15.625e-9, 1.0e-9, 2.001e-6


def write_run(folder, vint_steps):
    """A run whose supplies, common modes and current have settled, with V_int(t) in steps as given."""
    time = np.arange(0.0, STOP, 100e-12)
    phase = ((time - FIRST_EDGE) % (2 * PERIOD)) < PERIOD
    # codes alternate between +1 and 0: a mean of 0.5, the bench's half-scale input
    dp = np.where(phase, 1.2, 0.0)
    dn = np.zeros_like(time)
    vint = vint_steps(time) * 0.1
    vop, von = 0.6 + vint / 2, 0.6 - vint / 2
    bop = bon = np.full_like(time, 0.6)
    current = np.full_like(time, -2e-3)
    columns = [dp, dn, vop, von, bop, bon, current]
    data = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(folder / "startup.txt", data)


def measure(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_DVDD="1.2")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], env=env,
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return done.returncode, figures


def test_settled_core_passes(tmp_path):
    write_run(tmp_path, lambda t: 1.0 + 1.5 * np.sin(2 * np.pi * t / (3 * PERIOD)))
    status, figures = measure(tmp_path)
    assert status == 0
    assert figures["settle_us"] == pytest.approx(0.0)
    assert figures["mean_after_pct"] < 5


def test_vint_beyond_envelope_fails(tmp_path):
    # V_int at 4.5 steps to the end: inside the old 8-step bound and the op-amp's range, outside the envelope
    write_run(tmp_path, lambda t: np.where(t > 1.5e-6, 4.5, 1.0))
    status, figures = measure(tmp_path)
    assert status != 0
    assert "settle_us" not in figures


def test_late_excursion_sets_settle_time(tmp_path):
    write_run(tmp_path, lambda t: np.where((t > 1.4e-6) & (t < 1.5e-6), -4.2, 1.0))
    status, figures = measure(tmp_path)
    assert status == 0
    assert 0.45 < figures["settle_us"] < 0.6


def test_garbled_run_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("1e-9 0.6 1e-9\n2e-9 0.6\n")
    status, figures = measure(tmp_path)
    assert status != 0
    assert "settle_us" not in figures
