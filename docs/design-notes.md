# Sawnec design notes

Each design failure met on the way, with its cause and its fix. Figures are from schematic simulations
(`signoff sim signoff/sawnec.toml BENCH --corner ...`) unless a note says otherwise.

## Whole core (first landing)

1. **DAC legs floating at mid-rail; the integrator stayed saturated.** Cause: two pairs of nets in
   `cells/dac.sp` differed only in case (`eupb`/`EUPb`, and the decoded `dn` against the pin `DN`). ngspice
   folds case, so a driver's output was tied to its own input and the decode output to the code pin. Fix:
   the nets were renamed (`eup_i`, `EUPB`, `dwn`), and every cell file was checked for nets that differ only
   in case.
2. **DAC enables stuck half on from the operating point.** Cause: the first break-before-make was a ring of
   NOR3 gates fed back from the drivers; the operating point found its metastable solution and a transient
   without noise never left it. Fix: no loop: each enable is its code AND the code delayed by one
   dlygate4sd2, so an enable falls one gate after its code and rises a delay later.
3. **The loop started with V_int at the rail.** Cause: the integrator has no DC path, so the operating point
   put the op-amp's outputs at the rails (V_int about +5.9 steps; 48-cycle modulator run at tt, schematic,
   before the fix of note 4). The loop recovered within about 12 cycles. Since note 4, the modulator bench
   holds V_int at 0 for the operating point; the release still kicks it to about 2.7 steps, from which it
   recovers within about 10 cycles (16-cycle run at tt, schematic), inside the 32 cycles the mean leaves out.
   Start-up from the rails is the startup bench's, and the recorded sweep from the rails is pending.
4. **The operating point failed at the cold corner** (every node NaN; ngspice's gmin and source stepping both
   failed) for the whole core and for the static psrr and noise circuits, while each block alone converged.
   Cause: nodes with no DC path (the integrator's outputs, the flipped buffer's inputs) and latches with a
   metastable solution, on which Newton's iteration ran away. Fix: in the benches, `.ic` holds V_int at 0 and
   the buffer's inputs at VCM for a transient's operating point, `.nodeset` gives the latches logic 0 and the
   analog nodes VCM as a first guess, the .ac and .noise decks give the buffer's inputs a DC path through 1 MH
   inductors (open above 1 kHz), and `.option rshunt=1e11` (100 GOhm to ground at every node) aids the rest.
5. **The start-up bench back-fed the supply.** Cause: the bench held VREFP at 1.0 V while AVDD ramped from 0,
   which forward-biased the DAC's PMOS source-to-well junctions (10 mA at t = 0). Fix: the bench ramps the
   references, the input and the bias current with the supplies, as the SoC's reference buffers would.
6. **The sampled V_int carries a gain of about 1.13** (the held residue regressed on V_int and the codes, 48
   cycles at tt, slow and fast; modulator bench). Cause: the top-plate switch is a long-channel transmission
   gate (8 um x 0.5 um each side) whose channel charge depends on the signal, and it lands on the floating top
   plate at the sampling instant (about 30 fF of channel against 0.45 pF). The loop then sees an effective
   coefficient g*c: with c = 0.91 from the buffer and C_nc, g*c = 1.03 at tt. Not mended in this landing;
   the fix is bottom-plate sampling (open the bottom-plate switches first) or a smaller, compensated top
   switch, and then C_nc/C_int set for c = 0.98 (pending).
7. **The in-loop fit of c was ill-conditioned at a DC input.** Cause: at half scale the codes settle into a
   short cycle (1, 0, 1, 0), so the code differences that carry gamma, and a lagged term for the buffer's
   late charge, are collinear with the rest. Fix: the modulator bench fits the form of architecture section
   6 (no lagged term) and prints gamma only where the codes tell it; the ncgain bench, whose input walks
   V_int through every code, fits the lagged term too (benches/loopfit.py).

## Op-amp, first cut (figures from its opamp_loop runs)

8. **Output common mode 27 mV high.** Cause: a low-gain CM amplifier and fixed PMOS loads that disagreed with
   the NMOS tail by about 10% (poor NMOS output resistance). Fix: part of each load is steered by the CMFB
   and the fixed part is mirrored from a one-unit copy of the tail source; within 3 mV at every corner.
9. **Input noise 11 nV/rtHz.** Cause: flicker noise of small short-channel PMOS loads. Fix: loads at L = 1 um
   with 35 um2 of gate, input pair W = 100 um at 134 uA: 5.9 nV/rtHz at tt.
10. **Input pair at the edge of triode.** Cause: the cascode bias diode's Vgs too close to the cascodes'.
   Fix: that diode went from W/L 1/0.5 to 0.5/0.8.
11. **Second stage 32% over its current.** Cause: sinks at 0.6 V drain against a reference at 0.34 V, and
   IBOPA at 21.7 uA. Fix: resized from simulation.

## SC buffer, first cut (figures from its buffer_loop runs)

12. **Wide single-finger devices read a wrong threshold** (a 100 um single-finger PMOS read |Vth| 0.68 V in
   the kit's PSP model). Fix: every wide device is fingered at 10 um or less.
13. **Open-loop gain only 41 dB.** Cause: the input pair's low output resistance loaded the fold nodes. Fix:
    cascoded input pair, longer sources and cascodes: 54.5 dB at tt.
14. **Output common mode 30 to 100 mV low; tail out of saturation at cold.** Fix: cascoded matched legs, a
    replica tail reference, undegenerated CMFB pairs with a 4:1 mirror; within 6 mV at rest.
15. **Settling too slow (6.1 ns at tt).** Cause: real input capacitance about twice the intrinsic gate
    capacitance. Fix: input current from 120 to 165 uA at the same total: 4.6 ns at tt against the bench's
    stand-in load. With the real integrator it settles in about 10 ns (open, see the review table).

## Comparator, first cut (figures from its comparator runs)

16. **Decision depended on the last one** (at least 2 mV of hysteresis). Cause: the NAND SR latch loaded the
    StrongARM outputs with a state-dependent gate charge. Fix: two inverters between them; under 0.25 mV.
17. **Clock edge kicked the threshold taps by 55 to 61 mV.** Fix: 0.5 pF cap_cmim on each tap.
18. **Latch NMOS added 8.3 mV rms of offset.** Fix: 3/0.2 um instead of 2/0.13 um: 5.3 mV.
19. **DONE rose before the latch had finished** (50 to 120 ps early). Fix: an OAI22 that waits for the latch's
    second output; DONE now trails by 0.13 to 0.34 ns.

## Revision 2: scale, decision-timed capture, bootstrapped sampling

20. **The phase generator hung from its operating point.** Cause: the first decision-timed version set the
    capture flop on the rising edge of (DONE delayed OR clock low). The operating point left CK high, so the
    comparators had decided, DONE sat high and hid the clock's falling edge, and CK never fell (six-cycle phases
    run at tt: PS stuck low, CK stuck high). Fix: START is a reset-dominant NOR latch set by the level of
    (DONE delayed OR clock low) and cleared for one stage after each rising clock edge; the clock's fall then
    sets it from any state, CK falls and a stuck DONE clears. TE, which ends the capture chain, is the same kind
    of latch, set by the last stage only while START is high.
21. **C_res's bottom-then-top capture gap was 0.14 ns at fast.** Cause: one dlygate4sd2 between the bottom
    and top switch drivers (phases bench at fast, gap_bottom_top_ns). Fix: a dlygate4sd3.
22. **A track bench ran for half an hour on 15 cycles.** Cause: its first version drove the integrator's C_nc
    from bench sources and left the SC buffer in reset with no load but the quantizer's plates; the tiny
    timesteps came from that unloaded buffer and the bench's stiff sources. Fix: the buffer drives its real
    C_nc (held at V_b = 0 by NC_OFF), and the bench's V_int steps enter through a 1 pF capacitor on each
    summing node.
23. **The whole-core transients were slow.** Cause: ngspice 45 here uses Sparse 1.3 unless told otherwise. Fix:
    `.options klu` in each transient deck (not in the configuration, because KLU breaks .noise): a 100 ns
    whole-core run at tt took 9,773 iterations and 91 s against 12,099 and 126 s, with the same waveforms.
    Cutting three flops out of the phase generator (latches for START and TE) took 7% of the iterations.
24. **Is reltol 1e-3 still good enough at 0.1 V a step?** Checked on 48 cycles of the modulator deck at tt
    (schematic, KLU, gear; build/scratch, not kept): reltol 1e-3 and 1e-4 gave the same 48 codes, V_int within
    0.08 step (8 mV differential) at every sampling instant, and nc_loop_c over cycles 32 to 47 of 1.151 and 1.154.
    The 1e-4 run took about twice as long. The long whole-core decks (modulator, startup) keep 1e-3; ncgain and
    track keep the configuration's 1e-4.
25. **ncgain's open-loop walk ran away.** Cause: with the DAC's feedback open, once the codes saturate the
    injections add up (r follows V_int, so V_int's step grows each cycle), and the operating point's release
    kicked V_int by 4.5 steps, so the walk started in saturation (tt, ncgain at 0.2 of full scale: V_int past
    11 steps by cycle 28). Fix: the summing nodes are held at VCM with V_int for the operating point (no kick,
    in every bench that starts from .ic), and the bench runs the whole loop on a ramp from -0.75 to +0.75 of
    full scale; the fit takes the input as a regressor of its own.

## SC buffer, revision 2 (figures from its buffer_loop runs on the real integrator)

26. **A third of each injection landed a period late.** Cause: a class-A sink of 90 uA, and gm times beta of
    1.4 mS into about 4.5 pF (first cut on the new bench: 79% delivered at tt and 73% at slow, 9 ns after the
    flip). Fix: a recycling folded cascode whose sinks follow copies of the recycling diodes; 99 to 101%.
27. **The output landed 7 to 14% off the residue on the bench.** Cause: the bench copied the quantizer's
    inverter drivers with phasegen's 0.2 ns gaps at their inputs, so the new C_res joined before the old one
    had left. Fix: the bench drives the switches' true and complement gates with the gaps measured there.
28. **No operating point with bare 1 MH DC paths** once both circuits shared a deck. Fix: 1 MOhm in series.
29. **A second operating point with the outputs at 0.03 V.** Cause: the inputs' common mode follows the
    outputs' in the flip-around, and with all pull-up recycled from an idle pair nothing lifted the outputs.
    Fix: the CMFB steers 40 uA of PMOS current into each fold node, which pulls the outputs up from any state.
30. **Common-mode margin 29 degrees.** Cause: the CMFB drove the whole sink (crossover 77 MHz). Fix: it steers
    the 40 uA of fold current instead: 83 to 89 degrees.
31. **1/(A0 beta) of 0.58% at +-0.125 V, slow.** Cause: fold source and cascode at the edge of saturation at
    1.08 V and 85 C. Fix: recycling PMOS at L = 0.25 um, lower current density in the cascodes, retuned cascode
    biases: 0.44%.
32. **Output common mode from -42 to +62 mV over the corners.** Cause: sink diode and sinks at different Vds.
    Fix: low-voltage cascoded sink diodes: -5 to +13 mV.
33. **Differential margin 30 to 41 degrees at cold.** Cause: fully crossed sinks, and the flip gates' 6 kOhm
    at mid-rail at cold, which puts a pole near 230 MHz in beta. Fix: 5 kOhm between the sink gates keeps
    part of the crossed signal, and NMOS cascodes at L = 1 um: 60 degrees. Wider flip gates (8 um) would give
    the buffer more margin for the same power.

## Op-amp, revision 2 (figures from its opamp_loop runs on the real loads)

34. **Too little gain over +-0.25 V per side on 1.08 V.** Cause: the first cut's class-A output stage left
    its driver and sink near triode at the swing's ends. Fix: a 200/0.3 um driver at 243 uA and loads at
    L = 2 um; a025_db 64.9 to 70.4 dB over the corners at 1.08 V.
35. **Common-mode margin 43 degrees at fast.** Cause: the CMFB's sense resistors and the CMFB gate put a pole
    near 20 MHz, on the common-mode crossover. Fix: 0.3 pF across each sense resistor (0.1 pF was too
    little); 48.9 degrees at fast.
36. **A second crossover after the first.** Cause: in hold the SC buffer's loop peaks near 130 to 160 MHz and
    lifts the op-amp's loop gain above 1 again; a 700 Ohm Rz left 53 degrees at cold. Fix: Rz = 500 Ohm, and
    the bench reads the margin at the worst of all crossings.
37. **The loop bench took half an hour when the machine was busy.** Cause: every analysis solved three
    quantizers, DACs and buffers again. Fix: a parameter turns the qcore, DAC and buffer supplies off for the
    analyses of the op-amp alone.

## Comparator, revision 2 (figures from its comparator runs inside qcore)

38. **Offset above 6 mV rms.** Cause: 2/0.3 um inputs and a small latch. Fix: 6/0.9 um inputs and a 6/0.3 um
    NMOS latch; the tail narrowed to 1 um so the inputs run at a low overdrive and the integration gain over
    the latch's mismatch rises.
39. **+16 mV of threshold on floating top plates.** Cause: when the tail turns on, the input channels draw
    about 15 fC from each gate; the top plates float on about 400 fF while the taps sit on 0.94 pF and a
    ladder, so the signal pair loses more overdrive than the reference pair. Fix: each reference gate sees a
    replica of half a top plate (200 fF to its tap through a gate like C_DAC2's).
40. **The threshold remembered the last decisions at cold (-8.6 mV).** Cause: the 0.5 um switch that resets
    each replica plate to its tap did not recharge it in time. Fix: 2 um. The tail node is precharged too,
    because a floating tail crept up after each decision and changed the gate charge between sampling and
    capture.

## Whole core, revision 2

41. **V_int rang near 300 MHz after a kick, for several cycles** (track bench at tt, NC_OFF = 1: 13% off
    11 ns after a 4-step jump; at cold the ringing never died). Cause: in reset the SC buffer ran at unity
    feedback, each output tied to the input it feeds back to through a 2 um gate, whose resistance against
    the buffer's input capacitance put a pole near 230 MHz in that loop; with C_nc tied to VCM instead of
    the summing node the buffer oscillated on its own at 0.9 V differential. C_nc couples the buffer's
    output to the summing node, so V_int rang with it. Tried first: 16 um reset gates (the ringing decayed
    faster at tt, not at cold) and 300 Ohm between the buffer and C_nc (gone at tt, but the buffer's margin
    at cold fell from 64.5 to 47.6 degrees on buffer_loop, because the buffer relies on C_nc as its load).
    Fix: the reset shorts the two outputs together (16 um gates) and holds each input at VCM (2 um), so no
    loop is closed around the buffer in reset: track_err_pct 1.19% at tt and 1.09% at cold, with V_int's own
    settling after the bench's step now the larger part (the op-amp's slew recovery at tt; at cold V_b's
    recovery through the short, which a 32 um short cut to 0.10% while tt rose to 1.61%).

## Quantizer core layout, first cut (figures from `signoff run signoff/qcore.toml` and the comparator bench on the extracted core)

The layout is drawn by `layout/qcore.py` from the kit's PCells and stdcells. Devices stand in six rows
(logic, ladder, comparator PMOS, comparator NMOS, switch NMOS, switch PMOS), each centred under the
capacitor array. Every source and drain is taken up on Metal2 into the channel above its row, every gate
down into the channel below, and each net has one Metal3 track per channel half and one Metal4 column
that joins its tracks. The capacitors' pins come down on Metal4 into the top channel. The floating
plates (TP, TN, C_res tops, the replica plates) and the StrongARM nodes get tracks of their own, with
wider spacing, and each P/N or left/right pair is drawn to the same span.

42. **pSD gaps between neighbouring PMOS** (72 pSD.b markers). Cause: each PMOS PCell draws its own pSD,
    0.18 um past its active, so devices 0.45 um apart left 0.09 um slots. Fix: one pSD over each group of
    PMOS between two taps.
43. **Gate contacts and taps under the Metal1 area rule** (211 M1.d markers). Cause: a lone 0.29 um square
    pad is 0.084 um2, under the 0.09 um2 minimum. Fix: 0.31 um pads where the pad stands alone.
44. **Metal3 notches and short tracks** (M3.b, M3.d). Cause: 0.29 um via pads on 0.2 um tracks leave notches
    when two vias sit less than a pad apart, and a one-pin track was shorter than the area rule allows.
    Fix: signal tracks drawn at the pad's width, and at least 0.8 um long.
45. **Stdcell pin vias too close** (RESN and PTB 0.465 um apart in o21ai_1). Fix: each via moved within
    its pin so that neighbouring Metal2 stubs keep 0.5 um.
46. **LVS refused the schematic's estimated wire loads** (the cparasitic elements of qcore.sp and
    comparator.sp count as ideal elements that can't be drawn). Fix: `make layout` writes copies of both
    cells without them to build/layout, and signoff/qcore.toml compares the layout against those copies.
    The extraction replaces the estimates.
47. **TopMetal1 sliver where a top-plate tab ran past its plate's side** (TM1.a). Butting the tab against
    the plate's edge instead opened four plates in LVS and left TM1.b notches. Fix: each tab lies within
    its own plate's width, which the script asserts.
48. **Top plates carried 99 and 81 fF of wiring, 18 fF apart** (first floorplan: five-row array, rows
    packed to the left, comparators two rows away from the switches). The largest parts were coupling to
    C_DAC2's bottom plate (20 fF on TP), to DONEL and to the ladder taps. Fix: mirror-symmetric two-row
    array, rows centred under it, the top-plate switches at the inner end of each side, and tracks of
    their own with wider spacing for the floating nets: 51.4 and 51.8 fF.
49. **Comparator thresholds 20 mV off, decision time doubled** (extracted layout at tt: offset_h_mv
    -22.5, offset_l_mv +19.1, decision 2.02 ns, against -5.25, -5.25 and 1.02 ns on the schematic).
    Cause: the StrongARM's integration nodes differed by up to 8 fF (DR of one comparator ran past the
    ladder tap R57 for 7.4 fF), and every internal node carried 25 to 35 fF of wire. Fix: DL/DR and OL/OR
    drawn as pairs of equal span with their own tracks, the StrongARM and its first inverters next to the
    input quad, and these nets placed first and nearest their rows: offsets +4.9 and -4.1 mV, decision
    1.91 ns at tt. The decision time is still open: at cold the extracted core gives 3.02 ns for CH
    (tdh), and CL's decision (tdl) does not land within its measuring window, against 1.56 ns on the
    schematic. Each StrongARM and SR-latch node still carries 13 to 48 fF of wire against the schematic's
    1 fF estimates, because every net of the comparator crosses two channels of about 20 um. A compact
    comparator with local wiring, or stronger output inverters and SR latch, is needed for the 2 ns row.
50. **The comparator bench could not run on qcore alone** in the analog configuration, because it held
    phasegen and the DAC, which are not drawn. Fix: benches/comparator_qcore.sp drives qcore's phase inputs
    from bench sources in phasegen's order, and two bench flops take the last code as the DAC does. On the
    extracted core it reads 1.74 ns and offsets of +12.0 and -3.4 mV at tt (no mismatch); at cold CH's
    decision in the guard cycle does not come within the measured period, so the row is not measured there.
51. **The fit read a third of each injection arriving a period late, and c 13% high in the loop** (ncgain at
    tt: lag_pct 34.8, gain0_pct 129; modulator at tt: nc_loop_c 1.130), while the waveforms showed V_int
    settled within 3 ns of each flip. Cause: the fit's loop equation left out the DAC's excess delay. The
    DAC's pulse for V[n-1] starts about 3 ns after the sampling instant, so for a fifth of each period the
    code of two cycles back still drives the integrator, and that charge landed on the residue terms. Fix:
    benches/loopfit.py fits the delayed code as a term of its own (dac_delay_pct 19.9 at tt). On the same
    waveforms the residual of the fit fell from 0.058 to 0.004 step, ncgain read gain_error_pct +1.6, and
    the clean-clone run's modulator at tt gave nc_loop_c 0.983. The lag is now taken from the held residue,
    where the fit stays well conditioned with both terms (6.6% at tt, a part taken back a period later).
52. **CI over an hour, with the whole-core transients the long pole.** Looked for simulator options that
    keep the figures (24 cycles of the modulator deck at tt and cold, and 96 at tt, each against the
    unchanged deck; codes equal and V_int within 2 mV at every sampling instant): ngspice spends 93% of its
    time in the transistor models, which it cannot bypass. vntol 100 uV saves 3 to 5% of the iterations and
    keeps the codes (kept in modulator.sp). A 250 ps step cap saves about 6% more but moved the codes from
    cycle 56 of 96 at tt (a tighter 90 ps cap moved them from cycle 43, so the sequence there is sensitive to
    any step change); trtol 20, reltol 2e-3, chgtol 1e-13 and trap integration save 20 to 33% and move V_int
    by 5 to 150 mV. ncgain's fit needs its full ramp (gain_error_pct settles only from 27 cycles). Halving
    the run needs a cheaper whole-core run, not options.
53. **Comparator runs stopped with a timestep too small on VREFP** (mismatch seed 5 at cold 4.8 ns in, seed
    4 at slow, seed 22 at cold in the 30-seed run), which voids every sample of the offset rows at that corner.
    Cause: the bench's references reached the array through 10 Ohm from a node of a few femtofarads, so a
    C_DAC1 edge drew its charge with a time constant of femtoseconds. abstol 1e-11 carried seed 5 through but
    not seed 4. Fix: 10 pF of decoupling on VREFP, VREFN and VCM in both comparator benches, as a real
    reference has; every sample at the four corners then ran.
54. **Offsets read at the search's reach.** The comparator bench's search loses the cycle after each firing
    decision, so a threshold far off gets steps of 12, 6, 3 and 1.5 mV and reads exactly 22.5 mV from nominal
    (seed 7 at cold for CH: -22.51 mV). Such a figure is a bound, not a reading. Fix for now: the bench
    prints no figure there, so the row is not judged at that corner (pending); next, a wider first step.
55. **The top plates lagged V_int by about 0.3 ns at the sampling instant** (track at tt and cold: 1.11% and
    1.40% of a 4-step jump, row 1%). Cause: the bootstrapped sampling switch, 2/0.13 um, has 770 Ohm at
    mid-rail at cold (`make ron`), and V_int is still moving when the switch opens. Fix: 4/0.13 um, 386 Ohm:
    track 0.80% at tt and 0.88% at cold. 6 um gave 0.68% and 0.70%, but a sampling gain 2% low at cold,
    because the channel charge that the wider switch leaves on the top plates follows V_int through the body
    effect, so 4 um is kept.
56. **buffer_loop held a copy of qcore's C_res network** with 2 um bottom gates where qcore has 8 um. Fix: the
    bench holds qcore itself, with C_res A flipped around the buffer and the top plates on V_int for the loop
    gain, and flipped by bench sources at qcore's phase inputs for the transient. The first try read the held
    residue at half its value, because a sampling switch held on from the operating point never charges its
    bootstrap capacitor, so its gate stayed near AVDD and the N side's top plate could not reach 0.7 V. The
    bench now turns the switch off from 1 to 3 ns. On the real qcore: pm_dm 82.1, 64.4 and 81.7 degrees at
    tt, cold and fast (82.0, 64.5 and 80.4 on the copy), and 3.4% more than the injected charge on C_nc 9 ns
    after the flip at cold.
57. **Phase gaps under 0.2 ns at fast once qcore was extracted** (phases: gap_sample_pt 0.194 ns and
    gap_unflip_flip 0.196 ns, against 0.249 and 0.223 on the schematic). Cause: the 4 um sampling switch's gate
    and the drawn wire on the flip gates slowed the edges that end each gap. Fix: the bootstrap's discharge
    devices (M4, M5) 2 um instead of 1 um, and a buffer between d2 and d3 in phasegen, which lengthens the
    unflip-to-flip gap without shortening the flip-to-track gap (d3 to d5 keeps its two stages): 0.218 and
    0.225 ns.

## Quantizer core layout, compact comparators (figures from `signoff run signoff/qcore.toml`, extracted)

58. **pSD over the n-taps** (8 pSD.e markers) in the comparator block's PMOS row. Cause: the row's pSD started
    at the tap. Fix: it starts at the first device.
59. **The cold search stuck with QH high.** After a +1 code the C_DAC1 bottom plates came back to VCM 1.2 to
    1.4 ns after CK, because EPN, EZ and EZB carried 40 to 48 fF (logic row two rows below the switches, the
    C_DAC1 switches at the outer ends), so the comparator decided again on a stale +1 step. Fix: the logic row
    sits between the comparators and the switches, with the C_DAC1 switches inward: EPN 24 fF, EZ 13 fF.
60. **Thresholds pulled to -16.6 mV inside the compact block.** Cause: single-column nets (DONE, the clock)
    and one-finger centre devices sat nearer OR than OL; the clock track coupled 1.22 fF into OR and 0.87 fF
    into OL. Fix: tail and TL reset in two fingers contacted at both ends, TL and DONE on the axis, the
    clock and supplies in mirrored column pairs, and the crossing OL/OR tracks alternating between the lowest
    and highest lanes of each channel.
61. **Decision slowed to 1.92 ns by couplings between stages.** The output column ran beside SL and SLB (1.5
    and 1.2 fF) and DONE beside OL (2.7 fF). Fix: output columns at the block's edges and 0.8 um more space
    between each stage's input and output columns.
62. **CH and CL thresholds 16 mV apart at cold.** Cause: the clock track above the comparators coupled 3.3 fF
    into TP against 0.9 fF into TN. Fix: the clock leaves each block at its bottom and the tail moves into
    the latch row; CK now couples under 0.1 fF into either plate. Result: decision 1.75 ns at cold (row 2 ns),
    DL/DR 6.3 fF, OL/OR 12.3 fF, SR-latch nodes 4 to 6 fF, CH and CL with the same wire; the thresholds at
    cold sit about 11 mV above the schematic's in both comparators, which follows the wire on the top and
    replica plates (the replica sizes were set on the schematic's estimates).

## Whole core on the extracted quantizer (figures from single-bench runs on 2026-12-20, extracted qcore)

63. **Track error 8.5% at cold once qcore was extracted** (1.23% at tt). Cause: the bootstrap's gate and
    capacitor-plate nets carry 22 to 30 fF of drawn wire each, so the 100 fF bootstrap capacitor lifted the
    gate to about 65% of AVDD above V_int, and at cold the switch was slow and its resistance followed the
    signal (g_spread 8.2%). Fix: 200 fF: 1.90% at cold (g_spread 2.2%). The rest is open (pending).
64. **The noise-coupling gain reads -45% at tt on the extracted qcore** (ncgain: gain_error_pct -44.9,
    buffer_gain 0.43, gamma_fit 2.44), against +0.18% on the same cells' schematic. The flip itself works on
    the extracted core (buffer_loop, its phases from bench sources: 101% delivered 9 ns after the flip), and the
    phase order holds at the gates (phases: 0.29 ns least gap at tt). In the loop, the SC buffer's output
    follows the flipped C_res by about 0.06 V/ns with 30 mV across its inputs for several ns, and the
    C_res's charge is shared away before the buffer has taken it. The drawn BIN-BON coupling (10 fF, a
    positive feedback path around the flip) was found; spacing the buffer's nets (the layout script's
    sensitive-net rule) removed it but left -40%, so it is not the cause alone. Open: pending nc_*.
65. **gap_sample_pt 0.202 ns at fast after the 200 fF bootstrap capacitor** (row 0.2). Fix: a buffer after
    the stage that delays PT's fall in phasegen: 0.240 ns; PT still rises with PS.
66. **The op-amp's falling output slewed for 6 ns after a summing-node step** (track at tt, V_int 0.35 step past
    its final value). Cause: the class-A sink is fixed at 243 uA while the falling side's driver turns off.
    Fix on branch candidate/opamp-class-ab, not in this landing: 1 pF from each first-stage output onto its
    sink's gate, the sink biased from VBN through a 0.15/6 um triode NMOS (class AB), and Rz 400 Ohm instead
    of 500 for the margin at cold: track 0.09% at tt, pm_dm 72.0 and buffer_pm_dm 60.0 degrees at cold.
67. **With the op-amp fixed, track read worse at cold and slow** (2.8% and 2.4% on the schematic). Cause: the
    SC buffer's reset short relaxes V_b through C_nc in about 3.3 ns at cold, and C_DAC2's and the fixed C_DAC1
    half's bottom plates hang on 2 um and 1 um always-on VCM gates, which the top plates drag by up to 50 mV
    and which relax in about 4 ns. Wider devices (32 um short, 8 um and 4 um gates) gave 0.56% and 0.68% in
    scratch runs; they need qcore drawn again (pending sawnec:spec:track).
68. **nc_lag stays near 5.5% with V_int settled.** Cause: the SC buffer's output keeps part of the previous
    residue, V_b[n] = 0.994 r[n] - 0.059 r[n-1] at tt (0.980 and -0.054 at cold), read from ncgain's held
    residues; the fit's rms residual falls from 0.016 to 0.0025 step with the second term. The fix belongs in
    the buffer or its flip network (pending).

## Comparator bench on its real neighbours (figures from its comparator runs, schematic)

69. **Bench nodes named qh and ql drove the SR outputs QH and QL**, because ngspice's node names ignore case;
    the first run stopped with a timestep too small. Fix: the bench's nodes were renamed.
70. **A servo acting on V_int rang** against the op-amp's summing-node tail and against the output's immediate
    response to the servo's own current, leaving 0.3 to 2.5 mV at the sampling instant after parked cycles.
    Fix: the servo acts on the integrator's charge, V_int + 2.1 (SP - SN), with a 4 ns time constant, and
    feed-forward through replicas of C_int, C_nc and Rdac moves V_int along its target; at most 0.1 mV at tt.
    Events on the output side (the array's tracking charge, kickback, the sampling switch) leave that charge
    alone, so the op-amp recovers from them by itself, as in the core.
71. **A clamped bracket update kept an integration overshoot at cold** (CH read -9.58 mV instead of -10.16).
    Fix: each bracket end relaxes onto the V_int that the array sampled.
72. **A failed measure printed a decision time of 1e9 ns and voided every figure of a seed.** Fix: the
    decision times are measured in the control section, only where the SR output's rise was seen. With the
    real neighbours CL's offset reads 7.00 mV rms at cold and 6.38 mV at tt (row 6 mV), against 3.68 mV on
    the old bench; whether the neighbours or a new mismatch draw (the integrator's devices now come before
    qcore in the netlist) cause it is not yet known.

## Benches that see their rows (figures from single-bench runs on 2026-12-21, qcore extracted from the layout of commit 05352df unless a note says otherwise)

73. **The buffer reset closed 0.03 ns after the last flip gate opened** when NC_OFF was raised (phases at tt,
    first run of the bench with NC_OFF toggled). Cause: NCS and the last flip phase's fall come from the same
    stage (d2), and BRST followed the flip phases through one NOR and one AND only. Fix: a dlygate4sd3 on the
    "neither flip phase" signal in phasegen: 0.37 ns at tt and 0.27 ns at fast; the reset still opens 0.36 ns
    (tt) and 0.24 ns (fast) before a flip phase rises. Both gaps now count in the phases row.
74. **The start-up bound could not fail.** startup_post.py held V_int within 8 steps, beyond the op-amp's
    linear range (5 steps), so an integrator parked at its limit passed. Fix: the bound is the loop's envelope
    at half scale, 4 steps (discrete-time runs reach 2.8 steps over the RC and gamma spread, the transistor loop
    2.91 at tt), and tests/test_startup_post.py shows a V_int of 4.5 steps failing the row.
75. **phases took 10.7 minutes for six cycles**, because its 20 ps print step also capped the internal step.
    A 100 ps step reads every gap within 2 ps of it; reltol 1e-3 halved the run again but read the gaps up to
    23 ps wider, against a 25 ps margin at fast, so the bench keeps 1e-4.

## DAC transitions (figures from the dac bench, DAC schematic, qcore extracted)

76. **An isolated code delivered 2.0% more charge than a code inside a run** (dac bench: isi_pct 2.02 at cold,
    2.00 slow, 1.29 tt, 0.91 fast; design review G5). Cause: a main switch that opens kicks its now floating
    leg (DACP to 1.26 V for about 0.3 ns at cold), and the 790 Ohm mid-rail VCM gates then leave a 0.2 ns
    tail. Fix, first step: a short between the legs at code 0 and dummies on the complementary enables: 0.52
    (cold), 0.31 (tt), 0.16 (fast).
77. **The zero group closed 30 to 100 ps after the main switches** (an extra NOR in its path and heavier
    drivers), and the dummies' enables led the mains'. Enlarging only the zero group's drivers made it worse
    (0.52 at cold), because the heavier pre-driver delayed that group by 80 ps. Fix: every switch that closes
    waits for one make edge, a fixed delay after CKD, through the same o21ai and driver chain; latches keep a
    continuing level closed through the window, so the DAC stays NRZ.
78. **An outlier of +0.12% at cold**: the make window was shorter than the flop and decode at cold, so zr
    arrived 20 ps after make and set the closing edge. Fix: zr from the flops in one a22oi gate, and a buffer
    added to the window (about 100 ps of margin at cold).
79. **A uniform -0.07 to -0.10% remained**, because the zero group's gates are lighter and its chain closed
    early. Fix: a small trim load on its enable. The bench then reads 0.024 (tt), 0.036 (slow), 0.036 (cold)
    and 0.031 (fast), row 0.1; DACP peaks at 1.03 V at cold. The balance was not run under mismatch.

## Bench repairs (figures from single-bench runs, qcore extracted from the layout of commit 05352df)

80. **ncgain read +7.4% on the old extracted core, where the loop had lost most of its noise coupling.** The
    loop fit's gamma search ended at 1.5 and sat on that edge: a drawn coupling that follows the code reads as
    gamma near 3.35. Fix: the search runs from 0.2 to 5 and an optimum at either end gives no figure; the fit
    then reads -60.1%, and the buffer's output fitted against the held residue, the code and the A/B phase
    reads 0.963, -0.639 and -0.070 step (design review G1), now printed by name.
81. **`let started = start_mv < 0.05` wrote a file.** ngspice reads `<` in `let` as a redirection. Fix: the
    decks use `lt` and `gt`.
82. **buffer_loop ran past its 30 minutes** once its transient held qcore run from phasegen with decided codes:
    20 ps steps over 220 ns, and its .ac part alone takes about 11 minutes. Fix: 100 ps steps, KLU and reltol
    1e-3 in the transient only, eight captures, 45 minutes: 19 minutes at tt. It now judges the charge across
    C_nc against the residue held on C_res (G10): delivered_pct -57.9 at tt on the old core.
83. **The comparator deck stopped at cold with a timestep too small on VREFP as the clock fell** (nominal run).
    Cause: KLU; the default solver runs through, at about 30% more run time.
84. **ngspice's default transient operating point (100 ns steps over 10 us) failed on mismatch seed 1 at
    cold**, after gmin and source stepping had failed. Fix: `optran 1 1 1 1n 3u 0`. Seeds 4 and 10 at cold
    still stop with a timestep too small on VREFP or VCM while a comparator sits within 0.3 mV of its
    threshold (pending sawnec:spec:comparator_*).
85. **The search bracket started at 5.4 and 38 mV instead of 15 and 105** when the operating point fell back
    to a transient one (G6, reproduced at tt). Fix: the bracket's state is pulled to its start values for
    the first 0.5 ns and the deck gives no figure unless it reads them at t = 0; the guard cycle follows an
    idle cycle and gives no figure unless its sampled V_int is within 1 mV of the target.

## Quantizer core redrawn by hand (figures from single-bench runs on 2026-12-21, qcore extracted)

86. **LVS: BOP shorted to BON.** The top cell's crossing column met a BOP lane of the top cell that ran
    across the axis. Fix: where the top cell reaches into a half's lane, it extends that half's lane instead.
87. **LVS: CK shorted to DVDD and VSS.** The replica gates' shared lanes ran to the axis through the
    comparator block. Fix: lanes inside the comparator row stop at their own group.
88. **LVS: BRSTt to BRSTb and FLAt to DVDD.** Driver stubs coming up met switch-gate stubs coming down in one
    channel. Fix: the drivers have their own channel and reach the gate lanes on Metal4, and the script
    warns when two Metal2 stubs of different nets come too close.
89. **LVS: VCM lanes of different channels left apart.** Fix: a VCM spine. **DRC: 24 M3.b and M3.e errors**
    where the C_DAC1 switches' lanes crossed the comparator block; those lanes stop at their group, and
    ladder columns on both sides close the N side's VREFP and VREFN.
90. **No decision at cold in the whole core's comparator bench.** C_DAC1's plates came back to VCM 1.5 to 2 ns
    after CK, because EZ (44 fF) and EZB (39 fF) ran side by side with 11 fF between them, moving in opposite
    directions. Fix: C_DAC1's switches next to the logic, a tie on each side, a supply lane between EZ and
    EZB and a 0.9 um lane pitch: EZ 15 fF, EZB 20 fF, decision 1.74 ns.
91. **TP coupled 1.1 fF to the bootstrap's plate**, the sampling switch's TP stripe lying beside M9's CBB
    stripe. Fix: stripes reordered with VIP between them (under 0.01 fF). The replica plate GN coupled 0.39 fF
    to the bootstrap capacitor: the capacitor now sits over its own devices.
92. **BOP and BON 10.7% apart**, the crossing lanes having different neighbours. Fix: a VSS lane between BOP
    and the crossing pair (0.3%). **Logic twins 4 to 11% apart**: the N side's gates are mirrored, with a
    supply lane beside each pair and supply columns on both sides (within 1.2%).
93. **Local CK buffers (buf_4) beside each comparator** cut each clock wire to 24.6 fF but added 0.156 ns:
    1.975 ns at cold. Fix: phasegen drives CK with a buf_8 instead, 1.742 ns. CK still carries 45.7 fF of
    wire, most of it inside the comparator blocks, against the 30 fF of architecture section 11.
94. **Track 1.81% at slow on the new layout.** Fix: the always-on gates of C_DAC2 and the fixed C_DAC1 half
    at 8 um and 4 um (note 67): 0.095% at slow. With them the comparator thresholds moved to -13 mV at cold;
    replica ties of 6 um bring them to -7.6 mV (8 um stopped the cold comparator run with a timestep too small).
    With the narrow gates ncgain had read +1.49% with a lag of 0.83% at tt; with the wide ones -2.61% and 3.08%,
    and the residue's span fell from 0.83 to 0.53 step, so whether the lag moved in the circuit or in the fit is
    not yet known (pending nc_lag).
95. **Phases 0.177 ns at fast** on the new layout: C_res B's gate lanes carried 35 to 39 fF against A's 23 to
    24 fF. Fix: A's and B's switches alternate in the switch row: 0.241 ns.

## CI time (figures from the clean-clone run of commit 85e8282, stopped at 55 minutes, and single runs)

96. **CI would have taken close to three hours.** In the clean-clone run of commit 85e8282 one ncgain run took 24
    to 27 minutes, opamp_loop 7 to 12, buffer_loop 7 to 14, the comparator bench at cold 13, and each modulator
    run more than 50; a start-up run takes 59 minutes alone. signoff starts the benches in the order of the rows
    that use them, the locked rows first, so the start-up runs began only after 50 minutes, and the comparator's
    40 offset samples (12 to 14 minutes each, 520 core-minutes) came after them. Fix: the offset rows leave CI
    for `make mismatch`, which judges them against the same 6 mV sigma (pending comparator_offset), and the
    start-up run is 2 us long, where a core that has not settled over its last 16 cycles gives no figure.
97. **buffer_loop gives no margin at slow on the redrawn qcore** (clean-clone run of commit 85e8282): its
    operating point fails (gmin and source stepping, then ngspice's transient operating point, stop on VREFP),
    and at fast the transient's operating point stepped gmin 14 times and took 35 minutes, with both margins
    met. A transient operating point in 1 ns steps (`optran`, as in the comparator bench) still stopped with a
    timestep too small at slow (single run), so it was not kept; open (pending sawnec:spec:buffer_pm_*).
98. **The CI of commit 64523ba passed its 120 minutes and did not land**, where four clean-clone runs of the same
    benches had taken 50 to 97 minutes here. The work is about 650 core-minutes, and each whole-core run spends
    its time in the transistor models: the core holds 1,110 PSP devices, and a profile (perf, 3 cycles) puts about
    70% of the run in psp103.osdi and the libm calls it makes. Fixes, each checked on runs at tt in scratch
    folders against the unchanged deck:
    - trtol 20 (7 by default) in the modulator, start-up, ncgain and track decks: 25 to 29% fewer Newton
      iterations. Over 24 cycles of the modulator deck the codes stay the same and V_int stays within 1.8 mV of a
      run at reltol 1e-4 (0.8 mV at trtol 7; reltol 2e-3 gave 3.8 mV). The full 256 cycles gave the same mean code
      at tt and slow and nc_loop_c 0.965 at tt; ncgain read -4.38% and a lag of 3.29% against -4.41% and 3.25%;
      track 0.571% against 0.567%. Note 52 had rejected trtol 20 because V_int moved by up to 150 mV over 96 cycles.
      That comparison ran past the cycle where the codes part, and any change does that there, even a 250 ps step
      cap. phases keeps trtol 7, because its gaps moved by up to 8 ps.
    - The op-amp alone (gain, swing, a025_db and noise) moves from opamp_loop into a bench of its own,
      opamp_swing. In opamp_loop each of its analyses had solved the whole deck's operating point again, with the
      three copies unpowered: 135 of about 400 seconds. The opamp_swing row at 1.08 V had also run the whole
      opamp_loop deck a second time at every corner. opamp_loop at tt now takes 2 minutes, with the same margins,
      and opamp_swing takes seconds (a025_db 67.5 at tt, as before).
    - Tried and not kept: a transient operating point without gmin stepping in buffer_loop. It failed on VREFP
      at tt, or with source stepping left in, its operating point with the +-0.125 V offset took 13 minutes.
      abstol 1e-10 or 1e-9 and itl4 40 changed nothing. 10 pF on the references with a 0.5 ns step cap saved 7%.
    The clean-clone run of commit 0bd1955 took 79.2 minutes, about 530 core-minutes (91.3 minutes and about 650
    core-minutes before, for commit 2e20086), with each modulator run at 50 to 61 minutes. Those four runs set a
    floor near 50 minutes, so the 60-minute budget is still missed (pending ci_time).
