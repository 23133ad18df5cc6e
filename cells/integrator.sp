* Sawnec integrator
* V_int = VOP - VON rises with INP. The buffer output carrying +r (NCP) drives C_nc into SP, the summing node
* that INP's Rin feeds; the DAC leg carrying +V (DACP) feeds SN.
.subckt integrator INP INN DACP DACN NCP NCN VOP VON VCM IBOPA AVDD VSS
* input resistors
* Rin + Rs (1 kOhm at the source) = Rdac + Ron of the DAC switch, so the mean code is Vin,diff / 0.8 V.
XRINP INP SP VSS rppd w=1u l=120.2u b=0
XRINN INN SN VSS rppd w=1u l=120.2u b=0
* DAC resistors
* 32 kOhm: with C_int, one DAC step moves V_int by 0.1 V differential (kTs = 1, Rdac * C_int = 8 Ts).
XRDP DACP SN VSS rppd w=1u l=124u b=0
XRDN DACN SP VSS rppd w=1u l=124u b=0
* integrating capacitors, 4 units of 0.98 pF per side
XCIP1 VON SP cap_cmim w=25.5u l=25.5u
XCIP2 VON SP cap_cmim w=25.5u l=25.5u
XCIP3 VON SP cap_cmim w=25.5u l=25.5u
XCIP4 VON SP cap_cmim w=25.5u l=25.5u
XCIN1 VOP SN cap_cmim w=25.5u l=25.5u
XCIN2 VOP SN cap_cmim w=25.5u l=25.5u
XCIN3 VOP SN cap_cmim w=25.5u l=25.5u
XCIN4 VOP SN cap_cmim w=25.5u l=25.5u
* noise-coupling capacitors
* Slightly larger units than C_int: the ratio makes up the summing-node leak, so the measured g*c lands on 0.98.
XCNP1 NCP SP cap_cmim w=25.75u l=25.75u
XCNP2 NCP SP cap_cmim w=25.75u l=25.75u
XCNP3 NCP SP cap_cmim w=25.75u l=25.75u
XCNP4 NCP SP cap_cmim w=25.75u l=25.75u
XCNN1 NCN SN cap_cmim w=25.75u l=25.75u
XCNN2 NCN SN cap_cmim w=25.75u l=25.75u
XCNN3 NCN SN cap_cmim w=25.75u l=25.75u
XCNN4 NCN SN cap_cmim w=25.75u l=25.75u
* op-amp; SP on its non-inverting input, so C_int from VON closes negative feedback
XOA SP SN VOP VON VCM IBOPA AVDD VSS opamp
* estimated wire loads; the outputs run about 100 um to the quantizer
XWSP SP VSS cparasitic c=15f
XWSN SN VSS cparasitic c=15f
XWOP VOP VSS cparasitic c=20f
XWON VON VSS cparasitic c=20f
.ends integrator
