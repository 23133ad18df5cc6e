* Sawnec bench buffer_loop: the SC buffer in its flip-around loop, driving C_nc into the real integrator
*
* Circuit A (.ac) breaks scbuffer_core at its outputs, between the amplifier (OPA, ONA) and all it drives: its own
* CMFB sense inputs, qcore's C_res network and C_nc, so one break opens the differential and the common-mode loop.
* Circuit B (.tran) is the cell scbuffer as the IP uses it, on its own supply, inside qcore run by phasegen from
* the bench clock: the comparators decide real codes, PT and CK move the C_DAC1 plates and the comparators, and
* C_res A and B take turns. Each copy has the real bias cell on 10 uA, cells/integrator.sp with cells/opamp.sp,
* its inputs at VCM through the 1 kOhm source, and Rdac into the real DAC held at code 0. In A, C_res A is
* flipped around the buffer and its top plates sit on V_int.
*
* The flipped inputs see only capacitors. In A, 1 MH with 1 MOhm in series from each output to the input it feeds
* back sets their DC level, and is 63 GOhm at 10 kHz, where the gain is read. With bare inductors gmin stepping
* found no operating point. A is not read in the transient, where its inductors are cut to 1 mH to keep the matrix
* well conditioned. In B, 1 GOhm and .ic do the same job. An ideal servo with a 1 Gs time constant sets each
* integrator's operating point and stays open in every analysis.
*
* Loop gain is found by Tian's double injection, +1/-1 for the differential loop and +1/+1 for the common-mode
* one. With v(b) - v(a) = Vt and It into a: Tv = -v(a)/v(b), Ti = i_a/i_b, T = (Tv*Ti - 1)/(Tv + Ti + 2).
*
* In B the top plates follow a bench V_int, set per cycle so that the codes and residues run through +1, 0 and -1
* with residues of 0.4 to 1.5 steps. buffer_loop_post.py compares the voltage across C_nc at the end of each
* window with the residue held on the C_res that was flipped in.

.include cells/integrator.sp

* ---------------- the buffer's surroundings: integrator, DAC at code 0, bias ----------------
.subckt rig BOP BON IBBUF VOP VON CKD VCM VREFP VREFN AVDD DVDD VSS
IBIAS AVDD IBIAS 10u
XBIAS IBIAS IBOPA IBBUF AVDD VSS bias
XI INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD VSS integrator
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS dac
VQH QH VSS 0
VQL QL VSS 0
RSP srvp INP 1k
RSN srvn INN 1k
* operating-point servo for V_int
BSP srvp VSS V = 0.6 - v(srv)
BSN srvn VSS V = 0.6 + v(srv)
BSRV srvx VSS V = 10*(v(VOP) - v(VON))
RSRV srvx srv 1G
CSRV srv VSS 1
.ends rig

* ---------------- supplies, references, phases ----------------
VDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
* qcore's phase inputs in circuit A: C_res A flipped around the buffer, B tracking
VHI phi 0 {dvdd}
VLO plo 0 0
* DAC clock of circuit A: two edges with QH = QL = 0 leave the flops at code 0
VCKD CKD 0 pulse(0 {dvdd} 1n 100p 100p 0.5n 1.5n 2)

* bench clock and mode for circuit B
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
VNCOFF ncoff_s 0 0
RNCOFF ncoff_s NC_OFF 1k

* V_int seen by circuit B's array
* One level a cycle, moved 3 ns after the sampling instant. Codes and residues (steps), cycles 2 to 9: +1 0.4,
* 0 -0.4, +1 0.4, -1 -0.4, 0 0.4, +1 1.5, -1 -1.5, 0 0 (taken with gamma 0.9; each decision has 0.3 step or
* more to spare from its threshold).
VTP tp_s 0 pwl(0 0.6 19.625n 0.6 20.625n 0.6650 35.250n 0.6650 36.250n 0.6250 50.875n 0.6250 51.875n 0.6650
+ 66.500n 0.6650 67.500n 0.5800 82.125n 0.5800 83.125n 0.5750 97.750n 0.5750 98.750n 0.7200 113.375n 0.7200
+ 114.375n 0.5250 129.000n 0.5250 130.000n 0.5550)
VTN tn_s 0 pwl(0 0.6 19.625n 0.6 20.625n 0.5350 35.250n 0.5350 36.250n 0.5750 50.875n 0.5750 51.875n 0.5350
+ 66.500n 0.5350 67.500n 0.6200 82.125n 0.6200 83.125n 0.6250 97.750n 0.6250 98.750n 0.4800 113.375n 0.4800
+ 114.375n 0.6750 129.000n 0.6750 130.000n 0.6450)
* about the op-amp's output resistance
RTP tp_s TP 300
RTN tn_s TN 300

* ---------------- circuit A (.ac): the amplifier broken at its outputs ----------------
VDDA AVDDA 0 {vdd}
XUA BIPA BINA OPA ONA BOPA BONA VCM IBBUFA AVDDA 0 scbuffer_core
VBKP BOPA OPA dc 0 ac 0
VBKN BONA ONA dc 0 ac 0
IBKP 0 OPA dc 0 ac 0
IBKN 0 ONA dc 0 ac 0
LDCP BOPA LXP 1e6
RDCPA LXP BINA 1meg
LDCN BONA LXN 1e6
RDCNA LXN BIPA 1meg
XA BOPA BONA IBBUFA VOPA VONA CKD VCM VREFP VREFN AVDD DVDD 0 rig
XQA VOPA VONA BIPA BINA BOPA BONA VREFP VREFN VCM phi plo plo plo phi phi plo plo QHA QLA DONEA AVDD DVDD 0 qcore

* ---------------- circuit B (.tran): the cell as the IP uses it, on its own supply ----------------
VDDB AVDDB 0 {vdd}
XUB BIP BIN BOP BON VCM IBBUF AVDDB 0 scbuffer
XB BOP BON IBBUF VOPB VONB CKDB VCM VREFP VREFN AVDD DVDD 0 rig
XQB TP TN BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QHB QLB DONEB AVDD DVDD 0 qcore
XPGB CLK NC_OFF DONEB CKDB PS PT CK TRA TRB FLA FLB BRST DVDD 0 phasegen
* DC paths for the inputs
* R*C_res is 0.1 ms against the 158 ns run. An inductor here would carry charge comparable to C_res's own within
* the run, or stall the first time step.
RDCP BOP BIN 1G
RDCN BON BIP 1G
.ic v(BIP)=0.6 v(BIN)=0.6 v(VOPB)=0.6 v(VONB)=0.6

.nodeset v(QHA)=0 v(QLA)=0 v(QHB)=0 v(QLB)=0
.nodeset v(xa.dp)=0 v(xa.dn)=0 v(BIPA)=0.6 v(BINA)=0.6 v(BOPA)=0.6 v(BONA)=0.6 v(VOPA)=0.6 v(VONA)=0.6
.nodeset v(xa.xi.sp)=0.6 v(xa.xi.sn)=0.6 v(xa.dacp)=0.6 v(xa.dacn)=0.6
.nodeset v(xb.dp)=0 v(xb.dn)=0 v(BIP)=0.6 v(BIN)=0.6 v(BOP)=0.6 v(BON)=0.6 v(VOPB)=0.6 v(VONB)=0.6
.nodeset v(xb.xi.sp)=0.6 v(xb.xi.sn)=0.6 v(xb.dacp)=0.6 v(xb.dacn)=0.6
* first guesses inside the two buffers
.nodeset v(xua.tail)=0.13 v(xua.g1)=0.7 v(xua.g2)=0.7 v(xua.fp)=1.0 v(xua.fn)=1.0
.nodeset v(xub.xcore.tail)=0.13 v(xub.xcore.g1)=0.7 v(xub.xcore.g2)=0.7 v(xub.xcore.fp)=1.0
+ v(xub.xcore.fn)=1.0

* 100 GOhm from every node to ground: a convergence aid for the operating point at the cold corner.
.option rshunt=1e11 klu

.control
* check the DAC legs at code 0
op
let legs = vector(4)
let legs[0] = abs(v(xa.dacp) - v(vcm))
let legs[1] = abs(v(xa.dacn) - v(vcm))
let legs[2] = abs(v(xb.dacp) - v(vcm))
let legs[3] = abs(v(xb.dacn) - v(vcm))
let dac_leg_mv = 1000*vecmax(legs)
print dac_leg_mv

* inject the differential loop, +1/-1
alter VBKP acmag = 1
alter VBKN acmag = -1
ac dec 40 10k 10g
let tv_dm = -(v(opa) - v(ona))/(v(bopa) - v(bona))
let a_dm = (v(opa) - v(ona))/(v(bipa) - v(bina))
alter VBKP acmag = 0
alter VBKN acmag = 0
alter IBKP acmag = 1
alter IBKN acmag = -1
ac dec 40 10k 10g
let ib_dm = -(i(vbkp) - i(vbkn))/2
let ti_dm = (1 - ib_dm)/ib_dm
let t_dm = (ac1.tv_dm*ti_dm - 1)/(ac1.tv_dm + ti_dm + 2)
let mag_dm = abs(t_dm)
let ph_dm = cph(t_dm)*180/pi
let tdb_dm = db(t_dm)
let mag_a = abs(ac1.a_dm)
meas ac ugf_dm when mag_dm=1 fall=1
meas ac phu_dm find ph_dm at=ugf_dm
meas ac a0 find mag_a at=10k
meas ac lg_dm find tdb_dm at=10k
let pm_dm_deg = 180 + phu_dm
let ugf_dm_mhz = ugf_dm/1e6
let gain_db = 20*log10(a0)
let loopgain_db = lg_dm
let inv_abeta_pct = 100/10^(lg_dm/20)
let beta_db = lg_dm - gain_db
print pm_dm_deg ugf_dm_mhz gain_db loopgain_db inv_abeta_pct

* inject the common-mode loop, +1/+1
alter IBKP acmag = 0
alter IBKN acmag = 0
alter VBKP acmag = 1
alter VBKN acmag = 1
ac dec 40 10k 10g
let tv_cm = -(v(opa) + v(ona))/(v(bopa) + v(bona))
alter VBKP acmag = 0
alter VBKN acmag = 0
alter IBKP acmag = 1
alter IBKN acmag = 1
ac dec 40 10k 10g
let ib_cm = -(i(vbkp) + i(vbkn))/2
let ti_cm = (1 - ib_cm)/ib_cm
let t_cm = (ac3.tv_cm*ti_cm - 1)/(ac3.tv_cm + ti_cm + 2)
let mag_cm = abs(t_cm)
let ph_cm = cph(t_cm)*180/pi
meas ac ugf_cm when mag_cm=1 fall=1
meas ac phu_cm find ph_cm at=ugf_cm
let pm_cm_deg = 180 + phu_cm
let ugf_cm_mhz = ugf_cm/1e6
print pm_cm_deg ugf_cm_mhz
alter IBKP acmag = 0
alter IBKN acmag = 0

* repeat the gain with the outputs at +-0.125 V per side, set by a DC offset in the break sources
alter VBKP acmag = 1
alter VBKN acmag = -1
alter VBKP dc = -0.125
alter VBKN dc = 0.125
ac lin 1 10k 10k
let a_125 = abs((v(opa) - v(ona))/(v(bipa) - v(bina)))
let gain_125_db = db(a_125)
let inv_abeta_125_pct = 100/(a_125*10^(ac2.beta_db/20))
print gain_125_db inv_abeta_125_pct
alter VBKP acmag = 0
alter VBKN acmag = 0
alter VBKP dc = 0
alter VBKN dc = 0

* run eight captures with codes
* reltol 1e-3 here halves the transient, which holds two extracted qcores; the shares it reads are ratios of
* steps of 40 to 300 mV.
alter LDCP = 1e-3
alter LDCN = 1e-3
option reltol=1e-3
save v(bop) v(bon) v(xb.xi.sp) v(xb.xi.sn) v(vcm) v(QHB) v(QLB) v(TRA) v(TRB) i(vddb) v(avddb)
+ v(xqb.ratp) v(xqb.rabp) v(xqb.ratn) v(xqb.rabn) v(xqb.rbtp) v(xqb.rbbp) v(xqb.rbtn) v(xqb.rbbn)
tran 100p 158n
wrdata buffer_loop.txt v(bop) v(bon) v(xb.xi.sp) v(xb.xi.sn) v(vcm) v(QHB) v(QLB) v(TRA) v(TRB) i(vddb)
+ v(avddb) v(xqb.ratp) v(xqb.rabp) v(xqb.ratn) v(xqb.rabn) v(xqb.rbtp) v(xqb.rbbp) v(xqb.rbtn) v(xqb.rbbn)
.endc
.end
