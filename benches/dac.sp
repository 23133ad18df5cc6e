* Sawnec DAC bench: charge of an isolated pulse against a code inside a run
* The codes run 0 0 -1 0 | +1 0 0 | +1 0 | -1 0 0 | -1 -1 0 | +1 +1 +1 +1 | -1 -1, one a period. V_int is read at
* the sampling instants, so each figure is the charge the integrator took in whole periods. The isolated +1 and
* the clean period of the +1 run both bring V_int down from about one step above zero, and the -1 pair up from
* one step below, so the op-amp's finite gain weighs about the same on both sides of each ratio.
.include cells/integrator.sp

* supplies and references, as in the modulator bench
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10

* input at zero, through the 1 kOhm source per leg
VIN in_s 0 0.6
RSP in_s INP 1k
RSN in_s INN 1k

* bias; the SC buffer's mirror sinks from AVDD
IBIAS AVDD IBIAS 10u
XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
VBB IBBUF AVDD 0

* SC buffer outputs held at VCM
VNC NCM 0 0.6
RNCP NCM NCP 100
RNCN NCM NCN 100

* clock: 64 MHz through 50 Ohm, CKD from phasegen's two buffers
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
XCB0 c0 CLK DVDD 0 sg13g2_buf_2
XCB1 CKD c0 DVDD 0 sg13g2_buf_4
XWCK CKD 0 cparasitic c=15f

* codes
* Each code arrives 3 ns after the clock's rise, as from the comparators' SR latches, and the flops take it at
* the next rise. The table lists the time of each change of the code that is applied in period j.
.param tper=15.625n tdec=4.05n
VQH qh_s 0 pwl(0 0
+ {tdec+3*tper} 0 {tdec+3*tper+100p} {dvdd}
+ {tdec+4*tper} {dvdd} {tdec+4*tper+100p} 0
+ {tdec+6*tper} 0 {tdec+6*tper+100p} {dvdd}
+ {tdec+7*tper} {dvdd} {tdec+7*tper+100p} 0
+ {tdec+14*tper} 0 {tdec+14*tper+100p} {dvdd}
+ {tdec+18*tper} {dvdd} {tdec+18*tper+100p} 0)
VQL ql_s 0 pwl(0 0
+ {tdec+1*tper} 0 {tdec+1*tper+100p} {dvdd}
+ {tdec+2*tper} {dvdd} {tdec+2*tper+100p} 0
+ {tdec+8*tper} 0 {tdec+8*tper+100p} {dvdd}
+ {tdec+9*tper} {dvdd} {tdec+9*tper+100p} 0
+ {tdec+11*tper} 0 {tdec+11*tper+100p} {dvdd}
+ {tdec+13*tper} {dvdd} {tdec+13*tper+100p} 0
+ {tdec+18*tper} 0 {tdec+18*tper+100p} {dvdd})
RQH qh_s qh_r 1k
RQL ql_s ql_r 1k
XQHB QH qh_r DVDD 0 sg13g2_buf_1
XQLB QL ql_r DVDD 0 sg13g2_buf_1
XWQH QH 0 cparasitic c=10f
XWQL QL 0 cparasitic c=10f

* DAC into the integrator
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD 0 dac
XINT INP INN DACP DACN NCP NCN VOP VON VCM IBOPA AVDD 0 integrator

* Start V_int at 0 with the summing nodes at VCM, and the flops clear.
.ic v(VOP)=0.6 v(VON)=0.6 v(xint.sp)=0.6 v(xint.sn)=0.6
.nodeset v(DP)=0 v(DN)=0 v(QH)=0 v(QL)=0 v(DACP)=0.6 v(DACN)=0.6
.tran 20p 330n

.control
echo "dac: 21 periods of codes through the DAC into the integrator"
save v(VOP) v(VON) v(DVDD) v(xdac.eupf) v(xdac.eupb) v(xdac.ednf) v(xdac.ednb) v(xdac.ezf) v(xdac.ezb)
run
let vint = v(VOP) - v(VON)

* read V_int at the sampling instants used
let tper = 15.625e-9
let t0 = 1.05e-9
foreach k 4 7 9 12 16 17 20 21
  let tk = t0 + $k * tper
  meas tran s$k find vint at=$&tk
end

* charge of each case, as the step of V_int
let iso_pos = s7 - s4
let iso_neg = s12 - s9
let run_pos = s17 - s16
let run_neg = s21 - s20
let isi_pos_pct = 100 * (iso_pos - run_pos) / run_pos
let isi_neg_pct = 100 * (iso_neg - run_neg) / run_neg
let isi_pct = abs(isi_pos_pct)
if abs(isi_neg_pct) > isi_pct
  let isi_pct = abs(isi_neg_pct)
end
let run_pos_mv = 1000 * run_pos
let run_neg_mv = 1000 * run_neg
echo "run_pos_mv = $&run_pos_mv"
echo "run_neg_mv = $&run_neg_mv"
echo "isi_pos_pct = $&isi_pos_pct"
echo "isi_neg_pct = $&isi_neg_pct"
echo "isi_pct = $&isi_pct"

* break before make, at half DVDD on the switches' gates
* Each gap runs from the enable that opens to the one that closes, on the NMOS (..F) and the PMOS (..B) gates,
* at the turn-on and the turn-off of the isolated +1 and -1.
let half = 0.5 * v(DVDD)[0]
let ton = t0 + 4 * tper
let toff = t0 + 5 * tper
meas tran up_on_zf when v(xdac.ezf)=$&half fall=1 td=$&ton
meas tran up_on_ef when v(xdac.eupf)=$&half rise=1 td=$&ton
meas tran up_on_zb when v(xdac.ezb)=$&half rise=1 td=$&ton
meas tran up_on_eb when v(xdac.eupb)=$&half fall=1 td=$&ton
meas tran up_off_ef when v(xdac.eupf)=$&half fall=1 td=$&toff
meas tran up_off_zf when v(xdac.ezf)=$&half rise=1 td=$&toff
meas tran up_off_eb when v(xdac.eupb)=$&half rise=1 td=$&toff
meas tran up_off_zb when v(xdac.ezb)=$&half fall=1 td=$&toff
let ton = t0 + 9 * tper
let toff = t0 + 10 * tper
meas tran dn_on_zf when v(xdac.ezf)=$&half fall=1 td=$&ton
meas tran dn_on_ef when v(xdac.ednf)=$&half rise=1 td=$&ton
meas tran dn_on_zb when v(xdac.ezb)=$&half rise=1 td=$&ton
meas tran dn_on_eb when v(xdac.ednb)=$&half fall=1 td=$&ton
meas tran dn_off_ef when v(xdac.ednf)=$&half fall=1 td=$&toff
meas tran dn_off_zf when v(xdac.ezf)=$&half rise=1 td=$&toff
meas tran dn_off_eb when v(xdac.ednb)=$&half rise=1 td=$&toff
meas tran dn_off_zb when v(xdac.ezb)=$&half fall=1 td=$&toff
let gaps = vector(8)
let gaps[0] = up_on_ef - up_on_zf
let gaps[1] = up_on_eb - up_on_zb
let gaps[2] = up_off_zf - up_off_ef
let gaps[3] = up_off_zb - up_off_eb
let gaps[4] = dn_on_ef - dn_on_zf
let gaps[5] = dn_on_eb - dn_on_zb
let gaps[6] = dn_off_zf - dn_off_ef
let gaps[7] = dn_off_zb - dn_off_eb
let break_ps = 1e12 * vecmin(gaps)
echo "break_ps = $&break_ps"
.endc
.end
