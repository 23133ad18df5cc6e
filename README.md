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

RESULTS_TABLE_PLACEHOLDER

## Use

Sawnec needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Python 3 with NumPy, and **signoff**, the
project's sign-off command, which runs the benches at every corner and holds each figure to the
specification. Its last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.

    make demo                        # the whole modulator on transistors at typical (about 1 hour)
    make check                       # all of CI: signoff run on each configuration, then signoff/pending
    make sim BENCH=ncgain CORNER=cold  # one bench at one corner (2 to 60 minutes)
    make crossings                   # each block's shortest bench at the crossings, into docs/crossings.md

`make check` is the test command; `.ci/run` installs what it uses and calls it.
