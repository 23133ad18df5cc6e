* Sawnec noise bench: input-referred noise in 1 kHz to 1 MHz, an estimate from .noise (architecture, section 6)
* Integrator with the DAC at code 0 (its legs through the VCM gates), the SC buffer in hold (C_res B flipped
* around it) and the quantizer's array in track, phases held by bench sources. The bench source resistors are
* noiseless (noisy=0), so vn_in_uvrms is the IP's own noise referred to the differential input. ngspice's devices
* are silent in a transient and it has no periodic noise analysis: this is a .noise estimate of the static
* circuit; the first-order-shaped kT/C of C_res is left to the model (architecture, section 5).
* A bench servo (an ideal, noiseless low-pass with a 1e-10 Hz corner) sets the integrator's operating point.
.include cells/integrator.sp
VSUP AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10 noisy=0
RREFN vrefn_s VREFN 10 noisy=0
RVCM vcm_s VCM 10 noisy=0
* The input source: INP alone carries the ac drive, so the input-referred noise is that of Vin,diff.
VINP inp_s srvp dc 0 ac 1
VINN inn_s srvn dc 0
BSP srvp 0 V = 0.6 - v(srv)
BSN srvn 0 V = 0.6 + v(srv)
BSRV srvx 0 V = 10*(v(VOP) - v(VON))
RSRV srvx srv 1G noisy=0
CSRV srv 0 1
RSP inp_s INP 1k noisy=0
RSN inn_s INN 1k noisy=0
IBIAS AVDD IBIAS 10u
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
print v(DP) v(DN)
noise v(VOP,VON) VINP dec 20 1k 1meg 1
setplot noise2
let vn_in_uvrms = inoise_total*1e6
print vn_in_uvrms
.endc
.end
