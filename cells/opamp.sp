* Sawnec op-amp: fully differential two-stage Miller op-amp with a resistive-sense continuous-time CMFB.
* VOP - VON = A * (VIP - VIN). NMOS input pair (input common mode 0.6 V, the summing nodes), NMOS-cascoded
* first stage with PMOS current-source loads, PMOS common-source second stage with an NMOS current sink,
* Miller compensation with a nulling resistor. The CMFB senses the outputs on two rppd resistors, compares
* their midpoint with VCM and steers part of the first-stage loads, so the CM loop is compensated by the same
* Miller capacitors as the differential loop. The fixed part of the loads is mirrored from a replica of the
* tail, so that the steered part (and so the output CM) does not depend on the poor NMOS ro of this kit.
* At tt with its real loads (benches/opamp_loop.sp): A0 67 dB, GBW 209 MHz, PM 101 deg differential and
* 66 deg common mode, input noise 5.9 nV/rtHz at 1 MHz, 1.16 mW.
*
* Ports: VIP VIN  inputs (summing nodes, about 0.6 V)
*        VOP VON  outputs (common mode held at VCM)
*        VCM      output common-mode reference (0.6 V), a gate only
*        IBOPA    bias: the bias block sinks 20 uA out of this pin; the op-amp's own PMOS diode sits on it
*        AVDD VSS supplies
*
* Currents at tt (IBOPA gives 21.7 uA there): first stage 273 uA (2 x 134 uA in the pair, 5.6 uA cascode bias),
* second stage 2 x 292 uA, CMFB 42 uA, replica 21 uA, bias 22 + 22 uA: 964 uA from AVDD, 1.16 mW at 1.2 V.
* Junction areas: diffusion 0.34 um long; ng fingers share inner diffusions.
* The failures met on the way are in docs/design-notes.md.
*
* The cell is split in two so that a bench can break the loops at the output stage's drains (Tian's method):
* opamp_core holds every transistor and the Miller network; opamp_cmsense holds the CMFB's sense network,
* which belongs to the load side of that break. The subcircuit `opamp` joins them and is what the IP uses.

.subckt opamp VIP VIN VOP VON VCM IBOPA AVDD VSS
XCORE VIP VIN VOP VON VSNS VCM IBOPA AVDD VSS opamp_core
XSNS VOP VON VSNS VSS opamp_cmsense
.ends opamp

* Output common-mode sense: the midpoint VSNS of two equal rppd resistors between the outputs.
.subckt opamp_cmsense VOP VON VSNS VSS
* Rs = 50 kOhm each (w = 1 um, l = 194 um): loads each output by 50 kOhm, well above the second stage's own
* output resistance (about 8 kOhm), so it costs little gain and draws no DC current at balance.
XRS1 VOP VSNS VSS rppd w=1u l=194u b=0
XRS2 VON VSNS VSS rppd w=1u l=194u b=0
* Cs = 0.1 pF across each Rs (8.2 um square): bypasses Rs at high frequency so that Rs and the CMFB gate
* (about 20 fF) make no pole inside the CM loop; small against the 2.7 pF each output drives.
XCS1 VOP VSNS cap_cmim w=8.2u l=8.2u
XCS2 VON VSNS cap_cmim w=8.2u l=8.2u
.ends opamp_cmsense

.subckt opamp_core VIP VIN VOP VON VSNS VCM IBOPA AVDD VSS
* ---- Bias, from the 20 uA that the bias block sinks out of IBOPA ----
* MB0: the op-amp's diode on IBOPA. L = 1 um for mirror accuracy; W = 10 um (2 uA/um).
XMB0 IBOPA IBOPA AVDD AVDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MB1: 1:1 copy of MB0 (20 uA) into the NMOS diode MB2.
XMB1 VBN IBOPA AVDD AVDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MB2: NMOS diode (node VBN), 20 uA: the unit of every NMOS current source here (one 8 um finger, L = 1 um,
* 2.5 uA/um, moderate inversion: Vdsat near 0.12 V for the output swing).
XMB2 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MB3: a quarter of MB0 (5 uA) for the cascode bias diode MBC.
XMB3 VCAS IBOPA AVDD AVDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* MBC: cascode bias, a diode from VCAS to the tail node VT, so VCAS = VT + Vgs(MBC) follows the input common
* mode and the pair's threshold. W/L = 0.5/0.8 at 5 uA (about 4 times the cascodes' density, and longer): its
* Vgs exceeds theirs by about 0.16 V at tt and 0.15 V at -20 C, the drain-source voltage left to the pair.
XMBC VCAS VCAS VT VSS sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Replica of the first stage's tail, for the fixed part of the loads. NMOS ro is poor in this kit (gm/gds about
* 25), so the tail's current moves with its drain voltage VT over the corners; MR5 (one unit) sits at the same
* drain voltage because MR1 copies the input pair's density with its gate at VCM (the inputs' common mode).
XMR5 VTR VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMR1 VBPL VCM VTR VSS sg13_lv_nmos w=15.6u l=0.5u ng=1 as=5.3p ad=5.3p ps=31.88u pd=31.88u
* MB4: PMOS diode (node VBPL) of the replica's 20 uA; L = 1 um and 2.5 uA/um as M3A/M4A. Its Vsg (about 0.64 V
* at -20 C) leaves MR1 about 0.2 V at 1.08 V, -20 C.
XMB4 VBPL VBPL AVDD AVDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---- First stage ----
* M5: tail, 13 units (273 uA at tt). 5.6 uA of it is MBC's.
XM5 VT VBN VSS VSS sg13_lv_nmos w=104u l=1u ng=13 as=19p ad=19p ps=116.8u pd=116.8u
* M1, M2: input pair, about 134 uA each. gm = 2.6 mS keeps the input noise under 6 nV/rtHz and sets
* GBW = gm/(2 pi Cc) = 210 MHz with Cc = 1.7 pF. L = 0.5 um (threshold about 0.25 V: more headroom than at
* 0.13 um); W = 100 um: 1.3 uA/um, gm/Id about 20, and 50 um2 of gate against flicker noise.
* Their Cgs (about 0.35 pF) sits on the 8 pF summing node and lowers the feedback factor by about 2%.
XM1 D1P VIP VT VSS sg13_lv_nmos w=100u l=0.5u ng=8 as=21.2p ad=17p ps=128.4u pd=102.7u
XM2 D1N VIN VT VSS sg13_lv_nmos w=100u l=0.5u ng=8 as=21.2p ad=17p ps=128.4u pd=102.7u
* M1C, M2C: NMOS cascodes. They lift the first stage's output resistance above the poor NMOS ro of this kit
* (gm/gds about 15 to 25), for a first-stage gain near 38 dB. W = 50 um, L = 0.5 um: 2.5 uA/um, a low Vgs for
* headroom at 1.08 V and -20 C, and little capacitance on the high-impedance node.
XM1C O1P VCAS D1P VSS sg13_lv_nmos w=50u l=0.5u ng=4 as=12.8p ad=8.5p ps=77.04u pd=51.36u
XM2C O1N VCAS D1N VSS sg13_lv_nmos w=50u l=0.5u ng=4 as=12.8p ad=8.5p ps=77.04u pd=51.36u
* M3A, M4A: fixed part of the loads, 87.5 uA each (4.375 x MB4): with the steered part they match the pair's
* current whatever the tail does. Their noise at 1 MHz is mostly flicker, so L = 1 um and W = 35 um (35 um2 of
* gate; gm/Id about 8, gm about 0.7 mS); gm/gds about 100.
XM3A O1P VBPL AVDD AVDD sg13_lv_pmos w=35u l=1u ng=4 as=8.93p ad=5.95p ps=54.54u pd=36.36u
XM4A O1N VBPL AVDD AVDD sg13_lv_pmos w=35u l=1u ng=4 as=8.93p ad=5.95p ps=54.54u pd=36.36u
* M3B, M4B: CMFB-steered part of the loads, 40 uA each (2 x MC3, same finger and L). L = 0.5 um, 3.3 uA/um:
* the mirror pole at VCMFB (MC3 and these two, 5 units of gate) stays far above the 25 MHz CM crossover.
XM3B O1P VCMFB AVDD AVDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XM4B O1N VCMFB AVDD AVDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* ---- Second stage ----
* M6P, M6N: PMOS common-source drivers, about 290 uA each. gm2 about 3.8 mS puts the output pole near 170 MHz
* with about 2.7 pF per side (C_int in series with C_nc, the array, the wiring); Rz's zero cancels it.
* L = 0.3 um: gm/gds about 65 at mid-rail, still near 10 with 0.15 V across it at the top of the swing.
* W = 140 um (2.2 uA/um, gm/Id about 13): Vsg near 0.5 V leaves the first-stage output high enough for the cascodes.
XM6P VOP O1P AVDD AVDD sg13_lv_pmos w=140u l=0.3u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
XM6N VON O1N AVDD AVDD sg13_lv_pmos w=140u l=0.3u ng=14 as=27.2p ad=23.8p ps=165.4u pd=144.8u
* M7P, M7N: NMOS current sinks, 12 units (about 290 uA with their higher drain voltage counted). 2.5 uA/um keeps
* Vdsat near 0.12 V so the output swings down to about 0.25 V; L = 1 um for the best ro an NMOS gives here.
XM7P VOP VBN VSS VSS sg13_lv_nmos w=96u l=1u ng=12 as=19p ad=16.3p ps=116.8u pd=100.1u
XM7N VON VBN VSS VSS sg13_lv_nmos w=96u l=1u ng=12 as=19p ad=16.3p ps=116.8u pd=100.1u
* Miller compensation: Cc = 1.7 pF (33.8 um square) from each output back to the first-stage output that drives
* it: GBW = gm1/(2 pi Cc) = 210 MHz at tt. Rz = 700 Ohm (rppd, w = 2 um, l = 5.2 um) in series: above 1/gm2
* (260 Ohm), it moves the Miller zero into the left half plane, near the output pole, which it cancels.
XRZP O1P ZP VSS rppd w=2u l=5.2u b=0
XCCP ZP VOP cap_cmim w=33.8u l=33.8u
XRZN O1N ZN VSS rppd w=2u l=5.2u b=0
XCCN ZN VON cap_cmim w=33.8u l=33.8u

* ---- CMFB amplifier ----
* MC1 (gate VSNS, the outputs' midpoint) and MC2 (gate VCM): NMOS pair, 20 uA each, at the input pair's
* density and L, so their common source sits at the tail node's voltage and MC5 copies MB2 as M5 does.
* Transconductance into the loads 2 x gm/2 = 0.42 mS: the CM loop crosses over near 25 MHz (tt).
XMC1 VCMFB VSNS CS VSS sg13_lv_nmos w=15.6u l=0.5u ng=1 as=5.3p ad=5.3p ps=31.88u pd=31.88u
XMC2 DC2 VCM CS VSS sg13_lv_nmos w=15.6u l=0.5u ng=1 as=5.3p ad=5.3p ps=31.88u pd=31.88u
* MC5: CMFB tail, 40 uA (2 units).
XMC5 CS VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
* MC3: diode load on the sense side (node VCMFB), mirrored 1:2 into M3B and M4B; same finger and L as them.
XMC3 VCMFB VCMFB AVDD AVDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* MC4: matching diode load on the VCM side, keeps the pair balanced.
XMC4 DC2 DC2 AVDD AVDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* Estimated wire loads of the high-impedance nets: each first-stage output runs about 60 um from the cascode
* and loads to the wide M6 gate and to Rz; VCMFB and VSNS about 30 um each.
XWO1P O1P VSS cparasitic c=8f
XWO1N O1N VSS cparasitic c=8f
XWCM VCMFB VSS cparasitic c=4f
XWSN VSNS VSS cparasitic c=4f
.ends opamp_core
