* Sawnec bench buffer_loop: the SC buffer in its flip-around loop with its real loads (architecture, section 6)
*
* What it holds: the bias block (10 uA from the bench into IBIAS) feeding scbuffer through IBBUF; per side
* C_res = 100 fF (cap_cmim 8.2 x 8.2 um) flipped around the buffer (BOP to BIN, BON to BIP, so V_b = +r),
* and C_nc = 4 pF (4 x cap_cmim 25.75 um) into a stand-in for the integrator's summing node: 3.9 pF
* (4 x cap_cmim 25.5 um) to a node held at VCM that stands for the op-amp output, and 8 kOhm of rppd
* ((Rin + Rs) parallel Rdac) to VCM. Estimated wire loads on the nets that run between blocks.
*
* Two copies of the circuit. Circuit A (.ac): the loop is broken at each output, between the amplifier
* (OP, ON) and everything it drives (BOPA, BONA: C_res, C_nc and the CMFB sense inputs SOP SON), with Tian's
* voltage-and-current injection. Circuit B (.tran): the cell scbuffer itself, as its users see it.
* scbuffer_core is the cell's own amplifier with its sense inputs as ports (scbuffer ties them to its
* outputs); breaking there opens the differential loop (through C_res) and the common-mode loop (through the
* CMFB) at one point.
* Differential runs inject +1/-1 on the two sides, common-mode runs +1/+1. With v(b) - v(a) = Vt and It into a:
*   Tv = -v(a)/v(b) (voltage run), Ti = i_a/i_b (current run), T = (Tv*Ti - 1)/(Tv + Ti + 2).
*
* Operating point of the floating inputs. Circuit A (.ac): neither .nodeset nor .ic gives a floating node an
* operating point for .ac, so each input gets a DC-only path, a 1 MH bench inductor from the output whose
* C_res feeds it (BOP to BIN, BON to BIP). It closes the loop at DC, so the inputs sit at the outputs' common
* mode, as the charge on C_res sets them in the modulator (input CM = output CM). A very large resistor was
* tried first and dropped: the input gates' tunnelling leakage (about 14 pA at fast) across 10 GOhm put the
* inputs 0.14 V below the outputs. The inductor is 63 GOhm at 10 kHz, where gain_db and the loop gains are read
* (C_res: 160 MOhm), and resonates with C_res near 0.4 kHz, below the sweep. Circuit B (.tran): 1 GOhm bench
* resistors (leakage drop 14 mV at most; R*C_res = 0.1 ms against a 40 ns run).
*
* The residue step: flipping in a C_res that holds r is a step of r in series with C_res (bench sources VSTP,
* VSTN in the load network), the buffer starting from its common mode (previous residue 0): 0 to +0.2 V
* differential at 2 ns (one step, +-0.1 V per side, 100 ps edge) for settle5_ns, then +0.2 to -0.4 V
* differential at 20 ns (to -0.2 V per side, the edge of the linear range: slewing) for settle5_big_ns.
* Settling is read against the value 17.5 ns after each step. The stand-in's summing node is no virtual ground:
* C_nc and C_int divide the step onto it and the 8 kOhm then drains it in about 63 ns, so the buffer keeps
* delivering a few uA long after the step, and the output sits 2 to 3% under r at the end of each window
* (1/(A0*beta) is 0.3 to 0.5% of it). That tail is the bench's, not the integrator's; the figures say it.
*
* Prints (figures from the schematic, this corner):
*   pm_dm_deg, ugf_dm_mhz       differential loop: phase margin, crossover
*   pm_cm_deg, ugf_cm_mhz       common-mode loop (CMFB and the path through C_res): phase margin, crossover
*   gain_db                     open-loop differential DC gain (at 10 kHz, loaded), outputs at VCM
*   loopgain_db, inv_abeta_pct  A0*beta at 10 kHz, and 100/(A0*beta)
*   loopgain_cm_db              common-mode loop gain at 10 kHz
*   gain_sw_db, inv_abeta_sw_pct      open-loop gain and 100/(A*beta) with the outputs at +-0.2 V per side
*   gain_sw15_db, inv_abeta_sw15_pct  the same at +-0.15 V per side
*   gain_icm_lo_db, vicm_lo, gain_icm_hi_db, vicm_hi   open-loop gain with the inputs' common mode moved
*                               0.1 V below and above the outputs' (vicm_* are the input CM reached, V)
*   settle5_ns                  0.2 V differential step to within 5%
*   settle5_big_ns              0.6 V differential step (ending at -0.2 V per side) to within 5%
*   ocm_mv, ocm_fs_mv, ocm_pk_mv   output common mode minus VCM: at rest, at -0.2 V per side, peak in the
*                               big step
*   power_mw                    the buffer's AVDD power (its 20 uA IBBUF diode included), transient at rest

* ---------------- the load network, per side (bench stand-in for qcore's C_res and the integrator) ----------------
.subckt bufload BOP BON BIP BIN VCM
* C_res flipped around, with the residue step in series: 0 to +0.2 V diff at 2 ns, then to -0.4 V diff at 20 ns.
VSTP RP BOP dc 0 pwl(0 0 2n 0 2.1n -0.1 20n -0.1 20.1n 0.2)
VSTN RN BON dc 0 pwl(0 0 2n 0 2.1n 0.1 20n 0.1 20.1n -0.2)
XCRP RP BIN cap_cmim w=8.2u l=8.2u
XCRN RN BIP cap_cmim w=8.2u l=8.2u
* C_nc = 4 pF per side into the summing-node stand-in.
XCNP1 BOP SUMP cap_cmim w=25.75u l=25.75u
XCNP2 BOP SUMP cap_cmim w=25.75u l=25.75u
XCNP3 BOP SUMP cap_cmim w=25.75u l=25.75u
XCNP4 BOP SUMP cap_cmim w=25.75u l=25.75u
XCNN1 BON SUMN cap_cmim w=25.75u l=25.75u
XCNN2 BON SUMN cap_cmim w=25.75u l=25.75u
XCNN3 BON SUMN cap_cmim w=25.75u l=25.75u
XCNN4 BON SUMN cap_cmim w=25.75u l=25.75u
* C_int = 3.9 pF to the stand-in op-amp output, held at VCM by the bench.
VOA OA 0 0.6
XCIP1 SUMP OA cap_cmim w=25.5u l=25.5u
XCIP2 SUMP OA cap_cmim w=25.5u l=25.5u
XCIP3 SUMP OA cap_cmim w=25.5u l=25.5u
XCIP4 SUMP OA cap_cmim w=25.5u l=25.5u
XCIN1 SUMN OA cap_cmim w=25.5u l=25.5u
XCIN2 SUMN OA cap_cmim w=25.5u l=25.5u
XCIN3 SUMN OA cap_cmim w=25.5u l=25.5u
XCIN4 SUMN OA cap_cmim w=25.5u l=25.5u
* (Rin + Rs) parallel Rdac = 8 kOhm to VCM: rppd 1 x 31 um.
XRSP SUMP VCM 0 rppd w=1u l=31u b=0
XRSN SUMN VCM 0 rppd w=1u l=31u b=0
* Estimated wire loads: buffer inputs (qcore's plates, ~50 um), outputs (to C_nc, ~100 um), summing nodes.
XWIP BIP 0 cparasitic c=10f
XWIN BIN 0 cparasitic c=10f
XWOP BOP 0 cparasitic c=20f
XWON BON 0 cparasitic c=20f
XWSP SUMP 0 cparasitic c=15f
XWSN SUMN 0 cparasitic c=15f
.ends bufload

* ---------------- supplies and references ----------------
VDD AVDD 0 {vdd}
VCMS VCM 0 0.6

* ---------------- circuit A: the loop, broken at the amplifier's outputs (.ac) ----------------
IBIASA AVDD IBIASA 10u
XBIASA IBIASA IBOPAA IBBUFA AVDD 0 bias
* The op-amp's bias pin held near its diode's voltage (the op-amp is not part of this bench).
VIBOPAA IBOPAA 0 {vdd-0.5}
XUA BIPA BINA OP ON BOPA BONA VCM IBBUFA AVDD 0 scbuffer_core
VTP BOPA OP dc 0 ac 0
VTN BONA ON dc 0 ac 0
ITP 0 OP dc 0 ac 0
ITN 0 ON dc 0 ac 0
XLA BOPA BONA BIPA BINA VCM bufload
* DC-only paths for the floating inputs, with a source that can move the input common mode (0 V but in the
* input-range runs).
LDCPA BOPA XSPA 1e6
VSHPA BINA XSPA dc 0
LDCNA BONA XSNA 1e6
VSHNA BIPA XSNA dc 0

* ---------------- circuit B: the cell as its users see it, for the residue steps (.tran) ----------------
* Its own supply source, so that the buffer's current is read alone (its 20 uA IBBUF diode included).
VDDB AVDDB 0 {vdd}
IBIASB AVDD IBIASB 10u
XBIASB IBIASB IBOPAB IBBUF AVDD 0 bias
VIBOPAB IBOPAB 0 {vdd-0.5}
XU BIP BIN BOP BON VCM IBBUF AVDDB 0 scbuffer
XL BOP BON BIP BIN VCM bufload
* Circuit B's DC paths: 1 GOhm (the leakage drop is 14 mV at most, and R*C_res = 0.1 ms is far beyond the
* 40 ns run; an inductor here stalls the transient's first step).
RDCP BOP BIN 1G
RDCN BON BIP 1G

.control
* ---- differential loop: +1 / -1 ----
alter VTP acmag = 1
alter VTN acmag = -1
ac dec 40 10k 10g
let vod_a = v(op) - v(on)
let vod_b = v(bopa) - v(bona)
let tv_dm = -vod_a/vod_b
let a_dm = (v(op) - v(on))/(v(bipa) - v(bina))
alter VTP acmag = 0
alter VTN acmag = 0
alter ITP acmag = 1
alter ITN acmag = -1
ac dec 40 10k 10g
let ib_dm = -(i(vtp) - i(vtn))/2
let ia_dm = 1 - ib_dm
let ti_dm = ia_dm/ib_dm
let t_dm = (ac1.tv_dm*ti_dm - 1)/(ac1.tv_dm + ti_dm + 2)
let mag_dm = abs(t_dm)
let ph_dm = cph(t_dm)*180/pi
meas ac ugf_dm when mag_dm=1 fall=1
meas ac phu_dm find ph_dm at=ugf_dm
let mag_a = abs(ac1.a_dm)
let tdb_dm = db(t_dm)
meas ac a0 find mag_a at=10k
meas ac lg_dm find tdb_dm at=10k
let pm_dm_deg = 180 + phu_dm
let ugf_dm_mhz = ugf_dm/1e6
let gain_db = 20*log10(a0)
let loopgain_db = lg_dm
let inv_abeta_pct = 100/10^(lg_dm/20)
let beta_db = lg_dm - gain_db
print pm_dm_deg ugf_dm_mhz gain_db loopgain_db inv_abeta_pct
* ---- common-mode loop: +1 / +1 ----
alter ITP acmag = 0
alter ITN acmag = 0
alter VTP acmag = 1
alter VTN acmag = 1
ac dec 40 10k 10g
let tv_cm = -(v(op) + v(on))/(v(bopa) + v(bona))
alter VTP acmag = 0
alter VTN acmag = 0
alter ITP acmag = 1
alter ITN acmag = 1
ac dec 40 10k 10g
let ib_cm = -(i(vtp) + i(vtn))/2
let ia_cm = 1 - ib_cm
let ti_cm = ia_cm/ib_cm
let t_cm = (ac3.tv_cm*ti_cm - 1)/(ac3.tv_cm + ti_cm + 2)
let mag_cm = abs(t_cm)
let ph_cm = cph(t_cm)*180/pi
meas ac ugf_cm when mag_cm=1 fall=1
meas ac phu_cm find ph_cm at=ugf_cm
let tdb_cm = db(t_cm)
meas ac lg_cm find tdb_cm at=10k
let pm_cm_deg = 180 + phu_cm
let ugf_cm_mhz = ugf_cm/1e6
let loopgain_cm_db = lg_cm
print pm_cm_deg ugf_cm_mhz loopgain_cm_db
alter ITP acmag = 0
alter ITN acmag = 0
* ---- open-loop gain at the edges: outputs at +-0.2 V per side, inputs at 0.5 and 0.7 V ----
* A DC offset in the break sources moves the amplifier's outputs apart (OP - ON = -(Vtp - Vtn) through the
* DC-only paths); a DC source in those paths moves the input common mode away from the output's.
alter VTP acmag = 1
alter VTN acmag = -1
alter VTP dc = -0.2
alter VTN dc = 0.2
ac lin 1 10k 10k
let a_sw = abs((v(op) - v(on))/(v(bipa) - v(bina)))
let gain_sw_db = db(a_sw)
let inv_abeta_sw_pct = 100/(a_sw*10^(ac2.beta_db/20))
print gain_sw_db inv_abeta_sw_pct
alter VTP dc = -0.15
alter VTN dc = 0.15
ac lin 1 10k 10k
let a_sw15 = abs((v(op) - v(on))/(v(bipa) - v(bina)))
let gain_sw15_db = db(a_sw15)
let inv_abeta_sw15_pct = 100/(a_sw15*10^(ac2.beta_db/20))
print gain_sw15_db inv_abeta_sw15_pct
alter VTP dc = 0
alter VTN dc = 0
alter VSHPA dc = -0.1
alter VSHNA dc = -0.1
ac lin 1 10k 10k
let gain_icm_lo_db = db((v(op) - v(on))/(v(bipa) - v(bina)))
print gain_icm_lo_db
op
let vicm_lo = (v(bipa) + v(bina))/2
print vicm_lo
alter VSHPA dc = 0.1
alter VSHNA dc = 0.1
ac lin 1 10k 10k
let gain_icm_hi_db = db((v(op) - v(on))/(v(bipa) - v(bina)))
print gain_icm_hi_db
op
let vicm_hi = (v(bipa) + v(bina))/2
print vicm_hi
alter VSHPA dc = 0
alter VSHNA dc = 0
alter VTP acmag = 0
alter VTN acmag = 0
* ---- residue steps on the cell itself: 0 to +0.2 V diff at 2 ns, then to -0.4 V diff at 20 ns ----
* Circuit A's 1 MH paths make the transient matrix ill-conditioned (L/dt near 1e29); A is not read here, so
* they are shrunk to 1 mH for this run.
alter LDCPA = 1e-3
alter LDCNA = 1e-3
tran 10p 40n
let vod = v(bop) - v(bon)
let vocm = (v(bop) + v(bon))/2 - v(vcm)
meas tran vf1 find vod at=19.5n
meas tran vf2 find vod at=39.5n
let err1 = abs(vod - vf1)/0.2
let err2 = abs(vod - vf2)/0.6
meas tran tset1 when err1=0.05 cross=last from=2n to=19.5n
meas tran tset2 when err2=0.05 cross=last from=20n to=39.5n
meas tran ocm find vocm at=1.5n
meas tran ocm2 find vocm at=39.5n
meas tran ocmpk max vocm from=20n to=39.5n
meas tran ib avg i(vddb) from=0.5n to=1.9n
meas tran vsup avg v(avddb) from=0.5n to=1.9n
let settle5_ns = (tset1 - 2n)*1e9
let settle5_big_ns = (tset2 - 20n)*1e9
let ocm_mv = ocm*1e3
let ocm_fs_mv = ocm2*1e3
let power_mw = -ib*vsup*1e3
let ocm_pk_mv = ocmpk*1e3
print settle5_ns settle5_big_ns ocm_mv ocm_fs_mv ocm_pk_mv power_mw
.endc
.end
