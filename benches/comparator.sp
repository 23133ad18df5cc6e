Sawnec comparator bench: decision time at 10 mV overdrive, with real-looking loads (architecture, section 6)
* The comparator alone, on a stand-in for qcore's top plates and ladder. Figures (schematic):
*   decision_ns  CLK pin at DVDD/2 to the SR output (Q or QB) at DVDD/2, worst of three decisions, each
*                at 10 mV beyond the +0.1 V threshold (+10 mV: Q rises; -10 mV: QB rises).
*   done_ns      CLK pin at DVDD/2 to DONE at DVDD/2, worst of the same three.
*   latch_ns     CLK to the SR latch's second output (the one that follows), worst of the three.
*   done_lag_ns  least time from the later of Q's and QB's edges to DONE's (DONE must trail the latch).
*   kick_mv      largest move of INP - INN during a decision (the 1 kOhm feed recovers it with 0.45 ns).
*   power_uw     the comparator's own DVDD power over two periods; clk_uw the power its CLK pin takes
*                from the clock driver (C V^2 f, from the charge at one rising edge).
* Stimulus: CLK 64 MHz, 50% duty, 100 ps edges, through 50 Ohm and a sg13g2_buf_4. INP and INN held on
* 0.45 pF cap_cmim each (the top-plate size) through a 1 kOhm rppd (a switch's on-resistance); they move
* while CLK is low. REFP/REFN from an rppd ladder between 1.0 V and 0.2 V, about 20 kOhm at each tap.
* Decisions: cycle 1 -10 mV (sets Q = 0 from any power-up state), cycle 2 +10 mV, 3 -10 mV, 4 +10 mV.

.include cells/comparator.sp

.param tper=15.625n tr=100p td0=5n
.param vcm=0.6 vth=0.06 vod=0.01
* differential input above / below the threshold by vod, around vcm
.param vpa={vcm+(vth+vod)/2} vna={vcm-(vth+vod)/2}
.param vpb={vcm+(vth-vod)/2} vnb={vcm-(vth-vod)/2}
* input changes start 1 ns after each falling clock edge (the comparator is in reset then)
.param tc1={td0+tper/2+1n} tc2={td0+1.5*tper+1n} tc3={td0+2.5*tper+1n}

* ---- supplies: the comparator on its own source, the clock buffer and the loads on another ----
VDDC DVDDC 0 {dvdd}
VDDL DVDDL 0 {dvdd}
VSS VSS 0 0

* ---- clock: source, 50 Ohm, sg13g2_buf_4, wire to the comparator (about 100 um), ammeter at the pin ----
VCK CKS 0 PULSE(0 {dvdd} {td0} {tr} {tr} {tper/2-tr} {tper})
RCK CKS CKA 50
XBCK CKB CKA DVDDL VSS sg13g2_buf_4
VCKM CKB CLK 0
XWCK CLK VSS cparasitic c=10f

* ---- inputs: bench source, 1 kOhm rppd (w 2 um, l 7.75 um, about 1 kOhm), 0.45 pF cap_cmim (17.3 um square) ----
VIP SIP 0 PWL(0 {vpb} {tc1} {vpb} {tc1+0.2n} {vpa} {tc2} {vpa} {tc2+0.2n} {vpb} {tc3} {vpb} {tc3+0.2n} {vpa})
VIN SIN 0 PWL(0 {vnb} {tc1} {vnb} {tc1+0.2n} {vna} {tc2} {vna} {tc2+0.2n} {vnb} {tc3} {vnb} {tc3+0.2n} {vna})
XRIP SIP INP VSS rppd w=2u l=7.75u b=0
XRIN SIN INN VSS rppd w=2u l=7.75u b=0
XCIP INP VSS cap_cmim w=17.3u l=17.3u
XCIN INN VSS cap_cmim w=17.3u l=17.3u
XWIP INP VSS cparasitic c=10f
XWIN INN VSS cparasitic c=10f

* ---- threshold ladder: 1.0 V - 37k - REFP (0.63 V) - 6k - REFN (0.57 V) - 37k - 0.2 V (rppd, w = 1 um) ----
VRH RH 0 1.0
VRL RL 0 0.2
XRL1 RH REFP VSS rppd w=1u l=143.4u b=0
XRL2 REFP REFN VSS rppd w=1u l=23.25u b=0
XRL3 REFN RL VSS rppd w=1u l=143.4u b=0
XWRP REFP VSS cparasitic c=10f
XWRN REFN VSS cparasitic c=10f

* ---- the comparator ----
XDUT INP INN REFP REFN CLK Q QB DONE DVDDC VSS comparator

* ---- loads: three sg13g2_inv_1 inputs (about 10 fF) and a short wire on each output ----
XLQ1 LQ1 Q DVDDL VSS sg13g2_inv_1
XLQ2 LQ2 Q DVDDL VSS sg13g2_inv_1
XLQ3 LQ3 Q DVDDL VSS sg13g2_inv_1
XLB1 LB1 QB DVDDL VSS sg13g2_inv_1
XLB2 LB2 QB DVDDL VSS sg13g2_inv_1
XLB3 LB3 QB DVDDL VSS sg13g2_inv_1
XLD1 LD1 DONE DVDDL VSS sg13g2_inv_1
XLD2 LD2 DONE DVDDL VSS sg13g2_inv_1
XLD3 LD3 DONE DVDDL VSS sg13g2_inv_1
XWQ Q VSS cparasitic c=5f
XWQB QB VSS cparasitic c=5f
XWD DONE VSS cparasitic c=5f

* differential input seen by the comparator (for the kickback figure)
BVD VD 0 V = v(INP) - v(INN)

.tran 2p 62n

* ---- decisions: rising CLK edges at (k-1)*tper after the first (td0 + tr/2) ----
.param tr2={td0+tper-1n} tr3={td0+2*tper-1n} tr4={td0+3*tper-1n}
.meas tran tq2 TRIG v(CLK) VAL={dvdd/2} TD={tr2} RISE=1 TARG v(Q) VAL={dvdd/2} TD={tr2} RISE=1
.meas tran tb3 TRIG v(CLK) VAL={dvdd/2} TD={tr3} RISE=1 TARG v(QB) VAL={dvdd/2} TD={tr3} RISE=1
.meas tran tq4 TRIG v(CLK) VAL={dvdd/2} TD={tr4} RISE=1 TARG v(Q) VAL={dvdd/2} TD={tr4} RISE=1
.meas tran td2 TRIG v(CLK) VAL={dvdd/2} TD={tr2} RISE=1 TARG v(DONE) VAL={dvdd/2} TD={tr2} RISE=1
.meas tran td3 TRIG v(CLK) VAL={dvdd/2} TD={tr3} RISE=1 TARG v(DONE) VAL={dvdd/2} TD={tr3} RISE=1
.meas tran td4 TRIG v(CLK) VAL={dvdd/2} TD={tr4} RISE=1 TARG v(DONE) VAL={dvdd/2} TD={tr4} RISE=1
* the latch's second output: QB falls after Q rises, and the reverse
.meas tran tb2 TRIG v(CLK) VAL={dvdd/2} TD={tr2} RISE=1 TARG v(QB) VAL={dvdd/2} TD={tr2} FALL=1
.meas tran tq3 TRIG v(CLK) VAL={dvdd/2} TD={tr3} RISE=1 TARG v(Q) VAL={dvdd/2} TD={tr3} FALL=1
.meas tran tb4 TRIG v(CLK) VAL={dvdd/2} TD={tr4} RISE=1 TARG v(QB) VAL={dvdd/2} TD={tr4} FALL=1
.meas tran decision_ns PARAM='1e9*max(tq2, max(tb3, tq4))'
.meas tran latch_ns PARAM='1e9*max(tb2, max(tq3, tb4))'
.meas tran done_ns PARAM='1e9*max(td2, max(td3, td4))'
.meas tran done_lag_ns PARAM='1e9*min(td2-max(tq2,tb2), min(td3-max(tb3,tq3), td4-max(tq4,tb4)))'

* ---- kickback: INP - INN just before the cycle-2 edge, and its extremes in the 2 ns after it ----
.meas tran vd0 FIND v(VD) AT={tr2+0.9n}
.meas tran vdmax MAX v(VD) FROM={tr2+1n} TO={tr2+3n}
.meas tran vdmin MIN v(VD) FROM={tr2+1n} TO={tr2+3n}
.meas tran kick_mv PARAM='1e3*max(vdmax-vd0, vd0-vdmin)'

* ---- power: the comparator's DVDD over cycles 2 and 3; the CLK pin's charge at the cycle-2 rise ----
.meas tran iddc AVG i(VDDC) FROM={tr2} TO={tr2+2*tper}
.meas tran power_uw PARAM='-1e6*iddc*dvdd'
.meas tran qck INTEG i(VCKM) FROM={tr2} TO={tr2+2n}
.meas tran clk_uw PARAM='1e6*qck*dvdd/tper'

.end
