* Sawnec psrr bench: AVDD-to-input rejection at 1 MHz on V_int (architecture, section 6)
* Integrator, DAC (code 0), SC buffer and quantizer (array in track: PS, PT, TRA high; C_res B flipped around the
* buffer: FLB high; comparators in reset), phases held by bench sources. psrr_db = 20*log10(|H_in / H_avdd|) at
* 1 MHz, H = V_int over the differential input, then over AVDD (DVDD quiet). Run per mismatch sample.
* The integrator has no DC path of its own, so a bench servo (an ideal low-pass with a 1e-10 Hz corner) sets its
* operating point through the input sources; it is open at 1 MHz. .nodeset puts the latches' operating point on
* code 0 (no clock runs in .ac) and gives the analog nodes a first guess at VCM (without it the operating point
* fails at the cold corner).
.include cells/integrator.sp
VSUP AVDD 0 dc {vdd} ac 0
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
* Differential input of 1 V (ac) about VCM plus the servo, through 1 kOhm per leg.
VINP inp_s srvp dc 0 ac 0.5
VINN inn_s srvn dc 0 ac 0.5 180
BSP srvp 0 V = 0.6 - v(srv)
BSN srvn 0 V = 0.6 + v(srv)
BSRV srvx 0 V = 10*(v(VOP) - v(VON))
RSRV srvx srv 1G
CSRV srv 0 1
RSP inp_s INP 1k
RSN inn_s INN 1k
IBIAS AVDD IBIAS 10u
* Static phases: track, C_res A in the array, C_res B flipped, comparators in reset, NC on, DAC clock low.
VPS PS 0 {dvdd}
VPT PT 0 {dvdd}
VCK CK 0 0
VTRA TRA 0 {dvdd}
VTRB TRB 0 0
VFLA FLA 0 0
VFLB FLB 0 {dvdd}
VBRST BRST 0 0
VCKD CKD 0 0

XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD 0 integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD 0 qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD 0 scbuffer
* The flipped buffer's inputs have no DC path (only capacitors reach them): 1 MH bench inductors from each output
* to the input it feeds back to set their operating point at the output common mode; at 1 kHz and above they
* are open (over 6 GOhm).
LOPB BOP BIN 1meg
LOPN BON BIP 1meg
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD 0 dac
.nodeset v(QH)=0 v(QL)=0 v(DP)=0 v(DN)=0 v(BIP)=0.6 v(BIN)=0.6 v(VOP)=0.6 v(VON)=0.6
.nodeset v(xint.sp)=0.6 v(xint.sn)=0.6 v(DACP)=0.6 v(DACN)=0.6 v(BOP)=0.6 v(BON)=0.6 v(xq.tp)=0.6 v(xq.tn)=0.6
+ v(INP)=0.6 v(INN)=0.6

* 100 GOhm from every node to ground: a convergence aid for the operating point at the cold corner.
.option rshunt=1e11

.control
op
print v(DP) v(DN) v(QH) v(QL) v(xq.xswp_g) v(xq.xswn_g) v(VOP) v(xq.tp)
let vint_op_mv = 1000*(v(VOP) - v(VON))
print vint_op_mv
ac lin 1 1meg 1meg
let h_in = mag(v(VOP) - v(VON))
alter @VINP[acmag] = 0
alter @VINN[acmag] = 0
alter @VSUP[acmag] = 1
ac lin 1 1meg 1meg
let h_avdd = mag(v(VOP) - v(VON))
let psrr_db = 20*log10(ac1.h_in / h_avdd)
let h_in_db = 20*log10(ac1.h_in)
print psrr_db
print h_in_db
.endc
.end
