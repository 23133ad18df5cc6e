* Sawnec ncgain bench: noise-coupling gain from residue to the step of V_int (architecture, section 6)
* The quantizer (qcore), SC buffer, phase generator and integrator run with the DAC's feedback open: its legs
* feed a dummy load and the integrator's Rdac is terminated at VCM. A small DC input (u = 0.1 of full scale
* through 1 kOhm per leg) walks V_int from -4 to +4 steps, so the residue sweeps +-2 steps at fixed codes and
* every code. benches/ncgain_post.py fits, per cycle, dV_int[n] = k*u + c0*dr[n] + c1*dr[n-1] (benches/loopfit.py)
* with r[n] taken from V_int at the sampling instants and the codes (second review of the plan, case 1), over the
* cycles whose residue lies within +-1.5 steps (+-2 at fast); it prints gain_error_pct = 100*(c - 1), c = c0 + c1.
.include cells/integrator.sp

VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
* u = +0.08 V / 0.8 V = 0.1: V_int walks 0.1 step per cycle.
VINP inp_s 0 0.64
VINN inn_s 0 0.56
RSP inp_s INP 1k
RSN inn_s INN 1k
IBIAS AVDD IBIAS 10u
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
VNCOFF NC_OFF 0 0
* Rdac terminated at VCM through the on-resistance of the DAC's references (about 16 Ohm).
RTDP DACP VCM 16
RTDN DACN VCM 16

XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD 0 integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL AVDD DVDD 0 qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD 0 scbuffer
XPG CLK NC_OFF CKD PS PT CK TRA TRB FLA FLB BRST DVDD 0 phasegen
* The DAC as the quantizer's load (its flops and decode on QH, QL and CKD), its legs into 16 kOhm to VCM.
XDAC QH QL CKD VREFP VREFN VCM DP DN LEGP LEGN AVDD DVDD 0 dac
RLP LEGP VCM 16k
RLN LEGN VCM 16k

* Start V_int at -4 steps (-0.8 V differential); the flipped buffer's inputs, which have no DC path, at VCM.
.ic v(VOP)=0.2 v(VON)=1.0 v(BIP)=0.6 v(BIN)=0.6
.nodeset v(QH)=0 v(QL)=0 v(xint.sp)=0.6 v(xint.sn)=0.6 v(BOP)=0.6 v(BON)=0.6 v(xq.tp)=0.4 v(xq.tn)=0.8
.tran 100p 1.3u

* 100 GOhm from every node to ground: a convergence aid for the operating point at the cold corner.
.option rshunt=1e11

.control
save v(VOP) v(VON) v(QH) v(QL) v(BOP) v(BON) v(TRA) v(TRB)
+ v(xq.ratp) v(xq.rabp) v(xq.ratn) v(xq.rabn) v(xq.rbtp) v(xq.rbbp) v(xq.rbtn) v(xq.rbbn)
run
wrdata ncgain.txt v(VOP) v(VON) v(QH) v(QL) v(BOP) v(BON) v(TRA) v(TRB)
+ v(xq.ratp) v(xq.rabp) v(xq.ratn) v(xq.rabn) v(xq.rbtp) v(xq.rbbp) v(xq.rbtn) v(xq.rbbn)
.endc
.end
