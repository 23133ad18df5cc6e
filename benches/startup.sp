* Sawnec startup bench: the whole core from a 1 us supply ramp, clock running from t = 0
* The references, the bias current and the +0.4 V input ramp with the supplies, as the SoC's reference buffers
* would: a reference held at 1 V over an unpowered well forward-biases the DAC switches' junctions.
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
* trtol 20 (7 by default): 25% fewer Newton iterations at tt, with the same settling, both output common modes
* within 0.12 mV, and one of the last 64 codes different.
.options reltol=1e-3 klu trtol=20
* 2 us: the 1 us ramp and 1 us (64 cycles) after it. The row allows 2 us of settling after the ramp, so a core that
* settles later than about 0.75 us (the last 16 cycles must be clean) fails here first; the run is a third shorter
* than 3 us, which CI's time needs.
.tran 100p 2.001u
.control
echo "startup: 2 us of the whole core from a supply ramp"
save v(DP) v(DN) v(xdut.vop) v(xdut.von) v(xdut.bop) v(xdut.bon) i(VAVDD)
run
wrdata startup.txt v(DP) v(DN) v(xdut.vop) v(xdut.von) v(xdut.bop) v(xdut.bon) i(VAVDD)
.endc
.end
