* Sawnec integrator: one active-RC integrator on the FD two-stage op-amp (architecture, sections 1 and 3).
* Normalised frame: V_int = VOP - VON rises when INP rises. kTs = 1: Rdac * C_int = 4 * Ts = 62.5 ns per leg.
* Wiring rule (design review R1): the buffer output carrying +r (NCP) drives C_nc into the summing node SP that
* INP's Rin feeds; the DAC leg carrying +V (DACP) feeds the other summing node SN.
* Ports: INP INN (signal, through the bench's 1 kOhm per leg), DACP DACN (DAC legs), NCP NCN (SC-buffer outputs),
*        VOP VON (integrator outputs), VCM (0.6 V), IBOPA (op-amp bias sink from the bias block), AVDD VSS.
.subckt integrator INP INN DACP DACN NCP NCN VOP VON VCM IBOPA AVDD VSS
* Rin: Rin + Rs(1 kOhm, bench) = Rdac + Ron(DAC switch) so that the mean code is Vin,diff / 0.8 V.
* rppd at ~258 Ohm/sq: w = 1 um for matching and 1/f noise, l = 58.2 um -> 15.02 kOhm. No switch in this path (R10).
XRINP INP SP VSS rppd w=1u l=58.2u b=0
XRINN INN SN VSS rppd w=1u l=58.2u b=0
* Rdac: 16 kOhm (l = 62 um): sets kTs with C_int and the 34 uV noise budget (architecture, section 5).
XRDP DACP SN VSS rppd w=1u l=62u b=0
XRDN DACN SP VSS rppd w=1u l=62u b=0
* C_int = 3.9 pF per side: 4 separate 25.5 um cmim units (0.98 pF each), so Rdac * C_int = 62.5 ns.
XCIP1 VON SP cap_cmim w=25.5u l=25.5u
XCIP2 VON SP cap_cmim w=25.5u l=25.5u
XCIP3 VON SP cap_cmim w=25.5u l=25.5u
XCIP4 VON SP cap_cmim w=25.5u l=25.5u
XCIN1 VOP SN cap_cmim w=25.5u l=25.5u
XCIN2 VOP SN cap_cmim w=25.5u l=25.5u
XCIN3 VOP SN cap_cmim w=25.5u l=25.5u
XCIN4 VOP SN cap_cmim w=25.5u l=25.5u
* C_nc = 1.02 * C_int from the same 4-unit pattern (25.75 um units): the ratio makes up the summing-node leak
* (design review R5), so the measured coefficient c lands on 0.98 +- 0.02.
XCNP1 NCP SP cap_cmim w=25.75u l=25.75u
XCNP2 NCP SP cap_cmim w=25.75u l=25.75u
XCNP3 NCP SP cap_cmim w=25.75u l=25.75u
XCNP4 NCP SP cap_cmim w=25.75u l=25.75u
XCNN1 NCN SN cap_cmim w=25.75u l=25.75u
XCNN2 NCN SN cap_cmim w=25.75u l=25.75u
XCNN3 NCN SN cap_cmim w=25.75u l=25.75u
XCNN4 NCN SN cap_cmim w=25.75u l=25.75u
* Op-amp: SP to its non-inverting input, so C_int from VON closes negative feedback.
XOA SP SN VOP VON VCM IBOPA AVDD VSS opamp
* Estimated wire loads: summing nodes (short, inside the integrator) and outputs (run to the quantizer, ~100 um).
XWSP SP VSS cparasitic c=15f
XWSN SN VSS cparasitic c=15f
XWOP VOP VSS cparasitic c=20f
XWON VON VSS cparasitic c=20f
.ends integrator
