* Sawnec SC buffer

.subckt scbuffer BIP BIN BOP BON VCM IBBUF AVDD VSS
XCORE BIP BIN BOP BON BOP BON VCM IBBUF AVDD VSS scbuffer_core
.ends scbuffer

* The CMFB sense inputs SOP and SON are ports so that a bench can break both loops at the outputs.
.subckt scbuffer_core BIP BIN BOP BON SOP SON VCM IBBUF AVDD VSS
* bias legs from the 20 uA sunk at IBBUF
XMPB IBBUF IBBUF AVDD AVDD sg13_lv_pmos w=40u l=2u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
XMPX NX IBBUF AVDD AVDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMNX NX NX VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNP PC NX VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPT PTY IBBUF AVDD AVDD sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMPTC NBX PC PTY AVDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMPS PSY IBBUF AVDD AVDD sg13_lv_pmos w=20u l=2u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMPSC NSX PC PSY AVDD sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMPC NC IBBUF AVDD AVDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XMPD VB2 IBBUF AVDD AVDD sg13_lv_pmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* PMOS cascode bias
* Sized so that at 1.08 V and 85 C, with an output at VCM + 0.125 V, the fold sources and the cascodes keep
* about 20 mV each above Vdsat. That corner sets the gain at the edge of the residue range.
XMPP PC PC AVDD AVDD sg13_lv_pmos w=1.9u l=1u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u

* NMOS cascode bias
* Sets the sinks' Vds near 0.2 V, level with the recycling mirror's cascoded diode.
XMNC NC NC VSS VSS sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input-cascode bias
* VB2 sits one long diode above the tail, so the input devices keep 0.2 V of Vds whatever the input common mode.
XMD VB2 VB2 TAIL VSS sg13_lv_nmos w=0.35u l=2u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u

* tail reference
* The replica pair on the inputs holds XMNB at the tail's own drain voltage, so the tail keeps its ratio when the
* cold corner pushes it to the edge of triode (0.10 V at cold).
XMR1 NBX BIP NBY VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR2 NBX BIN NBY VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB NBY NBX VSS VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* CMFB tail reference
XMNS NSY NSX VSS VSS sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
XMNSC NSX NC NSY VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tail
* 36.5 x XMNB: 4 x 90 uA for the halves and 5 uA for XMD.
XM0 TAIL NBX VSS VSS sg13_lv_nmos w=292u l=0.5u ng=73 as=56.08p ad=56.08p ps=324u pd=324u

* input halves
* Each input device is split in two. One half folds into its own output branch, and the other feeds a PMOS diode
* whose 3x copy sources the opposite fold node and whose 0.4x copy sets the opposite output's sink, both in phase
* with the direct path. The pair's current is so used three times, and a large step drives the sinks to twice
* their rest current in either direction.
* 90 uA each at 5 uA/um: L = 0.2 um is the shortest whose Vgs leaves the tail room at cold. A wider pair buys
* gm but its gate capacitance lowers beta as fast, since qcore's flip gates already put 80 fF on each input.
XM1A DNA BIP TAIL VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XM1B DNB BIP TAIL VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XM2A DPA BIN TAIL VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XM2B DPB BIN TAIL VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* input cascodes
* All four halves are cascoded, so they share one drain voltage and split the tail evenly.
XM1AC FN VB2 DNA VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XM1BC G1 VB2 DNB VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XM2AC FP VB2 DPA VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XM2BC G2 VB2 DPB VSS sg13_lv_nmos w=18u l=0.2u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* recycling diodes
* L = 0.25 um and 1.2 uA/um keep the G1/G2 pole above 500 MHz and Vdsat at 0.14 V. Each diode is a
* low-voltage cascode (XMD1C on PC), so its drain sits at the fold node's voltage and the 3x copy is exact.
XMD1 X1 G1 AVDD AVDD sg13_lv_pmos w=75u l=0.25u ng=10 as=16.5p ad=14.25p ps=94.4u pd=78.8u
XMD2 X2 G2 AVDD AVDD sg13_lv_pmos w=75u l=0.25u ng=10 as=16.5p ad=14.25p ps=94.4u pd=78.8u
XMD1C G1 PC X1 AVDD sg13_lv_pmos w=110u l=0.4u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u
XMD2C G2 PC X2 AVDD sg13_lv_pmos w=110u l=0.4u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u

* recycled fold sources
* 3x the diodes, crossed: the half driven by BIP sources BOP's fold node.
XM3P FP G1 AVDD AVDD sg13_lv_pmos w=225u l=0.25u ng=30 as=45p ad=42.75p ps=252u pd=236.4u
XM3N FN G2 AVDD AVDD sg13_lv_pmos w=225u l=0.25u ng=30 as=45p ad=42.75p ps=252u pd=236.4u

* CMFB-steered fold sources
* 2 x CMB, 40 uA at balance. Start-up rests on them: with the outputs and inputs low the pair and every
* recycled current are off, and these alone pull the outputs up.
XM3BP FP CMB AVDD AVDD sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XM3BN FN CMB AVDD AVDD sg13_lv_pmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* sink drive copies
* 0.4x the diodes (37 uA), cascoded like them, into the NMOS diodes NF1/NF2.
XMS1 Y1 G1 AVDD AVDD sg13_lv_pmos w=30u l=0.25u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMS2 Y2 G2 AVDD AVDD sg13_lv_pmos w=30u l=0.25u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMS1C NF1 PC Y1 AVDD sg13_lv_pmos w=45u l=0.4u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u
XMS2C NF2 PC Y2 AVDD sg13_lv_pmos w=45u l=0.4u ng=9 as=9.3p ad=9.3p ps=53.72u pd=53.72u

* sink diodes
* Low-voltage cascoded (XMNF1C on NC) so they sit at the sinks' Vds, and the sink ratio then holds the output
* common mode within 7 mV of VCM over the corners.
XMNF1 NY1 NF1 VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMNF2 NY2 NF2 VSS VSS sg13_lv_nmos w=9u l=0.5u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XMNF1C NF1 NC NY1 VSS sg13_lv_nmos w=19u l=1u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u
XMNF2C NF2 NC NY2 VSS sg13_lv_nmos w=19u l=1u ng=4 as=5.035p ad=3.61p ps=30.62u pd=20.52u

* sink cross weight
* 5 kOhm between the two sink gates roughly halves the differential swing of NF1/NF2 against the diodes'
* 2 kOhm. Fully crossed sinks gave 1.6x the gm but only 35 deg of margin at cold, where qcore's flip gates reach
* 6 kOhm each. 5 kOhm keeps 60 deg there and the slow corner's settling. It carries no DC current.
XRNF NF1 NF2 VSS rppd w=1u l=19.2u b=0

* PMOS cascodes
* 224 uA at 0.66 uA/um: a low Vdsat for the top of the output range at 1.08 V.
XM5P BOP PC FP AVDD sg13_lv_pmos w=340u l=0.4u ng=68 as=66.1p ad=64.6p ps=376.4u pd=365.8u
XM5N BON PC FN AVDD sg13_lv_pmos w=340u l=0.4u ng=68 as=66.1p ad=64.6p ps=376.4u pd=365.8u

* NMOS cascodes
* L = 1 um: at 2 um the source node's capacitance put a pole near 200 MHz into the sink path.
XM7P BOP NC SP VSS sg13_lv_nmos w=112u l=1u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u
XM7N BON NC SN VSS sg13_lv_nmos w=112u l=1u ng=28 as=22.48p ad=21.28p ps=131.2u pd=122.6u

* sinks
* 6.3 x the sink diodes, crossed: BIP drives BON's sink. 224 uA at rest, up to twice that in a step.
XM9P SP NF2 VSS VSS sg13_lv_nmos w=57u l=0.5u ng=15 as=11.4p ad=11.4p ps=66.8u pd=66.8u
XM9N SN NF1 VSS VSS sg13_lv_nmos w=57u l=0.5u ng=15 as=11.4p ad=11.4p ps=66.8u pd=66.8u

* CMFB sense pairs
* Each output against VCM, 20 uA tails. For a purely differential swing the two pairs' currents still sum to the
* tails', so only common mode reaches CMB.
XMC1 CMA SOP CT1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 CMB VCM CT1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 CMA SON CT2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC4 CMB VCM CT2 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCT1 CT1 NSX VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMCT2 CT2 NSX VSS VSS sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* CMFB loads
XMCA CMA CMA AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMCB CMB CMB AVDD AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends scbuffer_core
