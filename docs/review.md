# Sawnec: the project's review table

One row for each finding of the design review of the plan (R1 to R12), and for each case of the second review
of the plan, with the test or run that shows it fixed, its figure and its state. Figures are schematic
simulations; the run that made each is named (CI: the `signoff run signoff/sawnec.toml` of `make check`).

Run named "pre-CI": `signoff run signoff/sawnec.toml -j 8` in the work tree on 2026-12-19/20 (the first commit,
with reltol 1e-4 in every bench), schematic netlists. The ncgain figures were measured again from that run's
own waveforms after its post-processing was corrected (its fast run had stopped with too few cycles in range).
CI's run of the landing recomputes all of them.

## Design review of the plan

| # | finding | test or run that shows it fixed | figure | state |
|---|---|---|---|---|
| R1 | NC polarity inverted in the plan | modulator prints nc_loop_c in the real loop (row nc_loop, tt); ncgain prints a signed gain; the wiring rule is in cells/integrator.sp (NCP from BOP, the P-side residue, into the summing node fed by INP) | CI of this landing: nc_loop_c 1.033 at tt (1.014 slow, 1.063 cold, 1.022 fast, not judged there), with the loop fit holding the DAC's excess delay (design notes, item 51) | shown: polarity right and the row met at tt |
| R2 | overload is routine; SNDR budget from 66 dB | the model's sndr_ideal_db, overload_pct, peak V_int and residue; opamp_loop's swing_v; ncgain's residue range | pre-CI swing_v (+-V per side at 1% closed-loop gain drop): 0.513 tt, 0.367 slow, 0.414 cold, 0.560 fast; peak V_int in the modulator 2.0 steps (tt), residue 0.87 | model part pending (model not built) |
| R3 | C_p misbooked; c never corrected for C_p | ncgain defines c per volt of residue; C_nc/C_int = 1.02 is set for the summing-node leak only; the model's gamma from the extracted qcore | ncgain gamma_fit 0.78 (tt) | shown on the schematic; the extracted gamma waits for the qcore layout (pending) |
| R4 | comparators latched at capture | phases bench: CK falls before the capturing C_res opens (gap_ck_tr); ncgain runs phasegen's real sequence | pre-CI gap_ck_tr at least 0.39 ns (fast); min_gap_ns 0.327 tt, 0.501 slow, 0.474 cold, 0.226 fast | shown (schematic) |
| R5 | summing-node leak invisible to the planned bench | ncgain measures the step of V_int with Rin + 1 kOhm and Rdac terminated, not the charge through C_nc | CI of this landing: gain_error_pct +1.6 tt, +0.7 slow, +2.1 cold, +2.7 fast (row +-5%) | shown (schematic); the extracted quantizer is not yet in sawnec.toml (pending qcore_layout) |
| R6 | ncgain definition would pass a bad loop | ncgain fits c over the cycles whose residue lies within +-2 steps, with the offset printed apart (offset_mv), the DAC's excess delay as a term of its own and the lag from the held residue | CI of this landing: fit residual about 0.004 step at tt; lag_pct 6.6 tt, 8.0 slow, 7.9 cold, 1.4 fast | shown; nc_lag missed at three corners (pending) |
| R7 | SNDR record could read 8 dB low | the model's windowed record (Blackman-Harris, 65,536 points) | - | pending (model not built) |
| R8 | op-amp and buffer allocations | power row; modulator prints each supply's current | pre-CI power 2.080 mW at tt (AVDD 1.608 mA, DVDD 0.125 mA), references 29.4 uA apart; buffer 5% settling 4.6 ns into the stand-in load but about 10 ns into the real integrator | power met; buffer settling missed with the real load (pending scbuffer_settling) |
| R9 | the 30 uV noise stretch | noise bench (.noise estimate) at every corner; the model adds C_res kT/C | pre-CI vn_in_uvrms 42.5 tt, 49.6 slow, 40.1 cold, 37.2 fast | stretch, printed unmet as expected |
| R10 | mid-rail switches and a switch in the input path | no switch in the input path (cells/integrator.sp); DAC references through single devices of 16 Ohm at tt; long-channel mid-rail gates in qcore and the DAC; `make ron`: every mid-rail switch of qcore and the DAC over 0.2 to 1.0 V at cold (docs/ron-cold.md) | make ron on 2026-12-20, commit c9473b3 (schematic devices): the DAC's VCM gates 788 Ohm at 0.6 V (1168 at worst), the C_res bottom gates 1.7 to 2.8 kOhm, the 4/0.5 um transmission gates 4.2 to 5.9 kOhm, the bootstrapped sampling switch 303 Ohm at 0.6 V (200 fF bootstrap capacitor); every switch conducts over the whole range | shown (schematic devices at cold) |
| R11 | a 7 ns delay line | phases bench: order and gaps at all four corners (row phases) | min_gap_ns 0.226 ns at fast (row 0.2) | shown |
| R12 | power-up never simulated | dac decodes DP.DN as 0; startup runs the whole core with the clock from t = 0 (rows startup and startup_mean); `make sweeps` starts the core from the integrator at the rails and from the bubble state (docs/sweeps.md) | make sweeps at tt on commit 90c0d60 (extracted qcore): from the rails V_int is back within +-5 steps after 17 cycles, from the bubble state at once; the last 32 codes average exactly half scale in both; from the bubble state VREFP gives a 13.4 mA peak in the first nanosecond (3.1 mA at every later DAC edge), not yet explained | start cases shown at tt; the bubble state's reference peak pending (bubble_ref_peak) |

## Second review of the plan

| case | what was run | figure | state |
|---|---|---|---|
| 1. ncgain and nc_loop_c can't see errors made while the residue is extracted | Both benches now take the residue from V_int at the sampling instant and the codes, r = V_int - gamma*(V[n-1] + V[n]), with gamma fitted (benches/loopfit.py); the C_res-volts figure is printed apart (nc_hold_c, hold_error_pct). The case held: the top-plate switch's charge scales the sampled V_int by about 1.13, which the C_res form cannot see | pre-CI tt: ncgain +1.6% from V_int and codes against -6.0% from the C_res volts | fixed in both benches |
| 2. a low-RC chip on 1.08 V clips the integrator | project row opamp_swing (F5), which replaced opamp_swing_low_rc: opamp_loop's gain at +-0.25 V per side at every corner on AVDD 1.08 V, with the loop scaled to 0.1 V a step | CI of this landing: a025_db 69.5 tt, 64.9 slow, 70.4 cold, 71.4 fast (row 50 dB) | met; the model's SNDR at both RC extremes comes with the model |

## Review of the first whole circuit (revision 2)

Figures named "dev" come from single-bench runs in the work tree on 2026-12-20 (`signoff sim signoff/sawnec.toml
BENCH --corner C`, schematic netlists), made while the revision was built; "CI" is the clean-clone run of
`.ci/run` for this landing, whose table the README holds. Every figure is on the schematic netlists unless it
says extracted.

| # | finding | test or run that shows it fixed | figure | state |
|---|---|---|---|---|
| F1 | top-plate switch dead at mid-rail at cold | bootstrapped NMOS sampling switch (qboot), 4/0.13 um with a 200 fF bootstrap capacitor; wider mid-rail gates on the array side; bench track (project row track) on the extracted qcore | clean-clone CI of commit ae07cc8 (qcore extracted): track_err_pct 0.91 tt, 2.52 slow, 2.16 cold, 0.02 fast; 0.80 tt and 0.88 cold on the schematic (docs/attempts/track-3.md) | missed at slow and cold after three attempts (pending) |
| F2 | nc_gain passed by two cancelling errors | sampling gain made signal-independent (bootstrapped switch) and C_res captured by its bottom switch first; ncgain prints gain_error_pct, lag_pct and hold_error_pct apart; the loop fit holds the DAC's excess delay (design notes, item 51) | CI of this landing: gain_error_pct +1.6 tt, +0.7 slow, +2.1 cold, +2.7 fast (row +-5%) | met at every corner; judged on the schematic qcore (pending qcore_layout) |
| F3 | SC buffer slews; a third of each injection a period late | capture hung on the decision (cells/phasegen.sp), loop scale halved, recycling folded-cascode buffer (cells/scbuffer.sp); the lag read from the held residue with the DAC's delay in the fit | buffer_loop: 99 to 101% delivered 9 ns after the flip; CI of this landing: lag_pct 6.6 tt, 8.0 slow, 7.9 cold, 1.4 fast; nc_loop_c 1.033 at tt | nc_loop met; the lag that remains is negative (an overshoot taken back): nc_lag missed, docs/attempts/nc_lag-2.md (pending) |
| F4 | margins and decision time judged on stand-ins | opamp_loop breaks the loop inside the real assembly; buffer_loop holds qcore itself and drives C_nc into the real integrator; the comparator bench holds the integrator's op-amp, the SC buffer, bias and DAC (V_int set through a summing-node servo); every bench simulates the extracted qcore | clean-clone CI of commit ae07cc8: opamp pm_dm 64.8 deg (cold), pm_cm 48.6 (fast); buffer pm_dm 62.2 (cold), pm_cm 83.0 (fast); decision 2.10 ns at cold in the core (1.78 ns on qcore alone) | benches shown on their real neighbours; comparator_time missed in the core (pending) |
| F5 | op-amp swing at low RC on 1.08 V | loop scaled to 0.1 V a step (Rdac 32 kOhm); op-amp of revision 2 (200/0.3 um driver, loads at L = 2 um); project row opamp_swing (a025_db at every corner, AVDD 1.08 V) replaces opamp_swing_low_rc. The old row asked +-0.42 V, which was +-4.2 steps of the first cut; the new one asks +-5 steps at four corners instead of one, so no gate is eased | CI of this landing: a025_db 69.5 tt, 64.9 slow, 70.4 cold, 71.4 fast; crossings 62.7 to 70.2 dB | met at every corner |
| F6 | NC_OFF could short a flipped C_res | NC_OFF's second synchroniser flop takes it at d2, when both flip phases are low; BRST = NCS and neither flip phase; in reset the buffer's outputs are shorted and its inputs held at VCM; `make sweeps` toggles NC_OFF mid-cycle while converting | make sweeps at tt on commit 90c0d60 (extracted qcore): NC_OFF set mid-cycle 32 and cleared a quarter into cycle 64; V_int peaks at 1.52 and 1.23 steps within 8 cycles of each toggle and stays within its own envelope at once (settling 0 cycles, row of architecture section 7: 8) | shown at tt |
| F7 | phases measured at phasegen's pins | phases bench reads the switches' gates inside qcore; the planted fault comparators_in_evaluation (CK's NOR without START) must fail the phases row | dev fault run at tt: min_gap_ns -1.76 (caught) | shown |
| F8 | .ci/run on Debian's own Python | .ci/run makes build/venv with whichever python3 comes first and installs numpy>=2 there | a venv from /usr/bin/python3 (3.13) installed NumPy 2 | shown |
| F9 | CI time | KLU in every transient deck, reltol 1e-3 in the whole-core transients and the comparator bench, a 3 us start-up run, vntol 100 uV in the modulator deck | clean-clone run of .ci/run for commit ae07cc8: 88 minutes on 8 cores (84 in sawnec.toml's spec check) | over 60 minutes: pending ci_time |
| F10 | comparator offset against the halved step | dead zone 1.2 steps; comparator of revision 2; project rows comparator_offset_h and _l (sigma over 10 seeds at every corner) on the bench with the real neighbours and a 45 mV search | clean-clone CI of commit ae07cc8: 13 and 12 of 40 runs give no figure on the extracted qcore, so not measured; on the schematic CL 7.00 mV cold and 6.38 tt, CH 4.70 and 4.59 (single-bench runs) | missed (pending) |
| F11 | ladder taps for a half-scale C_DAC1 | C_DAC1 drawn as two half units, one switched between VCM and VREFP or VREFN, one held at VCM | ncgain and modulator on the new array | shown on the schematic |
| F12 | CI time and tolerance | reltol 1e-3 only in modulator, startup and the comparator bench; ncgain and track keep 1e-4 | the 1e-3 check at the new scale: design notes, item 24 | shown |

## Review of the drawn quantizer in the loop

qcore was redrawn by hand (layout/qcore.py: the P half placed by coordinates, the N half its mirror image) and
every bench that holds it simulates its extraction. "Single runs" are `signoff sim signoff/sawnec.toml BENCH`
runs on 2026-12-21 on the commits named; "CI" is the clean-clone run of `.ci/run` named in the README.

| # | finding | test or run that shows it fixed | figure | state |
|---|---|---|---|---|
| G1 | noise coupling lost on the extracted qcore (C_DAC1 plates and track gates beside the buffer's inputs) | ncgain on the extracted qcore at every corner, printing the buffer's output fitted against the held residue, the code and the A/B phase; nc_loop from the modulator; the coupling table in docs/qcore-layout.md | CI run of commit 85e8282: the buffer's code and A/B terms at most 0.036 and 0.001 step at every corner (-0.639 and 0.070 on the old layout); gain_error_pct -4.41 tt, -12.05 slow, no figure at cold (the fit cannot tell c0 from c1 on the ramp's 0.7 steps of residue), -1.27 fast; coupling table: each charge node at most 0.05 fF to a switching net | the drawn couplings are gone; nc_gain missed at slow and cold, nc_lag missed at tt and cold (pending sawnec:spec:nc_*) |
| G2 | supply rejection 38 dB on the extracted qcore (P/N asymmetry of the buffer's nets) | psrr, 10 seeds, every corner, on the extracted qcore; the coupling table's pairs and supply couplings | CI run of commit 85e8282, worst of 10 seeds: 66.2 dB tt, 63.4 slow, 64.7 cold, 68.9 fast (37.7 before); coupling table: pairs within 1.2%, supply couplings within 0.03 fF of the twin's | shown |
| G3 | decision 2.10 ns at cold in the core (CK's driver and 66 fF of wire) | comparator bench in the whole core at cold (locked comparator_time); qcore.toml alone | CI run of commit 85e8282: 1.879 ns at cold in the whole core, 1.711 ns on qcore alone (signoff/qcore.toml); CK driven by a buf_8, with 45.7 fF of wire | comparator_time met; CK's 30 fF wire target missed (pending ck_wire) |
| G4 | tracking 2.5% at slow (57 fF on the bootstrap gate net) | track at every corner on the extracted qcore; bootstrap devices beside their switch, always-on gates 8 and 4 um | CI run of commit 9b8bb44: track_err_pct 0.567 tt, 0.184 cold, 0.073 slow, 0.015 fast; the bootstrap gate net carries 15.6 fF of wire (57 before) | shown (docs/attempts/track-4.md) |
| G5 | the DAC's charge depends on its transitions | dac bench (isi_pct) and project row dac_isi, every corner | CI run of commit 9b8bb44 (DAC schematic): isi_pct 0.024 tt, 0.036 slow, 0.036 cold, 0.031 fast (2.02 at cold before) | shown |
| G6 | comparator bench loses its search when the operating point falls back to a transient one | the bracket forced for 0.5 ns and checked at t = 0; the guard cycle after an idle cycle and checked within 1 mV; a transient operating point in 1 ns steps | single run at tt before the fix (commit 05352df, extracted): no figure, bracket at 5.4 and 38 mV; after it: offsets -3.55 and -3.07 mV, decision 1.33 ns. CI run of commit 85e8282 at cold: guard V_int within 0.03 mV of its target, offsets -7.69 and -7.50 mV, decision 1.879 ns | shown on the nominal runs; the offset rows' mismatch runs moved to make mismatch for CI's time (pending comparator_offset) |
| G7 | nc_loop cannot see a late injection | loopfit.py fits c0 and c1 with gamma by line search; nc_loop judges c0; tests/test_loopfit.py | the test recovers c0 0.8500 and c1 0.1500 on a synthetic loop, a swapped sign reads -0.85; CI run of commit 85e8282: ncgain's c0 0.976 and c1 -0.020 at tt; the modulator's nc_loop_c (c0) 0.965 at tt | shown |
| G8 | two recorded checks could not fail | make crossings runs psrr's 10 seeds and the record says so; startup_post.py bounds V_int by 4 steps (inside the op-amp's range), tests/test_startup_post.py | the test's 4.5-step V_int fails the startup row; crossings not yet rerun on this circuit | start-up bound shown; crossings record pending |
| G9 | the layout script was a channel router | layout/qcore.py placed by coordinates and mirrored, DRC zero, LVS matched, coupling table | CI run of commit 85e8282: signoff/qcore.toml SIGNOFF PASS (DRC zero, LVS matched, the fault cap_units_exchanged caught); docs/qcore-layout.md: every pair and charge-node target met | shown, except CK's wire and the comparator blocks' own channels (pending ck_wire) |
| G10 | buffer_loop judged settling against its own final value | buffer_loop compares the charge across C_nc with the residue held on C_res while qcore runs from phasegen with decided codes | single run at tt on the old extracted core (commit 05352df): delivered_pct -57.9; CI run of commit 85e8282 at cold: delivered_pct 81.7 on the worst flip, 97.9 on the mean, buffer_gain 0.83 | the bench judges against the held residue and can fail; no row holds delivered_pct yet |

Smaller points: the gap from the last flip phase's fall to the buffer reset's closing with NC_OFF raised is now
read by phases and counts in its row (0.03 ns at first, 0.37 ns at tt and 0.27 at fast after the fix, design
notes item 73).
