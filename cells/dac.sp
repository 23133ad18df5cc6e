* Sawnec DAC: tri-level NRZ resistor DAC, retimed on CLK rise (architecture, sections 1, 3 and 4).
*
* Two flops take the quantizer's SR-latch outputs (QH: V = +1, QL: V = -1) on the rising edge of CKD, so the
* pulse of V[n] spans [t(n+1), t(n+2)]. Their outputs are the IP's code pins DP and DN.
* Decode: DP.DN (both set, possible only from a power-up state) is code 0, like neither (design review R12).
* Each leg has three single-device-per-reference switches: a PMOS to VREFP, an NMOS to VREFN and a long-channel
* transmission gate to VCM for code 0 (design review R10). The leg DACP carries +V: at VREFP for V = +1.
* Break-before-make: each enable rises a gate delay after the others have fallen, so a leg never joins VREFP
* to VREFN, from any state, and none of the three switches overlap.
* The resistors Rdac live in the integrator; Rin there carries the nominal Ron of these switches.
*
* Ports: QH QL CKD (inputs), VREFP VREFN VCM (references), DP DN (code out), DACP DACN (legs), AVDD DVDD VSS.
.subckt dac QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS
XTH one DVDD VSS sg13g2_tiehi
* Retiming flops (free-running; a power-up state is harmless through the decode below).
XFP DP DPN CKD QH one DVDD VSS sg13g2_dfrbp_1
XFN DN DNN CKD QL one DVDD VSS sg13g2_dfrbp_1
* Code decode: up = DP.!DN, dwn = DN.!DP, zr = neither (DP.DN counts as 0).
XDU up DP DNN DVDD VSS sg13g2_and2_1
XDD dwn DN DPN DVDD VSS sg13g2_and2_1
XDZ zr up dwn DVDD VSS sg13g2_nor2_1
* Break-before-make without a feedback loop (a loop of gates can sit metastable from the operating point):
* each enable is its code AND its code delayed by one dlygate4sd2 (0.15 ns fast, 0.3 ns slow), so an enable
* falls one gate after its code and rises a delay later. A leg never joins two references, from any state.
XYU upd up DVDD VSS sg13g2_dlygate4sd2_1
XYD dwnd dwn DVDD VSS sg13g2_dlygate4sd2_1
XYZ zrd zr DVDD VSS sg13g2_dlygate4sd2_1
XEU eup up upd DVDD VSS sg13g2_and2_1
XED edn dwn dwnd DVDD VSS sg13g2_and2_1
XEZ ez zr zrd DVDD VSS sg13g2_and2_1
* Drivers: x8 cells for the 180 um PMOS gates (~0.35 pF); true (..F) and complement (..B) of each enable.
XBU1 eup_i eup DVDD VSS sg13g2_inv_2
XBU2 EUPB eup_i DVDD VSS sg13g2_buf_8
XBU3 EUPF eup_i DVDD VSS sg13g2_inv_8
XBD1 edn_i edn DVDD VSS sg13g2_inv_2
XBD2 EDNB edn_i DVDD VSS sg13g2_buf_8
XBD3 EDNF edn_i DVDD VSS sg13g2_inv_8
XBZ1 ez_i ez DVDD VSS sg13g2_inv_2
XBZ2 EZB ez_i DVDD VSS sg13g2_buf_4
XBZ3 EZF ez_i DVDD VSS sg13g2_inv_4
* Leg P (DACP): VREFP when up, VREFN when down, VCM at code 0.
* PMOS to VREFP: W = 180 um (36 fingers of 5 um) gives 16 Ohm at Vsg = 1.0 V (tt), 0.1% of Rdac.
XPP DACP EUPB VREFP AVDD sg13_lv_pmos w=180u l=0.13u ng=36 as=36p ad=36p ps=198u pd=198u
* NMOS to VREFN: W = 60 um (12 fingers) gives 15 Ohm at Vgs = 1.0 V (tt), matched in Ron to the PMOS.
XNP DACP EDNF VREFN VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12p ad=12p ps=66u pd=66u
* VCM gate: long channel (L = 0.5 um, Vth ~0.23 V) conducts at mid-rail at 1.08 V and -20 C (design review R10);
* 20 um each side gives ~250 Ohm at tt, enough where code 0 carries almost no current.
XMNP DACP EZF VCM VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XMPP DACP EZB VCM AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
* Leg N (DACN): VREFN when up, VREFP when down, VCM at code 0. Same devices as leg P.
XPN DACN EDNB VREFP AVDD sg13_lv_pmos w=180u l=0.13u ng=36 as=36p ad=36p ps=198u pd=198u
XNN DACN EUPF VREFN VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12p ad=12p ps=66u pd=66u
XMNN DACN EZF VCM VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XMPN DACN EZB VCM AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
* Estimated wire loads: legs to the integrator's Rdac (~80 um), code pins to the IP's edge (~100 um).
XW1 DACP VSS cparasitic c=15f
XW2 DACN VSS cparasitic c=15f
XW3 DP VSS cparasitic c=15f
XW4 DN VSS cparasitic c=15f
.ends dac
