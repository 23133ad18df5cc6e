# comparator_offset_h and _l, attempt 1 (the bench's start state and guard, on the extracted qcore)

- Runs: the comparator bench at cold on 2026-12-21, seeds 1 to 10 run one by one from signoff's deck with the
  kit's mismatch sections, qcore extracted from the layout of commit 05352df, the other cells schematic.
- What changed in the bench first: the search bracket is forced for 0.5 ns and checked at t = 0 (it had started
  at 5.4 and 38 mV when the operating point fell back to a transient one), the guard cycle follows an idle cycle
  and is checked within 1 mV, a transient operating point in 1 ns steps replaces ngspice's default, and the
  default solver replaces KLU, with which the nominal cold run stopped.
- Figures (mV; no entry: no figure):

| seed | offset_h | offset_l | decision (ns) | note |
|---|---|---|---|---|
| 1 | -8.896 | -8.963 | 2.040 | only with the new transient operating point |
| 2 | -8.424 | -3.846 | 2.067 | |
| 3 | -9.340 | +1.712 | 2.137 | |
| 4 | | | | stopped at 161.09 ns, timestep too small on VREFP, CH within 0.3 mV of its threshold |
| 5 | +0.246 | +0.688 | 2.065 | |
| 6 | -7.652 | -3.000 | 2.067 | |
| 7 | | -4.627 | | CH's decisions contradict one another by more than 2 mV (its history) |
| 8 | -8.893 | +1.717 | 2.068 | |
| 9 | -9.271 | -5.637 | 2.085 | through the transient operating point |
| 10 | | | | stopped at 239.0 ns, timestep too small on VCM |

- What the runs showed: of the 13 and 12 runs that CI lost on commit ae07cc8, the bracket's start and the
  operating point are mended; the seeds that ran give a sigma of 3.45 mV (CH, 7 seeds) and 3.84 mV (CL, 8 seeds)
  against the 6 mV row, but a run that stops voids its corner's figure, so the rows stay unmeasured at cold.
- Next: a search that never tests within a few tenths of a mV of a level that fired, and qcore's reference
  switching at cold; the redrawn qcore's figures are in the README's CI run.
