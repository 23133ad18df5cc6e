* Sawnec startup bench: the whole core from a supply ramp, clock running from t = 0 (architecture, section 6)
* AVDD and DVDD ramp from 0 to the corner's supply in 1 us; the references, the bias current and the +0.4 V
* differential input (half scale, 1 kOhm per leg) ramp with them, as the SoC's reference buffers would (a
* reference held at 1 V over an unpowered well forward-biases the DAC switches' junctions); the clock runs at
* full swing from t = 0. The run lasts 4 us.
* benches/startup_post.py prints settle_us: from the ramp's end until, for the rest of the run, the op-amp's and
* the buffer's output common modes stay within 20 mV of VCM, the AVDD current (each cycle's mean, which carries
* the bias mirrors) within 5% of its final value, and V_int within +-4 steps, all read once per cycle; and
* mean_after_pct: the mean code over the last 64 cycles against the input (design review R12).
.include cells/integrator.sp
.include cells/sawnec_core.sp
VAVDD AVDD 0 pwl(0 0 1u {vdd})
VDVDD DVDD 0 pwl(0 0 1u {dvdd})
VREFP vrefp_s 0 pwl(0 0 1u 1.0)
VREFN vrefn_s 0 pwl(0 0 1u 0.2)
VVCM vcm_s 0 pwl(0 0 1u 0.6)
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
VINP inp_s 0 pwl(0 0 1u 0.8)
VINN inn_s 0 pwl(0 0 1u 0.4)
RSP inp_s INP 1k
RSN inn_s INN 1k
IBIAS AVDD IBIAS pwl(0 0 1u 10u)
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
VNCOFF ncoff_s 0 0
RNCOFF ncoff_s NC_OFF 1k
XDUT INP INN VREFP VREFN VCM IBIAS CLK NC_OFF DP DN AVDD DVDD 0 sawnec_core
.tran 100p 4.001u
.control
save v(DP) v(DN) v(xdut.vop) v(xdut.von) v(xdut.bop) v(xdut.bon) i(VAVDD)
run
wrdata startup.txt v(DP) v(DN) v(xdut.vop) v(xdut.von) v(xdut.bop) v(xdut.bon) i(VAVDD)
.endc
.end
