# nc_lag, attempt 4 (qcore redrawn by hand)

- Runs: `signoff sim signoff/sawnec.toml ncgain --corner tt` on 2026-12-21, qcore extracted from the redrawn
  layout (the P half by coordinates, the N half its mirror image), the other cells schematic.
- Figures:

| Circuit | gain_error_pct | lag_pct | gamma_fit | residue span (steps) |
|---|---|---|---|---|
| old layout (clean-clone CI of commit ae07cc8), one-term fit | -56.2 | not measured | 3.1 | - |
| redrawn qcore, always-on gates 2 and 1 um (commit aa68a85) | +1.49 | 0.83 | - | 0.83 |
| redrawn qcore, always-on gates 8 and 4 um (commit b45f622) | - | 2.2 | - | - |
| the same with 6 um replica ties (commit 7034276, kept) | -2.61 | 3.08 | 0.73 | 0.53 |

- What the runs showed: with the buffer's inputs and the C_res plates kept from every switching net, the gain
  comes back within its row and the lag falls from 5 to 8% to between 0.8 and 3.1%. The wider always-on gates
  that tracking needs (track-4.md) raised the lag to 3.1% and narrowed the residue's span, so whether the
  lag moved in the circuit or in the fit, which has fewer distinct residues to work with, is not yet known.
- Best figure: 0.83% at tt with the narrow gates, which miss track at slow (1.81%); with the kept circuit
  3.08% at tt. The row stays pending.
- Next: ncgain with a wider residue span (a larger ramp) to tell the two apart, then the SC buffer's own
  settling after a flip (V_b[n] = 0.994 r[n] - 0.059 r[n-1] on the schematic, design notes item 68).
