* Sawnec phases bench: the phase generator with its real loads, measured at the switches' gates
.include cells/integrator.sp
.include cells/sawnec_core.sp
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VREFP vrefp_s 0 1.0
VREFN vrefn_s 0 0.2
VVCM vcm_s 0 0.6
RREFP vrefp_s VREFP 10
RREFN vrefn_s VREFN 10
RVCM vcm_s VCM 10
VINP inp_s 0 0.8
VINN inn_s 0 0.4
RSP inp_s INP 1k
RSN inn_s INN 1k
IBIAS AVDD IBIAS 10u
VCLK clk_s 0 pulse(0 {dvdd} 1n 100p 100p 7.7125n 15.625n)
RCLK clk_s CLK 50
* NC_OFF rises after the measured cycles and falls again: the buffer reset against the flip phases.
VNCOFF ncoff_s 0 pwl(0 0 88n 0 88.1n {dvdd} 112n {dvdd} 112.1n 0)
RNCOFF ncoff_s NC_OFF 1k
XDUT INP INN VREFP VREFN VCM IBIAS CLK NC_OFF DP DN AVDD DVDD 0 sawnec_core
* The integrator and the flipped buffer's inputs have no DC path: they are held at VCM for the operating point
* (V_int = 0 at t = 0); without this the operating point fails at the cold corner.
* Start-up from the rails, and the latches' power-up states, are the startup bench's.
.ic v(xdut.vop)=0.6 v(xdut.von)=0.6 v(xdut.xint.sp)=0.6 v(xdut.xint.sn)=0.6 v(xdut.bip)=0.6 v(xdut.bin)=0.6
* Flops and latches start from a clean state in the operating point's first guess (a metastable solution
* would leave the DAC's switches half on).
.nodeset v(DP)=0 v(DN)=0 v(xdut.qh)=0 v(xdut.ql)=0 v(xdut.xpg.x)=0 v(xdut.xpg.x1)=0 v(xdut.xpg.w)=0
+ v(xdut.xpg.z)=0 v(xdut.xpg.y)=0 v(xdut.xpg.s1)=0 v(xdut.xpg.ncs)=0
.nodeset v(xdut.xint.sp)=0.6 v(xdut.xint.sn)=0.6 v(xdut.dacp)=0.6 v(xdut.dacn)=0.6 v(xdut.bop)=0.6 v(xdut.bon)=0.6
+ v(xdut.xq.tp)=0.6 v(xdut.xq.tn)=0.6 v(INP)=0.7 v(INN)=0.5
* 100 GOhm from every node to ground: a convergence aid for the operating point at the cold corner (a held
* 100 fF residue would leak with a 10 ms time constant, against a 15.6 ns period).
.option rshunt=1e11 klu
* The configuration's reltol 1e-4 stays: at 1e-3 the run took half as long but read gaps up to 23 ps wider at
* tt, against a 25 ps margin at fast. A 100 ps step cap reads them within 2 ps of a 20 ps cap.
.tran 100p 136n
.control
save v(CLK) v(xdut.xq.xswp_g) v(xdut.pt) v(xdut.ck) v(xdut.xq.trat) v(xdut.xq.trbt) v(xdut.xq.tradt)
+ v(xdut.xq.trbdt) v(xdut.xq.flat) v(xdut.xq.flbt) v(xdut.ckd) v(xdut.vop) v(xdut.xq.brstt)
echo "phases: nine cycles of the whole core, NC_OFF raised and dropped in the last three"
run
wrdata phases.txt v(CLK) v(xdut.xq.xswp_g) v(xdut.pt) v(xdut.ck) v(xdut.xq.trat) v(xdut.xq.trbt) v(xdut.xq.tradt)
+ v(xdut.xq.trbdt) v(xdut.xq.flat) v(xdut.xq.flbt) v(xdut.ckd) v(xdut.vop) v(xdut.xq.brstt)
.endc
.end
