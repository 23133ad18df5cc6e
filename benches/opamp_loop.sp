* Sawnec op-amp loop bench

.include cells/integrator.sp

* Integrator copy with the op-amp's outputs broken between its output stage (XOP, XON) and everything the
* outputs drive (VOP, VON). The break lies inside the integrator cell, where no bench can reach, so the cell
* is written out here element for element, and copy_err_db shows when the two part.
.subckt integrator_open INP INN DACP DACN NCP NCN XOP XON VOP VON VCM IBOPA AVDD VSS
XRINP INP SP VSS rppd w=1u l=120.2u b=0
XRINN INN SN VSS rppd w=1u l=120.2u b=0
XRDP DACP SN VSS rppd w=1u l=124u b=0
XRDN DACN SP VSS rppd w=1u l=124u b=0
XCIP1 VON SP cap_cmim w=25.5u l=25.5u
XCIP2 VON SP cap_cmim w=25.5u l=25.5u
XCIP3 VON SP cap_cmim w=25.5u l=25.5u
XCIP4 VON SP cap_cmim w=25.5u l=25.5u
XCIN1 VOP SN cap_cmim w=25.5u l=25.5u
XCIN2 VOP SN cap_cmim w=25.5u l=25.5u
XCIN3 VOP SN cap_cmim w=25.5u l=25.5u
XCIN4 VOP SN cap_cmim w=25.5u l=25.5u
XCNP1 NCP SP cap_cmim w=25.75u l=25.75u
XCNP2 NCP SP cap_cmim w=25.75u l=25.75u
XCNP3 NCP SP cap_cmim w=25.75u l=25.75u
XCNP4 NCP SP cap_cmim w=25.75u l=25.75u
XCNN1 NCN SN cap_cmim w=25.75u l=25.75u
XCNN2 NCN SN cap_cmim w=25.75u l=25.75u
XCNN3 NCN SN cap_cmim w=25.75u l=25.75u
XCNN4 NCN SN cap_cmim w=25.75u l=25.75u
XCORE SP SN XOP XON VSNS VCM IBOPA AVDD VSS opamp_core
XSNS VOP VON VSNS VSS opamp_cmsense
XWSP SP VSS cparasitic c=15f
XWSN SN VSS cparasitic c=15f
XWOP VOP VSS cparasitic c=20f
XWON VON VSS cparasitic c=20f
.ends integrator_open

* Everything around the integrator: references, bias, the DAC at code 0, the quantizer in track and the SC
* buffer. FLB high flips C_res B around the buffer through qcore's own switches (hold), and FLB low leaves
* the buffer with no feedback (the swap gap).
.subckt surround VOP VON DACP DACN NCP NCN IBOPA VCM FLB AVDD DVDD VSS
* references from the bench, 10 Ohm each
VREFPS RPS VSS 1.0
VREFNS RNS VSS 0.2
VVCMS CMS VSS 0.6
RREFP RPS VREFP 10
RREFN RNS VREFN 10
RVCM CMS VCM 10

* bias cell fed with 10 uA
IBIAS AVDD IBIAS 10u
XBIAS IBIAS IBOPA IBBUF AVDD VSS bias

* DAC held at code 0: codes low, clock low
XDAC VSS VSS VSS VREFP VREFN VCM DP DN DACP DACN AVDD DVDD VSS dac

* quantizer in track: PS, PT and TRA high, TRB, FLA, CK and BRST low
XQ VOP VON BIP BIN NCP NCN VREFP VREFN VCM DVDD DVDD VSS DVDD VSS VSS FLB VSS QH QL DONE AVDD DVDD VSS qcore

* SC buffer driving C_nc
XBUF BIP BIN NCP NCN VCM IBBUF AVDD VSS scbuffer

* Give the buffer's inputs a DC path: only capacitors reach them. A 1 MH inductor from each output to the input
* it feeds back to puts them at the outputs' common mode, and is open (over 600 MOhm) above 100 kHz.
LBIN NCP BIN 1meg
LBIP NCN BIP 1meg
.ends surround

* Supplies. The op-amp alone (its gain over the output swing, and its noise) is bench opamp_swing's.
VDDL AVDDL 0 {vdd}
VDVDD DVDD 0 {dvdd}
VCMB VCMB 0 0.6

* Hold qcore's bootstrapped gates (xq.xswp_g, xq.xswn_g) at VCM + AVDD through 1 MH, as qcore.sp asks. The
* operating point alone leaves them near AVDD, where the switches conduct far less than while tracking.
VBOOT GBOOT 0 {0.6 + vdd}
LBH1 GBOOT xrh.xq.xswp_g 1meg
LBH2 GBOOT xrh.xq.xswn_g 1meg
LBG1 GBOOT xrg.xq.xswp_g 1meg
LBG2 GBOOT xrg.xq.xswn_g 1meg

* ---- A and K: the integrator cell and its copy, for the copy check only ----
* Both get the same plain terminations (DAC legs and C_nc to VCM). The loop margins are judged on H and G.
IBA AVDDL A_IBIAS 10u
XBA A_IBIAS A_IBOPA A_IBBUF AVDDL 0 bias
VBBA A_IBBUF AVDDL 0
* EINA mirrors VINA about 0.6 V: ac +1/2 on INP's source and -1/2 on INN's
VINA A_SIN 0 dc 0.6 ac 0
EINA A_SINN VCMB A_SIN VCMB -1
RSAP A_SIN A_INP 1k
RSAN A_SINN A_INN 1k
RDAP VCMB A_DACP 250
RDAN VCMB A_DACN 250
RNAP VCMB A_NCP 1k
RNAN VCMB A_NCN 1k
XINTA A_INP A_INN A_DACP A_DACN A_NCP A_NCN A_VOP A_VON VCMB A_IBOPA AVDDL 0 integrator
* The integrator has no DC path of its own. A servo of ideal buffers feeds VCM -+ V_int/2 through 100 H into the
* input pins. Above 100 kHz that is 63 MOhm against the 1 kOhm source.
ESAP A_QP VCMB A_VOP A_VON 0.5
ESAN A_QN VCMB A_VOP A_VON -0.5
LSAP A_QP A_INN 100
LSAN A_QN A_INP 100

IBK AVDDL K_IBIAS 10u
XBK K_IBIAS K_IBOPA K_IBBUF AVDDL 0 bias
VBBK K_IBBUF AVDDL 0
VINK K_SIN 0 dc 0.6 ac 0
EINK K_SINN VCMB K_SIN VCMB -1
RSKP K_SIN K_INP 1k
RSKN K_SINN K_INN 1k
RDKP VCMB K_DACP 250
RDKN VCMB K_DACN 250
RNKP VCMB K_NCP 1k
RNKN VCMB K_NCN 1k
XINTK K_INP K_INN K_DACP K_DACN K_NCP K_NCN K_VOP K_VON K_VOP K_VON VCMB K_IBOPA AVDDL 0 integrator_open
ESKP K_QP VCMB K_VOP K_VON 0.5
ESKN K_QN VCMB K_VOP K_VON -0.5
LSKP K_QP K_INN 100
LSKN K_QN K_INP 100

* ---- H: the copy, broken at the op-amp's outputs, buffer in hold ----
XRH H_VOP H_VON H_DACP H_DACN H_NCP H_NCN H_IBOPA H_VCM DVDD AVDDL DVDD 0 surround
VINH H_SIN 0 dc 0.6 ac 0
EINH H_SINN VCMB H_SIN VCMB -1
RSHP H_SIN H_INP 1k
RSHN H_SINN H_INN 1k
VIH AVDDL H_AVDD 0
XINTH H_INP H_INN H_DACP H_DACN H_NCP H_NCN H_XOP H_XON H_VOP H_VON H_VCM H_IBOPA H_AVDD 0 integrator_open
* VT sets V(load) - V(driver) and IT flows into the driver side. Both are 0 in DC.
VTPH H_VOP H_XOP dc 0 ac 0
VTNH H_VON H_XON dc 0 ac 0
ITPH 0 H_XOP dc 0 ac 0
ITNH 0 H_XON dc 0 ac 0
ESHP H_QP H_VCM H_VOP H_VON 0.5
ESHN H_QN H_VCM H_VOP H_VON -0.5
LSHP H_QP H_INN 100
LSHN H_QN H_INP 100

* ---- G: the copy, broken at the op-amp's outputs, buffer in the swap gap ----
XRG G_VOP G_VON G_DACP G_DACN G_NCP G_NCN G_IBOPA G_VCM 0 AVDDL DVDD 0 surround
VING G_SIN 0 dc 0.6 ac 0
EING G_SINN VCMB G_SIN VCMB -1
RSGP G_SIN G_INP 1k
RSGN G_SINN G_INN 1k
XINTG G_INP G_INN G_DACP G_DACN G_NCP G_NCN G_XOP G_XON G_VOP G_VON G_VCM G_IBOPA AVDDL 0 integrator_open
VTPG G_VOP G_XOP dc 0 ac 0
VTNG G_VON G_XON dc 0 ac 0
ITPG 0 G_XOP dc 0 ac 0
ITNG 0 G_XON dc 0 ac 0
ESGP G_QP G_VCM G_VOP G_VON 0.5
ESGN G_QN G_VCM G_VOP G_VON -0.5
LSGP G_QP G_INN 100
LSGN G_QN G_INP 100

* Give C_res B's plates in G an operating point: in the gap every switch around them is off. Without these the
* operating point fails gmin and source stepping at tt and ends in a transient op, which leaves the gap
* buffer's inputs 0.1 V off. A global rshunt does the same but makes the slow corner's gmin stepping 30 times
* slower. The DAC's flops and qcore's SR latches are not forced: dac_leg_mv shows that the DAC came up at
* code 0 (both flops clear or both set), and the latches reach no analog node.
RFGTP xrg.xq.rbtp 0 1e11
RFGBP xrg.xq.rbbp 0 1e11
RFGTN xrg.xq.rbtn 0 1e11
RFGBN xrg.xq.rbbn 0 1e11

.control
set noaskquit

* ---- operating point ----
op
let p_mw = i(vih) * v(avddl) * 1000
echo "power_mw = $&p_mw"
let vocm_err_mv = 1000 * ((v(h_vop) + v(h_von))/2 - v(h_vcm))
echo "vocm_err_mv = $&vocm_err_mv"
* Check the DAC legs against VCM. They sit within a mV of it at code 0, and hundreds of mV away if a flop came up set.
let legs = vector(4)
let legs[0] = abs(v(h_dacp) - v(h_vcm))
let legs[1] = abs(v(h_dacn) - v(h_vcm))
let legs[2] = abs(v(g_dacp) - v(g_vcm))
let legs[3] = abs(v(g_dacn) - v(g_vcm))
let dac_leg_mv = 1000 * vecmax(legs)
echo "dac_leg_mv = $&dac_leg_mv"

* ---- closed loop of A and K (copy check) ----
alter vina acmag=0.5
alter vink acmag=0.5
ac dec 20 1 10e9
let ha = (v(a_vop) - v(a_von)) / (v(a_sin) - v(a_sinn))
let hk = (v(k_vop) - v(k_von)) / (v(k_sin) - v(k_sinn))
let dh = abs(db(ha) - db(hk))
meas ac copy_err_db max dh from=1e5 to=1e9
echo "copy_err_db = $&copy_err_db"
alter vina acmag=0
alter vink acmag=0

* ---- differential loop of H and G: voltage injection, then current injection ----
alter vtph acmag=1
alter vtnh acmag=1
alter vtnh acphase=180
alter vtpg acmag=1
alter vtng acmag=1
alter vtng acphase=180
ac dec 40 1e5 10e9
let hdvx = (v(h_xop) - v(h_xon))/2
let hdvy = (v(h_vop) - v(h_von))/2
let gdvx = (v(g_xop) - v(g_xon))/2
let gdvy = (v(g_vop) - v(g_von))/2
* GBW from H's own gain with its real loads, in its -20 dB/decade region
let aopen = mag((v(h_xop) - v(h_xon)) / (v(xinth.sp) - v(xinth.sn)))
meas ac a10 find aopen at=10e6
let gbw_mhz = a10 * 10
echo "gbw_mhz = $&gbw_mhz"
set dmplot = $curplot
alter vtph acmag=0
alter vtnh acmag=0
alter vtnh acphase=0
alter vtpg acmag=0
alter vtng acmag=0
alter vtng acphase=0
alter itph acmag=1
alter itnh acmag=1
alter itnh acphase=180
alter itpg acmag=1
alter itng acmag=1
alter itng acphase=180
ac dec 40 1e5 10e9
* Double injection: Tv = -Vx/Vy, Ti = (1 + I)/(-I), T = (Tv Ti - 1)/(Tv + Ti + 2)
let hdi = (i(vtph) - i(vtnh))/2
let htv = -{$dmplot}.hdvx / {$dmplot}.hdvy
let hti = (1 + hdi) / (-hdi)
let th = (htv*hti - 1) / (htv + hti + 2)
let th_db = db(th)
let th_ph = 180/pi * cph(th)
let gdi = (i(vtpg) - i(vtng))/2
let gtv = -{$dmplot}.gdvx / {$dmplot}.gdvy
let gti = (1 + gdi) / (-gdi)
let tg = (gtv*gti - 1) / (gtv + gti + 2)
let tg_db = db(tg)
let tg_ph = 180/pi * cph(tg)
* Scan every crossing of |T| = 1 and keep the least margin: the buffer's own loop can lift |T| back above 1
* after the first crossing.
foreach loop th tg
  let tdb = {$loop}_db
  let tph = {$loop}_ph
  let npts = length(tdb)
  let worst = 1000
  let fworst = 0
  let ncross = 0
  let k = 1
  while k < npts
    let a = tdb[k-1]
    let b = tdb[k]
    if a * b <= 0
      let x = -a / (b - a)
      let pmnow = 180 + tph[k-1] + x * (tph[k] - tph[k-1])
      let ncross = ncross + 1
      if pmnow < worst
        let worst = pmnow
        let fworst = real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1]))^x / 1e6
      end
    end
    let k = k + 1
  end
  let pm_{$loop} = worst
  let fc_{$loop} = fworst
  let n_{$loop} = ncross
end
let pm_dm_hold_deg = pm_th
let pm_dm_gap_deg = pm_tg
let fc_dm_hold_mhz = fc_th
let fc_dm_gap_mhz = fc_tg
let crossings_dm_hold = n_th
let crossings_dm_gap = n_tg
let pm_dm_deg = pm_dm_hold_deg
if pm_dm_gap_deg < pm_dm_deg
  let pm_dm_deg = pm_dm_gap_deg
end
echo "pm_dm_hold_deg = $&pm_dm_hold_deg"
echo "pm_dm_gap_deg = $&pm_dm_gap_deg"
echo "fc_dm_hold_mhz = $&fc_dm_hold_mhz"
echo "fc_dm_gap_mhz = $&fc_dm_gap_mhz"
echo "crossings_dm_hold = $&crossings_dm_hold"
echo "crossings_dm_gap = $&crossings_dm_gap"
echo "pm_dm_deg = $&pm_dm_deg"
alter itph acmag=0
alter itnh acmag=0
alter itnh acphase=0
alter itpg acmag=0
alter itng acmag=0
alter itng acphase=0

* ---- common-mode loop of H and G: both sides in phase ----
alter vtph acmag=1
alter vtnh acmag=1
alter vtpg acmag=1
alter vtng acmag=1
ac dec 40 1e5 10e9
let hcvx = (v(h_xop) + v(h_xon))/2
let hcvy = (v(h_vop) + v(h_von))/2
let gcvx = (v(g_xop) + v(g_xon))/2
let gcvy = (v(g_vop) + v(g_von))/2
set cmplot = $curplot
alter vtph acmag=0
alter vtnh acmag=0
alter vtpg acmag=0
alter vtng acmag=0
alter itph acmag=1
alter itnh acmag=1
alter itpg acmag=1
alter itng acmag=1
ac dec 40 1e5 10e9
let hci = (i(vtph) + i(vtnh))/2
let hctv = -{$cmplot}.hcvx / {$cmplot}.hcvy
let hcti = (1 + hci) / (-hci)
let tch = (hctv*hcti - 1) / (hctv + hcti + 2)
let tch_db = db(tch)
let tch_ph = 180/pi * cph(tch)
let gci = (i(vtpg) + i(vtng))/2
let gctv = -{$cmplot}.gcvx / {$cmplot}.gcvy
let gcti = (1 + gci) / (-gci)
let tcg = (gctv*gcti - 1) / (gctv + gcti + 2)
let tcg_db = db(tcg)
let tcg_ph = 180/pi * cph(tcg)
foreach loop tch tcg
  let tdb = {$loop}_db
  let tph = {$loop}_ph
  let npts = length(tdb)
  let worst = 1000
  let fworst = 0
  let ncross = 0
  let k = 1
  while k < npts
    let a = tdb[k-1]
    let b = tdb[k]
    if a * b <= 0
      let x = -a / (b - a)
      let pmnow = 180 + tph[k-1] + x * (tph[k] - tph[k-1])
      let ncross = ncross + 1
      if pmnow < worst
        let worst = pmnow
        let fworst = real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1]))^x / 1e6
      end
    end
    let k = k + 1
  end
  let pm_{$loop} = worst
  let fc_{$loop} = fworst
  let n_{$loop} = ncross
end
let pm_cm_hold_deg = pm_tch
let pm_cm_gap_deg = pm_tcg
let fc_cm_hold_mhz = fc_tch
let fc_cm_gap_mhz = fc_tcg
let crossings_cm_hold = n_tch
let crossings_cm_gap = n_tcg
let pm_cm_deg = pm_cm_hold_deg
if pm_cm_gap_deg < pm_cm_deg
  let pm_cm_deg = pm_cm_gap_deg
end
echo "pm_cm_hold_deg = $&pm_cm_hold_deg"
echo "pm_cm_gap_deg = $&pm_cm_gap_deg"
echo "fc_cm_hold_mhz = $&fc_cm_hold_mhz"
echo "fc_cm_gap_mhz = $&fc_cm_gap_mhz"
echo "crossings_cm_hold = $&crossings_cm_hold"
echo "crossings_cm_gap = $&crossings_cm_gap"
echo "pm_cm_deg = $&pm_cm_deg"
alter itph acmag=0
alter itnh acmag=0
alter itpg acmag=0
alter itng acmag=0
.endc
.end
