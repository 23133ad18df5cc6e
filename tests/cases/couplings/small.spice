* qcore, extracted by Magic
.subckt qcore TP TN BIP BIN FLA CK VSS AVDD VREFP VREFN
X0 tp flat ratp VSS sg13_lv_nmos w=4u l=0.5u
X1 tn flat ratn VSS sg13_lv_nmos w=4u l=0.5u
Cw0 TP TN 1.5f
Cw1 tp VSS 10f
Cw2 TP VSS 2e-15
Cw3 TN VSS 12f
Cw4 tp bd1p 0.05f
Cw5 tn bd1n 0.3f
Cw6 BIN flat 0.4f
Cw7 BIP flat 0.4f
Cw8 BIN ck 0.02f
Cw9 BIP ck
+ 0.09f
Cw10 BIN AVDD 0.5f
Cw11 BIP AVDD 0.8f
Cw12 BIN VSS 20f
Cw13 BIP VSS 19.3f
.ends qcore
