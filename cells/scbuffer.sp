* Sawnec SC buffer: single-stage fully differential folded cascode with its own continuous-time CMFB
* (architecture, sections 1, 3 and 4). qcore's C_res (100 fF) is flipped around it: C_res from BOP to BIN
* and from BON to BIP, so BOP - BON = +r at unity. The outputs drive C_nc (4 pF per side) into the
* integrator's summing nodes. Output common mode is held at VCM; the inputs float and sit at the output
* common mode by the charge on C_res.
*
* Ports of scbuffer:
*   BIP BIN  inputs (gates of the NMOS pair and of its replica; only capacitors reach them)
*   BOP BON  outputs: BOP - BON = A * (BIP - BIN)
*   VCM      0.6 V reference for the output common mode (two gates, draws no current)
*   IBBUF    bias input: the bias block sinks 20 uA out of this pin through the buffer's PMOS diode XMPB
*   AVDD VSS supply
*
* scbuffer is the amplifier scbuffer_core with its CMFB sense inputs SOP SON tied to its outputs, as every
* user of the block sees it. The loop bench (benches/buffer_loop.sp) instantiates scbuffer_core and breaks
* the loop between the outputs and everything they drive (C_res, C_nc and the sense inputs), so that the
* common-mode loop (outputs -> CMFB -> PMOS sources -> outputs) is broken as well as the differential one.
*
* Currents, designed for IBBUF = 20 uA (the bias block gives 21.8 uA at tt, and every current scales with it):
* input pair 2 x 165 uA, output branches 2 x 90 uA (fold sources 2 x 260 uA), CMFB 2 x 20 uA, bias legs
* 20 + 4 x 5 + 2 x 10 uA: 620 uA. Measured at tt: 0.76 mW with 21.8 uA (budget 0.8 mW).
* Device units: PMOS mirrors L = 2 um at 0.5 uA/um, NMOS sinks L = 2 um at 0.63 uA/um, all fingered at 4 to 5 um
* (10 um for the input pair). The kit's PSP cards drift for single fingers much wider than 10 um (one 100 um
* PMOS finger reads |Vth| 0.68 V instead of 0.38 V), so every wide device here is fingered. Junction areas
* and perimeters follow the kit's own formulas for the finger count (z1 = 0.34 um end, z2 = 0.38 um shared).
* Headroom at 1.08 V sets most sizes: the input pair works with its gates at 0.5 to 0.7 V, and the output
* keeps 0.14 to 0.18 V across each PMOS device (the top of the output range at slow is set there).

.subckt scbuffer BIP BIN BOP BON VCM IBBUF AVDD VSS
XCORE BIP BIN BOP BON BOP BON VCM IBBUF AVDD VSS scbuffer_core
.ends scbuffer

.subckt scbuffer_core BIP BIN BOP BON SOP SON VCM IBBUF AVDD VSS
* ---------------- bias: everything from the 20 uA that the bias block sinks out of IBBUF ----------------
* PMOS reference diode on IBBUF: L = 2 um, 0.5 uA/um (8 fingers of 5 um), the unit of every PMOS source.
XMPB IBBUF IBBUF AVDD AVDD sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* Start of the PMOS cascode bias: a plain 5 uA leg into an NMOS diode (NX). Its accuracy does not matter and it
* hangs on IBBUF alone, so the cascoded legs below (which need PC) cannot hold each other off at power-up.
XMPX NX IBBUF AVDD AVDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMNX NX NX VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 uA out of the PMOS cascode bias diode.
XMNP PC NX VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS cascode bias: narrow long diode whose |Vgs| exceeds the cascodes' XM5 by 0.14 to 0.18 V over the
* corners, the Vds that it leaves to the fold sources XM3A/XM3B (more buys gain, less buys output range).
XMPP PC PC AVDD AVDD sg13_lv_pmos w=1.8u l=1u ng=1 as=0.612p ad=0.612p ps=4.28u pd=4.28u
* Accurate PMOS legs, cascoded by PC like the fold sources so that they sit at the same Vds and make the same
* mirror error: the NMOS currents (tail, sinks) then scale with the PMOS sources and the CMFB only absorbs
* mismatch. 10 uA each, for the tail reference and for the sink reference.
XMPT PTY IBBUF AVDD AVDD sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMPTC NBX PC PTY AVDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMPS PSY IBBUF AVDD AVDD sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMPSC NSX PC PSY AVDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* Plain 5 uA legs for the NMOS cascode bias and the input-cascode bias (their currents only set voltages).
XMPC NC IBBUF AVDD AVDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMPD VB2 IBBUF AVDD AVDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
* Tail reference through a replica of the input pair: XMR1/XMR2 (gates on the inputs, 5 uA each at W = 2 um,
* which with the narrow finger's higher Vth puts NBY within about 10 mV of TAIL) hold the reference XMNB at the
* tail's own drain voltage. The tail then keeps its ratio to XMNB when a low input common mode or the cold
* corner pushes it to the triode edge (TAIL is 0.085 V at cold with the inputs at 0.6 V).
XMR1 NBX BIP NBY VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2 NBX BIN NBY VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB NBY NBX VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* Sink reference: a low-voltage cascoded diode (XMNSC has the output cascodes' density, gate NC), so the
* reference XMNS sits at the sinks' own drain voltage. L = 2 um, 0.63 uA/um, 4 fingers of 4 um.
XMNS NSY NSX VSS VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMNSC NSX NC NSY VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* NMOS cascode bias: a narrow long diode, Vgs about 0.2 V above the cascodes': the sinks get 0.18 to 0.25 V,
* which the sink reference can follow (its cascode XMNSC needs NSX above NSY).
XMNC NC NC VSS VSS sg13_lv_nmos w=0.55u l=2u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
* Input-cascode bias: VB2 = V(TAIL) + Vgs of a narrow long diode fed with 5 uA into the tail, so the input
* devices keep 0.12 to 0.18 V of Vds wherever the input common mode sits.
XMD VB2 VB2 TAIL VSS sg13_lv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---------------- input pair, its cascodes and the tail ----------------
* Input pair: NMOS at L = 0.2 um, the shortest whose Vgs (0.41 V tt, 0.49 V cold at 165 uA) leaves the tail
* room with the gates at 0.5 to 0.7 V; W = 30 um in 3 fingers of 10 um (the wider finger reads about 20 mV
* less Vth than 5 um ones). gm 2.5 mS for 69 fF per input, so beta = C_res/(C_res + C_in + wire) = 0.55;
* a narrower pair trades gm for beta at no gain in gm*beta, and a longer one loses the tail's headroom.
XM1A DN BIP TAIL VSS sg13_lv_nmos w=30u l=0.2u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
XM1B DP BIN TAIL VSS sg13_lv_nmos w=30u l=0.2u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
* Input cascodes, the pair's size: the pair's own ro (3 kOhm) would otherwise load the fold nodes and halve
* the gain; they also keep the Miller part of Cgd off the inputs.
XM2A FN VB2 DN VSS sg13_lv_nmos w=30u l=0.2u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
XM2B FP VB2 DP VSS sg13_lv_nmos w=30u l=0.2u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
* Tail: 335 uA (2 x 165 uA for the pair, 5 uA from XMD), 33.5 x XMNB (67 fingers of 4 um) at 1.25 uA/um,
* L = 0.5 um: wide and weakly inverted so that it works down to 0.1 V.
XM0 TAIL NBX VSS VSS sg13_lv_nmos w=268u l=0.5u ng=67 as=51.5p ad=51.5p ps=298u pd=298u

* ---------------- folded cascode ----------------
* PMOS sources into the fold nodes, 260 uA each: 180 uA fixed (XM3A, 18 x the 10 uA unit, L = 2 um for output
* resistance; the fold node is the gain's weak point, ro 9 kOhm at 0.18 V) and 80 uA set by the CMFB (XM3B,
* 4 x its diode XMCB, L = 0.5 um so that the CMB node's gate load stays small and its pole well above the
* common-mode loop's 25 to 47 MHz crossover).
XM3AP FP IBBUF AVDD AVDD sg13_lv_pmos w=360u l=2u ng=72 as=69.9p ad=68.4p ps=398u pd=387u
XM3AN FN IBBUF AVDD AVDD sg13_lv_pmos w=360u l=2u ng=72 as=69.9p ad=68.4p ps=398u pd=387u
XM3BP FP CMB AVDD AVDD sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
XM3BN FN CMB AVDD AVDD sg13_lv_pmos w=80u l=0.5u ng=16 as=16.7p ad=15.2p ps=96.7u pd=86.1u
* PMOS cascodes, 90 uA: L = 0.4 um for gm*ro near 70; W = 120 um (24 fingers, 0.75 uA/um) for a small Vdsat
* at the top of the output range; the fold-node pole stays near 0.6 GHz (estimated; differential PM 78 deg).
XM5P BOP PC FP AVDD sg13_lv_pmos w=120u l=0.4u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
XM5N BON PC FN AVDD sg13_lv_pmos w=120u l=0.4u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
* NMOS cascodes, 90 uA: L = 1 um (gm*ro about 25; NMOS ro in this kit gains little beyond that), 12 fingers
* of 4 um at 1.9 uA/um.
XM7P BOP NC SP VSS sg13_lv_nmos w=48u l=1u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u
XM7N BON NC SN VSS sg13_lv_nmos w=48u l=1u ng=12 as=10.3p ad=9.12p ps=61.2u pd=52.6u
* NMOS sinks, 90 uA: 9 x XMNS (36 fingers of 4 um), L = 2 um. Trimmed from 10 x to 9 x in the design to center
* the CMFB (and to save 25 uW).
XM9P SP NSX VSS VSS sg13_lv_nmos w=144u l=2u ng=36 as=28.6p ad=27.4p ps=166u pd=157u
XM9N SN NSX VSS VSS sg13_lv_nmos w=144u l=2u ng=36 as=28.6p ad=27.4p ps=166u pd=157u

* ---------------- CMFB: two difference pairs (each output against VCM) ----------------
* Sense devices: NMOS L = 0.5 um (low Vth: they work with their gates down to 0.4 V at 1.08 V), W = 4 um at
* 10 uA (gm/Id about 15). No source degeneration: its resistors would drop the tail node out of saturation at
* cold. For a purely differential swing the two pairs' currents still sum to the tails', so the common mode
* stays put; only the restoring gain falls at large swings.
XMC1 CMA SOP CT1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 CMB VCM CT1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 CMA SON CT2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC4 CMB VCM CT2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CMFB tails, 20 uA each: 2 x XMNS (8 fingers).
XMCT1 CT1 NSX VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
XMCT2 CT2 NSX VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
* Loads: PMOS diodes, 20 uA at 1 uA/um, L = 0.5 um. CMB (VCM side) drives XM3B at 4 x: when the output common
* mode rises, CMB's current falls and so does XM3B's, which pulls the outputs back down (about 0.55 mS of
* common-mode transconductance per side). CMA only matches CMB's drain voltage.
XMCA CMA CMA AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMCB CMB CMB AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
.ends scbuffer_core
