# nc_gain, attempt 1 on the redrawn qcore (clean-clone CI run of commit 85e8282)

- Run: the ncgain bench of `signoff run signoff/sawnec.toml` in a clean clone of commit 85e8282 (qcore extracted
  from the hand-drawn layout, the other cells schematic), 2026-12-21.
- Figures:

| corner | gain_error_pct | lag_pct | nc_loop_c (c0) | c1 | loop_cond | buffer_gain | buffer_code_step | buffer_ab_step | residue span (steps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -4.41 | 3.25 | 0.976 | -0.020 | 55 | 0.963 | -0.017 | -0.0001 | 0.49 |
| slow | -12.05 | 0.29 | 0.785 | 0.094 | 11 | 0.925 | -0.029 | -0.0011 | 0.53 |
| cold | no figure | 12.6 | no figure | no figure | 168 | 0.953 | -0.036 | -0.0001 | 0.69 |
| fast | -1.27 | 1.48 | 0.973 | 0.015 | 48 | 0.977 | +0.002 | +0.0001 | 1.14 |

- What the run showed: the code and A/B terms of the buffer's output fell from -0.639 and 0.070 step (old
  layout) to at most 0.036 and 0.001, so the drawn couplings of design review G1 are gone. What remains is the
  buffer's own gain against the held residue (0.925 at slow) and a fit whose ramp spans only 0.5 to 1.1 steps of
  residue (architecture section 6 asks +-0.25 to +-2): at cold the on-time and lagged parts cannot be told apart.
- Next: a ramp that spans the residue range the bench is defined over, then the SC buffer's gain at slow (its
  1/(A0 beta) and the flip gates' resistance at 85 C, pending qcore_flip_gates).
