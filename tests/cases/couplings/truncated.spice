* qcore, extracted by Magic
.subckt qcore TP TN BIP BIN FLA CK VSS AVDD VREFP VREFN
X0 tp flat ratp VSS sg13_lv_nmos w=4u l=0.5u
Cw0 TP TN 1.5f
Cw1 tp VSS 10f
Cw2 TP V
