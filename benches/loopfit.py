"""Noise-coupling coefficients fitted from a transistor run.

Each step of V_int is fitted, in steps (0.1 V differential), as

    V_int[n+1] - V_int[n] = k*u - k1*V[n-1] - k2*V[n-2] + c0*(r[n] - r[n-1]) + c1*(r[n-1] - r[n-2])

where k2 carries the part of the period that the DAC still drives with the code of two cycles back, and c1 the
part of each injection that lands after the next sampling instant. Left out, either term's charge lands on
whichever other term correlates with it: without c1, a loop with c0 = 0.85 and c1 = 0.15 read c = 0.971 and
gamma 0.79.

Two residues are used. From V_int and the codes, r[n] = V_int[n] - gamma*(V[n-1] + V[n]), so every error made
while the residue forms and is captured counts against c. gamma is found by a line search, with the other
terms solved by least squares at each trial, which keeps the fit far better conditioned than one with free
products c0*gamma and c1*gamma. From the volts held on C_res after it opens, r[n] is read directly: blind to
capture errors, but it needs no gamma.
"""

import numpy as np

# Above this condition number (columns scaled to unit length) c0 and c1 are not told apart.
SEPARABLE_COND = 100.0
# gamma is searched far beyond its physical range, because a drawn coupling that follows the code reads as a
# large gamma (3.35 on the extracted qcore of 05352df); an optimum at either end gives no figure.
GAMMA_RANGE = (0.2, 5.0)


def _solve(columns, target):
    matrix = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    error = target - matrix @ coef
    return coef, float(error @ error), matrix


def _condition(matrix):
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        return np.inf
    return float(np.linalg.cond(matrix / norms))


def fit(vint, code, held, cycles, u=None):
    """vint[n], code[n] = V[n] and held[n] (r on C_res) in steps; cycles: the n to fit, each n >= 3.
    u[n] is the input over period n in full scale where it moves, or None for a DC input.

    Returns a dict:
      c0_loop, c1_loop  on-time and lagged parts of c from V_int and the codes; c_loop = c0_loop + c1_loop
      gamma             the array's gamma from the same fit
      loop_cond         condition number of that fit at its optimum, gamma's column included
      separable         True where loop_cond is below SEPARABLE_COND and gamma lies inside GAMMA_RANGE
      k, dac_delay      k1 + k2, and k2 / (k1 + k2)
      c0_hold, c1_hold  the same two parts against the held residue; c_hold = c0_hold + c1_hold
    """
    n = np.asarray(cycles)
    if n.min() < 3 or n.max() + 1 >= len(vint):
        raise ValueError("the fit needs three cycles before and one after each cycle")
    vint, code, held = (np.asarray(x, dtype=float) for x in (vint, code, held))
    step = vint[n + 1] - vint[n]
    drive = [np.ones(len(n))] if u is None else [np.ones(len(n)), np.asarray(u, dtype=float)[n]]

    # drop the delayed code where it tells nothing apart from the rest
    codes = [code[n - 1], code[n - 2]]
    if np.linalg.matrix_rank(np.column_stack(drive + codes)) < len(drive) + 2:
        codes = codes[:1]
    at = len(drive) + len(codes)

    # residue from V_int and the codes
    def residue(m, gamma):
        return vint[m] - gamma * (code[m - 1] + code[m])

    def trial(gamma):
        on_time = residue(n, gamma) - residue(n - 1, gamma)
        lagged = residue(n - 1, gamma) - residue(n - 2, gamma)
        return _solve(drive + codes + [on_time, lagged], step)

    # search gamma on a grid, then by golden section
    grid = np.linspace(*GAMMA_RANGE, 241)
    best = int(np.argmin([trial(g)[1] for g in grid]))
    inside = 0 < best < len(grid) - 1
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    for _ in range(50):
        left, right = low + 0.382 * (high - low), high - 0.382 * (high - low)
        if trial(left)[1] < trial(right)[1]:
            high = right
        else:
            low = left
    gamma = 0.5 * (low + high)
    coef, _, matrix = trial(gamma)
    c0, c1 = coef[at], coef[at + 1]

    # conditioning with gamma's own column
    slope = -(c0 * (code[n] - code[n - 2]) + c1 * (code[n - 1] - code[n - 3]))
    cond = _condition(np.column_stack([matrix, slope]))

    k1 = -coef[len(drive)]
    k2 = -coef[len(drive) + 1] if len(codes) > 1 else 0.0

    # residue held on C_res
    hold, _, _ = _solve(drive + codes + [held[n] - held[n - 1], held[n - 1] - held[n - 2]], step)
    return {"c0_loop": c0, "c1_loop": c1, "c_loop": c0 + c1, "gamma": gamma, "loop_cond": cond,
            "separable": bool(inside and cond < SEPARABLE_COND), "k": k1 + k2, "dac_delay": k2 / (k1 + k2),
            "c0_hold": hold[at], "c1_hold": hold[at + 1], "c_hold": hold[at] + hold[at + 1]}
