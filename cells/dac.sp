* Sawnec DAC
* Two flops retime the quantizer's SR-latch codes on CKD's rise, so the pulse of V[n] spans [t(n+1), t(n+2)].
* A switch opens as soon as its code ends, and every switch that closes waits for make, one fixed delay after
* CKD, through the same gates. A pulse then begins and ends on the same kind of edge, so its charge does not
* depend on the codes around it.
.subckt dac QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS
XTH one DVDD VSS sg13g2_tiehi

* retiming flops
XFP DP DPN CKD QH one DVDD VSS sg13g2_dfrbp_1
XFN DN DNN CKD QL one DVDD VSS sg13g2_dfrbp_1

* decode: up = DP.!DN, dwn = DN.!DP, zr = neither (DP.DN is code 0)
* zr comes from the flops in one gate, so that all three settle well inside the make window.
XDU up DP DNN DVDD VSS sg13g2_and2_1
XDD dwn DN DPN DVDD VSS sg13g2_and2_1
XDZ zr DP DNN DN DPN DVDD VSS sg13g2_a22oi_1

* make window
* make is low from CKD's rise for a dlygate4sd3 and a buffer, longer than the flops and the decode at every
* corner, so nothing closes while a code is still changing.
XWD ckdd0 CKD DVDD VSS sg13g2_dlygate4sd3_1
XWB ckdd ckdd0 DVDD VSS sg13g2_buf_1
XWI ckddn ckdd DVDD VSS sg13g2_inv_1
XWG make CKD ckddn DVDD VSS sg13g2_nand2_1

* level memory, transparent outside the window
* A level that carries on across the edge is held closed through the window, so the DAC stays NRZ.
XLU upo up make DVDD VSS sg13g2_dlhq_1
XLD dwno dwn make DVDD VSS sg13g2_dlhq_1
XLZ zro zr make DVDD VSS sg13g2_dlhq_1

* enables: code AND (held level OR make)
* Exactly one decode output is high in every state, so at most one group of switches is closed, from any
* power-up state and through any transition.
XEU eupn upo make up DVDD VSS sg13g2_o21ai_1
XED ednn dwno make dwn DVDD VSS sg13g2_o21ai_1
XEZ ezn zro make zr DVDD VSS sg13g2_o21ai_1

* drivers, true (..F) and complement (..B), the same chain for every enable
XBU1 eup_i eupn DVDD VSS sg13g2_inv_4
XBU2 EUPF eup_i DVDD VSS sg13g2_buf_16
XBU3 EUPB eup_i DVDD VSS sg13g2_inv_16
XBD1 edn_i ednn DVDD VSS sg13g2_inv_4
XBD2 EDNF edn_i DVDD VSS sg13g2_buf_16
XBD3 EDNB edn_i DVDD VSS sg13g2_inv_16
XBZ1 ez_i ezn DVDD VSS sg13g2_inv_4
XBZ2 EZF ez_i DVDD VSS sg13g2_buf_16
XBZ3 EZB ez_i DVDD VSS sg13g2_inv_16
* trim load
* The zero group's gates are lighter than the mains', so its chain ran early, and 16 ps is 0.1% of a code.
* These two small gates on ezn even the chains' delays (twice their width moved the isolated pulse by +0.05%
* at cold).
XTN VSS ezn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XTP DVDD ezn DVDD DVDD sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u

* leg P (DACP): VREFP when up, VREFN when down
* 16 Ohm at tt; 17 Ohm (PMOS) and 23 Ohm (NMOS) at cold, 0.07% of Rdac
XPP DACP EUPB VREFP AVDD sg13_lv_pmos w=180u l=0.13u ng=36 as=36p ad=36p ps=198u pd=198u
XNP DACP EDNF VREFN VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12p ad=12p ps=66u pd=66u
* dummies on the complementary enables, to take back the kick of a main switch that opens onto a floating leg
* The PMOS dummy is below half size and the NMOS dummy above it. Each dummy's enable lags or leads its main
* switch's by about 20 ps, and a dummy that moves while its main switch still conducts loses part of its charge
* to the reference.
XDPP DACP EUPF DACP AVDD sg13_lv_pmos w=80u l=0.13u ng=16 as=16p ad=16p ps=88u pd=88u
XDNP DACP EDNB DACP VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=8p ad=8p ps=44u pd=44u
* The VCM gate is long-channel (Vth about 0.23 V), so it conducts at mid-rail at 1.08 V and -20 C (760 Ohm).
XMNP DACP EZF VCM VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XMPP DACP EZB VCM AVDD sg13_lv_pmos w=20u l=0.4u ng=4 as=6.8p ad=6.8p ps=41u pd=41u

* leg N (DACN): VREFN when up, VREFP when down
XPN DACN EDNB VREFP AVDD sg13_lv_pmos w=180u l=0.13u ng=36 as=36p ad=36p ps=198u pd=198u
XNN DACN EUPF VREFN VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12p ad=12p ps=66u pd=66u
XDPN DACN EDNF DACN AVDD sg13_lv_pmos w=80u l=0.13u ng=16 as=16p ad=16p ps=88u pd=88u
XDNN DACN EUPB DACN VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=8p ad=8p ps=44u pd=44u
XMNN DACN EZF VCM VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=41u pd=41u
XMPN DACN EZB VCM AVDD sg13_lv_pmos w=20u l=0.4u ng=4 as=6.8p ad=6.8p ps=41u pd=41u

* leg short at code 0
* It closes only with ez, so it never joins a leg at VREFP to one at VREFN.
* The legs return to VCM mainly by sharing their charge. The NMOS's source is the low leg and the PMOS's the
* high one, so both keep their drive until the legs meet, where the VCM gates alone left a 0.2 ns tail at cold.
XSN DACP EZF DACN VSS sg13_lv_nmos w=45u l=0.3u ng=9 as=9p ad=9p ps=49.5u pd=49.5u
XSP DACP EZB DACN AVDD sg13_lv_pmos w=80u l=0.2u ng=16 as=16p ad=16p ps=88u pd=88u

* estimated wire loads
XW1 DACP VSS cparasitic c=15f
XW2 DACN VSS cparasitic c=15f
XW3 DP VSS cparasitic c=15f
XW4 DN VSS cparasitic c=15f
.ends dac
