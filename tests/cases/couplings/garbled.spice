* qcore, extracted by Magic
.subckt qcore TP TN BIP BIN FLA CK VSS AVDD VREFP VREFN
X0 tp flat ratp VSS sg13_lv_nmos w=4u l=0.5u
Cw0 TP TN 1.5f
Cw1 tp VSS 10f
Cw2 TP VSS 2e-15
Cw3 TN VSS 1#2f
Cw4 tp bd1p 0.05f
.ends qcore
