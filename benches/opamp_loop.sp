* Sawnec bench opamp_loop: the op-amp in its integrator, loop gain by Tian's method, DC gain and swing
*
* Three separate circuits share the supplies (each has its own bias block fed with 10 uA):
*  A  the integrator as the IP uses it (instance of `integrator` from cells/integrator.sp) with its real loads:
*     inputs INP/INN at 0.6 V through 1 kOhm each, DAC legs held at VCM through 20 Ohm (code 0, stand-in for the
*     DAC cell), NCP/NCN at VCM through 2 kOhm (stand-in for the SC buffer's output), and per side the array in
*     track: 0.45 pF cap_cmim through a 1 kOhm rppd to VCM (stand-in for qcore). A gives the op-amp's power and
*     the closed-loop response that checks copy B.
*  B  the same integrator written out element by element, with the op-amp's outputs broken between its output
*     stage (opamp_core, driver side XOP/XON) and everything the outputs drive (C_int, CMFB sense network, wire
*     load, array: load side VOP/VON). The break must lie inside the integrator, where no bench can reach, hence
*     the copy. Each side of the break has a series voltage source VT (V(load) - V(driver)) and a current source
*     IT into the driver side; both are 0 in DC and off except in their own AC run.
*  C  the op-amp alone in a DC-coupled inverting loop of ideal, noiseless resistors, Ri = 150k, Rf = 160k
*     (feedback factor Ri/(Ri+Rf) = 0.484, as in the integrator), driven by VDIF. The feedback resistors are fed
*     from ideal buffers of VCM +- (VOP-VON)/2, not from the outputs: the op-amp's inputs then stay at VCM in
*     common mode, as the integrator's resistors hold them, and the outputs carry no DC load, as in the
*     integrator. (Fed from the outputs themselves, a low output CM would pull the inputs' CM down and starve the
*     tail: a latch that the integrator, whose summing nodes are held at 0.6 V by Rin and Rdac, cannot enter.)
*
* Figures and how each is measured:
*  power_mw     AVDD current of A's op-amp (CMFB and its IBOPA diode included) times AVDD, operating point.
*  vocm_err_mv  A's output common mode less VCM, operating point (the CMFB's static error).
*  copy_err_db  largest |dB| difference, 100 kHz to 1 GHz, between A's and B's closed-loop responses
*               INP-INN to VOP-VON (B with its injection sources off): a check that B copies A.
*  pm_dm_deg    differential loop: run 1 VT = +1/-1 (P/N), run 2 IT = +1/-1. Half-circuit quantities
*               Vx = (v(XOP)-v(XON))/2, Vy = (v(VOP)-v(VON))/2, I2 = (i(VTP)-i(VTN))/2. Middlebrook's double
*               injection: Tv = -Vx/Vy (run 1), Ti = (1+I2)/(-I2) (run 2), T = (Tv Ti - 1)/(Tv + Ti + 2).
*               PM = 180 + phase(T) where |T| falls through 1 (sweep from 100 kHz, where |T| > 1).
*  pm_cm_deg    the same with both sides driven in phase (+1/+1) and the half-sums of the same quantities.
*  fc_dm_mhz, fc_cm_mhz   the loop crossover frequencies of those two loops.
*  gbw_mhz      |A(f)| f at 10 MHz, A = (v(XOP)-v(XON))/(v(SP)-v(SN)) in B's differential voltage-injection
*               run: the op-amp's own gain with its real loads, in its -20 dB/decade region.
*  gain_db      op-amp open-loop differential DC gain at the common mode, from C: |v(VOP-VON)/v(VIP-VIN)| at
*               1 Hz, small signal, VDIF = 0.
*  swing_v      from a .dc sweep of C: per-side output (VOP-VON)/2 at which the incremental closed-loop gain
*               d(VOP-VON)/dVDIF has fallen 1% below its value at the common mode (VDIF = 0); the smaller of the
*               two sides. With a feedback factor of 0.484 a 1% drop means the open-loop gain is down to about
*               46 dB there.
*  a033_db, a042_db  op-amp open-loop differential gain (small signal, 1 Hz, from C) at +-0.33 V and +-0.42 V
*               per side of output, the lower of the two signs: the A0 targets of the architecture (section 3).
*  vn_nv        op-amp input-referred noise at 1 MHz in nV/rtHz (.noise on C: input noise referred to VDIF times
*               Rf/(Ri+Rf); Ri and Rf are noiseless), an estimate from .noise.
* The DC operating point of A and B needs no differential DC path: A, B and C are symmetric and nominal. Each
* integrator still gets a DC servo for robustness: VCM +- (VOP-VON)/2 (ideal buffers, no load on the outputs)
* through 100 H into the opposite input pin (INN, INP); above 100 kHz that is 63 MOhm against the 1 kOhm source
* and does nothing.

.include cells/integrator.sp

VDD AVDD 0 {vdd}
VCM VCM 0 0.6

* ======================= A: the integrator as used =======================
IBA AVDD A_IBIAS 10u
XBA A_IBIAS A_IBOPA A_IBBUF AVDD 0 bias
VBBA A_IBBUF AVDD 0  $ the bias block's buffer output, unused here, returns to AVDD
VINA A_SIN 0 dc 0.6 ac 0
* EINA mirrors VINA about VCM: DC 0.6 V on both sources, AC +1/2 on INP's and -1/2 on INN's.
EINA A_SINN VCM A_SIN VCM -1
RSAP A_SIN A_INP 1k
RSAN A_SINN A_INN 1k
RDAP VCM A_DACP 20
RDAN VCM A_DACN 20
RNAP VCM A_NCP 2k
RNAN VCM A_NCN 2k
VIA AVDD A_AVDD 0
XINTA A_INP A_INN A_DACP A_DACN A_NCP A_NCN A_VOP A_VON VCM A_IBOPA A_AVDD 0 integrator
XRAAP A_VOP A_AP 0 rppd w=2u l=7.75u b=0
XCAAP A_AP VCM cap_cmim w=17.3u l=17.3u
XRAAN A_VON A_AN 0 rppd w=2u l=7.75u b=0
XCAAN A_AN VCM cap_cmim w=17.3u l=17.3u
ESAP A_QP VCM A_VOP A_VON 0.5
ESAN A_QN VCM A_VOP A_VON -0.5
LSAP A_QP A_INN 100
LSAN A_QN A_INP 100

* ======================= B: the integrator, copied, loop broken at the op-amp outputs =======================
IBB AVDD B_IBIAS 10u
XBB B_IBIAS B_IBOPA B_IBBUF AVDD 0 bias
VBBB B_IBBUF AVDD 0  $ the bias block's buffer output, unused here, returns to AVDD
VINB B_SIN 0 dc 0.6 ac 0
EINB B_SINN VCM B_SIN VCM -1
RSBP B_SIN B_INP 1k
RSBN B_SINN B_INN 1k
RDBP VCM B_DACP 20
RDBN VCM B_DACN 20
RNBP VCM B_NCP 2k
RNBN VCM B_NCN 2k
* copy of cells/integrator.sp (Rin, Rdac, C_int, C_nc, wire loads), element for element; copy_err_db shows
* at once if cells/integrator.sp changes and this copy does not follow
XBRINP B_INP B_SP 0 rppd w=1u l=58.2u b=0
XBRINN B_INN B_SN 0 rppd w=1u l=58.2u b=0
XBRDP B_DACP B_SN 0 rppd w=1u l=62u b=0
XBRDN B_DACN B_SP 0 rppd w=1u l=62u b=0
XBCIP1 B_VON B_SP cap_cmim w=25.5u l=25.5u
XBCIP2 B_VON B_SP cap_cmim w=25.5u l=25.5u
XBCIP3 B_VON B_SP cap_cmim w=25.5u l=25.5u
XBCIP4 B_VON B_SP cap_cmim w=25.5u l=25.5u
XBCIN1 B_VOP B_SN cap_cmim w=25.5u l=25.5u
XBCIN2 B_VOP B_SN cap_cmim w=25.5u l=25.5u
XBCIN3 B_VOP B_SN cap_cmim w=25.5u l=25.5u
XBCIN4 B_VOP B_SN cap_cmim w=25.5u l=25.5u
XBCNP1 B_NCP B_SP cap_cmim w=25.75u l=25.75u
XBCNP2 B_NCP B_SP cap_cmim w=25.75u l=25.75u
XBCNP3 B_NCP B_SP cap_cmim w=25.75u l=25.75u
XBCNP4 B_NCP B_SP cap_cmim w=25.75u l=25.75u
XBCNN1 B_NCN B_SN cap_cmim w=25.75u l=25.75u
XBCNN2 B_NCN B_SN cap_cmim w=25.75u l=25.75u
XBCNN3 B_NCN B_SN cap_cmim w=25.75u l=25.75u
XBCNN4 B_NCN B_SN cap_cmim w=25.75u l=25.75u
XBWSP B_SP 0 cparasitic c=15f
XBWSN B_SN 0 cparasitic c=15f
XBWOP B_VOP 0 cparasitic c=20f
XBWON B_VON 0 cparasitic c=20f
* the op-amp in its two parts (cells/opamp.sp), the break between them
XBCORE B_SP B_SN B_XOP B_XON B_VSNS VCM B_IBOPA AVDD 0 opamp_core
XBSNS B_VOP B_VON B_VSNS 0 opamp_cmsense
VTP B_VOP B_XOP dc 0 ac 0
VTN B_VON B_XON dc 0 ac 0
ITP 0 B_XOP dc 0 ac 0
ITN 0 B_XON dc 0 ac 0
* array in track, as in A
XRABP B_VOP B_AP 0 rppd w=2u l=7.75u b=0
XCABP B_AP VCM cap_cmim w=17.3u l=17.3u
XRABN B_VON B_AN 0 rppd w=2u l=7.75u b=0
XCABN B_AN VCM cap_cmim w=17.3u l=17.3u
ESBP B_QP VCM B_VOP B_VON 0.5
ESBN B_QN VCM B_VOP B_VON -0.5
LSBP B_QP B_INN 100
LSBN B_QN B_INP 100

* ======================= C: the op-amp in a resistive DC loop =======================
IBC AVDD C_IBIAS 10u
XBC C_IBIAS C_IBOPA C_IBBUF AVDD 0 bias
VBBC C_IBBUF AVDD 0  $ the bias block's buffer output, unused here, returns to AVDD
VDIF C_D 0 dc 0 ac 0
ECP C_DP VCM C_D 0 0.5
ECN C_DN VCM C_D 0 -0.5
RCIP C_DP C_SP 150k noisy=0
RCIN C_DN C_SN 150k noisy=0
EFP C_FP VCM C_VOP C_VON 0.5
EFN C_FN VCM C_VOP C_VON -0.5
RCFP C_FN C_SP 160k noisy=0
RCFN C_FP C_SN 160k noisy=0
XOPC C_SP C_SN C_VOP C_VON VCM C_IBOPA AVDD 0 opamp

.control
set noaskquit
* ---- operating point: power ----
op
let p_mw = i(via) * v(avdd) * 1000
echo "power_mw = $&p_mw"
let vcm_err_mv = 1000 * ((v(a_vop) + v(a_von))/2 - v(vcm))
echo "vocm_err_mv = $&vcm_err_mv"

* ---- run ac1: closed loop of A and B (copy check); C's small-signal gain at VDIF = 0 ----
alter vina acmag=0.5
alter vinb acmag=0.5
alter vdif acmag=1
ac dec 20 1 10e9
let ha = (v(a_vop) - v(a_von)) / (v(a_sin) - v(a_sinn))
let hb = (v(b_vop) - v(b_von)) / (v(b_sin) - v(b_sinn))
let dh = abs(db(ha) - db(hb))
meas ac copy_err_db max dh from=1e5 to=1e9
echo "copy_err_db = $&copy_err_db"
let aol = mag((v(c_vop) - v(c_von)) / (v(c_sp) - v(c_sn)))
meas ac a0 find aol at=1
let gain_db = 20*log10(a0)
echo "gain_db = $&gain_db"
alter vina acmag=0
alter vinb acmag=0
alter vdif acmag=0

* ---- runs ac2/ac3: differential loop (voltage, then current injection) ----
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
ac dec 40 1e5 10e9
let dvx = (v(b_xop) - v(b_xon))/2
let dvy = (v(b_vop) - v(b_von))/2
let aopen = (v(b_xop) - v(b_xon)) / (v(b_sp) - v(b_sn))
let amag = mag(aopen)
meas ac a10 find amag at=10e6
let gbw_mhz = a10 * 10
echo "gbw_mhz = $&gbw_mhz"
alter vtp acmag=0
alter vtn acmag=0
alter vtn acphase=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=180
ac dec 40 1e5 10e9
let di2 = (i(vtp) - i(vtn))/2
let tv = -ac2.dvx / ac2.dvy
let ti = (1 + di2) / (-di2)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi * cph(tdm)
meas ac fc_dm when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph at=fc_dm
let pm_dm_deg = 180 + ph_dm
let fc_dm_mhz = fc_dm / 1e6
echo "pm_dm_deg = $&pm_dm_deg"
echo "fc_dm_mhz = $&fc_dm_mhz"
alter itp acmag=0
alter itn acmag=0
alter itn acphase=0

* ---- runs ac4/ac5: common-mode (CMFB) loop ----
alter vtp acmag=1
alter vtn acmag=1
ac dec 40 1e5 10e9
let cvx = (v(b_xop) + v(b_xon))/2
let cvy = (v(b_vop) + v(b_von))/2
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 40 1e5 10e9
let ci2 = (i(vtp) + i(vtn))/2
let ctv = -ac4.cvx / ac4.cvy
let cti = (1 + ci2) / (-ci2)
let tcm = (ctv*cti - 1) / (ctv + cti + 2)
let tcm_db = db(tcm)
let tcm_ph = 180/pi * cph(tcm)
meas ac fc_cm when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph at=fc_cm
let pm_cm_deg = 180 + ph_cm
let fc_cm_mhz = fc_cm / 1e6
echo "pm_cm_deg = $&pm_cm_deg"
echo "fc_cm_mhz = $&fc_cm_mhz"
alter itp acmag=0
alter itn acmag=0

* ---- dc1: swing of C ----
dc vdif -1.3 1.3 0.005
let vo = (v(c_vop) - v(c_von))/2
let g = deriv(v(c_vop) - v(c_von))
meas dc g0 find g at=0
let gn = g / g0
meas dc vneg find vo when gn=0.99 rise=1
meas dc vpos find vo when gn=0.99 fall=last
let swing_v = vpos
if -vneg < vpos
  let swing_v = -vneg
end
echo "swing_v = $&swing_v"

* ---- open-loop gain of C at +-0.33 V and +-0.42 V per side ----
* VDIF is first set from the ideal closed-loop gain Rf/Ri, then corrected once by the level it gave.
let vd = 2 * 0.33 * 150/160
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vd = $vdset * 0.33 / ((v(c_vop) - v(c_von))/2)
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vlev = (v(c_vop) - v(c_von))/2
set vl = "$&vlev"
alter vdif acmag=1
ac lin 1 1 1
let ag = mag((v(c_vop) - v(c_von)) / (v(c_sp) - v(c_sn)))
let agdb = db(ag)
set g0 = "$&agdb"
echo "open-loop gain at $vl V per side = $g0 dB"
alter vdif acmag=0
let vd = 2 * -0.33 * 150/160
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vd = $vdset * -0.33 / ((v(c_vop) - v(c_von))/2)
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vlev = (v(c_vop) - v(c_von))/2
set vl = "$&vlev"
alter vdif acmag=1
ac lin 1 1 1
let ag = mag((v(c_vop) - v(c_von)) / (v(c_sp) - v(c_sn)))
let agdb = db(ag)
set g1 = "$&agdb"
echo "open-loop gain at $vl V per side = $g1 dB"
alter vdif acmag=0
let vd = 2 * 0.42 * 150/160
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vd = $vdset * 0.42 / ((v(c_vop) - v(c_von))/2)
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vlev = (v(c_vop) - v(c_von))/2
set vl = "$&vlev"
alter vdif acmag=1
ac lin 1 1 1
let ag = mag((v(c_vop) - v(c_von)) / (v(c_sp) - v(c_sn)))
let agdb = db(ag)
set g2 = "$&agdb"
echo "open-loop gain at $vl V per side = $g2 dB"
alter vdif acmag=0
let vd = 2 * -0.42 * 150/160
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vd = $vdset * -0.42 / ((v(c_vop) - v(c_von))/2)
set vdset = "$&vd"
alter vdif dc = $vdset
op
let vlev = (v(c_vop) - v(c_von))/2
set vl = "$&vlev"
alter vdif acmag=1
ac lin 1 1 1
let ag = mag((v(c_vop) - v(c_von)) / (v(c_sp) - v(c_sn)))
let agdb = db(ag)
set g3 = "$&agdb"
echo "open-loop gain at $vl V per side = $g3 dB"
alter vdif acmag=0
let a033 = $g0
if $g1 < a033
  let a033 = $g1
end
let a042 = $g2
if $g3 < a042
  let a042 = $g3
end
echo "a033_db = $&a033"
echo "a042_db = $&a042"

* ---- input-referred noise of the op-amp at 1 MHz (C at VDIF = 0) ----
alter vdif dc = 0
noise v(c_vop, c_von) vdif lin 1 1e6 1e6
let vn_nv = inoise_spectrum * 160/310 * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
