"""The noise-coupling coefficient fitted from a transistor run (used by the modulator and ncgain benches).

Loop equation (architecture, section 1), in steps (0.1 V differential on V_int), with the DAC's excess delay:

    V_int[n+1] - V_int[n] = k*u - k1*V[n-1] - k2*V[n-2] + c0*(r[n] - r[n-1]) + c1*(r[n-1] - r[n-2])

The DAC's pulse for V[n-1] starts a little after the sampling instant, so for the first part of each period
the code of two cycles back still drives the integrator: k2 / (k1 + k2) is that part of the period. Left out,
its charge lands on whichever other term correlates with it, and the first fits here read a lag of 30% or
more and c 13% high (design notes, item 51).

c1 carries the part of each injection that the SC buffer has not delivered by the next sampling instant. Two
residues are used:

- from V_int and the codes: r[n] = V_int[n] - gamma*(V[n-1] + V[n]), with gamma fitted too. Any error made while
  the residue forms on the array and is captured on C_res then counts against c (second review of the plan,
  case 1). The product c0*gamma is fitted as its own coefficient. With both the delay and a lagged term this
  form is badly conditioned (condition numbers of 200 to 300 on 27 cycles), so it is fitted without c1.
- from the volts held on C_res after it opens (the form of architecture section 6), which cannot see capture
  errors but tells the lag: c0 and c1 are fitted there.
"""

import numpy as np


def _solve(columns, target):
    matrix = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coef, np.linalg.matrix_rank(matrix) == matrix.shape[1]


def fit(vint, code, held, cycles, u=None):
    """vint[n], code[n] = V[n], held[n] = r on C_res, all in steps; cycles: the n to fit (each n >= 3).
    u[n], the input over period n in full scale, where it moves; None for a DC input (a constant term).

    Returns a dict: c_loop (from V_int and the codes), gamma (None where the codes never move enough to tell it),
    k, dac_delay (the part of the period that the code of two cycles back still drives), c_hold = c0_hold +
    c1_hold (from the held residue), c0_hold and c1_hold.
    """
    n = np.asarray(cycles)
    if n.min() < 3 or n.max() + 1 >= len(vint):
        raise ValueError("the fit needs three cycles before and one after each cycle")
    step = vint[n + 1] - vint[n]
    ones = np.ones(len(n))
    drive = [ones] if u is None else [ones, np.asarray(u)[n]]
    codes = [code[n - 1], code[n - 2]]
    # Drop the delayed code where the codes repeat and it tells nothing apart from the others.
    if not _solve(drive + codes, step)[1]:
        codes = codes[:1]
    at = len(drive) + len(codes)
    dv1 = vint[n] - vint[n - 1]
    dc1 = code[n] - code[n - 2]
    coef, full = _solve(drive + codes + [dv1, dc1], step)
    if full:
        c0 = coef[at]
        gamma = -coef[at + 1] / c0 if abs(c0) > 0.05 else None
    else:
        # The codes repeat (a limit cycle at a DC input): their differences carry no information, so gamma can't be
        # told and the fit keeps the V_int term alone, which holds the whole residue when the codes don't move.
        coef, _ = _solve(drive + codes + [dv1], step)
        c0, gamma = coef[at], None
    k1 = -coef[len(drive)]
    k2 = -coef[len(drive) + 1] if len(codes) > 1 else 0.0
    hold, _ = _solve(drive + codes + [held[n] - held[n - 1], held[n - 1] - held[n - 2]], step)
    return {"c_loop": c0, "gamma": gamma, "k": k1 + k2, "dac_delay": k2 / (k1 + k2),
            "c_hold": hold[at] + hold[at + 1], "c0_hold": hold[at], "c1_hold": hold[at + 1]}
