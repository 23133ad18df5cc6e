# nc_gain and nc_lag, attempt 2 (the op-amp of revision 2 on its real loads)

- Runs: `signoff sim signoff/sawnec.toml ncgain --corner tt` on the commit that brought the op-amp of revision 2
  (schematic netlists, reltol 1e-4, 27 fitted cycles of the ramp); and the same deck at tt in a scratch folder
  with 300 Ohm between the SC buffer and C_nc (not kept).
- Figures at tt: gain_error_pct -4.3 (row +-5, met at tt), lag_pct 34.8 (row 2), gain0_pct 129, hold_error_pct
  13.4; with the 300 Ohm resistors -3.7, 28.6, 124 and 14.2.
- What the waveforms show: in normal operation (NC_OFF = 0) V_int settles within about 3 ns of each flip at tt
  and no part of an injection is seen arriving a period late; the fit's first-period coefficient is 1.24 to
  1.29 and its lagged one -0.29 to -0.35, so the lagged term takes back what the first overstates. On a ramp,
  successive residue changes are strongly correlated, and the fit's split between c0 and c1 moves with any
  error of the other terms (k, gamma, the held residue's 13% hold error).
- The 300 Ohm resistors took the SC buffer's margin at cold from 64.5 to 47.6 degrees (buffer_loop; row 55), so
  they are not kept.
- Next: a stimulus whose residue changes are not correlated from cycle to cycle (a pseudo-random input
  sequence), so that the lagged term can be told from the first; then the hold error, which is the
  larger of the two errors that the fit sees.

## The fit corrected (design notes, item 51)

The fit's loop equation had no term for the DAC's excess delay: the code of two cycles back still drives
the integrator for about a fifth of each period (dac_delay_pct 19.9 at tt, 28.5 at cold). With that term,
and the lag taken from the held residue, where the fit stays well conditioned:

| Run (schematic) | gain_error_pct | lag_pct | hold_error_pct |
|---|---|---|---|
| ncgain at tt, the waveforms above read again | +1.6 | 6.6 | -5.9 |
| `signoff sim signoff/sawnec.toml ncgain --corner cold` | +2.1 | 7.9 | -6.5 |

nc_gain is met at both corners. The lagged coefficient is negative: about 7% of each injection is taken back
a period later, which fits V_int's overshoot after a step that the track bench shows. nc_lag stays missed.
