* Sawnec quantizer core
* Per side: C_DAC1 as two half units (one switched, one held at VCM), C_DAC2 of two units, C_res A and B of one
* unit each; C_tot = 4 units, so a switched half moving by 0.4 V moves its top plate by 0.05 V (one step is
* 0.1 V differential). The P-side C_res (from TP, which tracks VOP) drives BOP, which the core wires into the
* summing node fed by INP.
.subckt qcore VIP VIN BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD VSS

* capacitor array
* Unit cap_cmim 8.2 x 8.2 um (100 fF), half unit 5.8 x 5.8 um. The upper plate faces the floating top plate.
XC1P TP BD1P cap_cmim w=5.8u l=5.8u
XC1HP TP BH1P cap_cmim w=5.8u l=5.8u
XC2P1 TP BD2P cap_cmim w=8.2u l=8.2u
XC2P2 TP BD2P cap_cmim w=8.2u l=8.2u
XCAP RATP RABP cap_cmim w=8.2u l=8.2u
XCBP RBTP RBBP cap_cmim w=8.2u l=8.2u
XC1N TN BD1N cap_cmim w=5.8u l=5.8u
XC1HN TN BH1N cap_cmim w=5.8u l=5.8u
XC2N1 TN BD2N cap_cmim w=8.2u l=8.2u
XC2N2 TN BD2N cap_cmim w=8.2u l=8.2u
XCAN RATN RABN cap_cmim w=8.2u l=8.2u
XCBN RBTN RBBN cap_cmim w=8.2u l=8.2u

* top-plate switches
* Bootstrapped NMOS: the gate sits one AVDD above V_int while tracking, so the switch conducts at mid-rail
* at 1.08 V and -20 C, and its channel charge at the sampling instant does not follow the signal.
XSWP VIP TP PSt PSb AVDD VSS qboot
XSWN VIN TN PSt PSb AVDD VSS qboot

* C_DAC1 switched halves
* P side: VREFP on EP, VREFN on EN, VCM otherwise; N side the other way round.
XB1PP BD1P EPN VREFP AVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1PN BD1P EN VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1PZN BD1P EZ VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1PZP BD1P EZB VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1NP BD1N ENN VREFP AVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1NN BD1N EP VREFN VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB1NZN BD1N EZ VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB1NZP BD1N EZB VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* fixed bottom plates
* The second C_DAC1 half and C_DAC2 stay at VCM through always-on gates (C_DAC2 serves the later MASH stage).
* The gates are wide because the top plates drag these plates at every jump of V_int, and with 1 um and
* 2 um gates they relaxed in about 4 ns at cold and slow, which the next sample still saw.
XH1PN BH1P DVDD VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XH1PP BH1P VSS VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XH1NN BH1N DVDD VCM VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XH1NP BH1N VSS VCM AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB2PN BD2P DVDD VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XB2PP BD2P VSS VCM AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XB2NN BD2N DVDD VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XB2NP BD2N VSS VCM AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* C_res A, P side
* In the array on TRA (bottom to VCM, top to TP); flipped on FLA (bottom to BIN, top to BOP). The bottom
* switch opens a dlygate before the top one, so the residue is held by the bottom switch alone, at VCM,
* and the top switch's charge never reaches it. The array-side gates are wide because at 1.08 V and -20 C
* a mid-rail transmission gate of 2 um / 0.5 um has 9 kOhm, and C_res must follow V_int within the window.
XAPT1 RATP TRAdt TP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPT2 RATP TRAdb TP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPB1 RABP TRAt VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XAPB2 RABP TRAb VCM AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XAPF1 RABP FLAt BIN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPF2 RABP FLAb BIN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPO1 RATP FLAt BOP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPO2 RATP FLAb BOP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_res A, N side
XANT1 RATN TRAdt TN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANT2 RATN TRAdb TN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANB1 RABN TRAt VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XANB2 RABN TRAb VCM AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XANF1 RABN FLAt BIP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANF2 RABN FLAb BIP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANO1 RATN FLAt BON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANO2 RATN FLAb BON AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_res B, P side
XBPT1 RBTP TRBdt TP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPT2 RBTP TRBdb TP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPB1 RBBP TRBt VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XBPB2 RBBP TRBb VCM AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XBPF1 RBBP FLBt BIN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPF2 RBBP FLBb BIN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPO1 RBTP FLBt BOP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPO2 RBTP FLBb BOP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* C_res B, N side
XBNT1 RBTN TRBdt TN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNT2 RBTN TRBdb TN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNB1 RBBN TRBt VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XBNB2 RBBN TRBb VCM AVDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XBNF1 RBBN FLBt BIP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNF2 RBBN FLBb BIP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNO1 RBTN FLBt BON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNO2 RBTN FLBb BON AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* buffer reset
* BRST (NC_OFF) shorts the outputs together and holds the inputs at VCM: V_b = 0, with no loop around the
* buffer. Tying each output to the input it feeds back to (the first version) ran the buffer at unity
* feedback through the gates' resistance, where it rang near 300 MHz at tt and oscillated at cold.
XRSO1 BOP BRSTt BON VSS sg13_lv_nmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.36u pd=16.68u
XRSO2 BOP BRSTb BON AVDD sg13_lv_pmos w=16u l=0.5u ng=2 as=4.08p ad=2.72p ps=25.36u pd=16.68u
XRSP1 BIP BRSTt VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSP2 BIP BRSTb VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN1 BIN BRSTt VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN2 BIN BRSTb VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* threshold ladder
* VREFP - 37k - R63 - 6k - R57 - 37k - VREFN: taps at VCM +- 30 mV (+-0.6 step), 10 uA.
XRL1 VREFP R63 VSS rppd w=1u l=143.4u b=0
XRL2 R63 R57 VSS rppd w=1u l=23.25u b=0
XRL3 R57 VREFN VSS rppd w=1u l=143.4u b=0
* The taps hold 0.94 pF each against the comparators' kickback.
XCL1 R63 VSS cap_cmim w=25u l=25u
XCL2 R57 VSS cap_cmim w=25u l=25u

* comparators
* CH decides y > +0.06 V (V = +1), CL decides y < -0.06 V (V = -1). Each top plate sees one INP and one INN.
XCH TP TN R63 R57 CK QH QHB DONEH DVDD VSS comparator
XCL TN TP R63 R57 CK QL QLB DONEL DVDD VSS comparator
XDN DONE DONEH DONEL DVDD VSS sg13g2_and2_1

* bottom-plate logic
* RES = !PT . (DONE + RES): set once both comparators are done, held until tracking resumes.
XPTB PTB PT DVDD VSS sg13g2_inv_1
XRL RESN DONE RES PTB DVDD VSS sg13g2_o21ai_1
XRI RES RESN DVDD VSS sg13g2_inv_1
* codes: up = QH.!QL, dn = QL.!QH (both set counts as 0)
XUP up QH QLB DVDD VSS sg13g2_and2_1
XDW dn QL QHB DVDD VSS sg13g2_and2_1
* EP = PT.up + RES.dn, EN = PT.dn + RES.up, EZ = neither
XEP EPN PT up RES dn DVDD VSS sg13g2_a22oi_1
XEN ENN PT dn RES up DVDD VSS sg13g2_a22oi_1
XEPI EP EPN DVDD VSS sg13g2_inv_1
XENI EN ENN DVDD VSS sg13g2_inv_1
XEZ EZ EPN ENN DVDD VSS sg13g2_and2_1
XEZB EZB EPN ENN DVDD VSS sg13g2_nand2_1

* local switch drivers
* One driver pair serves both sides, so P and N switch at the same instant.
XDPS1 PSb PS DVDD VSS sg13g2_inv_2
XDPS2 PSt PSb DVDD VSS sg13g2_inv_2
XDTA1 TRAb TRA DVDD VSS sg13g2_inv_2
XDTA2 TRAt TRAb DVDD VSS sg13g2_inv_2
XDTA3 TRAd TRA DVDD VSS sg13g2_dlygate4sd3_1
XDTA4 TRAdb TRAd DVDD VSS sg13g2_inv_1
XDTA5 TRAdt TRAdb DVDD VSS sg13g2_inv_1
XDTB1 TRBb TRB DVDD VSS sg13g2_inv_2
XDTB2 TRBt TRBb DVDD VSS sg13g2_inv_2
XDTB3 TRBd TRB DVDD VSS sg13g2_dlygate4sd3_1
XDTB4 TRBdb TRBd DVDD VSS sg13g2_inv_1
XDTB5 TRBdt TRBdb DVDD VSS sg13g2_inv_1
XDFA1 FLAb FLA DVDD VSS sg13g2_inv_1
XDFA2 FLAt FLAb DVDD VSS sg13g2_inv_1
XDFB1 FLBb FLB DVDD VSS sg13g2_inv_1
XDFB2 FLBt FLBb DVDD VSS sg13g2_inv_1
XDBR1 BRSTb BRST DVDD VSS sg13g2_inv_1
XDBR2 BRSTt BRSTb DVDD VSS sg13g2_inv_1

.ends qcore

* Bootstrapped sampling switch
* While ON is high, the capacitor charged to AVDD in the off phase sits between IN and the gate G. In a DC
* operating point the capacitor holds no charge and G settles near AVDD; an .ac deck that wants the
* tracking switch at its transient on-resistance holds G near VCM + AVDD through a 1 MH inductor (in the
* extracted core G is xq.xswp_g and xq.xswn_g).
.subckt qboot IN OUT ON ONB AVDD VSS
* switch
XMS IN G OUT VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bootstrap capacitor, 200 fF: the drawn gate and plate nets carry about 55 fF of wire
XCB CBT CBB cap_cmim w=11.55u l=11.55u
* precharge
XM1 CBB ONB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 CBT G AVDD CBT sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate discharge, through a cascode held at AVDD so no device sees more than AVDD across it
XM4 G AVDD GD VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 GD ONB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* boost
XM6 P ON AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 P ON CBB VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 CBT P G CBT sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM9 CBB G IN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends qboot
