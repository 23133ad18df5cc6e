* Sawnec comparator
.subckt comparator INP INN REFP REFN CLK Q QB DONE DVDD VSS

* tail
* Narrow on purpose: the tail node settles higher, so the inputs run at a low overdrive and the integration
* gain over the latch's mismatch rises (the latch's share over 10 seeds at tt: 4.7 mV with 8 um, 3.0 mV
* with 1 um, before the latch itself grew).
XMT TL CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input quad
* Q rises when (INP - INN) - (REFP - REFN) is positive at CLK's rise. 5.4 um2 each (sigma Vt 1.7 mV),
* so the four devices add 3.4 mV rms differential. In reset their sources and drains sit at DVDD and the
* channel is gone: about 12 fF per gate, the same every cycle. The reference pair takes its gates from the
* replica plates below, not from the taps.
XM1 DL INP TL VSS sg13_lv_nmos w=6u l=0.9u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM1R DL GN TL VSS sg13_lv_nmos w=6u l=0.9u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2 DR INN TL VSS sg13_lv_nmos w=6u l=0.9u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM2R DR GP TL VSS sg13_lv_nmos w=6u l=0.9u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled latch
* Large for matching (NMOS 1.8 um2, PMOS 1.2 um2), at the cost of a slower regeneration.
XM3 OL OR DL VSS sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM4 OR OL DR VSS sg13_lv_nmos w=6u l=0.3u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM5 OL OR DVDD DVDD sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 OR OL DVDD DVDD sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset
* CLK low precharges every StrongARM node to DVDD while the SR latch holds. The tail node is precharged
* too: left floating, it creeps up through the inputs after each decision, and the gate charge on the top
* plates then differs between the sampling instant and the C_res capture.
XM7 OL CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 OR CLK DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 DL CLK DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 DR CLK DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 TL CLK DVDD DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica plates
* When the tail turns on, the input channels draw about 15 fC from each gate. The top plates float on about
* 400 fF whose bottom plates hang on long-channel gates, while the taps sit on 0.94 pF and a ladder, so the
* signal pair would lose more overdrive than the reference pair: +16 mV of threshold on ideal floating
* plates, and past +24 mV in qcore even with a plain 200 fF replica to ground. Each reference gate therefore
* sees a copy of half a top plate (one gate of the two that a top plate carries): 200 fF whose far side goes
* to its tap through a gate like C_DAC2's. Keep it in step with qcore's array: with a 2 um gate the
* threshold read -14 mV, with 3 um -5.3 mV, with 5 um +3.8 mV (tt, before the reset switch grew). Once
* C_DAC2's always-on gates grew to 8 um, a 4 um tie left both thresholds 13 mV low at cold in the whole
* core (4 mV before), and 6 um left 7.5 mV, so the tie is 6 um: with 8 um the whole core's comparator bench
* at cold stopped with a timestep too small. The reset switch that ties each replica to its tap is 2 um: at
* 0.5 um it did not recharge the replica at cold, which left -8.6 mV of threshold and a memory of the last
* decisions.
XCGP GP BP cap_cmim w=11.55u l=11.55u
XCGN GN BN cap_cmim w=11.55u l=11.55u
XMBPN BP DVDD REFP VSS sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBPP BP VSS REFP DVDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBNN BN DVDD REFN VSS sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMBNP BN VSS REFN DVDD sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMIP CLKB CLK DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMIN CLKB CLK VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMGPN GP CLKB REFP VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGPP GP CLK REFP DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGNN GN CLKB REFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGNP GN CLK REFN DVDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output inverters
* Each StrongARM output drives one small inverter only, so its load does not depend on the SR latch's state
* (a NAND on the outputs gave 2 mV of hysteresis). NMOS 0.6 um over PMOS 0.4 um puts the switching point
* near 0.4 DVDD, below the common-mode dip of a slow decision.
XMB1 SL OL DVDD DVDD sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMB2 SL OL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMB3 SR OR DVDD DVDD sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMB4 SR OR VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMB5 SLB SL DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMB6 SLB SL VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMB7 SRB SR DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMB8 SRB SR VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u

* SR latch
* Q = NAND(SLB, QB), QB = NAND(SRB, Q); 1 um devices drive about 10 fF of logic in 60 ps at ss.
XMS1 Q SLB DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 Q QB DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 NS1 SLB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 Q QB NS1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 QB SRB DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 QB Q DVDD DVDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 NS2 SRB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS8 QB Q NS2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DONE
* OAI22 of the set, the reset and both latch outputs: DONE rises only once a set has brought QB down or a
* reset has brought Q down, so it trails the latch; in reset it is 0 whatever the latch holds.
XMD1 DN1 SLB PD1 DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD2 PD1 QB DVDD DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD3 DN1 SRB PD2 DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD4 PD2 Q DVDD DVDD sg13_lv_pmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u
XMD5 DN1 SLB ND1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD6 DN1 QB ND1 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD7 ND1 SRB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD8 ND1 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD9 DN2 DN1 DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u
XMD10 DN2 DN1 VSS VSS sg13_lv_nmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u
XMD11 DONE DN2 DVDD DVDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
XMD12 DONE DN2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.27p ad=0.27p ps=2.28u pd=2.28u

.ends comparator
