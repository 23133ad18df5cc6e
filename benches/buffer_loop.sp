* Sawnec bench buffer_loop: the SC buffer in its flip-around loop, driving C_nc into the real integrator
*
* Circuit A (.ac) breaks scbuffer_core at its outputs, between the amplifier (OPA, ONA) and all it drives: its own
* CMFB sense inputs, qcore's C_res network and C_nc, so one break opens the differential and the common-mode loop.
* Circuit B (.tran) is the cell scbuffer as the IP uses it, on its own supply. Each copy has the real bias cell on
* 10 uA, cells/integrator.sp with cells/opamp.sp, its inputs at VCM through the 1 kOhm source, and Rdac into the
* real DAC held at code 0. The C_res network copies qcore's: both capacitors of a side with their gates (tracking
* 2/0.5 um, flip 4/0.5 um), the buffer's reset gates held open, and qcore's wire loads.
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
* The transient flips C_res three times, 40 ns apart, in qcore's order: the tracking C_res opens, the flipped one
* leaves, and 0.3 ns later the new one is flipped in. The residue goes from 0 to +2 steps, then to -2 and back to
* +2 steps (0.4 V differential). The charge delivered into C_nc is read as d = (BOP - SP) - (BON - SN) from just
* before the old C_res leaves, and its share is taken against d 38 ns after the flip, whose instant is the new
* C_res's NMOS gate at DVDD/2. delivered_pct is that share 9 ns after the flip (the window at slow and cold) and
* delivered10_pct 10 ns after (tt), each for the flip that lies farther from 100%. t98_ns is the last time that
* the share leaves 98 to 102%, and settle1_ns the same for the output within 1% of its step.

.include cells/integrator.sp

* ---------------- C_res network of qcore, per side two capacitors and their gates ----------------
.subckt flipload BOP BON BIP BIN TP TN VCM TRAt TRAb TRBt TRBb FLAt FLAb FLBt FLBb AVDD DVDD VSS
XCAP RATP RABP cap_cmim w=8.2u l=8.2u
XCBP RBTP RBBP cap_cmim w=8.2u l=8.2u
XCAN RATN RABN cap_cmim w=8.2u l=8.2u
XCBN RBTN RBBN cap_cmim w=8.2u l=8.2u
* C_res A, P side: tracking on TRA (top to TP, bottom to VCM), flipped on FLA (bottom to BIN, top to BOP)
XAPT1 RATP TRAt TP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAPT2 RATP TRAb TP AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAPB1 RABP TRAt VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAPB2 RABP TRAb VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAPF1 RABP FLAt BIN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPF2 RABP FLAb BIN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPO1 RATP FLAt BOP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAPO2 RATP FLAb BOP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_res A, N side
XANT1 RATN TRAt TN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XANT2 RATN TRAb TN AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XANB1 RABN TRAt VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XANB2 RABN TRAb VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XANF1 RABN FLAt BIP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANF2 RABN FLAb BIP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANO1 RATN FLAt BON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XANO2 RATN FLAb BON AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_res B, P side
XBPT1 RBTP TRBt TP VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPT2 RBTP TRBb TP AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPB1 RBBP TRBt VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPB2 RBBP TRBb VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBPF1 RBBP FLBt BIN VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPF2 RBBP FLBb BIN AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPO1 RBTP FLBt BOP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBPO2 RBTP FLBb BOP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* C_res B, N side
XBNT1 RBTN TRBt TN VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBNT2 RBTN TRBb TN AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBNB1 RBBN TRBt VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBNB2 RBBN TRBb VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBNF1 RBBN FLBt BIP VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNF2 RBBN FLBb BIP AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNO1 RBTN FLBt BON VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBNO2 RBTN FLBb BON AVDD sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* buffer reset gates, held open
XRSO1 BOP VSS BON VSS sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRSO2 BOP DVDD BON AVDD sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRSP1 BIP VSS VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSP2 BIP DVDD VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN1 BIN VSS VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRSN2 BIN DVDD VCM AVDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* qcore's wire loads on these nets
XWAP RATP VSS cparasitic c=3f
XWAN RATN VSS cparasitic c=3f
XWBP RBTP VSS cparasitic c=3f
XWBN RBTN VSS cparasitic c=3f
XWBIP BIP VSS cparasitic c=8f
XWBIN BIN VSS cparasitic c=8f
XWBOP BOP VSS cparasitic c=8f
XWBON BON VSS cparasitic c=8f
.ends flipload

* ---------------- the buffer's surroundings: C_res network, integrator, DAC at code 0, bias ----------------
.subckt rig BOP BON BIP BIN IBBUF TP TN TRAt TRAb TRBt TRBb FLAt FLAb FLBt FLBb CKD VCM VREFP VREFN AVDD DVDD VSS
IBIAS AVDD IBIAS 10u
XBIAS IBIAS IBOPA IBBUF AVDD VSS bias
XL BOP BON BIP BIN TP TN VCM TRAt TRAb TRBt TRBb FLAt FLAb FLBt FLBb AVDD DVDD VSS flipload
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
* Switch gates, true and complement, driven by the bench with 100 ps edges: flips at 5, 45 and 85 ns. The gaps of
* 0.2 ns between edges hold at the gates themselves (qcore's inv_1 drivers added 0.3 to 0.5 ns of skew between
* the two gates of one switch, and let the new C_res join before the old one had left).
VTRA TRAt 0 pwl(0 0 6n 0 6.1n {dvdd} 45n {dvdd} 45.1n 0)
VTRB TRBt 0 pwl(0 {dvdd} 5n {dvdd} 5.1n 0 46n 0 46.1n {dvdd} 85n {dvdd} 85.1n 0)
VFLA FLAt 0 pwl(0 {dvdd} 5.3n {dvdd} 5.4n 0 45.6n 0 45.7n {dvdd} 85.3n {dvdd} 85.4n 0)
VFLB FLBt 0 pwl(0 0 5.6n 0 5.7n {dvdd} 45.3n {dvdd} 45.4n 0 85.6n 0 85.7n {dvdd})
ETRA TRAb 0 DVDD TRAt 1
ETRB TRBb 0 DVDD TRBt 1
EFLA FLAb 0 DVDD FLAt 1
EFLB FLBb 0 DVDD FLBt 1
* top plates: +2 steps for C_res B, then -2 steps for A, then +2 for B again
VTP TP 0 pwl(0 0.7 5.8n 0.7 5.9n 0.5 45.8n 0.5 45.9n 0.7)
VTN TN 0 pwl(0 0.5 5.8n 0.5 5.9n 0.7 45.8n 0.7 45.9n 0.5)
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
XA BOPA BONA BIPA BINA IBBUFA TP TN TRAt TRAb TRBt TRBb FLAt FLAb FLBt FLBb CKD VCM VREFP VREFN AVDD DVDD 0 rig

* ---------------- circuit B (.tran): the cell as the IP uses it, on its own supply ----------------
VDDB AVDDB 0 {vdd}
XUB BIP BIN BOP BON VCM IBBUF AVDDB 0 scbuffer
XB BOP BON BIP BIN IBBUF TP TN TRAt TRAb TRBt TRBb FLAt FLAb FLBt FLBb CKD VCM VREFP VREFN AVDD DVDD 0 rig
* DC paths for the inputs
* R*C_res is 0.1 ms against the 125 ns run. An inductor here would carry charge comparable to C_res's own within
* the run, or stall the first time step.
RDCP BOP BIN 1G
RDCN BON BIP 1G
.ic v(BIP)=0.6 v(BIN)=0.6 v(xb.vop)=0.6 v(xb.von)=0.6

.nodeset v(xa.dp)=0 v(xa.dn)=0 v(BIPA)=0.6 v(BINA)=0.6 v(BOPA)=0.6 v(BONA)=0.6 v(xa.vop)=0.6 v(xa.von)=0.6
.nodeset v(xa.xi.sp)=0.6 v(xa.xi.sn)=0.6 v(xa.dacp)=0.6 v(xa.dacn)=0.6
.nodeset v(xb.dp)=0 v(xb.dn)=0 v(BIP)=0.6 v(BIN)=0.6 v(BOP)=0.6 v(BON)=0.6 v(xb.vop)=0.6 v(xb.von)=0.6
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
save v(bop) v(bon) v(xb.xi.sp) v(xb.xi.sn) v(vcm) v(flat) v(flbt) i(vddb) v(avddb)
tran 20p 125n
let d = v(bop) - v(xb.xi.sp) - (v(bon) - v(xb.xi.sn))
let vod = v(bop) - v(bon)
let vocm = (v(bop) + v(bon))/2 - v(vcm)

* measure flip 2, +2 to -2 steps (C_res A flipped in)
meas tran tf2 when v(flat)=0.6 rise=1 from=40n
meas tran d02 find d at=45.2n
meas tran v02 find vod at=45.2n
let tend2 = tf2 + 38n
meas tran dend2 find d at=tend2
meas tran vend2 find vod at=tend2
let share2 = (d - d02)/(dend2 - d02)
let tw2 = tf2 + 9n
let tw2b = tf2 + 10n
meas tran sh2 find share2 at=tw2
meas tran sh2b find share2 at=tw2b
let err2 = abs(share2 - 1)
meas tran t98_2 when err2=0.02 cross=last from=45.2n to=tend2
let verr2 = abs(vod - vend2)/abs(vend2 - v02)
meas tran ts2 when verr2=0.01 cross=last from=45.2n to=tend2

* measure flip 3, -2 to +2 steps (C_res B flipped in)
meas tran tf3 when v(flbt)=0.6 rise=1 from=80n
meas tran d03 find d at=85.2n
meas tran v03 find vod at=85.2n
let tend3 = tf3 + 38n
meas tran dend3 find d at=tend3
meas tran vend3 find vod at=tend3
let share3 = (d - d03)/(dend3 - d03)
let tw3 = tf3 + 9n
let tw3b = tf3 + 10n
meas tran sh3 find share3 at=tw3
meas tran sh3b find share3 at=tw3b
let err3 = abs(share3 - 1)
meas tran t98_3 when err3=0.02 cross=last from=85.2n to=tend3
let verr3 = abs(vod - vend3)/abs(vend3 - v03)
meas tran ts3 when verr3=0.01 cross=last from=85.2n to=tend3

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
meas tran ibrun avg i(vddb) from=45.2n to=60.825n
let power_mw = -1000*ib*vsup
let power_run_mw = -1000*ibrun*vsup
print ocm_mv ocm_pk_mv power_mw power_run_mw
.endc
.end
