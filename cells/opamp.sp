* Sawnec op-amp

* The cell is split so that a bench can break both loops at the output stage's drains: opamp_core holds every
* transistor and the Miller network, and opamp_cmsense holds the CMFB's sense network, which is load.
.subckt opamp VIP VIN VOP VON VCM IBOPA AVDD VSS
XCORE VIP VIN VOP VON VSNS VCM IBOPA AVDD VSS opamp_core
XSNS VOP VON VSNS VSS opamp_cmsense
.ends opamp

* output common-mode sense
.subckt opamp_cmsense VOP VON VSNS VSS
* Rs = 50 kOhm each: far above the output stage's own 8 kOhm, and no DC current at balance
XRS1 VOP VSNS VSS rppd w=1u l=194u b=0
XRS2 VON VSNS VSS rppd w=1u l=194u b=0
* Cs = 0.3 pF each. Rs and the CMFB gate would put a pole near 20 MHz, on the CM crossover. Cs, three times
* the gate's capacitance, moves that pole onto its own zero (0.1 pF left 43 deg of CM margin at fast).
XCS1 VOP VSNS cap_cmim w=14.1u l=14.1u
XCS2 VON VSNS cap_cmim w=14.1u l=14.1u
.ends opamp_cmsense

.subckt opamp_core VIP VIN VOP VON VSNS VCM IBOPA AVDD VSS
* bias from the 20 uA that the bias block sinks out of IBOPA
* MB0: the op-amp's diode on IBOPA, L = 1 um for mirror accuracy
XMB0 IBOPA IBOPA AVDD AVDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MB1, MB2: 20 uA into the NMOS unit diode VBN (8/1 um, 2.5 uA/um, Vdsat near 0.12 V)
XMB1 VBN IBOPA AVDD AVDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMB2 VBN VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* MB3, MBC: cascode bias. VCAS = VT + Vgs(MBC) follows the input common mode, and MBC at 5 uA and four times
* the cascodes' density leaves the input pair about 0.15 V of Vds at every corner.
XMB3 VCAS IBOPA AVDD AVDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMBC VCAS VCAS VT VSS sg13_lv_nmos w=0.5u l=0.8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Replica of one tail unit for the fixed loads. MR1 has the pair's density with its gate at VCM, so MR5 sits at
* the tail's drain voltage and carries what one tail unit carries (NMOS ro is poor in this kit).
XMR5 VTR VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMR1 VBPL VCM VTR VSS sg13_lv_nmos w=15u l=0.5u ng=2 as=5.1p ad=2.55p ps=31.36u pd=15.68u
* MB4: diode of the fixed loads, their finger and L. A 15 um single finger read a lower threshold than the
* loads' 5 um fingers and put the output common mode 15 mV off, so it is fingered like them.
XMB4 VBPL VBPL AVDD AVDD sg13_lv_pmos w=15u l=2u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* first stage
* M5: tail, 16 units (336 uA at tt, 5.6 uA of it MBC's)
XM5 VT VBN VSS VSS sg13_lv_nmos w=128u l=1u ng=16 as=24.48p ad=21.76p ps=150.1u pd=133.4u
* M1, M2: input pair at 165 uA each, 1.3 uA/um. gm about 2.8 mS sets the thermal floor and, with Cc, the GBW.
* 62 um2 of gate each keeps their flicker noise at 1 MHz under a third of the total.
XM1 D1P VIP VT VSS sg13_lv_nmos w=125u l=0.5u ng=10 as=25.5p ad=21.25p ps=154.1u pd=128.4u
XM2 D1N VIN VT VSS sg13_lv_nmos w=125u l=0.5u ng=10 as=25.5p ad=21.25p ps=154.1u pd=128.4u
* M1C, M2C: NMOS cascodes at 2.6 uA/um: the first stage's gain, with a low Vgs for headroom at 1.08 V
XM1C O1P VCAS D1P VSS sg13_lv_nmos w=62.5u l=0.5u ng=5 as=12.75p ad=12.75p ps=77.04u pd=77.04u
XM2C O1N VCAS D1N VSS sg13_lv_nmos w=62.5u l=0.5u ng=5 as=12.75p ad=12.75p ps=77.04u pd=77.04u
* M3A, M4A: fixed loads, 6 x MB4 (125 uA at tt). L = 2 um and 180 um2 of gate, because the loads made half of
* the first cut's noise at 1 MHz, much of it flicker.
XM3A O1P VBPL AVDD AVDD sg13_lv_pmos w=90u l=2u ng=18 as=17p ad=15.3p ps=106.8u pd=96.12u
XM4A O1N VBPL AVDD AVDD sg13_lv_pmos w=90u l=2u ng=18 as=17p ad=15.3p ps=106.8u pd=96.12u
* M3B, M4B: CMFB-steered loads, 2 x MC3 (41 uA at tt). About a quarter of the load, so a 1% error of the fixed
* part costs the output common mode about 3 mV. L = 1 um keeps their flicker noise small.
XM3B O1P VCMFB AVDD AVDD sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u
XM4B O1N VCMFB AVDD AVDD sg13_lv_pmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u

* second stage
* M6P, M6N: PMOS drivers at 243 uA, 1.2 uA/um. The low density keeps them saturated with the output at 0.85 V
* on 1.08 V (0.23 V across them), where the gain stays above 64 dB at slow. gm about 3.8 mS puts the output pole
* above the loop's crossover.
XM6P VOP O1P AVDD AVDD sg13_lv_pmos w=200u l=0.3u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
XM6N VON O1N AVDD AVDD sg13_lv_pmos w=200u l=0.3u ng=20 as=37.4p ad=34p ps=227.5u pd=206.8u
* M7P, M7N: NMOS sinks, 10 units, with Vdsat near 0.12 V for the low end of the swing
XM7P VOP VBN VSS VSS sg13_lv_nmos w=80u l=1u ng=10 as=16.32p ad=13.6p ps=100.1u pd=83.4u
XM7N VON VBN VSS VSS sg13_lv_nmos w=80u l=1u ng=10 as=16.32p ad=13.6p ps=100.1u pd=83.4u
* Miller compensation: Cc = 2.1 pF for GBW = gm1/(2 pi Cc) = 210 MHz at tt. Rz = 500 Ohm, above 1/gm2 (about
* 260 Ohm), puts the zero in the left half plane near the output pole. A larger Rz flattens the gain above the
* crossover, where the SC buffer's loop in hold lifts |T| above 1 again (700 Ohm left 53 deg at cold).
XRZP O1P ZP VSS rppd w=2u l=3.7u b=0
XCCP ZP VOP cap_cmim w=37.5u l=37.5u
XRZN O1N ZN VSS rppd w=2u l=3.7u b=0
XCCN ZN VON cap_cmim w=37.5u l=37.5u

* CMFB amplifier
* MC1 (VSNS) against MC2 (VCM), 20 uA each at the pair's L, so CS sits near VT and MC5 copies a tail unit
XMC1 VCMFB VSNS CS VSS sg13_lv_nmos w=15u l=0.5u ng=2 as=5.1p ad=2.55p ps=31.36u pd=15.68u
XMC2 DC2 VCM CS VSS sg13_lv_nmos w=15u l=0.5u ng=2 as=5.1p ad=2.55p ps=31.36u pd=15.68u
* MC5: CMFB tail, 2 units
XMC5 CS VBN VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=2.72p ps=33.36u pd=16.68u
* MC3: diode on the sense side, mirrored 1:2 into M3B and M4B. MC4 matches it on the VCM side.
XMC3 VCMFB VCMFB AVDD AVDD sg13_lv_pmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMC4 DC2 DC2 AVDD AVDD sg13_lv_pmos w=8u l=1u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u

* estimated wire loads: first-stage outputs about 60 um to the M6 gates and Rz, VCMFB and VSNS about 30 um
XWO1P O1P VSS cparasitic c=8f
XWO1N O1N VSS cparasitic c=8f
XWCM VCMFB VSS cparasitic c=4f
XWSN VSNS VSS cparasitic c=4f
.ends opamp_core
