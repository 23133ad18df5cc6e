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
