# track, attempt 1 (revision 2, bootstrapped sampling switch)

- Runs: `signoff sim signoff/sawnec.toml track --corner tt` and `--corner cold` (2026-12-20), schematic; and three
  eight-cycle variants of the same deck at cold in build/scratch.
- Figures: track_err_pct 0.6 at tt and 3.6 at cold (row 1%); g_mean 0.998 and 0.994; g_spread_pct 1.4 and 1.5.
- What was tried at cold: the C_res array-side gates widened from 2 um to 4 um (top) and 8 um (bottom), and the
  C_DAC1 VCM gates to 4 um (4.9% to 3.6%); the sampling switch at 4 um instead of 2 um (about 3.3%); the C_res top gates
  at 8 um (about 2.9%; the variants were read by a quick script with the same definition). None reaches 1%.
- What the waveforms show: before the switch opens the top plates follow V_int within 2 mV on each side, but
  in the first cycle after a jump the sampled difference lands 0.13 step (13 mV differential) below V_int, and
  the settled cycles alternate by about 0.02 step with the C_res in the array. V_int itself is still moving by
  about 0.05 step per ns at that instant, because the op-amp has not settled the bench's injection.
- Next: find what moves the differential top-plate voltage at the sampling instant while V_int slews (the
  bootstrap capacitor's charge sharing, or the op-amp output's kick when the array leaves it), and measure the
  jump at the instant the real injection lands rather than 5 ns after the edge.
- The clean-clone CI run (with the revised SC buffer, which drives C_nc and holds V_b = 0 in this bench) read
  7.5% tt, 30% slow, 36% cold and 2.0% fast. There, V_int itself overshoots after the bench's step: at cold it
  reads 1.96 steps at the sampling instant of the first cycle (1.35 once settled) while the top plates read
  0.58, so the figure is dominated by the integrator's settling into its loads, not by the switch. The same
  overshoot fits the noise-coupling rows (nc_loop_c 1.13 with c1 about -0.19, docs/attempts/nc_loop-2.md).
  Next: the op-amp of revision 2 on its real loads, then this bench again.
