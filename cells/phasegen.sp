* Sawnec phase generator
* Every event hangs on the clock's rising edge, on the decision (DONE) or on the clock's falling edge through
* short chains of delay stages. A stage is one dlygate4sd3 (0.25 ns fast, 0.35 ns typical, 0.52 ns slow),
* so each ordered gap holds 0.2 ns at the fast corner and no event needs a long delay line.
.subckt phasegen CLK NC_OFF DONE CKD PS PT CK TRA TRB FLA FLB BRST DVDD VSS
XTH one DVDD VSS sg13g2_tiehi

* clock input
XB0 c0 CLK DVDD VSS sg13g2_buf_2
XI0 c0n c0 DVDD VSS sg13g2_inv_1
XC1 c1 c0 DVDD VSS sg13g2_dlygate4sd3_1
XI1 c1n c1 DVDD VSS sg13g2_inv_1

* sampling pulse
* RP is high for one stage after each rising clock edge and clears START and TE.
XRP RP c0 c1n DVDD VSS sg13g2_and2_1

* capture start
* START rises one stage after both comparators are done, or at the clock's falling edge if that comes first,
* so a slow or metastable decision still leaves the SC buffer half a period. It is a reset-dominant NOR
* latch: from any power-up state the clock's fall sets it, and CK then falls and clears a stuck DONE.
XDD doned DONE DVDD VSS sg13g2_dlygate4sd3_1
XSS startset doned c0n DVDD VSS sg13g2_or2_1
XSQ START RP STARTB DVDD VSS sg13g2_nor2_1
XSQB STARTB startset START DVDD VSS sg13g2_nor2_1

* capture chain
XD0 d0 START DVDD VSS sg13g2_buf_1
XD1 d1 d0 DVDD VSS sg13g2_dlygate4sd3_1
XD2 d2 d1 DVDD VSS sg13g2_dlygate4sd3_1
* A buffer lengthens the gap from d2 (the flipped C_res leaves) to d3 (the new one is flipped in), which the
* flip gates' wire in the drawn qcore had cut to 0.196 ns at the fast corner; d3 to d5 keeps its two stages.
XD2B d2b d2 DVDD VSS sg13g2_buf_1
XD3 d3 d2b DVDD VSS sg13g2_dlygate4sd3_1
XD4 d4 d3 DVDD VSS sg13g2_dlygate4sd3_1
XD5 d5 d4 DVDD VSS sg13g2_dlygate4sd3_1

* tracking
* TE rises at the end of the capture chain and falls at the sampling pulse: PS = TE. PT follows one stage
* later on the way down and together with PS on the way up; CK rises one stage after PT has fallen and
* falls at START, so the comparators are in reset at the sampling instant and before C_res opens. TE's set
* is d5 while START is high, so it is gone once the sampling pulse has cleared START.
XTS teset d5 START DVDD VSS sg13g2_and2_1
XTQ TE RP TEB DVDD VSS sg13g2_nor2_1
XTQB TEB teset TE DVDD VSS sg13g2_nor2_1
XT1 ted0 TE DVDD VSS sg13g2_dlygate4sd3_1
* A buffer after the stage keeps PT's fall 0.2 ns behind the sampling switch's gate at the fast corner, whose
* drawn gate net and 4 um switch fall later than the schematic's did.
XT1B ted ted0 DVDD VSS sg13g2_buf_1
XPT PTi TE ted DVDD VSS sg13g2_or2_1
XT2 ptd PTi DVDD VSS sg13g2_dlygate4sd3_1
XCK CKi ptd START DVDD VSS sg13g2_nor2_1

* A/B toggle
* X = 1: C_res A captures in this cycle. Each copy of X moves on its own stage of the capture chain.
XFX X XN c0 XN one DVDD VSS sg13g2_dfrbp_1
XF1 X1 X1N d1 X one DVDD VSS sg13g2_dfrbp_1
XF2 W WN d2 X one DVDD VSS sg13g2_dfrbp_1
XF3 Z ZN d3 X one DVDD VSS sg13g2_dfrbp_1
XF4 Y YN d5 X one DVDD VSS sg13g2_dfrbp_1

* NC_OFF synchroniser
* The second flop takes NC_OFF at d2, when the flip phases are both low, so it never cuts a flip short.
XS1 s1 s1n c0 NC_OFF one DVDD VSS sg13g2_dfrbp_1
XS2 NCS NCSN d2 s1 one DVDD VSS sg13g2_dfrbp_1

* C_res phases
* A is out of the array from d1 of its capture cycle to d5 of the next; flipped from d3 to d2 of the next.
XTA TRAi X1 Y DVDD VSS sg13g2_nor2_1
XTB TRBi X1 Y DVDD VSS sg13g2_and2_1
XFA FLAi W Z NCSN DVDD VSS sg13g2_and3_1
XFB FLBi W Z NCS DVDD VSS sg13g2_nor3_1

* buffer reset
* BRST closes only while both flip phases are low, so a flipped C_res is never shorted. NCS and the last flip
* phase's fall come on the same edge (d2), so the reset waits one stage after the flip phases: without it, it
* closed 0.03 ns after the last flip gate opened at tt. It opens on NCS alone, a stage before d3.
XFN flnone FLAi FLBi DVDD VSS sg13g2_nor2_1
XFND flnoned flnone DVDD VSS sg13g2_dlygate4sd3_1
XBR BRSTi NCS flnoned DVDD VSS sg13g2_and2_1

* output drivers
XOPS PS TE DVDD VSS sg13g2_buf_2
XOPT PT PTi DVDD VSS sg13g2_buf_2
* CK drives both comparators' clock wires and gates in qcore (about 80 fF drawn): buf_8 gives it a 0.15 ns
* edge at cold, where buf_2 gave 0.5 ns and 2.10 ns of decision time.
XOCK CK CKi DVDD VSS sg13g2_buf_8
XOCD CKD c0 DVDD VSS sg13g2_buf_4
XOTA TRA TRAi DVDD VSS sg13g2_buf_2
XOTB TRB TRBi DVDD VSS sg13g2_buf_2
XOFA FLA FLAi DVDD VSS sg13g2_buf_2
XOFB FLB FLBi DVDD VSS sg13g2_buf_2
XOBR BRST BRSTi DVDD VSS sg13g2_buf_2

* estimated wire loads, about 60 um of Metal2 per phase across the quantizer
XW1 PS VSS cparasitic c=10f
XW2 PT VSS cparasitic c=10f
XW3 CK VSS cparasitic c=10f
XW4 TRA VSS cparasitic c=10f
XW5 TRB VSS cparasitic c=10f
XW6 FLA VSS cparasitic c=10f
XW7 FLB VSS cparasitic c=10f
XW8 BRST VSS cparasitic c=10f
XW9 CKD VSS cparasitic c=15f
XW10 DONE VSS cparasitic c=5f
.ends phasegen
