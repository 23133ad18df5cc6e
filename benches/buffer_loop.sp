* Sawnec bench buffer_loop: the SC buffer in its flip-around loop, driving C_nc into the real integrator
*
* Circuit A (.ac) breaks scbuffer_core at its outputs, between the amplifier (OPA, ONA) and all it drives: its own
* CMFB sense inputs, qcore's C_res network and C_nc, so one break opens the differential and the common-mode loop.
* Circuit B (.tran) is the cell scbuffer as the IP uses it, on its own supply. Each copy has the real bias cell on
* 10 uA, cells/integrator.sp with cells/opamp.sp, its inputs at VCM through the 1 kOhm source, Rdac into the real
* DAC held at code 0, and the real qcore: in A with C_res A flipped around the buffer and its top plates on V_int,
* in B flipped by bench sources at its phase inputs, its top plates on a bench V_int that sets the residue.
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
* The residue goes from 0 to +2 steps, then to -2 and back to +2 steps (0.4 V differential). The charge delivered
* into C_nc is read as d = (BOP - SP) - (BON - SN) from just before the old C_res leaves, and its share is taken
* against d 38 ns after the flip, whose instant is the new C_res's NMOS gate at DVDD/2. delivered_pct is that
* share 9 ns after the flip (the window at slow and cold) and delivered10_pct 10 ns after (tt), each for the flip
* that lies farther from 100%. t98_ns is the last time that the share leaves 98 to 102%, and settle1_ns the same
* for the output within 1% of its step.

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
* qcore's phase inputs. Circuit A holds C_res A flipped around the buffer and B tracking, with the top plates
* on V_int. Circuit B flips at 5, 45 and 85 ns in phasegen's order (the tracking C_res opens, the flipped one
* leaves, the new one is flipped in, the freed one tracks), 1.5, 0.5 and 0.5 ns apart at qcore's pins, so the
* delayed top gate of the opening C_res is off before the flip at the slow corners too.
VHI phi 0 {dvdd}
VLO plo 0 0
* B's sampling switch is off from 1 to 3 ns, which charges its bootstrap capacitor; held on from the operating
* point, its gate stays near AVDD and the N side's top plate cannot reach 0.7 V.
VPSB psb 0 pwl(0 {dvdd} 1n {dvdd} 1.1n 0 3n 0 3.1n {dvdd})
VTRA TRA 0 pwl(0 0 7.5n 0 7.6n {dvdd} 45n {dvdd} 45.1n 0 87.5n 0 87.6n {dvdd})
VTRB TRB 0 pwl(0 {dvdd} 5n {dvdd} 5.1n 0 47.5n 0 47.6n {dvdd} 85n {dvdd} 85.1n 0)
VFLA FLA 0 pwl(0 {dvdd} 6.5n {dvdd} 6.6n 0 47n 0 47.1n {dvdd} 86.5n {dvdd} 86.6n 0)
VFLB FLB 0 pwl(0 0 7n 0 7.1n {dvdd} 46.5n {dvdd} 46.6n 0 87n 0 87.1n {dvdd})
* V_int seen by circuit B's array: +2 steps held by C_res B, then -2 steps by A, then +2 by B again
VTP TP 0 pwl(0 0.7 9n 0.7 9.1n 0.5 49n 0.5 49.1n 0.7)
VTN TN 0 pwl(0 0.5 9n 0.5 9.1n 0.7 49n 0.7 49.1n 0.5)
* DAC clock: two edges with QH = QL = 0 leave the flops at code 0
VCKD CKD 0 pulse(0 {dvdd} 1n 100p 100p 0.5n 1.5n 2)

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
XB BOP BON IBBUF VOPB VONB CKD VCM VREFP VREFN AVDD DVDD 0 rig
XQB TP TN BIP BIN BOP BON VREFP VREFN VCM psb plo plo TRA TRB FLA FLB plo QHB QLB DONEB AVDD DVDD 0 qcore
* DC paths for the inputs
* R*C_res is 0.1 ms against the 125 ns run. An inductor here would carry charge comparable to C_res's own within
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
.option rshunt=1e11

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

* run the residue flips
alter LDCP = 1e-3
alter LDCN = 1e-3
save v(bop) v(bon) v(xb.xi.sp) v(xb.xi.sn) v(vcm) v(xqb.flat) v(xqb.flbt) i(vddb) v(avddb) v(phi)
tran 20p 126n
let vhalf = v(phi)[0]/2
let d = v(bop) - v(xb.xi.sp) - (v(bon) - v(xb.xi.sn))
let vod = v(bop) - v(bon)
let vocm = (v(bop) + v(bon))/2 - v(vcm)

* measure flip 2, +2 to -2 steps (C_res A flipped in)
meas tran tf2 when v(xqb.flat)=$&vhalf rise=1 from=40n
meas tran d02 find d at=46.4n
meas tran v02 find vod at=46.4n
let tend2 = tf2 + 38n
meas tran dend2 find d at=tend2
meas tran vend2 find vod at=tend2
let share2 = (d - d02)/(dend2 - d02)
let tw2 = tf2 + 9n
let tw2b = tf2 + 10n
meas tran sh2 find share2 at=tw2
meas tran sh2b find share2 at=tw2b
let err2 = abs(share2 - 1)
meas tran t98_2 when err2=0.02 cross=last from=46.4n to=tend2
let verr2 = abs(vod - vend2)/abs(vend2 - v02)
meas tran ts2 when verr2=0.01 cross=last from=46.4n to=tend2

* measure flip 3, -2 to +2 steps (C_res B flipped in)
meas tran tf3 when v(xqb.flbt)=$&vhalf rise=1 from=80n
meas tran d03 find d at=86.4n
meas tran v03 find vod at=86.4n
let tend3 = tf3 + 38n
meas tran dend3 find d at=tend3
meas tran vend3 find vod at=tend3
let share3 = (d - d03)/(dend3 - d03)
let tw3 = tf3 + 9n
let tw3b = tf3 + 10n
meas tran sh3 find share3 at=tw3
meas tran sh3b find share3 at=tw3b
let err3 = abs(share3 - 1)
meas tran t98_3 when err3=0.02 cross=last from=86.4n to=tend3
let verr3 = abs(vod - vend3)/abs(vend3 - v03)
meas tran ts3 when verr3=0.01 cross=last from=86.4n to=tend3

* keep the flip farther from 100%
let delivered_pct = 100*sh3
if abs(sh2 - 1) > abs(sh3 - 1)
  let delivered_pct = 100*sh2
end
let delivered10_pct = 100*sh3b
if abs(sh2b - 1) > abs(sh3b - 1)
  let delivered10_pct = 100*sh2b
end
let t98a = t98_2 - tf2
let t98b = t98_3 - tf3
let t98_ns = 0.5e9*(t98a + t98b + abs(t98a - t98b))
let tsa = ts2 - tf2
let tsb = ts3 - tf3
let settle1_ns = 0.5e9*(tsa + tsb + abs(tsa - tsb))
print delivered_pct delivered10_pct t98_ns settle1_ns

* measure common mode and power
meas tran ocm find vocm at=44.9n
meas tran ocmhi max vocm from=40n to=125n
meas tran ocmlo min vocm from=40n to=125n
let ocm_mv = 1000*ocm
let ocm_pk_mv = 500*(abs(ocmhi) + abs(ocmlo) + abs(abs(ocmhi) - abs(ocmlo)))
meas tran vsup avg v(avddb) from=3n to=4.9n
meas tran ib avg i(vddb) from=3n to=4.9n
meas tran ibrun avg i(vddb) from=46.4n to=62.025n
let power_mw = -1000*ib*vsup
let power_run_mw = -1000*ibrun*vsup
print ocm_mv ocm_pk_mv power_mw power_run_mw
.endc
.end
