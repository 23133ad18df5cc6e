# nc_lag, attempt 3 (a class-AB op-amp, and the extracted qcore)

- Runs: `signoff sim signoff/sawnec.toml ncgain --corner tt` and `--corner cold` on 2026-12-20: the class-AB
  op-amp on its own branch (candidate/opamp-class-ab, schematic netlists), and this landing's cells with and
  without qcore's layout key.
- Figures:

| Circuit | corner | gain_error_pct | lag_pct |
|---|---|---|---|
| this landing's cells, schematic qcore | tt | +0.18 | 6.9 |
| class-AB op-amp, schematic (branch) | tt | +1.46 | 5.7 |
| class-AB op-amp, schematic (branch) | cold | +1.33 | 5.4 |
| this landing's cells, extracted qcore | tt | -44.9 | 16.7 |

- What the runs showed: the class-AB output stage removes V_int's slew and overshoot after an injection, and
  the lag falls by about a fifth; the rest is the SC buffer's own settling after each flip, which takes 7 to
  10 ns to come within 2% (buffer_loop's t98_ns). On the extracted qcore the loop is broken (design notes,
  item 64), so its lag figure means nothing until that is found.
- Best figure: 5.4% (cold, class-AB branch, schematic); the row stays pending after three attempts.
- Next: the extracted loop first, then the SC buffer's settling after a flip (its slew current and the
  common-mode kick, pending buffer_cm_kick).
