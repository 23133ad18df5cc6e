* Sawnec bias
* Each consumer takes its sink current on a PMOS diode of its own, so no bias voltage runs across the core.
.subckt bias IBIAS IBOPA IBBUF AVDD VSS
* reference diode, 10 uA from the pin
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* op-amp, 20 uA
XM1A IBOPA IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1B IBOPA IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* SC buffer, 20 uA
XM2A IBBUF IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2B IBBUF IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gate decoupling
XCD IBIAS VSS cap_cmim w=25u l=25u
* estimated wire loads
XW1 IBOPA VSS cparasitic c=10f
XW2 IBBUF VSS cparasitic c=10f
.ends bias
