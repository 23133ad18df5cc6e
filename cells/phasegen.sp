* Sawnec phase generator: sg13g2_stdcell gates only (architecture, section 4).
*
* Every event hangs on one of the clock's two edges through a short chain of delay stages c0..c5 (no long
* delay line, design review R11). One stage is two dlygate4sd2 cells: 0.29 ns at fast, 0.39 ns at typical,
* 0.57 ns at slow (measured on the bare cells), so each gap holds 0.2 ns at the fast corner and the whole
* chain ends 2.9 ns after the edge at slow, well inside the 7.8 ns half period.
*
* CLK rise: PS falls (top plates open: the sampling instant, c0), PT falls (C_DAC1 bottom plates leave +V
*           for VCM: y[n] forms, c1), CK rises (comparators evaluate, c2).
* CLK fall: CK falls (comparators reset, c0), the capturing C_res leaves the array (TRA or TRB falls, c1),
*           the other C_res leaves the buffer (FLB or FLA falls, c2), the capturing one is flipped around the
*           buffer (FLA or FLB rises, c3), the freed one joins the array (TRB or TRA rises, c4), tracking
*           resumes (PS and PT rise, c5).
* A/B toggle: X toggles on each CLK rise (X = 1: A captures at this cycle's fall). Four flops copy X on the
*           falling edges of c1..c4, so each C_res phase moves on its own edge with half a period of setup.
* NC_OFF: two flops on CLK rise synchronise it (NCS); it holds both flip phases low and closes the buffer's
*           reset (BRST), so the buffer's output sits at its common mode (V_b = 0).
* CKD: the clock for the DAC's retiming flops (c0 buffered).
*
* Ports: CLK NC_OFF (inputs), CKD PS PT CK TRA TRB FLA FLB BRST (outputs), DVDD VSS.
.subckt phasegen CLK NC_OFF CKD PS PT CK TRA TRB FLA FLB BRST DVDD VSS
* Clock input buffer: one gate load for the bench's 50 Ohm source.
XB0 c0 CLK DVDD VSS sg13g2_buf_2
* Delay stages: two dlygate4sd2 each (see above).
XD1A c1a c0 DVDD VSS sg13g2_dlygate4sd2_1
XD1B c1 c1a DVDD VSS sg13g2_dlygate4sd2_1
XD2A c2a c1 DVDD VSS sg13g2_dlygate4sd2_1
XD2B c2 c2a DVDD VSS sg13g2_dlygate4sd2_1
XD3A c3a c2 DVDD VSS sg13g2_dlygate4sd2_1
XD3B c3 c3a DVDD VSS sg13g2_dlygate4sd2_1
XD4A c4a c3 DVDD VSS sg13g2_dlygate4sd2_1
XD4B c4 c4a DVDD VSS sg13g2_dlygate4sd2_1
XD5A c5a c4 DVDD VSS sg13g2_dlygate4sd2_1
XD5B c5 c5a DVDD VSS sg13g2_dlygate4sd2_1
* Edge phases: PS = high from c5 fall to c0 rise; PT = from c5 fall to c1 rise; CK = from c2 rise to c0 fall.
XPS PSi c0 c5 DVDD VSS sg13g2_nor2_1
XPT PTi c1 c5 DVDD VSS sg13g2_nor2_1
XCK CKi c0 c2 DVDD VSS sg13g2_and2_1
* Output drivers (x2): each phase fans out to the quantizer's local switch drivers on both sides.
XOPS PS PSi DVDD VSS sg13g2_buf_2
XOPT PT PTi DVDD VSS sg13g2_buf_2
XOCK CK CKi DVDD VSS sg13g2_buf_2
XOCD CKD c0 DVDD VSS sg13g2_buf_4
* Flops run free: their reset inputs are tied off (a power-up state is resolved within two cycles).
XTH one DVDD VSS sg13g2_tiehi
* A/B toggle on c0 rise.
XFX X XN c0 XN one DVDD VSS sg13g2_dfrbp_1
* Falling-edge clocks for the copies of X.
XI1 c1n c1 DVDD VSS sg13g2_inv_1
XI2 c2n c2 DVDD VSS sg13g2_inv_1
XI3 c3n c3 DVDD VSS sg13g2_inv_1
XI4 c4n c4 DVDD VSS sg13g2_inv_1
XF1 X1 X1N c1n X one DVDD VSS sg13g2_dfrbp_1
XF2 W WN c2n X one DVDD VSS sg13g2_dfrbp_1
XF3 Z ZN c3n X one DVDD VSS sg13g2_dfrbp_1
XF4 Y YN c4n X one DVDD VSS sg13g2_dfrbp_1
* NC_OFF synchroniser (two flops on c0 rise).
XS1 s1 s1n c0 NC_OFF one DVDD VSS sg13g2_dfrbp_1
XS2 NCS NCSN c0 s1 one DVDD VSS sg13g2_dfrbp_1
* C_res phases. A is in the array (TRA) unless it captured at this or the last fall: TRA = NOR(X1, Y).
XTA TRAi X1 Y DVDD VSS sg13g2_nor2_1
XTB TRBi X1 Y DVDD VSS sg13g2_and2_1
* A is flipped (FLA) from c3 fall of its capture cycle to c2 fall of the next: FLA = W.Z, held low by NC_OFF.
XFA FLAi W Z NCSN DVDD VSS sg13g2_and3_1
XFB FLBi W Z NCS DVDD VSS sg13g2_nor3_1
XOTA TRA TRAi DVDD VSS sg13g2_buf_2
XOTB TRB TRBi DVDD VSS sg13g2_buf_2
XOFA FLA FLAi DVDD VSS sg13g2_buf_2
XOFB FLB FLBi DVDD VSS sg13g2_buf_2
XOBR BRST NCS DVDD VSS sg13g2_buf_2
* Estimated wire loads: each phase runs about 60 um across the quantizer (Metal2, ~0.15 fF/um).
XW1 PS VSS cparasitic c=10f
XW2 PT VSS cparasitic c=10f
XW3 CK VSS cparasitic c=10f
XW4 TRA VSS cparasitic c=10f
XW5 TRB VSS cparasitic c=10f
XW6 FLA VSS cparasitic c=10f
XW7 FLB VSS cparasitic c=10f
XW8 BRST VSS cparasitic c=10f
XW9 CKD VSS cparasitic c=15f
.ends phasegen
