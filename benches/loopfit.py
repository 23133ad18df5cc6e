"""The noise-coupling coefficient fitted from a transistor run (used by the modulator and ncgain benches).

Loop equation (architecture, section 1), in steps (0.1 V differential on V_int):

    V_int[n+1] - V_int[n] = k*(u - V[n-1]) + c0*(r[n] - r[n-1]) + c1*(r[n-1] - r[n-2])

c1 carries the part of each injection that the SC buffer has not delivered by the next sampling instant; the
double zero at DC depends on c = c0 + c1, which is the coefficient reported. Two residues are used:

- from V_int and the codes: r[n] = V_int[n] - gamma*(V[n-1] + V[n]), with gamma fitted too. Any error made while
  the residue forms on the array and is captured on C_res then counts against c (second review of the plan,
  case 1). The products c0*gamma and c1*gamma are fitted as their own coefficients.
- from the volts held on C_res after it opens (the form of architecture section 6), which cannot see such errors.
"""

import numpy as np


def _solve(columns, target):
    matrix = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return coef, np.linalg.matrix_rank(matrix) == matrix.shape[1]


def fit(vint, code, held, cycles, lag=True, u=None):
    """vint[n], code[n] = V[n], held[n] = r on C_res, all in steps; cycles: the n to fit (each n >= 3).
    u[n], the input over period n in full scale, where it moves; None for a DC input (a constant term).

    lag=False fits c1 = 0: the form of architecture section 6, for a record whose codes repeat (a DC input), where
    the lagged terms are collinear with the others. Returns a dict: c_loop, c0_loop, gamma (None where the codes
    never move enough to tell it), k, c_hold, c0_hold.
    """
    n = np.asarray(cycles)
    if n.min() < 3 or n.max() + 1 >= len(vint):
        raise ValueError("the fit needs three cycles before and one after each cycle")
    step = vint[n + 1] - vint[n]
    ones = np.ones(len(n))
    dv1, dv2 = vint[n] - vint[n - 1], vint[n - 1] - vint[n - 2]
    dc1, dc2 = code[n] - code[n - 2], code[n - 1] - code[n - 3]
    if not lag:
        dv2, dc2 = 0 * dv2, 0 * dc2
    drive = [ones] if u is None else [ones, np.asarray(u)[n]]
    k_at = len(drive)
    coef, full = _solve(drive + [code[n - 1], dv1, dc1] + [dv2, dc2] * lag, step)
    if full:
        c0, c1 = coef[k_at + 1], coef[k_at + 3] if lag else 0.0
        gamma = -(coef[k_at + 2] + (coef[k_at + 4] if lag else 0.0)) / (c0 + c1) if abs(c0 + c1) > 0.05 else None
    else:
        # The codes repeat (a limit cycle at a DC input): their differences carry no information, so gamma can't be
        # told and the fit keeps the V_int terms alone, which hold the whole residue when the codes don't move.
        coef, _ = _solve(drive + [code[n - 1], dv1] + [dv2] * lag, step)
        c0, c1, gamma = coef[k_at + 1], coef[k_at + 2] if lag else 0.0, None
    hold, _ = _solve(drive + [code[n - 1], held[n] - held[n - 1]] + [held[n - 1] - held[n - 2]] * lag, step)
    return {"c_loop": c0 + c1, "c0_loop": c0, "gamma": gamma, "k": -coef[k_at],
            "c_hold": hold[k_at + 1] + (hold[k_at + 2] if lag else 0.0), "c0_hold": hold[k_at + 1]}
