* Sawnec modulator bench: the whole core, 256 cycles, DC input at half scale
.include cells/integrator.sp
.include cells/sawnec_core.sp

* Supplies: AVDD and DVDD from the corner; their currents give the power.
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
* References from the bench (VREFP - VREFN = 0.8 V about VCM = 0.6 V), each through 10 Ohm of source resistance.
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
* Input: +0.4 V differential (half of the 0.8 V full scale) about VCM, through 1 kOhm per leg (the source).
VINP inp_s 0 0.8
VINN inn_s 0 0.4
RSP inp_s INP 1k
RSN inn_s INN 1k
* Bias current: 10 uA from the bench into IBIAS.
IBIAS AVDD IBIAS 10u
* Clock: 64 MHz, 50% duty, 100 ps edges, through 50 Ohm.
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
* NC_OFF low (noise coupling on), through 1 kOhm.
VNCOFF ncoff_s 0 0
RNCOFF ncoff_s NC_OFF 1k

XDUT INP INN VREFP VREFN VCM IBIAS CLK NC_OFF DP DN AVDD DVDD 0 sawnec_core
* Hold V_int, the flipped buffer's inputs and its outputs at VCM for the operating point. The integrator and
* the buffer's inputs have no DC path, and without this the operating point fails at the cold corner.
* Start-up from the rails and from the latches' power-up states is the startup bench's.
.ic v(xdut.vop)=0.6 v(xdut.von)=0.6 v(xdut.xint.sp)=0.6 v(xdut.xint.sn)=0.6 v(xdut.bip)=0.6 v(xdut.bin)=0.6 v(xdut.bop)=0.6 v(xdut.bon)=0.6
* Flops and latches start from a clean state in the operating point's first guess (a metastable solution
* would leave the DAC's switches half on).
.nodeset v(DP)=0 v(DN)=0 v(xdut.qh)=0 v(xdut.ql)=0 v(xdut.xpg.x)=0 v(xdut.xpg.x1)=0 v(xdut.xpg.w)=0
+ v(xdut.xpg.z)=0 v(xdut.xpg.y)=0 v(xdut.xpg.s1)=0 v(xdut.xpg.ncs)=0
.nodeset v(xdut.xint.sp)=0.6 v(xdut.xint.sn)=0.6 v(xdut.dacp)=0.6 v(xdut.dacn)=0.6 v(xdut.bop)=0.6 v(xdut.bon)=0.6
+ v(xdut.xq.tp)=0.6 v(xdut.xq.tn)=0.6 v(INP)=0.7 v(INN)=0.5
* 100 GOhm from every node to ground: a convergence aid for the operating point at the cold corner (a held
* 100 fF residue would leak with a 10 ms time constant, against a 15.6 ns period).
.option rshunt=1e11

* Run at reltol 1e-3 with KLU: the 256-cycle transient takes half as long as at 1e-4 with Sparse, with the same
* codes. KLU breaks .noise, so it is set in each transient deck and not for the configuration.
* vntol 100 uV saves a few percent of the Newton iterations on the logic's settled nodes, with the same codes over
* 96 cycles at tt and 24 at cold. trtol 20 (7 by default) lets the truncation-error control take longer steps
* between edges: 29% fewer Newton iterations over 24 cycles at tt, with the same codes and V_int within 1.8 mV of a
* run at reltol 1e-4 (trtol 7: 0.8 mV), and over the full 256 cycles the same mean code, nc_loop_c 0.965 and power
* within 0.1%. reltol 2e-3 moved V_int by 3.8 mV over the same 24 cycles; chgtol and trap were not rerun so.
.options reltol=1e-3 klu vntol=1e-4 trtol=20
.tran 100p 4.001u

.control
echo "modulator: 256 cycles of the whole core"
save v(CLK) v(DP) v(DN) v(xdut.vop) v(xdut.von) v(xdut.tra) v(xdut.trb)
+ v(xdut.xq.ratp) v(xdut.xq.rabp) v(xdut.xq.ratn) v(xdut.xq.rabn)
+ v(xdut.xq.rbtp) v(xdut.xq.rbbp) v(xdut.xq.rbtn) v(xdut.xq.rbbn)
+ i(VAVDD) i(VDVDD) i(VREFP) i(VREFN) i(VVCM)
run
wrdata modulator.txt v(CLK) v(DP) v(DN) v(xdut.vop) v(xdut.von) v(xdut.tra) v(xdut.trb)
+ v(xdut.xq.ratp) v(xdut.xq.rabp) v(xdut.xq.ratn) v(xdut.xq.rabn)
+ v(xdut.xq.rbtp) v(xdut.xq.rbbp) v(xdut.xq.rbtn) v(xdut.xq.rbbn)
+ i(VAVDD) i(VDVDD) i(VREFP) i(VREFN) i(VVCM)
.endc
.end
