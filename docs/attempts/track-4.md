# track, attempt 4 (qcore redrawn by hand, wider always-on gates)

- Runs: `signoff sim signoff/sawnec.toml track` on 2026-12-21 on the layout commits named, qcore extracted
  from layout/qcore.py (the P half by coordinates, the N half its mirror image), the other cells schematic.
- Figures (track_err_pct, row 1%):

| Circuit | tt | slow | cold | fast |
|---|---|---|---|---|
| attempt 3's circuit on the old layout (clean-clone CI of commit ae07cc8) | 0.91 | 2.52 | 2.16 | 0.02 |
| redrawn qcore, always-on gates 2 and 1 um (commit aa68a85) | not run | 1.81 | not run | not run |
| redrawn qcore, always-on gates 8 and 4 um (commit 8864ea2) | not run | 0.0945 | not run | not run |
| the same with 6 um replica ties (commit 7034276, kept) | 0.437 | not run | 0.220 | 0.023 |

- What the runs showed: the bootstrap gate net now carries 15.6 fF of wire (57 fF before), and with the
  plates that the top plates drag held by 8 and 4 um gates (design notes, item 67) they relax within the
  tracking window. The row is met at every corner run; the CI figures of this landing are in the README.
