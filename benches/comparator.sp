Sawnec comparator bench
.include cells/integrator.sp

* supplies and references
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
* Each reference has its decoupling. Without it a C_DAC1 edge drew its charge through 10 Ohm from a node of a
* few femtofarads, and two mismatch samples stopped with a timestep too small on VREFP.
CDREFP VREFP 0 10p
CDREFN VREFN 0 10p
CDVCM VCM 0 10p
IBIAS AVDD IBIAS 10u

* clock, mode and inputs
.param tper=15.625n td0=1n vm={dvdd/2}
VCLK clk_s 0 PULSE(0 {dvdd} {td0} 100p 100p {tper/2-100p} {tper})
RCLK clk_s CLK 50
VNCOFF ncoff_s 0 0
RNCOFF ncoff_s NC_OFF 1k
RSP VCM INP 1k
RSN VCM INN 1k

* core, wired as in sawnec_core
XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
XINT INP INN DACP DACN BOP BON VOP VON VCM IBOPA AVDD 0 integrator
XQ VOP VON BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD 0 qcore
XBUF BIP BIN BOP BON VCM IBBUF AVDD 0 scbuffer
XDAC QH QL CKD VREFP VREFN VCM DP DN DACP DACN AVDD DVDD 0 dac
XPG CLK NC_OFF DONE CKD PS PT CK TRA TRB FLA FLB BRST DVDD 0 phasegen

* cycle plan
* Cycle k starts at CLK's rise, td0 + k*tper. 0 at V_int = 0. 1-10 search CH's threshold. 11 idle at V_int = 0
* (parked instead if cycle 10 fired). 12 guard at its estimate - 10 mV, 13 at the estimate + 10 mV, where QH
* rises (decision time). 14 is parked. 15-24 search CL's threshold, 25 idle, 26 guard, 27 at -(estimate +
* 10 mV), where QL rises. The level for cycle k is chosen 1 ns after cycle k - 1 samples, or after its search
* update. The idle cycle keeps a firing last search cycle from parking the guard at 90 mV.
VPH ph 0 PWL(0 0 {td0+1n} 0 {td0+1.01n} 1 {td0+10*tper+5.6n} 1 {td0+10*tper+5.61n} 0
+ {td0+11*tper+1n} 0 {td0+11*tper+1.01n} 2 {td0+12*tper+1n} 2 {td0+12*tper+1.01n} 3
+ {td0+13*tper+1n} 3 {td0+13*tper+1.01n} 0 {td0+14*tper+1n} 0 {td0+14*tper+1.01n} 4
+ {td0+24*tper+5.6n} 4 {td0+24*tper+5.61n} 0 {td0+25*tper+1n} 0 {td0+25*tper+1.01n} 5
+ {td0+26*tper+1n} 5 {td0+26*tper+1.01n} 6)

* threshold search
* Each threshold is bracketed by lo (a sampled V_int where its comparator stayed low) and hi (where it
* fired), from 45 mV either side of nominal. A cycle whose previous code was 0 (DP and DN low) tests a level
* 0.382 of the way up the bracket, and a window 4.5 ns after CLK's rise moves lo or hi to the V_int that the
* array sampled. A firing costs the next cycle, so the test sits nearer the firing end: ten cycles leave a
* bracket of at most 0.64 mV. The last three tests of a search split at 2/5, 1/3 and 1/2.
.param tr=60p
VFR fr 0 PWL(0 0.382 {td0+7*tper+1n} 0.382 {td0+7*tper+1.01n} 0.4 {td0+8*tper+1n} 0.4
+ {td0+8*tper+1.01n} 0.3333 {td0+9*tper+1n} 0.3333 {td0+9*tper+1.01n} 0.5 {td0+14*tper+1n} 0.5
+ {td0+14*tper+1.01n} 0.382 {td0+21*tper+1n} 0.382 {td0+21*tper+1.01n} 0.4 {td0+22*tper+1n} 0.4
+ {td0+22*tper+1.01n} 0.3333 {td0+23*tper+1n} 0.3333 {td0+23*tper+1.01n} 0.5)
VGH gh 0 PWL(0 0 {td0+tper+2n} 0 {td0+tper+2.1n} 1 {td0+10*tper+7n} 1 {td0+10*tper+7.1n} 0)
VGL gl 0 PWL(0 0 {td0+15*tper+2n} 0 {td0+15*tper+2.1n} 1 {td0+24*tper+7n} 1 {td0+24*tper+7.1n} 0)
VW1 w1 0 PULSE(0 1 {td0+4.5n} 50p 50p 0.8n {tper})
BVAL valid 0 V = (v(DP) < {vm} ? 1 : 0)*(v(DN) < {vm} ? 1 : 0)
BFH fireh 0 V = v(gh)*v(w1)*v(valid)*(v(QH) > {vm} ? 1 : 0)
BQH stayh 0 V = v(gh)*v(w1)*v(valid)*(v(QH) > {vm} ? 0 : 1)
BFL firel 0 V = v(gl)*v(w1)*v(valid)*(v(QL) > {vm} ? 1 : 0)
BQL stayl 0 V = v(gl)*v(w1)*v(valid)*(v(QL) > {vm} ? 0 : 1)
CLOH loh 0 1p
CHIH hih 0 1p
CLOL lol 0 1p
CHIL hil 0 1p
CSLH slh 0 1p
CSHH shh 0 1p
CSLL sll 0 1p
CSHL shl 0 1p
* Each update relaxes onto the sampled level, with no max() or min(): a clamp held the few tenths of a mV
* by which the integration overshot at cold and left lo above a level where CH had stayed low.
BLOH 0 loh I = 1p*v(stayh)*(v(vs) - v(loh))/{tr}
BHIH 0 hih I = 1p*v(fireh)*(v(vs) - v(hih))/{tr}
BLOL 0 lol I = 1p*v(stayl)*(-v(vs) - v(lol))/{tr}
BHIL 0 hil I = 1p*v(firel)*(-v(vs) - v(hil))/{tr}
BSLH 0 slh I = 1p*v(stayh)*(1 - v(slh))/{tr}
BSHH 0 shh I = 1p*v(fireh)*(1 - v(shh))/{tr}
BSLL 0 sll I = 1p*v(stayl)*(1 - v(sll))/{tr}
BSHL 0 shl I = 1p*v(firel)*(1 - v(shl))/{tr}
* A decision that contradicts the bracket by more than 2 mV (a firing below lo, or staying low above hi)
* marks the comparator's threshold as moving with its history, which the offset figure would hide.
CXH xh 0 1p
CXL xl 0 1p
BXH 0 xh I = 1p*(v(fireh)*(v(vs) < v(loh) - 2m ? 1 : 0) + v(stayh)*(v(vs) > v(hih) + 2m ? 1 : 0))*(1 - v(xh))/{tr}
BXL 0 xl I = 1p*(v(firel)*(-v(vs) < v(lol) - 2m ? 1 : 0) + v(stayl)*(-v(vs) > v(hil) + 2m ? 1 : 0))*(1 - v(xl))/{tr}
.ic v(loh)=0.015 v(hih)=0.105 v(lol)=0.015 v(hil)=0.105 v(slh)=0 v(shh)=0 v(sll)=0 v(shl)=0 v(xh)=0 v(xl)=0

* start values
* A failed operating point falls back to a transient one, which does not hold .ic: the bracket then started
* at 5.4 and 38 mV, below a 55 mV threshold, and the search never reached it. Each state node is pulled to
* its start value for the first 0.5 ns as well, and the control section reads them at t = 0.
VINIT init 0 PWL(0 1 0.5n 1 0.55n 0)
BILOH 0 loh I = 1p*v(init)*(0.015 - v(loh))/{tr}
BIHIH 0 hih I = 1p*v(init)*(0.105 - v(hih))/{tr}
BILOL 0 lol I = 1p*v(init)*(0.015 - v(lol))/{tr}
BIHIL 0 hil I = 1p*v(init)*(0.105 - v(hil))/{tr}
BISLH 0 slh I = -1p*v(init)*v(slh)/{tr}
BISHH 0 shh I = -1p*v(init)*v(shh)/{tr}
BISLL 0 sll I = -1p*v(init)*v(sll)/{tr}
BISHL 0 shl I = -1p*v(init)*v(shl)/{tr}
BIXH 0 xh I = -1p*v(init)*v(xh)/{tr}
BIXL 0 xl I = -1p*v(init)*v(xl)/{tr}

* sampled V_int and target
* Both track while PS is high late in a cycle and hold from PS's fall, the sampling instant, until the search
* update is done. PS rises again about 4 ns after CLK's rise.
VWT wt 0 PULSE(0 1 {td0+6n} 50p 50p {tper-4.6n} {tper})
CVS vs 0 1p
BVS 0 vs I = 1p*(v(VOP) - v(VON) - v(vs))/10p*v(wt)*(v(PS) > {vm} ? 1 : 0)
CTS ts 0 1p
BTS 0 ts I = 1p*(v(tf) - v(ts))/10p*v(wt)*(v(PS) > {vm} ? 1 : 0)

* target level of V_int
* After a +1 or -1 code the array subtracts a step, so the next cycle is parked at 0.9 step in the code's
* direction (y near 0) and decides 0; the one after it is clean again.
BLV lv 0 V = v(ph) < 0.5 ? 0 : v(ph) < 1.5 ? v(loh) + v(fr)*(v(hih) - v(loh))
+ : v(ph) < 2.5 ? (v(loh) + v(hih))/2 - 0.01 : v(ph) < 3.5 ? (v(loh) + v(hih))/2 + 0.01
+ : v(ph) < 4.5 ? -v(lol) - v(fr)*(v(hil) - v(lol)) : v(ph) < 5.5 ? 0.01 - (v(lol) + v(hil))/2
+ : -0.01 - (v(lol) + v(hil))/2
BTR traw 0 V = max(v(QH) > {vm} ? 1 : 0, v(QL) > {vm} ? 1 : 0) > 0.5
+ ? 0.09*((v(QH) > {vm} ? 1 : 0) - (v(QL) > {vm} ? 1 : 0)) : v(lv)
* At most 30 mV/ns, so the feed-forward below stays near 60 uA per side.
CTF tf 0 1p
BTF 0 tf I = 1p*30e6*tanh((v(traw) - v(tf))/2m)

* V_int servo
* Ideal current sources into the summing nodes SP and SN; the op-amp drives the array. Feed-forward through
* replicas of C_int, C_nc and Rdac (kit devices, so they follow the corner) moves V_int with the target and
* cancels the SC buffer's steps and the DAC's current, which in normal operation the input balances.
* The feedback acts on the integrator's charge, V_int + k*(SP - SN) with k = 1 + (C_nc + wire + op-amp
* input)/C_int, so the op-amp's own settling stays out of its loop: a feedback on V_int alone rang with the
* op-amp's slow tail and left 0.3 to 2.5 mV at the sampling instant. It makes up the charge that Rin and Rdac
* leak while the summing nodes swing, with tau = C_int/(2*gsv) = 4 ns. A trim taken at the sampling instant of
* each search cycle removes what is left, mostly the op-amp's offset times k; parked cycles err the other way
* and are left out of it.
.param gsv=0.49m kv=2.1
ETFH tfh 0 tf 0 0.5
XCFT tfh tfs cap_cmim w=25.5u l=25.5u m=4
VTFS tfs 0 0
ENCP ncpc 0 BOP 0 1
XCFP ncpc ncps cap_cmim w=25.75u l=25.75u m=4
VNCPS ncps 0 0
ENCN ncnc 0 BON 0 1
XCFN ncnc ncns cap_cmim w=25.75u l=25.75u m=4
VNCNS ncns 0 0
EVCM vcmc 0 VCM 0 1
EDPC dpc 0 DACP 0 1
XRFP dpc dps 0 rppd w=1u l=124u b=0
VDPS dps vcmc 0
EDNC dnc 0 DACN 0 1
XRFN dnc dns 0 rppd w=1u l=124u b=0
VDNS dns vcmc 0
CTRN trn 0 1p
CTRH trh 0 1p
BTRN 0 trn I = 1p*v(w1)*(v(gh) + v(gl))*v(valid)*(v(trh) - 0.5*(v(vs) - v(ts)) - v(trn))/{tr}
BTRH 0 trh I = 1p*v(wt)*(v(trn) - v(trh))/0.5n
BSVP 0 xint.sp I = i(VTFS) - i(VNCPS) - i(VDNS)
+ + {gsv}*(v(tf) + v(trh) - v(VOP) + v(VON) - {kv}*(v(xint.sp) - v(xint.sn)))
BSVN 0 xint.sn I = -i(VTFS) - i(VNCNS) - i(VDPS)
+ - {gsv}*(v(tf) + v(trh) - v(VOP) + v(VON) - {kv}*(v(xint.sp) - v(xint.sn)))
.ic v(tf)=0 v(ts)=0 v(vs)=0 v(trn)=0 v(trh)=0
BIVS 0 vs I = -1p*v(init)*v(vs)/{tr}
BITS 0 ts I = -1p*v(init)*v(ts)/{tr}
BITF 0 tf I = -1p*v(init)*v(tf)/{tr}
BITRN 0 trn I = -1p*v(init)*v(trn)/{tr}
BITRH 0 trh I = -1p*v(init)*v(trh)/{tr}

* start state
.ic v(VOP)=0.6 v(VON)=0.6 v(xint.sp)=0.6 v(xint.sn)=0.6 v(BIP)=0.6 v(BIN)=0.6 v(BOP)=0.6 v(BON)=0.6
.nodeset v(QH)=0 v(QL)=0 v(DP)=0 v(DN)=0 v(xq.tp)=0.6 v(xq.tn)=0.6 v(xpg.x)=0 v(xpg.x1)=0 v(xpg.w)=0
+ v(xpg.z)=0 v(xpg.y)=0 v(xpg.s1)=0 v(xpg.ncs)=0
* No KLU: with it, the cold run on the extracted qcore stopped with a timestep too small on VREFP at the clock's
* fall as C_res A opened (cycle 18), with itl4 = 50 too; the default solver runs through in about 30% more time.
.option rshunt=1e11
* reltol 1e-3 takes 40% of the time of 1e-4. At tt it read the offsets within 0.07 mV of 1e-4 and the
* decision 0.02 ns faster; at cold 1e-4 stops with a timestep too small on VREFP.
.options reltol=1e-3

.tran 1n {td0+27*tper+5n}

.control
* When gmin and source stepping fail, ngspice falls back to a transient operating point of 10 us in 100 ns
* steps, which stopped with a timestep too small on mismatch seed 1 at cold; 1 ns steps over 3 us ran through.
optran 1 1 1 1n 3u 0
save v(DVDD) v(CK) v(QH) v(QL) v(DONE) v(vs) v(loh) v(hih) v(lol) v(hil) v(slh) v(shh) v(sll) v(shl) v(xh) v(xl)
echo "comparator: 28 cycles, CH's threshold in cycles 1-10, CL's in 15-24"
run
let last = length(v(loh)) - 1
let half = v(DVDD)[0]/2
let tgh = 1e-9 + 12*15.625e-9
let tdh = tgh + 15.625e-9
let tgl = 1e-9 + 26*15.625e-9
let tdl = tgl + 15.625e-9
let offset_h_mv = 1000*((v(loh)[last] + v(hih)[last])/2 - 0.06)
let offset_l_mv = 1000*((v(lol)[last] + v(hil)[last])/2 - 0.06)
let res_h_mv = 500*abs(v(hih)[last] - v(loh)[last])
let res_l_mv = 500*abs(v(hil)[last] - v(lol)[last])

* check the start state
let start_err = vector(6)
let start_err[0] = abs(v(loh)[0] - 0.015)
let start_err[1] = abs(v(hih)[0] - 0.105)
let start_err[2] = abs(v(lol)[0] - 0.015)
let start_err[3] = abs(v(hil)[0] - 0.105)
let start_err[4] = abs(v(slh)[0]) + abs(v(shh)[0]) + abs(v(sll)[0]) + abs(v(shl)[0])
let start_err[5] = abs(v(xh)[0]) + abs(v(xl)[0])
let start_mv = 1000*vecmax(start_err)
let started = start_mv lt 0.05

* check the searches
* Each search must have seen its comparator both fire and stay low. The guard cycle (estimate - 10 mV) must
* be low 6 ns after CLK's rise, and the next (estimate + 10 mV) must start low and fire.
let seen_h = v(slh)[last]*v(shh)[last]
let seen_l = v(sll)[last]*v(shl)[last]
let guard_h = vecmax(((time gt (tgh + 6e-9)) * (time lt tdh)) * (v(QH) gt half))
let guard_l = vecmax(((time gt (tgl + 6e-9)) * (time lt tdl)) * (v(QL) gt half))
let early_h = vecmax(((time gt tdh) * (time lt (tdh + 0.5e-9))) * (v(QH) gt half))
let early_l = vecmax(((time gt tdl) * (time lt (tdl + 0.5e-9))) * (v(QL) gt half))
let fired_h = vecmax(((time gt (tdh + 0.5e-9)) * (time lt (tdh + 8e-9))) * (v(QH) gt half))
let fired_l = vecmax((time gt (tdl + 0.5e-9)) * (v(QL) gt half))
let true_h = (1 - v(xh)[last])*(1 - guard_h)*(1 - early_h)*fired_h
let true_l = (1 - v(xl)[last])*(1 - guard_l)*(1 - early_l)*fired_l

* check the sampled V_int of the guard and decision cycles
* vs holds the V_int sampled at the cycle's sampling instant from then until 6 ns into the cycle.
let est_h = (v(loh)[last] + v(hih)[last])/2
let est_l = (v(lol)[last] + v(hil)[last])/2
let at_gh = tgh + 3e-9
let at_dh = tdh + 3e-9
let at_gl = tgl + 3e-9
let at_dl = tdl + 3e-9
meas tran vs_gh find v(vs) at=$&at_gh
meas tran vs_dh find v(vs) at=$&at_dh
meas tran vs_gl find v(vs) at=$&at_gl
meas tran vs_dl find v(vs) at=$&at_dl
let guard_h_mv = 1000*(vs_gh - (est_h - 0.01))
let guard_l_mv = 1000*(vs_gl - (0.01 - est_l))
let drive_h_mv = 1000*(vs_dh - (est_h + 0.01))
let drive_l_mv = 1000*(vs_dl - (-0.01 - est_l))
print guard_h_mv drive_h_mv guard_l_mv drive_l_mv start_mv
let placed_h = (abs(guard_h_mv) lt 1)*(abs(drive_h_mv) lt 1)
let placed_l = (abs(guard_l_mv) lt 1)*(abs(drive_l_mv) lt 1)

* measure the decision time in cycles 13 and 27
* Measured only where the checks above found the rise, so that no meas fails.
let td_h = -1
let td_l = -1
let tdone = -1
if true_h > 0.5
  meas tran td_h TRIG v(CK) VAL=$&half TD=$&tdh RISE=1 TARG v(QH) VAL=$&half TD=$&tdh RISE=1
  meas tran tdone TRIG v(CK) VAL=$&half TD=$&tdh RISE=1 TARG v(DONE) VAL=$&half TD=$&tdh RISE=1
end
if true_l > 0.5
  meas tran td_l TRIG v(CK) VAL=$&half TD=$&tdl RISE=1 TARG v(QL) VAL=$&half TD=$&tdl RISE=1
end
let decision_ns = 1e9*(td_h + td_l + abs(td_h - td_l))/2
let done_ns = 1e9*tdone

* print the figures
* A threshold at the reach (45 mV from nominal) or beyond, one that moves with the comparator's history, or a
* guard or decision cycle that missed its level by 1 mV or more gives no figure rather than a wrong one.
if started < 0.5
  echo "comparator: the search state did not start at its initial values ($&start_mv mV off); no figure is read"
else
  if seen_h < 0.5
    echo "comparator: CH's threshold is at or beyond the search's reach of 45 mV; offset_h_mv is not read"
  else
    if true_h < 0.5
      echo "comparator: CH's decisions contradict one another by more than 2 mV; offset_h_mv is not read"
    else
      if placed_h < 0.5
        echo "comparator: CH's guard or decision cycle missed its V_int by 1 mV or more; offset_h_mv is not read"
      else
        echo "offset_h_mv = $&offset_h_mv"
        echo "res_h_mv = $&res_h_mv"
      end
    end
  end
  if seen_l < 0.5
    echo "comparator: CL's threshold is at or beyond the search's reach of 45 mV; offset_l_mv is not read"
  else
    if true_l < 0.5
      echo "comparator: CL's decisions contradict one another by more than 2 mV; offset_l_mv is not read"
    else
      if placed_l < 0.5
        echo "comparator: CL's guard or decision cycle missed its V_int by 1 mV or more; offset_l_mv is not read"
      else
        echo "offset_l_mv = $&offset_l_mv"
        echo "res_l_mv = $&res_l_mv"
      end
    end
  end
  if seen_h > 0.5 & seen_l > 0.5 & placed_h > 0.5 & placed_l > 0.5 & td_h > 0 & td_l > 0
    echo "decision_ns = $&decision_ns"
    echo "done_ns = $&done_ns"
  else
    echo "comparator: decision_ns is not read"
  end
end
quit
.endc
.end
