* Sawnec DAC
* Two flops retime the quantizer's SR-latch codes on CKD's rise, so the pulse of V[n] spans [t(n+1), t(n+2)].
* DP.DN, possible only from a power-up state, decodes as code 0, and each enable rises a delay after the
* others have fallen, so a leg never joins VREFP to VREFN from any state. Rdac lives in the integrator.
.subckt dac QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS
XTH one DVDD VSS sg13g2_tiehi
* retiming flops
XFP DP DPN CKD QH one DVDD VSS sg13g2_dfrbp_1
XFN DN DNN CKD QL one DVDD VSS sg13g2_dfrbp_1
* decode: up = DP.!DN, dwn = DN.!DP, zr = neither
XDU up DP DNN DVDD VSS sg13g2_and2_1
XDD dwn DN DPN DVDD VSS sg13g2_and2_1
XDZ zr up dwn DVDD VSS sg13g2_nor2_1
* break-before-make
* Each enable is its code AND the code delayed by a dlygate4sd2, with no feedback loop: a loop of gates sat
* metastable from the operating point.
XYU upd up DVDD VSS sg13g2_dlygate4sd2_1
XYD dwnd dwn DVDD VSS sg13g2_dlygate4sd2_1
XYZ zrd zr DVDD VSS sg13g2_dlygate4sd2_1
XEU eup up upd DVDD VSS sg13g2_and2_1
XED edn dwn dwnd DVDD VSS sg13g2_and2_1
XEZ ez zr zrd DVDD VSS sg13g2_and2_1
* drivers, true (..F) and complement (..B) of each enable
XBU1 eup_i eup DVDD VSS sg13g2_inv_2
XBU2 EUPB eup_i DVDD VSS sg13g2_buf_8
XBU3 EUPF eup_i DVDD VSS sg13g2_inv_8
XBD1 edn_i edn DVDD VSS sg13g2_inv_2
XBD2 EDNB edn_i DVDD VSS sg13g2_buf_8
XBD3 EDNF edn_i DVDD VSS sg13g2_inv_8
XBZ1 ez_i ez DVDD VSS sg13g2_inv_2
XBZ2 EZB ez_i DVDD VSS sg13g2_buf_4
XBZ3 EZF ez_i DVDD VSS sg13g2_inv_4
* leg P (DACP): VREFP when up, VREFN when down, VCM at code 0
* 16 Ohm at tt, 0.05% of Rdac
XPP DACP EUPB VREFP AVDD sg13_lv_pmos w=180u l=0.13u ng=36 as=36p ad=36p ps=198u pd=198u
XNP DACP EDNF VREFN VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12p ad=12p ps=66u pd=66u
* The VCM gate is long-channel (Vth about 0.23 V), so it conducts at mid-rail at 1.08 V and -20 C.
XMNP DACP EZF VCM VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XMPP DACP EZB VCM AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
* leg N (DACN): VREFN when up, VREFP when down, VCM at code 0
XPN DACN EDNB VREFP AVDD sg13_lv_pmos w=180u l=0.13u ng=36 as=36p ad=36p ps=198u pd=198u
XNN DACN EUPF VREFN VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12p ad=12p ps=66u pd=66u
XMNN DACN EZF VCM VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XMPN DACN EZB VCM AVDD sg13_lv_pmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
* estimated wire loads
XW1 DACP VSS cparasitic c=15f
XW2 DACN VSS cparasitic c=15f
XW3 DP VSS cparasitic c=15f
XW4 DN VSS cparasitic c=15f
.ends dac
