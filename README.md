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

RESULTS_INTRO

RESULTS_TABLE

The drawn quantizer core alone (`signoff/qcore.toml`, **extracted** layout; DRC zero errors and LVS matched in
the same run):

QCORE_TABLE

RESULTS_OUTRO

## Use

Sawnec needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, KLayout, Magic and Netgen, Python 3 with NumPy and pytest,
and **signoff**, the project's sign-off command, which runs the benches at every corner and holds each
figure to the specification. Its last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, which lists what is not met or not built yet.

    make demo                          # the whole modulator on transistors at typical (about 90 minutes)
    make check                         # all of CI: the tests, qcore's layout, signoff run on each
                                       # configuration, signoff/pending (CHECK_MINUTES minutes on 8 cores)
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
