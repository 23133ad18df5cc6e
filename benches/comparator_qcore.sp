Sawnec comparator bench on qcore alone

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

* clock and mode
.param tper=15.625n td0=1n vm={dvdd/2}
VCLK clk_s 0 PULSE(0 {dvdd} {td0} 100p 100p {tper/2-100p} {tper})
RCLK clk_s CLK 50

* phases from bench sources
* The order of the phase generator's outputs, at fixed times: sampling at CLK's rise, C_DAC1 to VCM, the
* comparators in evaluation until CLK's fall, tracking again from 9.5 ns. C_res A stays in the array and
* C_res B, the flips and the buffer reset stay open.
VPS PS 0 PULSE({dvdd} 0 {td0+0.15n} 100p 100p 9.25n {tper})
VPT PT 0 PULSE({dvdd} 0 {td0+0.5n} 100p 100p 8.9n {tper})
VCK CK 0 PULSE(0 {dvdd} {td0+1n} 100p 100p {tper/2-1.1n} {tper})
VTRA TRA 0 {dvdd}
VTRB TRB 0 0
VFLA FLA 0 0
VFLB FLB 0 0
VBRST BRST 0 0

* quantizer
XQ VIP VIN BIP BIN BOP BON VREFP VREFN VCM PS PT CK TRA TRB FLA FLB BRST QH QL DONE AVDD DVDD 0 qcore
* Last cycle's code, taken at CLK's rise as the DAC takes it.
XFP DP DPN CLK QH DVDD DVDD 0 sg13g2_dfrbp_1
XFN DN DNN CLK QL DVDD DVDD 0 sg13g2_dfrbp_1
* The SC buffer is left out: its pins sit at VCM through 1 kOhm.
RBIP BIP VCM 1k
RBIN BIN VCM 1k
RBOP BOP VCM 1k
RBON BON VCM 1k

* cycle plan
* Cycle k starts at CLK's rise, td0 + k*tper. 0-1 settle at V_int = 0. 2-9 search CH's threshold (sh). 10 idle
* at V_int = 0 (parked instead if cycle 9 fired). 11 guard at sh - 10 mV, 12 at sh + 10 mV, where QH rises
* (decision time). 13 is parked. 14 at -(sl - 10 mV), then 15-22 search CL's threshold (sl, V_int = -sl). 23
* idle, 24 guard, 25 at -(sl + 10 mV), where QL rises. V_int for cycle k is set 7 ns into cycle k - 1, after
* that cycle's decision. The idle cycle keeps a firing last search cycle from parking the guard.
.param tset={td0+7n}
VMH mh 0 PWL(0 0 {tset+1*tper} 0 {tset+1*tper+0.1n} 1 {tset+9*tper} 1 {tset+9*tper+0.1n} 0
+ {tset+10*tper} 0 {tset+10*tper+0.1n} 1 {tset+12*tper} 1 {tset+12*tper+0.1n} 0)
VML ml 0 PWL(0 0 {tset+13*tper} 0 {tset+13*tper+0.1n} 1 {tset+22*tper} 1 {tset+22*tper+0.1n} 0
+ {tset+23*tper} 0 {tset+23*tper+0.1n} 1)
VOD od 0 PWL(0 0 {tset+10*tper} 0 {tset+10*tper+0.1n} -0.01 {tset+11*tper} -0.01 {tset+11*tper+0.1n} 0.01
+ {tset+12*tper} 0.01 {tset+12*tper+0.1n} -0.01 {tset+14*tper} -0.01 {tset+14*tper+0.1n} 0
+ {tset+23*tper} 0 {tset+23*tper+0.1n} -0.01 {tset+24*tper} -0.01 {tset+24*tper+0.1n} 0.01)

* V_int from the op-amp's output resistance
* A cycle after a +1 or -1 code sees V_int less one step, which the search cannot use. As soon as the latch
* holds such a code, V_int is parked one step in its direction (y near 0), so the next cycle decides 0 and
* the one after is clean again. Without it, a search near 48 mV let the two comparators fire in turn, and a
* park 15 mV beyond the threshold did the same at cold, where y swings 70 mV past its value at PT's fall.
BPK park 0 V = max(v(QH) > {vm} ? 1 : 0, v(QL) > {vm} ? 1 : 0)
BVD vd 0 V = (1 - v(park))*(v(mh)*(v(sh) + v(od)) - v(ml)*(v(sl) + v(od))) + v(park)*0.1*(v(QH) - v(QL))/{dvdd}
BVP vip_s 0 V = 0.6 + v(vd)/2
BVN vin_s 0 V = 0.6 - v(vd)/2
RSP vip_s VIP 300
RSN vin_s VIN 300

* threshold search
* A successive approximation in the bench. In a cycle whose previous code was 0 (DP and DN low), a window
* 4.5 ns after CLK's rise moves the search voltage one step against the decision, and a second window halves
* the step. First step 12 mV: a reach of +-24 mV, and 0.4 mV after six clean cycles.
.param s0=0.012 tw=0.85n
VGH gh 0 PWL(0 0 {td0+2*tper} 0 {td0+2*tper+0.1n} 1 {td0+10*tper} 1 {td0+10*tper+0.1n} 0)
VGL gl 0 PWL(0 0 {td0+15*tper} 0 {td0+15*tper+0.1n} 1 {td0+23*tper} 1 {td0+23*tper+0.1n} 0)
VW1 w1 0 PULSE(0 1 {td0+4.5n} 50p 50p 0.8n {tper})
VW2 w2 0 PULSE(0 1 {td0+5.6n} 50p 50p 0.8n {tper})
BVAL valid 0 V = (v(DP) < {vm} ? 1 : 0)*(v(DN) < {vm} ? 1 : 0)
CSH sh 0 1p
CSL sl 0 1p
CTH sth 0 1p
CTL stl 0 1p
BSH 0 sh I = 1p*v(gh)*v(w1)*v(valid)*(v(QH) > {vm} ? -1 : 1)*v(sth)/{tw}
BSL 0 sl I = 1p*v(gl)*v(w1)*v(valid)*(v(QL) > {vm} ? -1 : 1)*v(stl)/{tw}
BTH 0 sth I = -1p*v(gh)*v(w2)*v(valid)*v(sth)*0.693147/{tw}
BTL 0 stl I = -1p*v(gl)*v(w2)*v(valid)*v(stl)*0.693147/{tw}
.ic v(sh)=0.06 v(sl)=0.06 v(sth)={s0} v(stl)={s0}

* start values
* A failed operating point falls back to a transient one, which does not hold .ic. Each search node is pulled
* to its start value for the first 0.5 ns as well, and the control section reads them at t = 0.
VINIT init 0 PWL(0 1 0.5n 1 0.55n 0)
BISH 0 sh I = 1p*v(init)*(0.06 - v(sh))/{tw}
BISL 0 sl I = 1p*v(init)*(0.06 - v(sl))/{tw}
BISTH 0 sth I = 1p*v(init)*({s0} - v(sth))/{tw}
BISTL 0 stl I = 1p*v(init)*({s0} - v(stl))/{tw}

* start state
.nodeset v(QH)=0 v(QL)=0 v(DP)=0 v(DN)=0 v(xq.tp)=0.6 v(xq.tn)=0.6

* No KLU: with it, the cold run on the extracted qcore stopped with a timestep too small on VREFP at the clock's
* fall as C_res A opened (cycle 18), with itl4 = 50 too; the default solver runs through in about 30% more time.
.option rshunt=1e11
* reltol 1e-3 halves the run. On an earlier cut, CH's search at cold read -6.392 mV here and -6.381 mV
* at 1e-4.
.options reltol=1e-3

.tran 1n {td0+25*tper+4n}

.control
save v(DVDD) v(CK) v(QH) v(QL) v(DONE) v(VIP) v(VIN) v(sh) v(sl) v(sth) v(stl) v(DP) v(DN)
echo "comparator: 26 cycles of qcore, CH's threshold in cycles 2-9, CL's in 15-22"
run
let last = length(v(sh)) - 1
let half = v(DVDD)[0]/2
let tgh = 1e-9 + 11*15.625e-9
let tdh = tgh + 15.625e-9
let tgl = 1e-9 + 24*15.625e-9
let tdl = tgl + 15.625e-9
let offset_h_mv = 1000*(v(sh)[last] - 0.06)
let offset_l_mv = 1000*(v(sl)[last] - 0.06)
let step_h_mv = 1000*v(sth)[last]
let step_l_mv = 1000*v(stl)[last]

* check the start state
let start_err = vector(4)
let start_err[0] = abs(v(sh)[0] - 0.06)
let start_err[1] = abs(v(sl)[0] - 0.06)
let start_err[2] = abs(v(sth)[0] - 0.012)
let start_err[3] = abs(v(stl)[0] - 0.012)
let start_mv = 1000*vecmax(start_err)
let started = start_mv lt 0.05

* check the guard and decision cycles
* The guard (threshold - 10 mV) must stay low 4 ns after CLK's rise, and the next cycle (threshold + 10 mV)
* must start low and fire. V_int is read just after each sampling instant.
let guard_h = vecmax(((time gt (tgh + 4e-9)) * (time lt tdh)) * (v(QH) gt half))
let guard_l = vecmax(((time gt (tgl + 4e-9)) * (time lt tdl)) * (v(QL) gt half))
let early_h = vecmax(((time gt tdh) * (time lt (tdh + 0.5e-9))) * (v(QH) gt half))
let early_l = vecmax(((time gt tdl) * (time lt (tdl + 0.5e-9))) * (v(QL) gt half))
let fired_h = vecmax(((time gt (tdh + 0.5e-9)) * (time lt (tdh + 8e-9))) * (v(QH) gt half))
let fired_l = vecmax((time gt (tdl + 0.5e-9)) * (v(QL) gt half))
let at_gh = tgh + 0.1e-9
let at_dh = tdh + 0.1e-9
let at_gl = tgl + 0.1e-9
let at_dl = tdl + 0.1e-9
let vint = v(VIP) - v(VIN)
meas tran vint_gh find vint at=$&at_gh
meas tran vint_dh find vint at=$&at_dh
meas tran vint_gl find vint at=$&at_gl
meas tran vint_dl find vint at=$&at_dl
let guard_h_mv = 1000*(vint_gh - (v(sh)[last] - 0.01))
let drive_h_mv = 1000*(vint_dh - (v(sh)[last] + 0.01))
let guard_l_mv = 1000*(vint_gl + (v(sl)[last] - 0.01))
let drive_l_mv = 1000*(vint_dl + (v(sl)[last] + 0.01))
print guard_h_mv drive_h_mv guard_l_mv drive_l_mv start_mv
let true_h = (1 - guard_h)*(1 - early_h)*fired_h*(abs(guard_h_mv) lt 1)*(abs(drive_h_mv) lt 1)
let true_l = (1 - guard_l)*(1 - early_l)*fired_l*(abs(guard_l_mv) lt 1)*(abs(drive_l_mv) lt 1)

* measure the decision time in cycles 12 and 25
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
* The search reaches 22.5 mV either side of the nominal threshold when every decision fires one way. A
* threshold there or beyond, or a guard or decision cycle that failed its check, gives no figure.
if started < 0.5
  echo "comparator: the search state did not start at its initial values ($&start_mv mV off); no figure is read"
else
  if abs(offset_h_mv) < 22.4 & true_h > 0.5
    echo "offset_h_mv = $&offset_h_mv"
  else
    echo "comparator: CH's threshold is beyond the search's reach or its guard failed; offset_h_mv is not read"
  end
  if abs(offset_l_mv) < 22.4 & true_l > 0.5
    echo "offset_l_mv = $&offset_l_mv"
  else
    echo "comparator: CL's threshold is beyond the search's reach or its guard failed; offset_l_mv is not read"
  end
  echo "step_h_mv = $&step_h_mv"
  echo "step_l_mv = $&step_l_mv"
  if true_h > 0.5 & true_l > 0.5
    echo "decision_ns = $&decision_ns"
    echo "done_ns = $&done_ns"
  else
    echo "comparator: decision_ns is not read"
  end
end
quit
.endc
.end
