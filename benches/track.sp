* Sawnec track bench: the quantizer's top plates tracking V_int from the real integrator
* NC_OFF holds the SC buffer in reset on its real C_nc, and a 1 pF bench capacitor on each summing node takes
* steps from the bench, so V_int jumps by 4 steps 5 ns after a clock edge, as late as an injection lands at
* the slow corner, and then sits at levels across +-2.5 steps. Rdac is terminated at VCM; the DAC loads the
* quantizer.
.include cells/integrator.sp

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
RSP VCM INP 1k
RSN VCM INN 1k
IBIAS AVDD IBIAS 10u
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
VNCOFF ncoff_s 0 {dvdd}
RNCOFF ncoff_s NC_OFF 1k
RTDP DACP VCM 16
RTDN DACN VCM 16

* V_int steps: 0.195 V per side on 1 pF is one step; levels -2.5, +1.5, -2.5, 0, +2.5 steps from cycle 4 on
.param e1={1n+3*15.625n+5n} e2={e1+3*15.625n} e3={e2+3*15.625n} e4={e3+3*15.625n}
VSTP stp 0 pwl(0 0.6 {e1} 0.6 {e1+100p} 1.38 {e2} 1.38 {e2+100p} 0.6 {e3} 0.6 {e3+100p} 1.088 {e4} 1.088
+ {e4+100p} 1.575)
VSTN stn 0 pwl(0 0.6 {e1} 0.6 {e1+100p} -0.1801 {e2} -0.1801 {e2+100p} 0.6 {e3} 0.6 {e3+100p} 0.1124 {e4} 0.1124
+ {e4+100p} -0.3751)

XCSTP stp xint.sp cap_cmim w=25.8u l=25.8u
XCSTN stn xint.sn cap_cmim w=25.8u l=25.8u

XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD 0 integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD 0 qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD 0 scbuffer
XPG CLK NC_OFF DONE CKD PS PT CK TRA TRB FLA FLB BRST DVDD 0 phasegen
XDAC QH QL CKD VREFP VREFN VCM DP DN LEGP LEGN AVDD DVDD 0 dac
RLP LEGP VCM 32k
RLN LEGN VCM 32k

* Start V_int at -2.5 steps; hold the buffer's nodes at VCM for the operating point.
.ic v(VOP)=0.475 v(VON)=0.725 v(xint.sp)=0.6 v(xint.sn)=0.6 v(BIP)=0.6 v(BIN)=0.6 v(BOP)=0.6 v(BON)=0.6
.nodeset v(QH)=0 v(QL)=0 v(xint.sp)=0.6 v(xint.sn)=0.6 v(xq.tp)=0.475 v(xq.tn)=0.725
* trtol 20 (7 by default): 29% fewer Newton iterations at tt, where track_err_pct read 0.571 against 0.567 at trtol 7.
.option rshunt=1e11 klu trtol=20
.tran 100p 0.252u

.control
echo "track: 16 cycles of quantizer and integrator"
save v(VOP) v(VON) v(xq.tp) v(xq.tn) v(PT) v(xq.xswp_g)
run
wrdata track.txt v(VOP) v(VON) v(xq.tp) v(xq.tn) v(PT) v(xq.xswp_g)
.endc
.end
