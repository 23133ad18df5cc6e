# opamp_swing_low_rc, attempt 1 (first whole circuit)

- Run: `signoff sim signoff/sawnec.toml opamp_loop --corner fast --at vdd=1.08` (2026-12-19), schematic.
- Figure: a042_db = 42.3 dB (row 50 dB): the op-amp's incremental gain at +-0.42 V per side of output,
  fast process, low RC, -20 C, AVDD 1.08 V.
- Cause: at 1.02 V the output PMOS of the class-A second stage keeps 60 mV; no output stage of this kind
  holds its gain there.
- Next: rescale the loop so that V_int swings less per step at low RC (larger C_int or a smaller
  quantizer step on V_int), or a rail-to-rail output stage.
