# Sawnec

Sawnec is an analog IP for IHP SG13G2: a second-order continuous-time delta-sigma modulator for the baseband
of a radio receiver, clocked at 64 MHz with an oversampling ratio of 32 (a 1 MHz band), aiming at 60 dB SNDR.
It gets its second order of noise shaping from a single active-RC integrator by **noise coupling**: the
quantizer's error is extracted on a switched-capacitor array and injected, through an SC buffer and a
capacitor, into the integrator's summing node. The input is differential (0.8 V peak differential full
scale, through 1 kOhm per leg); the output is a tri-level code at 64 MHz on DP and DN, and a production test
mode (not built yet) will read gain and offset through a serial word. IBIAS takes 10 uA, sourced into the pin
from AVDD. One quantizer step is 0.1 V differential on the integrator's output and on the quantizer's top
plates, which sample it through bootstrapped switches; the residue is captured as soon as both comparators
have decided.

## Block diagram

```
 INP ─Rs(bench)─Rin─┐      ┌──C_int──┐            top plates (C_DAC1, C_DAC2, C_res A|B)
                    ├─sum──┤ op-amp  ├── V_int ──▶ qcore: SC array ─▶ 2 × StrongARM + SR ─▶ QH/QL
 INN ─Rs(bench)─Rin─┘  ▲ ▲ └─────────┘                 │ residue on C_res A|B             │
                       │ └──── C_nc ◀── scbuffer ◀─────┘ (flip-around, unity)            │
                       └────── Rdac ◀── dac (tri-level NRZ, retimed on CLK rise) ◀─────────┘──▶ DP, DN
 CLK, DONE ─▶ phasegen (sg13g2_stdcell) ─▶ PS PT CK TRA TRB FLA FLB BRST, CKD   NC_OFF ─▶ phasegen
 IBIAS ─▶ bias ─▶ op-amp, scbuffer
```

One block a file in `cells/`: `bias.sp`, `opamp.sp`, `scbuffer.sp`, `qcore.sp` with `comparator.sp`,
`dac.sp`, `phasegen.sp` (the leaf cells of the sign-off configuration), and the levels above,
`integrator.sp` and `sawnec_core.sp`. Benches are plain ngspice decks in `benches/` (with small Python
measurements where a deck writes waveforms). The plan is in the specification and architecture documents
that the project was given; `docs/review.md` holds the project's review table, and `docs/design-notes.md`
each design failure with its cause and fix.

## Results

Every bench of `signoff/sawnec.toml` holds qcore, simulated **extracted** from its hand-drawn layout (wire
capacitance from Magic); the other blocks are **schematic** netlists with estimated wire loads. The figures below
("CI") come from the clean-clone run of `.ci/run` on 2026-12-22 for commit 0bd1955, with an empty HOME, which
took 79.2 minutes on 8 cores (the budget is 60; pending ci_time). That commit set trtol 20 in the modulator,
start-up, ncgain and track decks (`docs/design-notes.md`, item 98), so their figures differ a little from the
runs before it. Every row not met, and every
part not built, stands in `signoff/pending`.

| Row | Limit | Figures (worst first) | Source | Status |
|---|---|---|---|---|
| Whole modulator at typical, \|mean - input\| over the last 224 codes | at most 3 %FS | 0.000 | CI | met |
| The same at every corner | at most 3 %FS | 0.446 fast, 0.000 tt, slow and cold | CI | met |
| Power at typical | at most 3.2 mW | 2.603 | CI | met |
| Noise-coupling gain (nc_gain) | within +-5 % | -11.94 slow, -4.38 tt, -1.24 fast; ncgain gives no figure at cold | CI | missed at slow and cold |
| Late share of each injection (nc_lag) | at most 2 % | 13.2 cold, 3.29 tt, 1.49 fast, 0.51 slow | CI | missed at cold and tt |
| Noise coupling in the loop (nc_loop, tt) | 0.9 to 1.1 | 0.965 (c0 of the two-part fit) | CI | met |
| Comparator decision time, whole core, cold | at most 2 ns | 1.879 | CI | met |
| Op-amp phase margin, differential | at least 55 deg | 65.4 cold, 68.0 fast, 72.2 tt, 74.9 slow | CI | met |
| Op-amp phase margin, common mode | at least 45 deg | 48.7 fast, 54.0 tt, 58.3 cold, 58.6 slow | CI | met |
| Op-amp gain at +-0.25 V per side (opamp_swing, 1.08 V) | at least 50 dB | 64.9 slow, 67.5 tt, 68.6 fast, 70.4 cold | CI | met |
| SC buffer phase margin, differential | at least 55 deg | 63.7 cold, 81.4 fast, 81.6 tt; no figure at slow | CI | fails at slow, where buffer_loop's operating point fails |
| SC buffer phase margin, common mode | at least 45 deg | 86.0 tt, 86.4 fast, 86.9 cold; no figure at slow | CI | fails at slow, where buffer_loop's operating point fails |
| Start-up settling after a 1 us ramp (2 us run) | at most 2 us | 0.376 fast, 0.126 cold, 0 tt, 0 slow | CI | met |
| Start-up mean code over the last 64 cycles | at most 5 %FS | 4.69 cold, 1.56 tt, slow and fast | CI | met; at cold one more code in 64 would miss it |
| AVDD-to-input rejection at 1 MHz, worst of 10 seeds | at least 40 dB | 63.4 slow, 64.7 cold, 66.2 tt, 68.9 fast | CI | met |
| Top plates tracking a 4-step jump | at most 1 % | 0.571 tt, 0.182 cold, 0.074 slow, 0.015 fast | CI | met |
| Phase generator's least gap at the switches' gates | at least 0.2 ns | 0.228 fast, 0.255 cold, 0.305 tt, 0.397 slow | CI | met |
| DAC transition charge, isolated +-1 against a run (dac_isi) | at most 0.1 % | 0.036 cold and slow, 0.031 fast, 0.024 tt | CI | met |
| Input-referred noise in 1 MHz (.noise estimate, stretch) | at most 30 uVrms | 66.8 slow, 56.1 tt, 55.0 cold, 49.3 fast | CI | stretch, missed |
| Model SNDR, agreement; test-mode logic and flow rows | | | | not built (pending); the SNDR row (at least 60 dB) already fails at slow and cold through the nc_gain miss there |
| Comparator offset, sigma over 10 seeds (outside CI, `make mismatch`) | at most 6 mV | not run on this circuit | | pending |

The drawn quantizer core alone (`signoff/qcore.toml`, **extracted** layout; DRC zero errors and LVS matched in
the same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator decision time at 10 mV overdrive, qcore drawn and extracted | at most 2 | 1.7112 | ns | cold | 1.7112 | 1.7112 | met |

The redrawn qcore brings the supply rejection, the decision time and the tracking back on the extracted layout,
and the couplings that had broken the noise coupling are gone (the buffer's code term fell from -0.64 to under 0.04
step). What remains open in the loop is the SC buffer's own delivery: its gain against the held residue reads 0.924
at slow, the lag 13.2% at cold, and the ncgain ramp spans too little residue to separate the on-time and late
parts there (`docs/attempts/nc_gain-1.md`). buffer_loop's operating point fails at slow. The crossings
(`docs/crossings.md`) and the 30-seed runs (`docs/mismatch.md`) are still the records of commit bdf1fa0.

## Use

Sawnec needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic and Netgen, Python 3 with NumPy and pytest,
and **signoff**, the project's sign-off command, which runs the benches at every corner and holds each
figure to the specification. Its last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.

    make demo                          # the whole modulator on transistors at typical (about an hour)
    make check                         # all of CI: the tests, qcore's layout, signoff run on each
                                       # configuration, signoff/pending (about 80 minutes on 8 cores)
    make test                          # the measurement scripts' and the coupling table's tests (seconds)
    make sim BENCH=ncgain CORNER=cold  # one bench at one corner (2 to 90 minutes)
    make layout                        # qcore's GDS in build/layout and docs/qcore-layout.png (10 seconds)
    make crossings                     # each block's shortest bench at the crossings, into docs/crossings.md
    make mismatch                      # 30 fixed seeds of the comparator and psrr benches at tt and cold,
                                       # into docs/mismatch.md (about 2 hours with two jobs)
    make ron                           # the mid-rail switches' on-resistance at cold, into docs/ron-cold.md
                                       # (a few seconds)
    make sweeps                        # overload, start from the rails and the bubble state, NC_OFF toggled,
                                       # into docs/sweeps.md (about 45 minutes at tt with two jobs)

`make check` is the test command; `.ci/run` installs what it uses and calls it. Two configurations are
run: `signoff/qcore.toml` (the drawn quantizer core: DRC, LVS, extraction and the comparator on the
extracted core alone) and `signoff/sawnec.toml` (every bench of the core at the four corners, with qcore
extracted from the same layout).

![qcore layout](docs/qcore-layout.png)

The quantizer core's layout (made by `make layout` from layout/qcore.py): the P half is placed by
coordinates and the N half is its mirror image about the vertical axis. From the bottom: the phase drivers,
the switch row with the bootstrapped sampling switches, the capacitor array in its ring of dummies, the two
comparators (CL the mirror image of CH), the bottom-plate logic and the threshold ladder. The charge nodes
(top plates, C_res plates, the SC buffer's inputs, the bootstrap gates) run in channels of their own between
VSS and VCM shields; `docs/qcore-layout.md` lists the floorplan and the coupling table from the extraction.
