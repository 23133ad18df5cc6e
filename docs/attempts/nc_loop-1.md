# nc_loop, attempt 1 (first whole circuit)

- Run: `signoff run signoff/sawnec.toml` in the work tree (pre-CI run, 2026-12-19), modulator bench, tt,
  256 cycles, schematic netlists.
- Figure: nc_loop_c = 0.829 (row 0.9 to 1.1). The same record with a lagged term: c0 + c1 = 1.08;
  against the volts on C_res: 0.517. At slow 0.587, at fast 0.891 (not judged there).
- Cause: the SC buffer settles to 5% in about 10 ns into the real integrator (its own bench, against a
  stand-in load: 4.6 ns), so about a third of each injection arrives after the next sampling instant,
  which the fit of architecture section 6's form (no lagged term) books as a smaller c. The 48-cycle runs
  had read 1.03 because their codes repeated (1, 0, 1, 0) and left only the V_int terms in the fit.
- Next: a faster buffer (about twice gm*beta, some 0.5 mW more, inside the 3.2 mW row), or an earlier
  capture that gives the buffer more of the period.
