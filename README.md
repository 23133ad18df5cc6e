# Sawnec

Sawnec is an analog IP for IHP SG13G2: a second-order continuous-time delta-sigma modulator for the baseband
of a radio receiver, clocked at 64 MHz with an oversampling ratio of 32 (a 1 MHz band), aiming at 60 dB SNDR.
It gets its second order of noise shaping from a single active-RC integrator by **noise coupling**: the
quantizer's error is extracted on a switched-capacitor array and injected, through an SC buffer and a
capacitor, into the integrator's summing node. The input is differential (0.8 V peak differential full
scale, through 1 kOhm per leg); the output is a tri-level code at 64 MHz on DP and DN, and a production test
mode (not built yet) will read gain and offset through a serial word. One quantizer step is 0.1 V differential on
the integrator's output and on the quantizer's top plates, which sample it through bootstrapped switches; the
residue is captured as soon as both comparators have decided.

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

Figures from the clean-clone run of `.ci/run` on 2026-12-20 for commit ae07cc8 (`make check`: `make layout`, then
`signoff run` on `signoff/qcore.toml` and on `signoff/sawnec.toml`, `-j 8`, 8 cores, 88 minutes). It ended
**SIGNOFF PASS on qcore.toml and SIGNOFF FAIL on sawnec.toml**: the psrr row, first simulated there on the extracted
qcore, missed (37.7 dB against 40) and had no row in that commit's pending list, which now holds it; every other
row that failed was listed. Every bench of `signoff/sawnec.toml` holds qcore, and qcore is simulated **extracted** from its drawn
layout (wire capacitance from Magic); the other blocks are on their **schematic** netlists with estimated wire loads.
"with qcore extracted" in the table says so. "Worst" is the worst corner (or mismatch sample). The rows not met,
and every part not built, stand in `signoff/pending` with their reasons; the model and test-mode rows wait for
those parts. CI's run of each landing prints the table anew.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator on transistors at typical: 256 cycles, DC at half scale, \|mean of last 224 codes - input\| | at most 3 | 0.4464 | %FS | tt | 0.4464 | 0.4464 | met with qcore extracted |
| Whole modulator on transistors: 256 cycles, DC at half scale, \|mean of last 224 codes - input\| | at most 3 | 0.4464 | %FS | tt | 0.4464 | 0.4464 | met with qcore extracted |
| Power from AVDD and DVDD, transistors, typical | at most 3.2 | 2.5831 | mW | tt | 2.5831 | 2.5831 | met with qcore extracted |
| SNDR in 1 MHz, -3 dBFS at 100 kHz (model, with that corner's block figures) | at least 60 |  | dB |  |  |  | not measured |
| SNDR in 1 MHz, -3 dBFS at 100 kHz (model), stretch | at least 65 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors: \|difference of the 256-cycle half-scale means\| | at most 1 |  | %FS |  |  |  | not measured |
| Noise-coupling gain, residue to injected charge, against nominal (extracted quantizer, transistor buffer) | at least -5, at most 5 |  | % |  |  |  | not measured |
| Comparator decision time at 10 mV overdrive (extracted) | at most 2 | 2.1017 | ns | cold | 2.1017 | 2.1017 | missed with qcore extracted |
| Op-amp differential phase margin with its real loads | at least 55 | 64.781 | deg | cold | 64.781 | 71.49 | met with qcore extracted |
| Op-amp common-mode (CMFB) phase margin with its real loads | at least 45 | 48.618 | deg | fast | 48.618 | 58.638 | met with qcore extracted |
| SC buffer differential phase margin in its closed loop, with its real loads | at least 55 | 62.165 | deg | cold | 62.165 | 80.676 | met with qcore extracted |
| SC buffer common-mode phase margin, with its real loads | at least 45 | 82.978 | deg | fast | 82.978 | 88.977 | met with qcore extracted |
| Bias and CMFB start-up from a 1 us supply ramp: time after the ramp until bias and output common modes stay settled | at most 2 | 0.0948 | us | cold | 0 | 0.0948 | met with qcore extracted |
| AVDD-to-input rejection at 1 MHz, worst of 10 fixed-seed mismatch samples (extracted quantizer) | at least 40 | 37.734 | dB | slow sample 7 | 37.734 | 41.957 | missed with qcore extracted |
| Input-referred noise in 1 MHz, an estimate from .noise (stretch) | at most 30 | 68.603 | uVrms | slow | 50.332 | 68.603 | missed with qcore extracted (stretch) |
| Test-mode counter: self-checking bench around the model, failures | at most 0 |  | count |  |  |  | not measured |
| Test-mode counter: outputs unknown after reset, in Icarus | at most 0 |  | count |  |  |  | not measured |
| Test-mode counter through the stock sg13g2_stdcell flow: routing violations | at most 0 |  | count |  |  |  | not measured |
| Test-mode counter: setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-mode counter: hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-mode counter: setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-mode counter: hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Noise-coupling coefficient fitted in the transistor loop (about 0.98 right, 0 off, -1 inverted) | at least 0.9, at most 1.1 | 0.65065 |  | tt | 0.65065 | 0.65065 | missed with qcore extracted |
| Share of each noise-coupling injection that lands a period late (design review F3) | at most 2 |  | % |  |  |  | not measured |
| Top plates tracking a 4-step jump of V_int: error at the sampling instant (design review F1) | at most 1 | 2.5153 | % | slow | 0.0235 | 2.5153 | missed with qcore extracted |
| Offset of the comparator at +0.06 V (CH), rms differential over 10 seeds, held in qcore (design review F10) | at most 6 |  | mV |  |  |  | not measured |
| Offset of the comparator at -0.06 V (CL), rms differential over 10 seeds, held in qcore (design review F10) | at most 6 |  | mV |  |  |  | not measured |
| Op-amp gain at +-0.25 V per side of output (5 steps), AVDD = 1.08 V (design review F5) | at least 50 | 64.863 | dB | slow vdd=1.08 | 64.863 | 70.382 | met with qcore extracted |
| Phase generator: least gap between ordered events at the switches' gates (design review R11, F7) | at least 0.2 | 0.2255 | ns | fast | 0.2255 | 0.3904 | met with qcore extracted |
| Mean code over the last 64 cycles of the 3 us start-up run, against the input (design review R12) | at most 5 | 1.5625 | %FS | slow | 0 | 1.5625 | met with qcore extracted |

The drawn quantizer core alone (`signoff/qcore.toml`, **extracted** layout; DRC zero errors and LVS matched in
the same run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Comparator decision time at 10 mV overdrive, qcore drawn and extracted | at most 2 | 1.7811 | ns | cold | 1.7811 | 1.7811 | met |

The drawn qcore meets its decision row alone, but in the whole core the extracted quantizer breaks the noise
coupling: ncgain's gain error and the loop's nc_loop_c are far off at every corner, while the same cells'
schematic reads +0.18% at tt (design notes, items 63 and 64; `extracted_loop` in `signoff/pending`). The
comparator bench now holds its real neighbours (the integrator's op-amp drives the array, with the real SC
buffer), where the extracted decision takes longer than 2 ns at cold and half of the mismatch samples stop in
their operating point. buffer_loop holds qcore itself. The crossings (`docs/crossings.md`) and the 30-seed runs
(`docs/mismatch.md`) were recorded on the schematic netlists of commit bdf1fa0, two landings back; the on-
resistance record (`docs/ron-cold.md`) and the long cases (`docs/sweeps.md`) on this landing's circuit.

## Use

Sawnec needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic and Netgen, Python 3 with NumPy,
and **signoff**, the project's sign-off command, which runs the benches at every corner and holds each
figure to the specification. Its last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.

    make demo                          # the whole modulator on transistors at typical (about 40 minutes)
    make check                         # all of CI: qcore's layout, signoff run on each configuration,
                                       # signoff/pending (88 minutes on 8 cores)
    make sim BENCH=ncgain CORNER=cold  # one bench at one corner (1 to 40 minutes)
    make layout                        # qcore's GDS in build/layout and docs/qcore-layout.png (5 seconds)
    make crossings                     # each block's shortest bench at the crossings, into docs/crossings.md
                                       # (46 minutes with two jobs)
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

The quantizer core's layout (made by `make layout` from layout/qcore.py): the capacitor array on top with
its ring of dummies, P side on the left and N side mirrored on the right, and the switch, comparator and
logic rows under it.
