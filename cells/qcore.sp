* Sawnec quantizer core (qcore): the switched-capacitor array that samples V_int, subtracts the unity-gain
* excess-loop-delay term, extracts the quantization error onto C_res, and hands it to the SC buffer; with the
* two 4-input StrongARM comparators (cells/comparator.sp) and the threshold ladder (architecture, sections 1,
* 3 and 4). The noise coupling that gives Sawnec its second order lives here.
*
* Per side: C_DAC1 = 1 unit, C_DAC2 = 2 units, C_res A and B = 1 unit each; C_tot = C_DAC1 + C_DAC2 + one C_res
* = 4 units, so a C_DAC1 bottom-plate move of Vr/2 = 0.4 V moves the top plate by 0.1 V (one step is 0.2 V
* differential on the top plates, design frame of architecture section 1).
* Sequence (phases from phasegen):
*   PS high: top plates TP/TN track V_int (VIP/VIN); C_DAC1 bottom at +V[n-1]*Vr/2 (PT high).
*   PS falls (CLK rise): sampling instant. PT falls: C_DAC1 bottom to VCM, so y[n] = V_int - V[n-1] forms.
*   CK rises: comparators decide V[n]. Once both are done (DONE), RES latches and C_DAC1 bottom goes to
*   -V[n]*Vr/2: the top plates hold r[n] = y[n] - V[n] = -E[n].
*   CLK fall: CK falls (comparators reset, as at sampling: design review R4); the capturing C_res leaves the
*   array (TRx falls) holding r[n]; the other C_res leaves the buffer (FLy falls); this one is flipped around
*   the buffer (FLx rises): its VCM plate to the buffer's input, its top plate to the output of opposite sign,
*   so the buffer's output BOP - BON = r[n] (unity). PT and PS rise: tracking resumes with the freed C_res.
* Wiring rule (design review R1): the P-side C_res (from TP, which tracks VOP) drives BOP, which the core
* wires to NCP, into the summing node fed by INP.
* BRST (NC_OFF) shorts each buffer output to its input: V_b = 0 and the flip phases are held low.
*
* Ports: VIP VIN (integrator outputs), BIP BIN BOP BON (SC buffer inputs and outputs), VREFP VREFN VCM,
*        PS PT CK TRA TRB FLA FLB BRST (phases), QH QL (SR-latch codes: V = +1, V = -1), AVDD DVDD VSS.
.subckt qcore VIP VIN BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL AVDD DVDD VSS

* ---- Capacitor array: unit cap_cmim 8.2 x 8.2 um = 100 fF (kT/C of 0.2 mV per side; C_p <= 10% of 400 fF).
* The PLUS (upper) plate faces the floating top plate, which keeps the substrate coupling on the driven side.
XC1P TP BD1P cap_cmim w=8.2u l=8.2u
XC2P1 TP BD2P cap_cmim w=8.2u l=8.2u
XC2P2 TP BD2P cap_cmim w=8.2u l=8.2u
XCAP RATP RABP cap_cmim w=8.2u l=8.2u
XCBP RBTP RBBP cap_cmim w=8.2u l=8.2u
XC1N TN BD1N cap_cmim w=8.2u l=8.2u
XC2N1 TN BD2N cap_cmim w=8.2u l=8.2u
XC2N2 TN BD2N cap_cmim w=8.2u l=8.2u
XCAN RATN RABN cap_cmim w=8.2u l=8.2u
XCBN RBTN RBBN cap_cmim w=8.2u l=8.2u

* ---- Top-plate switches (PS): long-channel transmission gates (L = 0.5 um, Vth ~0.23 V) so that mid-rail
* conducts at 1.08 V and -20 C (design review R10). 8 um each: ~650 Ohm at tt, 1.7 kOhm at slow, so the
* 0.45 pF array settles in 6 tau within the tracking window at slow.
XSTPN VIP PSt TP VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSTPP VIP PSb TP AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSTNN VIN PSt TN VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XSTNP VIN PSb TN AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* ---- C_DAC1 bottom plates. P side: VREFP on EP, VREFN on EN, VCM otherwise; N side the other way round.
* Reference devices need no long channel (Vgs ~1 V): PMOS 2 um (1.5 kOhm), NMOS 1 um (0.9 kOhm): tau with
* 100 fF is 0.15 ns, settled well before the capture. VCM gate long-channel, 4 um (1.3 kOhm at tt).
XB1PP BD1P EPN VREFP AVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1PN BD1P EN VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1PZN BD1P EZ VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1PZP BD1P EZB VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1NP BD1N ENN VREFP AVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1NN BD1N EP VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1NZN BD1N EZ VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1NZP BD1N EZB VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_DAC2 bottom plates sit at VCM through their own always-on gate (kept for the later sturdy-MASH second stage).
XB2PN BD2P DVDD VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2PP BD2P VSS VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2NN BD2N DVDD VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2NP BD2N VSS VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- C_res switches: long-channel gates, 4 um (1.3 kOhm at tt, 3.4 kOhm at slow: a pole above 400 MHz
* with 100 fF inside the buffer's flip-around loop).
* C_res A, P side: in the array on TRA (top to TP, bottom to VCM); flipped on FLA (bottom to BIN, top to BOP).
XAPT1 RATP TRAt TP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPT2 RATP TRAb TP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPB1 RABP TRAt VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPB2 RABP TRAb VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPF1 RABP FLAt BIN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPF2 RABP FLAb BIN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPO1 RATP FLAt BOP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPO2 RATP FLAb BOP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_res A, N side (flipped: bottom to BIP, top to BON).
XANT1 RATN TRAt TN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANT2 RATN TRAb TN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANB1 RABN TRAt VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANB2 RABN TRAb VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANF1 RABN FLAt BIP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANF2 RABN FLAb BIP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANO1 RATN FLAt BON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANO2 RATN FLAb BON AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_res B, P side.
XBPT1 RBTP TRBt TP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPT2 RBTP TRBb TP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPB1 RBBP TRBt VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPB2 RBBP TRBb VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPF1 RBBP FLBt BIN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPF2 RBBP FLBb BIN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPO1 RBTP FLBt BOP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPO2 RBTP FLBb BOP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_res B, N side.
XBNT1 RBTN TRBt TN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNT2 RBTN TRBb TN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNB1 RBBN TRBt VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNB2 RBBN TRBb VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNF1 RBBN FLBt BIP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNF2 RBBN FLBb BIP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNO1 RBTN FLBt BON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNO2 RBTN FLBb BON AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Buffer reset (BRST, NC_OFF): each output to the input it feeds back to, so V_b = 0 and the inputs have a DC path.
XRSP1 BOP BRSTt BIN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSP2 BOP BRSTb BIN AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN1 BON BRSTt BIP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN2 BON BRSTb BIP AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- Threshold ladder: VREFP - 35k - R65 - 10k - R55 - 35k - VREFN gives 0.65 V and 0.55 V (+-0.1 V
* differential thresholds, +-0.5 step), 10 uA of reference current; rppd w = 1 um at ~258 Ohm/sq.
XRL1 VREFP R65 VSS rppd w=1u l=135.6u b=0
XRL2 R65 R55 VSS rppd w=1u l=38.75u b=0
XRL3 R55 VREFN VSS rppd w=1u l=135.6u b=0
* 0.94 pF on each tap holds it against the comparators' kickback (a 0.9 mV kick from 10 fF on a 1 V swing).
XCL1 R65 VSS cap_cmim w=25u l=25u
XCL2 R55 VSS cap_cmim w=25u l=25u

* ---- Comparators: CH decides y > +0.1 V (V = +1), CL decides y < -0.1 V (V = -1). Each top plate sees one
* INP and one INN gate, so the load is symmetric.
XCH TP TN R65 R55 CK QH QHB DONEH DVDD VSS comparator
XCL TN TP R65 R55 CK QL QLB DONEL DVDD VSS comparator

* ---- Bottom-plate logic (sg13g2_stdcell).
* RES: set once both comparators are done, cleared while PT is high; held through the comparators' reset
* until tracking resumes, so C_res opens on a settled residue. RES = !PT . (DONE + RES).
XDN DONE DONEH DONEL DVDD VSS sg13g2_and2_1
XPTB PTB PT DVDD VSS sg13g2_inv_1
XRL RESN DONE RES PTB DVDD VSS sg13g2_o21ai_1
XRI RES RESN DVDD VSS sg13g2_inv_1
* Codes: up = QH.!QL, dn = QL.!QH (both set counts as 0).
XUP up QH QLB DVDD VSS sg13g2_and2_1
XDW dn QL QHB DVDD VSS sg13g2_and2_1
* EP = PT.up + RES.dn (P bottom to VREFP, N bottom to VREFN); EN = PT.dn + RES.up; EZ = neither.
XEP EPN PT up RES dn DVDD VSS sg13g2_a22oi_1
XEN ENN PT dn RES up DVDD VSS sg13g2_a22oi_1
XEPI EP EPN DVDD VSS sg13g2_inv_1
XENI EN ENN DVDD VSS sg13g2_inv_1
XEZ EZ EPN ENN DVDD VSS sg13g2_and2_1
XEZB EZB EPN ENN DVDD VSS sg13g2_nand2_1

* ---- Local switch drivers: true and complement from two inverters each, so both gates of a transmission
* gate move together; one driver pair serves both sides, so P and N switch at the same instant.
XDPS1 PSb PS DVDD VSS sg13g2_inv_2
XDPS2 PSt PSb DVDD VSS sg13g2_inv_2
XDTA1 TRAb TRA DVDD VSS sg13g2_inv_1
XDTA2 TRAt TRAb DVDD VSS sg13g2_inv_1
XDTB1 TRBb TRB DVDD VSS sg13g2_inv_1
XDTB2 TRBt TRBb DVDD VSS sg13g2_inv_1
XDFA1 FLAb FLA DVDD VSS sg13g2_inv_1
XDFA2 FLAt FLAb DVDD VSS sg13g2_inv_1
XDFB1 FLBb FLB DVDD VSS sg13g2_inv_1
XDFB2 FLBt FLBb DVDD VSS sg13g2_inv_1
XDBR1 BRSTb BRST DVDD VSS sg13g2_inv_1
XDBR2 BRSTt BRSTb DVDD VSS sg13g2_inv_1

* ---- Estimated wire loads: top plates (array to both comparators, ~40 um each), the C_res plates (~20 um),
* and the buffer nodes (~60 um to the buffer).
XWTP TP VSS cparasitic c=6f
XWTN TN VSS cparasitic c=6f
XWAP RATP VSS cparasitic c=3f
XWAN RATN VSS cparasitic c=3f
XWBP RBTP VSS cparasitic c=3f
XWBN RBTN VSS cparasitic c=3f
XWBIP BIP VSS cparasitic c=8f
XWBIN BIN VSS cparasitic c=8f
XWBOP BOP VSS cparasitic c=8f
XWBON BON VSS cparasitic c=8f
.ends qcore
