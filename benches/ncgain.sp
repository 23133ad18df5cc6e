* Sawnec ncgain bench: noise-coupling gain from residue to the step of V_int
* The whole loop runs on a ramp from -0.75 to +0.75 of full scale over 32 cycles, so the codes never settle
* into a short cycle and the residue sweeps its range at every code. The fit in ncgain_post.py separates the
* input's and the DAC's steps of V_int from the injections.
.include cells/integrator.sp

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
* input ramp through 1 kOhm per leg
VINP inp_s 0 pwl(0 0.3 1n 0.3 0.501u 0.9)
VINN inn_s 0 pwl(0 0.9 1n 0.9 0.501u 0.3)
RSP inp_s INP 1k
RSN inn_s INN 1k
IBIAS AVDD IBIAS 10u
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
VNCOFF ncoff_s 0 0
RNCOFF ncoff_s NC_OFF 1k

XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD 0 integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD 0 qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD 0 scbuffer
XPG CLK NC_OFF DONE CKD PS PT CK TRA TRB FLA FLB BRST DVDD 0 phasegen
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD 0 dac

* Start V_int at 0 with the summing nodes at VCM; hold the buffer's floating inputs and its outputs at VCM
* for the operating point. A summing node left free sat at the input's divided DC and kicked V_int.
.ic v(VOP)=0.6 v(VON)=0.6 v(xint.sp)=0.6 v(xint.sn)=0.6 v(BIP)=0.6 v(BIN)=0.6 v(BOP)=0.6 v(BON)=0.6
.nodeset v(QH)=0 v(QL)=0 v(xint.sp)=0.6 v(xint.sn)=0.6 v(xq.tp)=0.6 v(xq.tn)=0.6 v(DP)=0 v(DN)=0
* trtol 20 (7 by default) lets the truncation-error control take longer steps between edges: 29% fewer Newton
* iterations at tt, where gain_error_pct read -4.38 and lag_pct 3.29, against -4.41 and 3.25 at trtol 7.
.option rshunt=1e11 klu trtol=20
.tran 100p 0.501u

.control
echo "ncgain: 32 cycles of quantizer, buffer and integrator"
save v(inp_s) v(inn_s) v(VOP) v(VON) v(QH) v(QL) v(BOP) v(BON) v(TRA) v(TRB)
+ v(xq.ratp) v(xq.rabp) v(xq.ratn) v(xq.rabn) v(xq.rbtp) v(xq.rbbp) v(xq.rbtn) v(xq.rbbn)
run
wrdata ncgain.txt v(inp_s) v(inn_s) v(VOP) v(VON) v(QH) v(QL) v(BOP) v(BON) v(TRA) v(TRB)
+ v(xq.ratp) v(xq.rabp) v(xq.ratn) v(xq.rabn) v(xq.rbtp) v(xq.rbbp) v(xq.rbtn) v(xq.rbbn)
.endc
.end
