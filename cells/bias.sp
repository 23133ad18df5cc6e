* Sawnec bias: mirrors from the bench current IBIAS (10 uA into the pin) for the op-amp and the SC buffer.
* Each consumer takes a sink current on its own PMOS diode and makes its own bias voltages from it,
* so no bias voltage runs across the core. Output currents: IBOPA 20 uA, IBBUF 20 uA (sinks to VSS).
* Ports: IBIAS (input current), IBOPA, IBBUF (sink outputs), AVDD, VSS.
.subckt bias IBIAS IBOPA IBBUF AVDD VSS
* Reference diode: L = 2 um keeps Vgs near 0.45 V at 10 uA and gives the mirrors a flat output (lambda small);
* W = 4 um puts it in moderate inversion (gm/Id ~ 15), Vgs well below AVDD at 1.08 V.
XM0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Op-amp bias, x2 (20 uA): two separate unit devices of the reference's size, so each draws its own mismatch.
XM1A IBOPA IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1B IBOPA IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* SC-buffer bias, x2 (20 uA).
XM2A IBBUF IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2B IBBUF IBIAS VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* A small decoupling of the reference gate (1 pF cmim to VSS) keeps supply and switching noise off the mirrors.
XCD IBIAS VSS cap_cmim w=25u l=25u
* Estimated wire load of the bias lines (about 50 um each of Metal2 across the core).
XW1 IBOPA VSS cparasitic c=10f
XW2 IBBUF VSS cparasitic c=10f
.ends bias
