* Sawnec core
.subckt sawnec_core INP INN VREFP VREFN VCM IBIAS CLK NC_OFF DP DN AVDD DVDD VSS
XBIAS IBIAS IBOPA IBBUF AVDD VSS bias
* BOP carries +r into NCP, the summing node that INP feeds
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD VSS integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD VSS qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD VSS scbuffer
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS dac
XPG CLK NC_OFF DONE CKD PS PT CK TRA TRB FLA FLB BRST DVDD VSS phasegen
.ends sawnec_core
