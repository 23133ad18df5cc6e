# track, attempt 3 (the sampling switch, the drawn qcore, a class-AB op-amp)

- Runs: `signoff sim signoff/sawnec.toml track --corner tt` and `--corner cold` on 2026-12-20, first on the
  schematic netlists with estimated wire loads, then with qcore's layout key (the extracted qcore); the class-AB
  op-amp was run on its own branch (candidate/opamp-class-ab) with the 2 um switch.
- Figures (track_err_pct, row 1%):

| Circuit | tt | cold |
|---|---|---|
| attempt 2's circuit (2/0.13 um sampling switch), schematic | 1.11 | 1.40 |
| 4/0.13 um switch, schematic | 0.80 | 0.88 |
| 6/0.13 um switch, schematic (not kept: sampling gain 2% low at cold) | 0.68 | 0.70 |
| 4 um switch, extracted qcore, 100 fF bootstrap capacitor | 1.23 | 8.46 |
| the same with a 200 fF bootstrap capacitor (kept) | not run | 1.90 |
| class-AB op-amp, 2 um switch, schematic (branch, not in this landing) | 0.19 | not run |

- What the runs showed: the 2 um switch's 770 Ohm at mid-rail at cold (`make ron`) left the top plates about
  0.3 ns behind a V_int that was still moving at the sampling instant. On the drawn qcore the bootstrap's gate
  and plate nets carry 22 to 30 fF of wire each, which cut the boosted gate drive of a 100 fF capacitor to
  about 65% of AVDD: at cold the switch was slow and its resistance followed the signal (g_spread 8.2%).
  With the class-AB op-amp, V_int no longer slews for 6 ns and overshoots after the bench's step, which
  removes most of the error at tt.
- Best figures: 0.80 tt and 0.88 cold on the schematic with the 4 um switch; on the extracted qcore this
  landing's CI run gives the figures in signoff/pending. The row stays pending after three attempts.
- Next: the class-AB op-amp on the extracted qcore, and the bootstrap's gate and plate nets wired locally.
