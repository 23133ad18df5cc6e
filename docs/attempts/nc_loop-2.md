# Noise-coupling rows, attempt 2 (revision 2: decision-timed capture, recycling SC buffer)

- Run: the clean-clone run of `.ci/run` on 2026-12-20 (`signoff run signoff/sawnec.toml`), schematic netlists;
  ncgain on its ramp of the whole loop (27 fitted cycles), modulator over 224 cycles at half scale.
- Figures: ncgain gain_error_pct -4.7 tt, -6.2 slow, -9.9 cold, -1.5 fast (row nc_gain +-5%); lag_pct 31 tt,
  67 slow, 68 cold, 16 fast (row nc_lag 2%); nc_loop_c at tt 1.130 (row 0.9 to 1.1), and 1.18 slow, 1.19 cold, 1.12 fast (not judged there); with a lagged term the totals c0 + c1 read 0.94 tt to 0.98 at the other corners, so the second part of each injection comes back a period later (c1 about -0.19): an overshoot, not a lag.
- What changed since attempt 1: the buffer delivers 99 to 101% of a 4-step change within 9 ns of the flip on
  its own bench (buffer_loop, real integrator), against 64 to 77% before; the capture starts one stage after
  the decision, which gives the buffer about 10 ns.
- Why the lag still reads high: on the track bench at tt, V_int itself is still about 3% short of its final
  value 11 ns after an injection, because the first-cut op-amp settles slowly into C_nc and the array, and the
  ramp bench fits its lagged term on only 27 cycles, whose codes are mostly 0 near the ramp's middle.
- Next: the op-amp of revision 2, and a ramp long enough (or two ramps) for the lagged term to be told apart.
