* Sawnec core: the whole modulator on transistors (architecture, sections 2 and 3).
* One active-RC integrator; a 1.5-bit quantizer whose capacitor array extracts the quantization error; an SC
* buffer that injects it, through C_nc, into the integrator's summing node (noise coupling, second order from
* one op-amp); a tri-level resistor DAC retimed on the clock; the phase generator; the bias mirrors.
* The leaf blocks are listed cells of the sign-off configuration; this level and the integrator are included.
*
* Ports: INP INN (through the bench's 1 kOhm per leg), VREFP VREFN VCM (bench references), IBIAS (10 uA into the
* pin), CLK (64 MHz), NC_OFF, DP DN (code: V = DP - DN, at 64 MHz), AVDD DVDD VSS.
.subckt sawnec_core INP INN VREFP VREFN VCM IBIAS CLK NC_OFF DP DN AVDD DVDD VSS
XBIAS IBIAS IBOPA IBBUF AVDD VSS bias
* Integrator: the buffer's BOP (carrying +r) into NCP, the summing node fed by INP (design review R1).
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD VSS integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL AVDD DVDD VSS qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD VSS scbuffer
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS dac
XPG CLK NC_OFF CKD PS PT CK TRA TRB FLA FLB BRST DVDD VSS phasegen
.ends sawnec_core
