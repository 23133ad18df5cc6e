# Sawnec

Sawnec is an analog IP for IHP SG13G2: a second-order continuous-time delta-sigma modulator for the baseband
of a radio receiver, clocked at 64 MHz with an oversampling ratio of 32 (a 1 MHz band), aiming at 60 dB SNDR.
It gets its second order of noise shaping from a single active-RC integrator by **noise coupling**: the
quantizer's error is extracted on a switched-capacitor array and injected, through an SC buffer and a
capacitor, into the integrator's summing node. The input is differential (0.8 V peak differential full
scale, through 1 kOhm per leg); the output is a tri-level code at 64 MHz on DP and DN, and a production test
mode (not built yet) will read gain and offset through a serial word.

## Block diagram

```
 INP ─Rs(bench)─Rin─┐      ┌──C_int──┐            top plates (C_DAC1, C_DAC2, C_res A|B)
                    ├─sum──┤ op-amp  ├── V_int ──▶ qcore: SC array ─▶ 2 × StrongARM + SR ─▶ QH/QL
 INN ─Rs(bench)─Rin─┘  ▲ ▲ └─────────┘                 │ residue on C_res A|B             │
                       │ └──── C_nc ◀── scbuffer ◀─────┘ (flip-around, unity)            │
                       └────── Rdac ◀── dac (tri-level NRZ, retimed on CLK rise) ◀─────────┘──▶ DP, DN
 CLK ─▶ phasegen (sg13g2_stdcell) ─▶ PS PT CK TRA TRB FLA FLB BRST, CKD     NC_OFF ─▶ phasegen
 IBIAS ─▶ bias ─▶ op-amp, scbuffer
```

One block a file in `cells/`: `bias.sp`, `opamp.sp`, `scbuffer.sp`, `qcore.sp` with `comparator.sp`,
`dac.sp`, `phasegen.sp` (the leaf cells of the sign-off configuration), and the levels above,
`integrator.sp` and `sawnec_core.sp`. Benches are plain ngspice decks in `benches/` (with small Python
measurements where a deck writes waveforms). The plan is in the specification and architecture documents
that the project was given; `docs/review.md` holds the project's review table, and `docs/design-notes.md`
each design failure with its cause and fix.

## Results

Figures from the pre-CI run: `signoff run signoff/sawnec.toml -j 8` in the work tree, 2026-12-19/20, on the
first commit (spec/table.md of that run), every block on its **schematic** netlist with estimated wire loads;
nothing is extracted yet. Two rows were measured again from that run's own waveforms: nc_gain, whose fast
run had stopped in its post-processing (fixed since), and startup, whose figure signoff read as mis-scaled
(it is in us and about 0: the core is settled by the end of the ramp). "Worst" is the worst corner (or
mismatch sample); "not measured" rows wait for the model and the test mode. The binding rows not met, and
every part not built, stand in `signoff/pending`. The run of `.ci/run` on a clean clone of the second commit
(2026-12-20, 87 minutes on 8 cores) ended SIGNOFF OPEN with 13 of 24 rows met and the same figures, nc_gain and
startup included. CI's run of each landing prints the table anew.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole modulator on transistors at typical: 256 cycles, DC at half scale, \|mean of last 224 codes - input\| | at most 3 | 0.8929 | %FS | tt | 0.8929 | 0.8929 | met on the schematic |
| Whole modulator on transistors: 256 cycles, DC at half scale, \|mean of last 224 codes - input\| | at most 3 | 0.8929 | %FS | tt | 0.4464 | 0.8929 | met on the schematic |
| Power from AVDD and DVDD, transistors, typical | at most 3.2 | 2.0796 | mW | tt | 2.0796 | 2.0796 | met on the schematic |
| SNDR in 1 MHz, -3 dBFS at 100 kHz (model, with that corner's block figures) | at least 60 |  | dB |  |  |  | not measured |
| SNDR in 1 MHz, -3 dBFS at 100 kHz (model), stretch | at least 65 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors: \|difference of the 256-cycle half-scale means\| | at most 1 |  | %FS |  |  |  | not measured |
| Noise-coupling gain, residue to injected charge, against nominal (quantizer on its schematic until drawn) | at least -5, at most 5 | 4.388 | % | fast | -3.886 | 4.388 | met on the schematic (re-measured from the run's waveforms, see below) |
| Comparator decision time at 10 mV overdrive (extracted) | at most 2 | 0.78266 | ns | cold | 0.78266 | 0.78266 | met on the schematic |
| Op-amp differential phase margin with its real loads | at least 55 | 93.653 | deg | fast | 93.653 | 103.39 | met on the schematic |
| Op-amp common-mode (CMFB) phase margin with its real loads | at least 45 | 61.794 | deg | fast | 61.794 | 68.208 | met on the schematic |
| SC buffer differential phase margin in its closed loop, with its real loads | at least 55 | 78.525 | deg | slow | 78.525 | 79.358 | met on the schematic |
| SC buffer common-mode phase margin, with its real loads | at least 45 | 67.926 | deg | fast | 67.926 | 78.87 | met on the schematic |
| Bias and CMFB start-up from a 1 us supply ramp: time after the ramp until bias and output common modes stay settled | at most 2 | 0.001 | us | slow | 0 | 0.001 | met on the schematic (read from the run's post logs) |
| AVDD-to-input rejection at 1 MHz, worst of 10 fixed-seed mismatch samples (extracted quantizer) | at least 40 | 61.65 | dB | cold sample 3 | 61.65 | 98.649 | met on the schematic |
| Input-referred noise in 1 MHz, an estimate from .noise (stretch) | at most 30 | 49.551 | uVrms | slow | 37.151 | 49.551 | missed on the schematic (stretch) |
| Test-mode counter: self-checking bench around the model, failures | at most 0 |  | count |  |  |  | not measured |
| Test-mode counter: outputs unknown after reset, in Icarus | at most 0 |  | count |  |  |  | not measured |
| Test-mode counter through the stock sg13g2_stdcell flow: routing violations | at most 0 |  | count |  |  |  | not measured |
| Test-mode counter: setup slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-mode counter: hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-mode counter: setup slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Test-mode counter: hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Noise-coupling coefficient fitted in the transistor loop (about 0.98 right, 0 off, -1 inverted) | at least 0.9, at most 1.1 | 0.82939 |  | tt | 0.82939 | 0.82939 | missed on the schematic |
| Phase generator: least gap between ordered events (design review R11) | at least 0.2 | 0.2261 | ns | fast | 0.2261 | 0.5009 | met on the schematic |
| Mean code over the last 64 cycles of the 4 us start-up run, against the input (design review R12) | at most 5 | 1.5625 | %FS | slow | 0 | 1.5625 | met on the schematic |
| Op-amp gain at +-0.42 V per side of output, fast process and low RC at AVDD = 1.08 V | at least 50 | 42.279 | dB | fast vdd=1.08 | 42.279 | 42.279 | missed on the schematic |

## Use

Sawnec needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Python 3 with NumPy, and **signoff**, the
project's sign-off command, which runs the benches at every corner and holds each figure to the
specification. Its last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.

    make demo                        # the whole modulator on transistors at typical, with its figures
    make check                       # all of CI: signoff run on each configuration, then signoff/pending
    make sim BENCH=ncgain CORNER=cold  # one bench at one corner

`make check` is the test command; `.ci/run` installs what it uses and calls it.
