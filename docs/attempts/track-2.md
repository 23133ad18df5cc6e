# track, attempt 2 (the op-amp of revision 2; the SC buffer's reset without a loop)

- Runs: `signoff sim signoff/sawnec.toml track --corner tt` and `--corner cold` on the schematic netlists, five
  pairs of runs on 2026-12-20 while the cells changed (build/s_track, s2 to s5, not kept), and eight scratch
  runs of the same deck cut to 90 ns with more nodes saved.
- Figures (track_err_pct, row 1%):

| Circuit | tt | cold |
|---|---|---|
| op-amp of revision 2, buffer reset through 2 um gates | 13.2 | not run |
| reset gates 16 um, 300 Ohm between buffer and C_nc | 0.07 | 5.2 |
| reset without a loop (outputs shorted, inputs to VCM), 300 Ohm | 0.19 | 1.72 |
| reset without a loop, no resistor (kept) | 1.19 | 1.09 |
| the same with 8 um input gates | 1.19 | 1.08 |
| 32 um output short (16 um kept) | 1.61 | 0.10 |
| kept circuit, bench step over 2 ns instead of 100 ps (bench not kept) | 1.51 | 0.58 |

- What the waveforms showed: with the first reset, V_int rang near 300 MHz for several cycles after the
  bench's step, because the buffer in reset ran at unity feedback through its reset gates (design note 41).
  With the kept circuit the ringing is gone; V_int overshoots the bench's 100 ps charge step by about
  0.35 step at tt and is still moving 0.07 step/ns at the sampling instant 11 ns later, and the top plates
  follow it about 0.3 ns late, which is the 1.2%. The 300 Ohm resistors removed the overshoot at tt but
  cost the SC buffer its margin at cold (buffer_pm_dm 47.6 degrees, row 55), so they are not kept.
- At tt the op-amp slews for about 6 ns after the bench's step (V_int from -7 steps, where the step's
  feedthrough leaves it, to +1.9) and overshoots by 0.5 step when the slewing ends, with the same shape when
  C_nc is tied to VCM instead of the buffer; a stronger output short helps cold, where V_b's recovery through
  the short is the slow part, and not tt. A slower bench edge did not help at tt either.
- Next: the op-amp's slew recovery after a step into its summing node with C_nc held by the shorted buffer
  (the overshoot), or a bench step that enters as an injection does, through C_nc, rather than through
  a 1 pF capacitor with a 100 ps edge.
- The clean-clone CI run of this landing (reset short fingered as 2 x 8 um): 1.11 tt, 1.39 slow, 1.40 cold,
  0.07 fast.
