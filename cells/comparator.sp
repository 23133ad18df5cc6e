* Sawnec comparator: a 4-input StrongARM latch with a NAND SR latch after it (architecture, sections 3 and 4).
* At CLK's rise it decides the sign of (INP - INN) - (REFP - REFN): Q = 1, QB = 0 when positive.
* CLK low: reset. Both StrongARM outputs and both integration nodes are precharged to DVDD, the tail is off,
* and the SR latch holds the last decision. The input devices then sit below threshold with their drains at
* DVDD (about 1 fF per input): the same gate charge on INP/INN at every sampling instant and at every C_res
* capture (review R4); 1 ns into reset less than 0.01 fC per 0.2 V of input still moves.
* Each StrongARM output drives one small inverter only (state-independent load); a second inverter gives the
* NAND latch its active-low set and reset. DONE is 0 in reset and rises only after the latch has finished
* (set and QB low, or reset and Q low), so it trails both Q and QB; the first inverters' low switching point
* keeps the common-mode dip of a slow decision from setting the latch.
* Ports: INP INN    quantizer top plates (about 0.45 pF each, floating while the comparator evaluates)
*        REFP REFN  threshold ladder taps (0.65 V / 0.55 V for the +0.1 V threshold; swapped for -0.1 V)
*        CLK        high = evaluate, low = reset (from phasegen's drivers)
*        Q QB       decision, held through reset (drive about 10 fF of stdcell inputs each)
*        DONE       0 in reset, 1 once the SR latch has taken the decision (drives about 10 fF)
*        DVDD VSS   1.08 to 1.32 V digital supply and ground
.subckt comparator INP INN REFP REFN CLK Q QB DONE DVDD VSS

* ---- StrongARM: tail ----
* Tail switch: W = 4 um at minimum L (half the 8 um of summed input width, but at 1.08 V of gate drive against
* the inputs' 0.3 V) sits in triode during integration and leaves the input pairs most of the headroom at
* 1.08 V; with the four reset PMOS it is the CLK pin's load (about 23 fC per rising edge at tt).
XMT TL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- StrongARM: 4-input pair. Left branch (node DL) takes INP and REFN, right branch (DR) takes INN and REFP,
* so the current imbalance follows (INP - INN) - (REFP - REFN). At the threshold INP = REFP and INN = REFN,
* so the two branches are mirror images and the threshold is exact whatever the devices' nonlinearity.
* L = 0.3 um: Vth about 0.27 V against 0.40 V at minimum length, the overdrive that a 0.55 to 0.65 V gate
* needs at ss, 1.08 V, -20 C; and twice the gate area for matching (sigma Vt about 5 mV each, Pelgrom).
* W = 2 um: about 1 fF per input in reset and 5 fF while deciding, against the 0.45 pF top plate (a floating
* plate moves by 1% of its differential while the comparator evaluates, and gets it back at reset).
* Four separate instances: each draws its own mismatch.
XM1 DL INP TL VSS sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1R DL REFN TL VSS sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 DR INN TL VSS sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2R DR REFP TL VSS sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- StrongARM: cross-coupled latch. OL sits over DL, OR over DR; INP > INN pulls OL low. ----
* NMOS pair: its gm sets the regeneration time constant against about 15 fF per output, and its Vt mismatch
* is the largest term of offset after the inputs. At 2/0.13 um it added 8 mV rms (10 mismatch samples, design
* note C3); 3/0.2 um (0.6 um2, sigma Vt 5 mV) halves its share and keeps the cold decision within 1 ns.
XM3 OL OR DL VSS sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM4 OR OL DR VSS sg13_lv_nmos w=3u l=0.2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* PMOS pair, W = 2 um at minimum L: completes the regeneration to the rail; equal width keeps the output
* capacitance low (the PMOS gm joins only in the last part of the decision).
XM5 OL OR DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 OR OL DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- StrongARM: reset. Four PMOS to DVDD while CLK is low. ----
* On the outputs, W = 1 um: restores 15 fF from 0 V in well under 1 ns at ss, 1.08 V (reset lasts 7.8 ns).
XM7 OL CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 OR CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* On the integration nodes, W = 0.5 um: precharging DL/DR too removes the memory of the last decision
* (no hysteresis) and keeps the reset state of the inputs the same every cycle.
XM9 DL CLK DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 DR CLK DVDD DVDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- Output buffers: each StrongARM output drives one small inverter and nothing else. ----
* An inverter's input charge depends on its own input only, so OL and OR see the same load whatever the SR
* latch holds. Driving the NAND latch directly made the load state-dependent (design note C1): first the
* stack order, then the NAND's PMOS (its channel forms with drain at DVDD on the side that holds 1 and at
* 0 V on the other) moved the threshold by 2 mV against the last decision.
* First inverter: NMOS 0.6 um over PMOS 0.4 um puts its switching point near 0.4 DVDD, so it turns only once
* an output has left the common-mode dip of a slow decision; about 2 fF on each output.
XMB1 SL OL DVDD DVDD sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMB2 SL OL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMB3 SR OR DVDD DVDD sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMB4 SR OR VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
* Second inverter (PMOS 1.2 um, NMOS 0.8 um, about 1.5 times a stdcell inv_1): restores the active-low set
* and reset for the NAND latch and drives it and the DONE gate with sharp edges.
XMB5 SLB SL DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMB6 SLB SL VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMB7 SRB SR DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMB8 SRB SR VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u

* ---- SR latch: Q = NAND(SLB, QB), QB = NAND(SRB, Q). SLB low sets Q = 1; both high (reset): hold. ----
* PMOS 1 um, NMOS stack 1 um each: drives about 10 fF of logic plus the other NAND in about 60 ps at ss.
XMS1 Q SLB DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 Q QB DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 NS1 SLB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 Q QB NS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 QB SRB DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 QB Q DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 NS2 SRB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 QB Q NS2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ---- DONE = OAI22: NOT((SLB or QB) and (SRB or Q)), then two inverters. ----
* DONE rises only once a set (SLB low) has also brought QB down, or a reset (SRB low) has brought Q down:
* the latch has finished, not just begun. A NAND of the set and reset (the first cut) rose 50 to 120 ps
* before the latch's second output had moved (design note C4). In reset (SLB = SRB = 1) it is 0 whatever the
* latch holds; in a near-metastable decision with both sets half low, Q = QB = 1 keeps it at 0.
* NMOS (SLB || QB) in series with (SRB || Q), 0.6 um each; PMOS SLB-QB in series, parallel to SRB-Q in series,
* 0.8 um each: a light, equal load on the latch; the inverters give the drive.
XMD1 DN1 SLB PD1 DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD2 PD1 QB DVDD DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD3 DN1 SRB PD2 DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD4 PD2 Q DVDD DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD5 DN1 SLB ND1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD6 DN1 QB ND1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD7 ND1 SRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD8 ND1 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
* First inverter, small (0.6/0.4 um): sharpens the OAI's slow rise.
XMD9 DN2 DN1 DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD10 DN2 DN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
* Output inverter (1.2/0.8 um): drives about 10 fF of logic input with stdcell-like edges.
XMD11 DONE DN2 DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMD12 DONE DN2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u

* ---- Threshold-input decoupling ----
* The ladder taps have about 20 kOhm behind them; at CLK's rise the falling tail node kicks each reference
* gate down through its Cgs. Without these caps the taps fell by 55 to 61 mV, unequally (REFP's device runs at
* the larger Vgs), and the threshold moved by more than 10 mV (design note C2). 0.5 pF each (18.3 um square
* cmim, 1.5 fF/um2) cuts the kick to about 4 mV, nearly equal on both; both to VSS, for either tap order.
* RC = 20 kOhm x 0.5 pF = 10 ns: what the reset gives back the next rise takes again, so little remains.
XCRP REFP VSS cap_cmim w=18.3u l=18.3u
XCRN REFN VSS cap_cmim w=18.3u l=18.3u

* Estimated wire loads inside the cell (short Metal1/Metal2 runs, a few um): about 1 fF on each internal
* node that a layout would route between rows, equal on both sides of the latch.
XWOL OL VSS cparasitic c=1f
XWOR OR VSS cparasitic c=1f
XWDL DL VSS cparasitic c=1f
XWDR DR VSS cparasitic c=1f
.ends comparator
