* Sawnec opamp_swing bench: the op-amp alone, its gain over the output swing and its noise
* The op-amp sits in a DC-coupled inverting loop, Ri = 150k and Rf = 160k (beta = 0.484). The feedback resistors are
* fed from ideal buffers of VCM -+ (VOP - VON)/2, so the inputs stay at VCM in common mode, as Rin and Rdac hold
* them in the integrator, and the outputs carry no DC load. Fed from the outputs themselves, a low output common
* mode would pull the inputs down and starve the tail, a latch that the integrator cannot enter. Ri and Rf are
* noiseless. Its loads and loop margins in the integrator are opamp_loop's.
VDD AVDD 0 {vdd}
VCMB VCMB 0 0.6
IBIAS AVDD IBIAS 10u
XBIAS IBIAS IBOPA IBBUF AVDD 0 bias
VBBUF IBBUF AVDD 0
VDIF D 0 dc 0 ac 0
EDP DP VCMB D 0 0.5
EDN DN VCMB D 0 -0.5
RIP DP SP 150k noisy=0
RIN DN SN 150k noisy=0
EFP FP VCMB VOP VON 0.5
EFN FN VCMB VOP VON -0.5
RFP FN SP 160k noisy=0
RFN FP SN 160k noisy=0
XOP SP SN VOP VON VCMB IBOPA AVDD 0 opamp

* DC sweep points may take more Newton steps than the default 50 before ngspice falls back on gmin stepping.
.option itl2=300

.control
set noaskquit

* ---- open-loop gain at VDIF = 0, at 1 Hz ----
alter vdif acmag=1
ac lin 1 1 1
let a0 = mag((v(vop) - v(von)) / (v(sp) - v(sn)))
let gain_db = 20*log10(a0)
echo "gain_db = $&gain_db"
alter vdif acmag=0

* ---- swing: output per side where d(VOP - VON)/dVDIF is 1% below its value at VDIF = 0 ----
* Sweep the positive side only, since the op-amp is symmetric.
dc vdif 0 1.2 0.005
let vo = (v(vop) - v(von))/2
let g = deriv(v(vop) - v(von))
meas dc g0 find g at=0
let gn = g / g0
meas dc swing_v find vo when gn=0.99 fall=last
echo "swing_v = $&swing_v"

* ---- open-loop gain at +-0.25 V per side of output ----
* VDIF comes from the ideal closed-loop gain Rf/Ri, and the level it gives is read off the sweep above.
let vd = 2 * 0.25 * 150/160
set vdpos = "$&vd"
let vd = -2 * 0.25 * 150/160
set vdneg = "$&vd"
meas dc level_v find vo at=$vdpos
echo "level reached per side: $&level_v V"
alter vdif acmag=1
alter vdif dc = $vdpos
ac lin 1 1 1
let apos = db(mag((v(vop) - v(von)) / (v(sp) - v(sn))))
set apos = "$&apos"
alter vdif dc = $vdneg
ac lin 1 1 1
let aneg = db(mag((v(vop) - v(von)) / (v(sp) - v(sn))))
alter vdif acmag=0
echo "open-loop gain at +0.25 V per side: $apos dB, at -0.25 V: $&aneg dB"
let a025_db = aneg
if $apos < aneg
  let a025_db = $apos
end
echo "a025_db = $&a025_db"

* ---- input-referred noise at 1 MHz (VDIF = 0): VDIF's input noise times Rf/(Ri + Rf) ----
alter vdif dc = 0
noise v(vop, von) vdif lin 1 1e6 1e6
let vn_nv = inoise_spectrum * 160/310 * 1e9
echo "vn_nv = $&vn_nv"
.endc
.end
